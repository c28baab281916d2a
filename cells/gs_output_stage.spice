* gs_output_stage
.subckt gs_output_stage N1 OUT VBN VDD VSS

* common source, eight equal fingers
* 100 uA and its gm6 keep the second pole into the 2.3 pF load well above the crossover.
* W/L follows the balance equation (VSG6 = VSG3, no systematic offset) and keeps M6 out of
* triode at VOUT = 1.3 V, 1.62 V and 85 C with the fast pfet_01v8_lvt.
XM6A OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6B OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6C OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6D OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6E OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6F OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6G OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XM6H OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98

* sink, four fingers
* 100 uA, so the 10 uA of peak feedback current is under a tenth of it. The bias diode's
* length, and a vdsat under 0.45 V at every headroom corner for the 0.5 V output floor.
XM7A OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XM7B OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XM7C OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XM7D OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
.ends gs_output_stage
