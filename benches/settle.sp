giant_swing settle: 0.5 V output steps on the sampling capacitor
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* VIN steps both ways with 10 ns edges, so the output steps 0.5 V between 1.15 and 0.65 V.
.param half = {0.25 / gain}
VIN vin_src 0 PWL(0 {0.9 - half} 3u {0.9 - half} 3.01u {0.9 + half} 6u {0.9 + half} 6.01u {0.9 - half})
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(cap)
tran 1n 9u
wrdata settle.txt v(cap)
quit
.endc
.end
