giant_swing overload: VIN held beyond its range at both ends, then returned inside it
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* VIN is held 0.3 V past a supply rail for 5 us. At gain -1 the ideal output then lies past
* both rails at every supply, so the output sits at a rail in both settings. VIN reaches only
* the poly string, which has no junction, and 0.3 V stays short of the forward drop at which
* a pad's protection diodes would clamp it. VIN then returns with a 10 ns edge to the near end
* of its range, where the output stage has the least headroom, and in the last two slots to
* the far end, so the output also crosses its whole range on the way out of overload.
.param low = {0.9 - 0.4 / gain}
.param high = {0.9 + 0.4 / gain}
.param under = -0.3
.param over = {vdd + 0.3}
VIN vin_src 0 PWL(0 {low} 1u {low} 1.01u {under} 6u {under} 6.01u {low} 10u {low} 10.01u {over}
+ 15u {over} 15.01u {high} 19u {high} 19.01u {under} 24u {under} 24.01u {high} 28u {high}
+ 28.01u {over} 33u {over} 33.01u {low})
VGAINVALUE gain_value 0 {gain}
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(cap) v(vout) v(vin) v(vcm) v(vdd) v(vss) v(gain_value)
tran 2n 37u
wrdata overload.txt v(cap) v(vout) v(vin) v(vcm) v(vdd) v(vss) v(gain_value)
quit
.endc
.end
