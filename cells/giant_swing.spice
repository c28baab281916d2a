* giant_swing
.include gs_bias.spice
.include gs_core.spice
.include gs_feedback.spice

.subckt giant_swing VIN VCM PD GAIN IBIAS VOUT VDD VSS
XBIAS IBIAS PD PARK PARKB HOLD HOLDB STOP VBN VDD VSS gs_bias
XCORE VCM INN VOUT VBN PARK PARKB VDD VSS gs_core
XFEEDBACK VIN INN VOUT VCM GAIN PARK PARKB HOLD HOLDB STOP VDD VSS gs_feedback
.ends giant_swing
