* gs_bias
.subckt gs_bias IBIAS PD PARK PARKB VBN VDD VSS

* bias diode
* 10 uA, the mirror unit of the tail and the sink. Its length, shared with them, is past the
* lengths where the halo implant flattens gds/ID.
XMB IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.915 l=2.64 ad=0.8453 as=0.8453 pd=6.41 ps=6.41

* diode switch, open in power-down
* It closes the diode's gate to its drain and carries none of the IBIAS current, so its
* resistance drops nothing. lvt devices, because an nfet_01v8 with its source near 0.85 V
* has no overdrive at 1.62 V and -40 C. The pfet is 1 um long, because a short one leaks
* into the pin in power-down with the fast pfet at 1.98 V and 85 C.
XMSN IBIAS BIASON VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP IBIAS BIASOFF VBN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn clamp, long for low leakage
XMC VBN BIASOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* park = pd or t
* PD enters here and nowhere else, so the output is parked before the bias can fall,
* however slow the PD edge.
XMNP1 X1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP2 X T X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN1 X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 X T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1P PARK X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1N PARK X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2P PARKB PARK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2N PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias on = not (pd and park)
XMBP1 BIASON PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 BIASON PARK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 BIASON PD Y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN2 Y1 PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP BIASOFF BIASON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON BIASOFF BIASON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release timer
* Precharged in power-down and discharged by a narrow bias mirror once the bias is up. The
* mirror takes the bias diode's length, so its current follows the diode's by width alone.
* About 1 pF, so the release follows the bias settling by well over its 30 ns.
XMTP T BIASON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimate
CW1 VBN VSS 20f
.ends gs_bias
