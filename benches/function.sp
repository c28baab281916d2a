giant_swing function: parked and active transfer read on the sampling capacitor
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
* Slots of 4 us: parked at 0.7 and 1.1 V, then PD falls at 8 us and five levels follow.
* The gate tracks from 0.5 us into each slot and opens 0.1 us before its end.
VIN vin_src 0 PWL(0 0.7 4u 0.7 4.01u 1.1 8u 1.1 8.01u 0.7 12u 0.7 12.01u 0.8 16u 0.8 16.01u 0.9 20u 0.9 20.01u 1.0 24u 1.0 24.01u 1.1)
VPD pd_src 0 PWL(0 {vdd} 8u {vdd} 8.01u 0)
VTRACK track_src 0 PULSE(0 {vdd} 0.5u 10n 10n 3.39u 4u)
VTRACKB trackb_src 0 PULSE({vdd} 0 0.5u 10n 10n 3.39u 4u)

.control
set num_threads=1
save v(cap) v(vin) v(vcm)
tran 5n 28u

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
    let error_mv = 1e3 * (read_cap - (read_cm - 2 * (read_in - read_cm)))
  end
  print error_mv
  let slot = slot + 1
end
quit
.endc
.end
