* gs_output_stage
.subckt gs_output_stage N1 OUT VBN PARK PARKB VDD VSS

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
XM7A OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XM7B OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XM7C OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XM7D OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12

* sink slaved to the common source while parked
* Four M6 fingers feed a diode of two M7 fingers, so M7 carries what M6 carries whatever N1
* does while the bias comes up or falls, and the park gate takes only the replica's error.
* Half of M6 rather than a quarter, because the sink's gates then follow N1 twice as fast.
XMR6A R6 NR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XMR6B R6 NR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XMR6C R6 NR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XMR6D R6 NR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.7 l=1.405 ad=4.263 as=4.263 pd=29.98 ps=29.98
XMR7A R7 R7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12
XMR7B R7 R7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64 ad=2.1083 as=2.1083 pd=15.12 ps=15.12

* replica enable, in the drain
* A pfet, because an nfet with its source at the diode's 0.8 V drops enough at 1.62 V and
* -40 C to take the replica out of step with M6.
XMRE R7 PARKB R6 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica gate switch
* The replica's gates join N1 only while parked, so the active loop does not see them. NR
* floats when open rather than being pulled to VDD, because an open switch with VDD across
* it leaks hundreds of nA into N1 at 85 C.
XMNRN N1 PARK NR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNRP N1 PARKB NR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink gate, from VBN or from the replica
XMGS R7 PARK G7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGB VBN PARKB G7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gs_output_stage
