giant_swing wakeup: power-down release to a settled output
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
* VIN sits 125 mV under VCM, so the output must move 250 mV away from its parked level.
VIN vin_src 0 0.775
VPD pd_src 0 PWL(0 {vdd} 5u {vdd} 5.01u 0)
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cap) v(pd)
tran 2n 15u
wrdata wakeup.txt v(cap) v(pd)
quit
.endc
.end
