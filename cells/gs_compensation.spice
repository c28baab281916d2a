* gs_compensation: Miller capacitor with its nulling resistor, N1 to OUT.
* Sizes are the sizer's (python3 -m sizing, build/sizing/sizes.json) on the 5 nm grid.
.subckt gs_compensation N1 OUT VSS

* nulling resistor: Rz = 1.91 kohm = 1.6 / gm6 puts the zero in the left half-plane at
* 1.6 times the second pole; 1.41 um, a width that the kit characterises; body on VSS
XRZ N1 NZ VSS sky130_fd_pr__res_high_po w=1.41 l=7.095

* Miller capacitor: 1.33 pF, gm1 / (2 pi Cc) = 20 MHz, 6.8 MHz of loop crossover at beta 1/3;
* bottom plate on OUT, the low-impedance node
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=25.595 l=25.595
.ends gs_compensation
