giant_swing wakeup: power-down release to a settled output
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
* Two releases: at 5 us with VIN 125 mV under VCM, so the output must rise 250 mV from its
* parked level, and at 20 us with VIN 125 mV over VCM, so it must fall 250 mV.
VIN vin_src 0 PWL(0 0.775 16u 0.775 16.01u 1.025)
VPD pd_src 0 PWL(0 {vdd} 5u {vdd} 5.01u 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0)
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cap) v(pd) v(vcm)
tran 2n 30u
wrdata wakeup.txt v(cap) v(pd) v(vcm)
quit
.endc
.end
