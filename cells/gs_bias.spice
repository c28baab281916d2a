* gs_bias
.subckt gs_bias IBIAS PD PDB VBN VDD VSS

* ibias switch, open in power-down
* Its source sits at VBN, near 0.8 V, so at 1.62 V and -40 C the gate has little more than a
* threshold of overdrive. At w=10 the pin climbs to 1.47 V there, at w=40 the drop is under 80 mV.
XMS IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bias diode: 10 uA, the mirror unit of the tail and the sink; L = 2.915 past the
* length where the halo implant flattens gds/ID (sizer, build/sizing/sizes.json)
XMB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.355 l=2.915 ad=0.683 as=0.683 pd=5.29 ps=5.29

* vbn clamp, long for low leakage
XMC VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pd inverter, pull-up widened for the park gate load on pdb
* The pull-up is off in power-down. At minimum length it leaks 57 nA at ff and 85 C,
* and at 0.3 um about 3 pA, so it is drawn at 0.3 um.
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate
CW1 VBN VSS 20f
.ends gs_bias
