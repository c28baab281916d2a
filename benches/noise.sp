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

  * .noise gives zero, and no error, for a node that the circuit lacks, so a total that is not
  * positive stops the run
  let noise_wideband_uv = 0
  let noise_wideband_uv = 1e6 * onoise_total
  if noise_wideband_uv gt 0
    print noise_wideband_uv
  else
    echo "error: no noise reaches v(cap) from 100 Hz to 100 MHz"
    quit 1
  end

  noise v(cap) VIN dec 20 100 1meg
  let noise_uv = 0
  let noise_uv = 1e6 * onoise_total
  if noise_uv gt 0
    print noise_uv
  else
    echo "error: no noise reaches v(cap) from 100 Hz to 1 MHz"
    quit 1
  end
end
quit
.endc
.end
