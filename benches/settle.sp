giant_swing settle: 0.5 V output steps on the sampling capacitor
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
* VIN steps 250 mV both ways with 10 ns edges, so the output steps 0.5 V between 1.15 and 0.65 V.
VIN vin_src 0 PWL(0 0.775 3u 0.775 3.01u 1.025 6u 1.025 6.01u 0.775)
VPD pd_src 0 0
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
