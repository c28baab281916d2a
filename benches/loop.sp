giant_swing loop: return ratio at VOUT by voltage and current injection
.include fixture.spice
.include ../cells/gs_bias.spice
.include ../cells/gs_core.spice
.include ../cells/gs_feedback.spice

* macro wired as in giant_swing, with VOUT split into the driven side and the loaded side
* The entry's hold controls come from the bench, so that the hold loop can be run with the bias
* on; with hold = 0 they are those of an active macro.
XBIAS ibias pd park parkb bias_hold bias_holdb bias_stop vbn vdd vss gs_bias
XCORE vcm inn drive vbn park parkb vdd vss gs_core
XFEEDBACK vin inn vout vcm gain park parkb hold holdb stop vdd vss gs_feedback
VHOLD hold 0 {vdd * hold}
VHOLDB holdb 0 {vdd * (1 - hold)}
VSTOP stop 0 {vdd * hold}
VHOLDVALUE hold_value 0 {hold}
VINJ vout drive dc 0 ac 1
IINJ 0 drive dc 0 ac 0

* stimulus
VIN vin_src 0 0.9
VGAINVALUE gain_value 0 {gain}
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VIN of 1.1, 0.9 and 0.7 V at gain -2 (1.3, 0.9 and 0.5 V at gain -1) puts VOUT at 0.5, 0.9
* and 1.3 V; each level keeps its gain -2 name in the files it writes
set gain_read = "$&@vgainvalue[dc]"
echo "gain_setting = $gain_read"
echo "hold_setting = $&@vholdvalue[dc]"
foreach level 1.1 0.9 0.7
  let vin_level = 0.9 + ($level - 0.9) * 2 / $gain_read
  alter VIN dc = $&vin_level

  alter @VINJ[acmag] = 1
  alter @IINJ[acmag] = 0
  ac dec 40 10 1g
  let ratio_v = -v(drive) / v(vout)
  set voltage_plot = $curplot

  alter @VINJ[acmag] = 0
  alter @IINJ[acmag] = 1
  ac dec 40 10 1g
  let ratio_i = -(1 + i(vinj)) / i(vinj)

  * Middlebrook's combination of the two return ratios
  let ratio_v = {$voltage_plot}.ratio_v
  let loop_gain = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  wrdata loop_{$level}.txt loop_re loop_im
  meas ac crossover when gain_db = 0 fall=1
  meas ac phase_cross find phase_deg at=crossover

  * cph unwraps from 10 Hz, where a loop of the wrong sign reads 180 degrees, so the phase there
  * is held near 0 rather than subtracted. The amplifier reads about -0.1 degree, and 5 degrees
  * still admits a dominant loop pole down to 110 Hz. A run past it stops with no figure.
  let low_ok = 0
  meas ac phase_low find phase_deg at=10
  let low_ok = abs(phase_low) lt 5
  if low_ok
    let pm_deg = 180 + phase_cross
    print pm_deg
    let crossover_mhz = crossover / 1e6
    print crossover_mhz
  else
    echo "error: loop phase at 10 Hz is $&phase_low degrees, not near 0"
    quit 1
  end
end
quit
.endc
.end
