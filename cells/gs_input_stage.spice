* gs_input_stage
.subckt gs_input_stage INP INN N1 VBN PARK PARKB VDD VSS

* input pair
* gm1 set by the white-noise target at 10 uA a side, the length by the first stage's share of
* the open-loop gain. Two fingers a side for a common-centroid quad. INN drives the diode
* side, so the loop through the inverting string closes with negative feedback.
XM1A N1M INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=13.785 l=2.945 ad=3.9976 as=3.9976 pd=28.15 ps=28.15
XM1B N1M INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=13.785 l=2.945 ad=3.9976 as=3.9976 pd=28.15 ps=28.15
XM2A N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=13.785 l=2.945 ad=3.9976 as=3.9976 pd=28.15 ps=28.15
XM2B N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=13.785 l=2.945 ad=3.9976 as=3.9976 pd=28.15 ps=28.15

* mirror load
* Long for low gds and a low flicker corner, but short and narrow enough that the pole of its
* diode node stays well above the loop's crossover. Two fingers a side for the
* common-centroid row. Its VSG is the balance reference for M6, and lvt keeps N1 high enough
* for the pair at 1.62 V and -40 C.
XM3A N1M N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.425 l=2.71 ad=3.6033 as=3.6033 pd=25.43 ps=25.43
XM3B N1M N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.425 l=2.71 ad=3.6033 as=3.6033 pd=25.43 ps=25.43
XM4A N1 N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.425 l=2.71 ad=3.6033 as=3.6033 pd=25.43 ps=25.43
XM4B N1 N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.425 l=2.71 ad=3.6033 as=3.6033 pd=25.43 ps=25.43

* tail
* 20 uA, about twice the bias diode's width at its length. Its vdsat plus VGS1 keeps 50 mV
* under VCM at 1.62 V and 85 C with the slow nfet, its thinnest corner.
XM5A TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.02 l=2.64 ad=0.8758 as=0.8758 pd=6.62 ps=6.62
XM5B TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.02 l=2.64 ad=0.8758 as=0.8758 pd=6.62 ps=6.62

* first-stage short, on until the release
* It ties N1 to the mirror's diode while the amplifier wakes, so M6 follows the tail
* current as M7 follows VBN, and N1 starts at its balanced level when the loop closes.
* Both devices, because the pfet has no overdrive at sf and the nfet none at fs, 1.62 V
* and -40 C.
XMSHN N1M PARK N1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHP N1M PARKB N1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gs_input_stage
