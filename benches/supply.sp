giant_swing supply: active current drawn from VDD and IBIAS
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 0.9
VPD pd_src 0 0
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
save i(vdd) i(vibias)
tran 10n 20u
meas tran supply_current avg i(vdd) from=15u to=20u
meas tran bias_current avg i(vibias) from=15u to=20u

* the source reports current into its positive node, so VDD reads negative
let idd_ua = 1e6 * (-supply_current + bias_current)
print idd_ua
quit
.endc
.end
