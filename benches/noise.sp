giant_swing noise: output noise on the sampling capacitor, 100 Hz to 1 MHz and to 100 MHz
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 dc 0.9 ac 1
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
* the wide run keeps the density file, because a sample folds everything up to 100 MHz into its band
set gain_read = "$&@vgainvalue[dc]"
foreach level 1.1 0.9 0.7
  let vin_level = 0.9 + ($level - 0.9) * 2 / $gain_read
  alter VIN dc = $&vin_level
  noise v(cap) VIN dec 20 100 100meg
  setplot previous
  wrdata noise_{$level}.txt onoise_spectrum
  setplot next
  let noise_wideband_uv = 1e6 * onoise_total
  print noise_wideband_uv
  noise v(cap) VIN dec 20 100 1meg
  let noise_uv = 1e6 * onoise_total
  print noise_uv
end
quit
.endc
.end
