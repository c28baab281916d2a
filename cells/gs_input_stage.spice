* gs_input_stage: nfet_01v8_lvt pair, pfet_01v8_lvt mirror load, nfet_01v8 tail.
* Sizes are the sizer's (python3 -m sizing, build/sizing/sizes.json) on the 5 nm grid.
.subckt gs_input_stage INP INN N1 VBN PARK PARKB VDD VSS

* pair: gm1 = 170 uS at 10 uA a side sets 20 nV/rtHz white; L = 2.46 for 41 dB first-stage
* gain; two fingers a side for a common-centroid quad. INN drives the diode side, so the
* loop through the inverting resistors closes with negative feedback.
XM1A N1M INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=11.16 l=2.46 ad=3.2364 as=3.2364 pd=22.9 ps=22.9
XM1B N1M INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=11.16 l=2.46 ad=3.2364 as=3.2364 pd=22.9 ps=22.9
XM2A N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=11.16 l=2.46 ad=3.2364 as=3.2364 pd=22.9 ps=22.9
XM2B N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=11.16 l=2.46 ad=3.2364 as=3.2364 pd=22.9 ps=22.9

* mirror load: long (3.495) for low gds and a 5.4 kHz flicker corner; two fingers a side for the
* common-centroid row; its VSG is the balance reference for M6 (lvt keeps N1 high enough for
* the pair at 1.62 V and -40 C)
XM3A N1M N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.555 l=3.495 ad=4.8009 as=4.8009 pd=33.69 ps=33.69
XM3B N1M N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.555 l=3.495 ad=4.8009 as=4.8009 pd=33.69 ps=33.69
XM4A N1 N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.555 l=3.495 ad=4.8009 as=4.8009 pd=33.69 ps=33.69
XM4B N1 N1M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.555 l=3.495 ad=4.8009 as=4.8009 pd=33.69 ps=33.69

* tail: 20 uA, about twice the bias diode's W at its length; vdsat plus VGS1 leaves 50 mV
* of margin under VCM at 1.62 V and 85 C with the slow nfet (fs), its thinnest corner
XM5A TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.175 l=2.64 ad=0.9207 as=0.9207 pd=6.93 ps=6.93
XM5B TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.175 l=2.64 ad=0.9207 as=0.9207 pd=6.93 ps=6.93

* first-stage short, on until the release
* It ties N1 to the mirror's diode while the amplifier wakes, so M6 follows the tail
* current as M7 follows VBN, and N1 starts at its balanced level when the loop closes.
* Both devices, because the pfet has no overdrive at sf and the nfet none at fs, 1.62 V
* and -40 C.
XMSHN N1M PARK N1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHP N1M PARKB N1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gs_input_stage
