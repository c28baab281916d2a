giant_swing gain_change: GAIN toggled while active and while parked
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* VIN at 0.7 V and then at 1.1 V, the ends of the range that both gains share, so the output
* steps between 1.3 and 1.1 V and between 0.5 and 0.7 V. GAIN rises and falls with 10 ns edges
* 3 us apart in each slot, twice more once PD has parked the output at 18 us, and once 0.3 us
* after PD falls at 27 us, while the amplifier wakes and the output is still parked.
VIN vin_src 0 PWL(0 0.7 9u 0.7 9.01u 1.1)
VPD pd_src 0 PWL(0 0 18u 0 18.01u {vdd} 27u {vdd} 27.01u 0)
VGAIN gain_src 0 PWL(0 0 3u 0 3.01u {vdd} 6u {vdd} 6.01u 0 12u 0 12.01u {vdd} 15u {vdd} 15.01u 0
+ 21u 0 21.01u {vdd} 24u {vdd} 24.01u 0 27.3u 0 27.31u {vdd})
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(cap) v(gain) v(pd)
tran 2n 34u
wrdata gain_change.txt v(cap) v(gain) v(pd)
quit
.endc
.end
