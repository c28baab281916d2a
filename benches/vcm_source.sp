giant_swing vcm_source: power-down edges with VCM from a shared reference, at both gains
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* shared reference
* 1 kOhm with 10 pF at the pin, a divider or a buffer shared with the SAR and other channels.
* The source's value is read back, because the fixture sets its own first.
.param vcm_ohm=1k
CVCMPIN vcm 0 10p
VOHMVALUE ohm_value 0 {vcm_ohm}

* stimulus, as in the wakeup bench
VIN vin_src 0 PWL(0 0.775 11u 0.775 11.01u 1.025 21u 1.025 21.01u 0.7 31u 0.7 31.01u 1.1
+ 41u 1.1 41.01u 0.65 51u 0.65 51.01u 1.15 61u 1.15 61.01u 0.5 71u 0.5 71.01u 1.3)
VPD pd_src 0 PWL(0 {vdd} 3u {vdd} 3.01u 0 10u 0 10.3u {vdd} 13u {vdd} 13.01u 0 20u 0 20.01u {vdd}
+ 23u {vdd} 23.01u 0 30u 0 30.5u {vdd} 33u {vdd} 33.5u 0 40u 0 40.01u {vdd}
+ 43u {vdd} 43.01u 0 50u 0 50.3u {vdd} 53u {vdd} 53.01u 0 60u 0 60.01u {vdd}
+ 63u {vdd} 63.01u 0 70u 0 70.5u {vdd} 73u {vdd} 73.5u 0)
VGAIN gain_src 0 PWL(0 0 41u 0 41.01u {vdd})
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cap) v(vcm) v(ohm_value)
tran 2n 80u
meas tran vcm_source_ohm find v(ohm_value) at=1u
wrdata vcm_source.txt v(cap) v(vcm)
quit
.endc
.end
