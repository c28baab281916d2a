giant_swing wakeup: power-down release to a settled output, at both gains
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* Four slots of 10 us at gain -2 and the same four at gain -1, each parked for 3 us and then
* released: the output 250 mV over and under VCM, then at both ends of its range, so it wakes
* both ways. PD rises again at the end of each slot while the output is away from VCM, over
* 300 ns, 10 ns and 500 ns (slow edges where the output sits above VCM), and falls over
* 500 ns into the fourth slot. GAIN rises while parked at 41 us.
VIN vin_src 0 PWL(0 0.775 11u 0.775 11.01u 1.025 21u 1.025 21.01u 0.7 31u 0.7 31.01u 1.1
+ 41u 1.1 41.01u 0.65 51u 0.65 51.01u 1.15 61u 1.15 61.01u 0.5 71u 0.5 71.01u 1.3)
VPD pd_src 0 PWL(0 {vdd} 3u {vdd} 3.01u 0 10u 0 10.3u {vdd} 13u {vdd} 13.01u 0 20u 0 20.01u {vdd}
+ 23u {vdd} 23.01u 0 30u 0 30.5u {vdd} 33u {vdd} 33.5u 0 40u 0 40.01u {vdd}
+ 43u {vdd} 43.01u 0 50u 0 50.3u {vdd} 53u {vdd} 53.01u 0 60u 0 60.01u {vdd}
+ 63u {vdd} 63.01u 0 70u 0 70.5u {vdd} 73u {vdd} 73.5u 0)
VGAIN gain_src 0 PWL(0 0 41u 0 41.01u {vdd})
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cap) v(pd) v(vcm) v(xdut.park) v(xdut.hold) v(xdut.vbn)
tran 2n 80u
wrdata wakeup.txt v(cap) v(pd) v(vcm) v(xdut.park) v(xdut.hold) v(xdut.vbn)
quit
.endc
.end
