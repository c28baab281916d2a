* gs_core
.include gs_input_stage.spice
.include gs_output_stage.spice
.include gs_compensation.spice

.subckt gs_core INP INN OUT VBN PARK PARKB VDD VSS
XINPUT INP INN N1 VBN PARK PARKB VDD VSS gs_input_stage
XOUTPUT N1 OUT VBN PARK PARKB VDD VSS gs_output_stage
XCOMP N1 OUT VSS gs_compensation
.ends gs_core
