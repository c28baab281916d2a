giant_swing pd_current: supply current while powered down
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 0.9
VPD pd_src 0 {vdd}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
save i(vdd) i(vibias)
tran 10n 20u
meas tran supply_current avg i(vdd) from=15u to=20u
meas tran bias_current avg i(vibias) from=15u to=20u

* magnitudes summed, so leakage out of a pin cannot cancel leakage into another
let idd_pd_ua = 1e6 * (abs(supply_current) + abs(bias_current))
print idd_pd_ua
quit
.endc
.end
