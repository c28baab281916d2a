* gs_feedback
.subckt gs_feedback VIN INN OUT VCM GAIN PARK PARKB HOLD HOLDB STOP VDD VSS

* string
* Six equal 10 k units at 1.41 um, a width that the kit characterises. T2 (two units from
* VIN) gives gain -2 and T3 (three units) gain -1.
XU1 VIN S1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU2 S1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU3 T2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU4 T3 S4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU5 S4 S5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU6 S5 OUT VSS sky130_fd_pr__res_high_po w=1.41 l=42.215

* shunt at gain -1
* Three more units from T3 to VCM put 10 k at INN, as two units against four do at gain
* -2, so the feedback factor stays 1/3 and one compensation serves both gains.
XU7 SH VH1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU8 VH1 VH2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XU9 VH2 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=42.215

* gain inverter
* Standard devices, because GAIN is a rail-to-rail static level.
XMGP GAINB GAIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN GAINB GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap selects, g2 = nor(gain, stop) and g3 = nor(gainb, stop)
* STOP opens every tap and the shunt in the hold and while parked, so VIN reaches VCM only
* through the whole string.
XMA2P1 A2 GAIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2P2 G2 STOP A2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2N1 G2 GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2N2 G2 STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P G2B G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N G2B G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3P1 A3 GAINB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3P2 G3 STOP A3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3N1 G3 GAINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3N2 G3 STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3P G3B G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3N G3B G3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap switches
* Both ends sit at VCM, so they carry no signal current and set no gain. Sized like the
* input short, because a smaller switch adds resistance to the INN pole and a larger one
* junction capacitance.
XSG2N T2 G2 INN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG2P T2 G2B INN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSG3N T3 G3 INN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG3P T3 G3B INN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shunt switch
* Half the tap switch, because its junctions load T3 inside Rf at gain -2. Its resistance
* adds to the shunt's 30 k and raises the feedback factor by a few percent when cold and
* slow, which only adds margin, and the shunt carries no signal current.
XSSHN T3 G3 SH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSSHP T3 G3B SH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park gate, on from the end of the hold until the release
* Wide, so that the string's current and the slaved sink's error drop well under a mV. The
* nfet has a threshold of overdrive or less at 1.62 V and -40 C, so the pfet carries most of
* the conduction there and the nfet at sf.
XMPN OUT PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPP OUT PARKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6

* input short, on from the end of the hold until the release
* It holds INN at VCM so the pair is balanced while the amplifier wakes.
XMIN INN PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP INN PARKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold divider
* In the hold the shunt's three units run from OUT to VCM with INN at their first third, so
* the loop brings OUT to VCM at the feedback factor of both gains, from the supplies rather
* than from VCM. The switches are sized as the shunt switch and the tap switches, whose
* places they take in the loop.
XHON OUT HOLD SH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOP OUT HOLDB SH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHIN VH2 HOLD INN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHIP VH2 HOLDB INN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lead capacitor across Rf
* Its zero, a few times the crossover, returns the phase that the tap switch and the INN pole
* take, and it moves the crossover little. Bottom plate on OUT, the low-impedance node.
XCLEAD INN OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire estimates
CW1 INN VSS 20f
CW2 OUT VSS 10f
CW3 T2 VSS 5f
CW4 T3 VSS 5f
.ends gs_feedback
