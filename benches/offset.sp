giant_swing offset: output offset referred to the input, one mismatch sample a run
.include fixture.spice
XDUT vin vcm pd gain ibias vout vdd vss giant_swing

* stimulus
VIN vin_src 0 0.9
VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0

.control
set num_threads=1
save v(vout) v(vcm)
tran 10n 10u
meas tran read_out find v(vout) at=10u
meas tran read_cm find v(vcm) at=10u

* the noise gain is 3 at VIN = VCM
let vos_mv = 1e3 * (read_out - read_cm) / 3
print vos_mv
quit
.endc
.end
