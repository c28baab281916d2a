giant_swing pd_pulse: a PD release shorter than the release timer, and a release without IBIAS
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* Parked from the start with VIN at the low end of its range, so a release would take the output
* 0.4 V from VCM. PD falls for 200 ns at 3 us, under the release timer's 0.64 us, and the run
* ends 10 us after it. The second run repeats it with the bench's IBIAS reference at zero, and
* PD low from 3 us to the end. In the third the macro is released at 3 us, the reference is
* lost at 6 us and PD rises at 8 us, when no timer can run.
.param unit = {0.2 / gain}
VIN vin_src 0 {0.9 - 2 * unit}
VPD pd_src 0 PULSE({vdd} 0 3u 10n 10n {low} 20u)
.param low=190n
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
save v(cap) v(vcm) v(pd) i(vibias)
tran 5n 13u
let offset = abs(v(cap) - v(vcm))
meas tran pulse_worst max offset from=3u to=13u
let pulse_parked_mv = 1e3 * pulse_worst
print pulse_parked_mv

alterparam low=10u
alterparam ibias_ref=0
reset
tran 5n 13u
let offset = abs(v(cap) - v(vcm))
meas tran bias_worst max offset from=3u to=13u
let unbiased_parked_mv = 1e3 * bias_worst
print unbiased_parked_mv

* the second run's own conditions, read back
meas tran unbiased_pd find v(pd) at=12u
meas tran unbiased_ibias avg i(vibias) from=3u to=13u
let unbiased_ibias_ua = 1e6 * abs(unbiased_ibias)
print unbiased_ibias_ua

alterparam low=5u
alterparam ibias_ref=10u
alterparam ibias_cut=6u
reset
tran 5n 13u
let offset = abs(v(cap) - v(vcm))
meas tran lost_active find offset at=5.9u
meas tran lost_worst max offset from=9u to=13u
let lost_parked_mv = 1e3 * lost_worst
print lost_parked_mv
meas tran lost_ibias avg i(vibias) from=8u to=13u
let lost_ibias_ua = 1e6 * abs(lost_ibias)
print lost_ibias_ua
quit
.endc
.end
