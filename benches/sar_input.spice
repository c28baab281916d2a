* sar_input
.subckt sar_input IN TRACK TRACKB CAP VDD VSS

* sampling gate, under 2 k at 0.9 V in the slow cold corner, carried mostly by the pfet there
XMSN IN TRACK CAP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP IN TRACKB CAP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sample capacitor, 2 pF at nominal mim density
XCS CAP VSS sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475
.ends sar_input
