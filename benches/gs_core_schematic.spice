* gs_core_schematic
* The drawn core carries no wire capacitors, because LVS refuses ideal elements. Their
* estimates live here, where only the schematic benches read them.
.include ../cells/gs_core.spice

.subckt gs_core_schematic INP INN OUT VBN PARK PARKB VDD VSS
XINPUT INP INN N1 VBN PARK PARKB VDD VSS gs_input_stage
XOUTPUT N1 OUT VBN PARK PARKB VDD VSS gs_output_stage
XCOMP N1 OUT VSS gs_compensation

* wire estimates, rounded up from the extraction of the drawn core (47 fF on N1, 44 fF on OUT)
CWN1 N1 VSS 50f
CWOUT OUT VSS 50f
.ends gs_core_schematic
