giant_swing supply: active current drawn from VDD and IBIAS
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 0.9
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
save i(vdd) i(vibias) v(ibias) v(vdd)
tran 10n 20u
meas tran supply_current avg i(vdd) from=15u to=20u
meas tran bias_current avg i(vibias) from=15u to=20u
meas tran pin_v avg v(ibias) from=15u to=20u
meas tran supply_v avg v(vdd) from=15u to=20u

* the source reports current into its positive node, so VDD reads negative
let idd_ua = 1e6 * (-supply_current + bias_current)
print idd_ua

* current that reaches the macro from the microcontroller's mirror, and the pin's room under VDD
let ibias_ua = 1e6 * bias_current
print ibias_ua
let pin_headroom_v = supply_v - pin_v
print pin_headroom_v
quit
.endc
.end
