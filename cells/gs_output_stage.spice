* gs_output_stage: pfet_01v8_lvt common source, nfet_01v8 sink.
* Sizes are the sizer's (python3 -m sizing, build/sizing/sizes.json) on the 5 nm grid.
.subckt gs_output_stage N1 OUT VBN VDD VSS

* common source: 100 uA, gm6 = 0.84 mS puts the second pole at 4.6 times the crossover
* into 2.3 pF; W/L chosen by the balance equation so VSG6 = VSG3 (no systematic offset);
* sized for 50 mV out of triode at VOUT = 1.3 V, 1.62 V and 85 C with the fast
* pfet_01v8_lvt (fs) by the 5 um tables; the schematic gives 40.3 mV there (make oppoint);
* eight equal fingers
XM6A OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6B OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6C OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6D OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6E OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6F OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6G OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71
XM6H OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.065 l=1.345 ad=4.0788 as=4.0788 pd=28.71 ps=28.71

* sink: 100 uA (10 uA of peak feedback current is under 10% of it), the bias diode's length,
* vdsat under 0.45 V at every headroom corner for the 0.5 V output floor; four fingers
XM7A OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.64 l=2.64 ad=2.2156 as=2.2156 pd=15.86 ps=15.86
XM7B OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.64 l=2.64 ad=2.2156 as=2.2156 pd=15.86 ps=15.86
XM7C OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.64 l=2.64 ad=2.2156 as=2.2156 pd=15.86 ps=15.86
XM7D OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.64 l=2.64 ad=2.2156 as=2.2156 pd=15.86 ps=15.86
.ends gs_output_stage
