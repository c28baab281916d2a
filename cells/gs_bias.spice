* gs_bias
.subckt gs_bias IBIAS PD PDB VBN VDD VSS

* bias diode: 10 uA, the mirror unit of the tail and the sink; L = 2.64 past the
* length where the halo implant flattens gds/ID (sizer, build/sizing/sizes.json)
XMB IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.065 l=2.64 ad=0.8888 as=0.8888 pd=6.71 ps=6.71

* diode switch, open in power-down
* It closes the diode's gate to its drain instead of carrying the IBIAS current, so it
* drops nothing and the pin sits at VBN. lvt devices, because at 1.62 V and -40 C an
* nfet_01v8 with its source near 0.85 V has no overdrive. The pfet is 1 um long, because
* at 0.35 um it leaks 1.5 uA into the pin in power-down at fs, 1.98 V and 85 C.
XMSN IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP IBIAS PD VBN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
