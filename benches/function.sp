giant_swing function: parked and active transfer read on the sampling capacitor
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
* Slots of 4 us: parked at both ends of VIN's range, then PD falls at 8 us and five levels
* follow, 0.1 V apart at gain -2 and 0.2 V at gain -1. The gate tracks from 0.5 us into each
* slot and opens 0.1 us before its end.
.param unit = {0.2 / gain}
VIN vin_src 0 PWL(0 {0.9 - 2 * unit} 4u {0.9 - 2 * unit} 4.01u {0.9 + 2 * unit} 8u {0.9 + 2 * unit}
+ 8.01u {0.9 - 2 * unit} 12u {0.9 - 2 * unit} 12.01u {0.9 - unit} 16u {0.9 - unit} 16.01u 0.9 20u 0.9
+ 20.01u {0.9 + unit} 24u {0.9 + unit} 24.01u {0.9 + 2 * unit})
VGAINVALUE gain_value 0 {gain}
VPD pd_src 0 PWL(0 {vdd} 8u {vdd} 8.01u 0)
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 PULSE(0 {vdd} 0.5u 10n 10n 3.39u 4u)
VTRACKB trackb_src 0 PULSE({vdd} 0 0.5u 10n 10n 3.39u 4u)

.control
set num_threads=1
save v(cap) v(vin) v(vcm) v(gain_value)
tran 5n 28u
meas tran gain_read find v(gain_value) at=1u

* read at the end of each track phase
let slot = 0
while slot < 7
  let tread = (slot + 1) * 4u - 0.12u
  meas tran read_cap find v(cap) at=$&tread
  meas tran read_in find v(vin) at=$&tread
  meas tran read_cm find v(vcm) at=$&tread
  if slot < 2
    let error_mv = 1e3 * (read_cap - read_cm)
  else
    let error_mv = 1e3 * (read_cap - (read_cm - gain_read * (read_in - read_cm)))
  end
  print error_mv
  let slot = slot + 1
end
quit
.endc
.end
