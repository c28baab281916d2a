giant_swing noise: output noise on the sampling capacitor, 100 Hz to 1 MHz
.include fixture.spice
XDUT vin vcm pd ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 dc 0.9 ac 1
VPD pd_src 0 0
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VIN of 1.1, 0.9 and 0.7 V puts VOUT at 0.5, 0.9 and 1.3 V
foreach level 1.1 0.9 0.7
  alter VIN dc = $level
  noise v(cap) VIN dec 20 100 1meg
  setplot previous
  wrdata noise_{$level}.txt onoise_spectrum
  setplot next
  let noise_uv = 1e6 * onoise_total
  print noise_uv
end
quit
.endc
.end
