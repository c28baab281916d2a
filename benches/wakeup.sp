giant_swing wakeup: power-down release to a settled output
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
* Four slots of 10 us, each parked for 3 us and then released: VIN 125 mV under and over VCM,
* then at both ends of its range, so the output wakes both ways. PD rises again at the end of
* each slot while the output is away from VCM, over 300 ns, 10 ns and 500 ns (slow edges where the
* output sits above VCM), and falls over 500 ns into the last slot.
VIN vin_src 0 PWL(0 0.775 11u 0.775 11.01u 1.025 21u 1.025 21.01u 0.7 31u 0.7 31.01u 1.1)
VPD pd_src 0 PWL(0 {vdd} 3u {vdd} 3.01u 0 10u 0 10.3u {vdd} 13u {vdd} 13.01u 0 20u 0 20.01u {vdd}
+ 23u {vdd} 23.01u 0 30u 0 30.5u {vdd} 33u {vdd} 33.5u 0)
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cap) v(pd) v(vcm) v(xdut.park) v(xdut.vbn)
tran 2n 40u
wrdata wakeup.txt v(cap) v(pd) v(vcm) v(xdut.park) v(xdut.vbn)
quit
.endc
.end
