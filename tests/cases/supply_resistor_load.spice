* giant_swing
* Known loads in place of the macro: 100 uA from VDD at 1.8 V, and the
* bench mirror's 10 uA into IBIAS through a resistor that keeps it in saturation.
.subckt giant_swing VIN VCM PD GAIN IBIAS VOUT VDD VSS
RSUPPLY VDD VSS 18k
RBIAS IBIAS VSS 50k
RINPUT VIN VCM 60k
ROUTPUT VOUT VCM 1k
.ends giant_swing
