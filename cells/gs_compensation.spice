* gs_compensation
.subckt gs_compensation N1 OUT VSS

* nulling resistor
* Rz = 1.6 / gm6 puts the zero in the left half-plane at 1.6 times the second pole. 1.41 um,
* a width that the kit characterises.
XRZ N1 NZ VSS sky130_fd_pr__res_high_po w=1.41 l=7.115

* miller capacitor
* Sets gm1 / Cc, so the loop at a feedback factor of 1/3 crosses over where the margin
* target allows. Bottom plate on OUT, the low-impedance node.
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=25.32 l=25.32
.ends gs_compensation
