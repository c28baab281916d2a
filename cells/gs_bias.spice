* gs_bias
.subckt gs_bias IBIAS PD PARK PARKB HOLD HOLDB STOP VBN VDD VSS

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

* pd buffer
* PD enters this gate and no other, so every gate below sees the same edge however slow PD is.
XMI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias detector
* A fifth of the diode against a long pfet of at most 1 uA: NOBIAS rises once VBN is gone,
* so an entry without IBIAS parks at once instead of waiting on a timer that cannot run.
XMKN NOBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=2.64 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMKP NOBIAS VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P BIASOK NOBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2N BIASOK NOBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* done = not (e and biasok)
XMD1P1 DONE E VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1P2 DONE BIASOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N1 DONE E D1M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1N2 D1M BIASOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* park = (pdi and done) or t
XMI4P TB T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4N TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1P1 NA PDI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1P2 NA DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1N1 NA PDI A1M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA1N2 A1M DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2P1 PARK NA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2P2 PARK TB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2N1 PARK NA A2M VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA2N2 A2M TB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA3P PARKB PARK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3N PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias on = not (pdi and park)
* The bias stays on through the hold, and falls only once the output is parked.
XMB1P1 BIASON PDI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P2 BIASON PARK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N1 BIASON PDI B1M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1N2 B1M PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2P BIASOFF BIASON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N BIASOFF BIASON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold = pdi and not park
XMH1P1 H1M PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1P2 HOLD PARK H1M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1N1 HOLD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH1N2 HOLD PARK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2P HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2N HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stop = pdi or park, which opens the tap and shunt switches
XMS1P1 STOP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1P2 STOP PARKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1N1 STOP PDB S1M VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS1N2 S1M PARKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* release timer
* Precharged in power-down and discharged by a narrow bias mirror once the bias is up. The
* mirror takes the bias diode's length, so its current follows the diode's by width alone.
* About 1 pF, so the release follows the bias settling by well over its 30 ns.
XMTP T BIASON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* entry timer
* Precharged while active and discharged through two narrow bias mirrors in series while PD
* is high. About half the release timer's current into half its MIM, so the hold lasts about
* as long as the release delay, several times the hold loop's settling. PARK then clamps it
* low, so leakage cannot raise it during a long park.
XMEP E STOP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMES E PDI ES VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1 ES VBN ES2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 ES2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEH E PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE E VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire estimate
CW1 VBN VSS 20f
.ends gs_bias
