giant_swing amplifier noise: input-referred noise of the core, loop open, real load
.include fixture.spice
.include ../cells/gs_bias.spice
.include ../cells/gs_core.spice
.include ../cells/gs_feedback.spice

* core with its input at INP and INN held by a DC servo
* The servo closes the loop at DC only, so VOUT sits at VCM plus the offset, and at AC INN is
* held at VCM by the 1 F capacitor while the noise source drives INP.
XBIAS ibias pd park parkb hold holdb stop vbn vdd vss gs_bias
XCORE inp inn vout vbn park parkb vdd vss gs_core
VSIG inp vcm dc 0 ac 1
LSERVO vout inn 1g
CSERVO inn vcm 1

* feedback network as OUT's load, Rf + Rin to VIN, its INN end left to the divider
XFEEDBACK vin divider vout vcm gain park parkb hold holdb stop vdd vss gs_feedback

* stimulus
VIN vin_src 0 0.9
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the park gate and the first-stage short must be open, or the gain collapses
op
let vout_v = v(vout)
print vout_v
let park_v = v(park)
print park_v

noise v(vout) VSIG dec 20 10 10meg
setplot previous
wrdata amplifier_noise.txt inoise_spectrum onoise_spectrum
setplot next
let input_noise_uv = 1e6 * inoise_total
print input_noise_uv
quit
.endc
.end
