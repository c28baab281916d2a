* gs_output_stage: pfet_01v8_lvt common source, nfet_01v8 sink, power-down pull-up of N1.
* Sizes are the sizer's (python3 -m sizing, build/sizing/sizes.json) on the 5 nm grid.
.subckt gs_output_stage N1 OUT VBN PDB VDD VSS

* common source: 100 uA, gm6 = 0.8 mS puts the second pole at 4.5 times the crossover
* into 2.3 pF; W/L chosen by the balance equation so VSG6 = VSG3 (no systematic offset);
* eight equal fingers
XM6A OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6B OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6C OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6D OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6E OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6F OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6G OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66
XM6H OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.04 l=1.305 ad=3.4916 as=3.4916 pd=24.66 ps=24.66

* sink: 100 uA (10 uA of peak feedback current is under 10% of it), the bias diode's length,
* vdsat under 0.45 V at 1.62 V and -40 C for the 0.5 V output floor; four fingers
XM7A OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.885 l=2.915 ad=1.7066 as=1.7066 pd=12.35 ps=12.35
XM7B OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.885 l=2.915 ad=1.7066 as=1.7066 pd=12.35 ps=12.35
XM7C OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.885 l=2.915 ad=1.7066 as=1.7066 pd=12.35 ps=12.35
XM7D OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.885 l=2.915 ad=1.7066 as=1.7066 pd=12.35 ps=12.35

* holds N1 at VDD in power-down, so M6 is off; minimum size, it only charges N1
XM8 N1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gs_output_stage
