giant_swing pd_current: supply current and pin currents while powered down
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* VIN at VCM and then at both ends of its range (0.7 and 1.1 V at gain -2, 0.5 and 1.3 V at
* gain -1), 20 us each.
.param unit = {0.2 / gain}
VIN vin_src 0 PWL(0 0.9 20u 0.9 20.01u {0.9 - 2 * unit} 40u {0.9 - 2 * unit} 40.01u {0.9 + 2 * unit})
VPD pd_src 0 {vdd}
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
save i(vdd) i(vibias) i(vin) i(vcmref)
tran 10n 60u

* the last 5 us of each level
foreach finish 20u 40u 60u
  let from = $finish - 5u
  meas tran supply_current avg i(vdd) from=$&from to=$finish
  meas tran bias_current avg i(vibias) from=$&from to=$finish
  meas tran input_current avg i(vin) from=$&from to=$finish
  meas tran reference_current avg i(vcmref) from=$&from to=$finish

  * magnitudes summed, so leakage out of a pin cannot cancel leakage into another
  let idd_pd_ua = 1e6 * (abs(supply_current) + abs(bias_current))
  print idd_pd_ua

  * what the VIN source and the VCM reference carry through the string and the input short,
  * with VIN at VCM under its own name
  if $finish = 20u
    let pd_vin_mid_ua = 1e6 * abs(input_current)
    print pd_vin_mid_ua
  else
    let pd_vin_ua = 1e6 * abs(input_current)
    print pd_vin_ua
  end
  let pd_vcm_ua = 1e6 * abs(reference_current)
  print pd_vcm_ua
end
quit
.endc
.end
