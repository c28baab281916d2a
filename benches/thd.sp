giant_swing thd: 10 kHz sine, 0.8 Vpp on the sampling capacitor
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 SIN(0.9 {0.4 / gain} 10k)
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* tight tolerances, so the integration error stays far under the distortion measured
option reltol=1e-5 vntol=1e-8 abstol=1e-13
save v(cap)
tran 20n 300u 0 20n
wrdata thd.txt v(cap)
quit
.endc
.end
