* gs_output_stage
.subckt gs_output_stage N1 OUT VBN VDD VSS

* common source, eight equal fingers
* 100 uA and gm6 = 0.84 mS put the second pole about five times above the crossover into
* 2.3 pF. W/L follows the balance equation (VSG6 = VSG3, no systematic offset) and keeps M6
* out of triode at VOUT = 1.3 V, 1.62 V and 85 C with the fast pfet_01v8_lvt.
XM6A OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6B OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6C OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6D OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6E OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6F OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6G OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44
XM6H OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.93 l=1.335 ad=4.0397 as=4.0397 pd=28.44 ps=28.44

* sink, four fingers
* 100 uA, so the 10 uA of peak feedback current is under a tenth of it. The bias diode's
* length, and a vdsat under 0.45 V at every headroom corner for the 0.5 V output floor.
XM7A OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.665 l=2.635 ad=2.2229 as=2.2229 pd=15.91 ps=15.91
XM7B OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.665 l=2.635 ad=2.2229 as=2.2229 pd=15.91 ps=15.91
XM7C OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.665 l=2.635 ad=2.2229 as=2.2229 pd=15.91 ps=15.91
XM7D OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.665 l=2.635 ad=2.2229 as=2.2229 pd=15.91 ps=15.91
.ends gs_output_stage
