* gs_feedback
.subckt gs_feedback VIN INN OUT VCM PARK PARKB VDD VSS

* rin, two 10 k units at a width the kit characterises
XRIN1 VIN NIN VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRIN2 NIN INN VSS sky130_fd_pr__res_high_po w=1.41 l=42.215

* rf, four units equal to those of rin for ratio matching
XRF1 INN NF1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRF2 NF1 NF2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRF3 NF2 NF3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRF4 NF3 OUT VSS sky130_fd_pr__res_high_po w=1.41 l=42.215

* park gate, on until the release
* It also takes the difference of M6 and M7 while both come up after PD falls, so it is
* wider than the 0.5 k of the parked level needs. The nfet has a threshold of overdrive or
* less at 1.62 V and -40 C, so the pfet carries most of the conduction there; the nfet
* carries it at the sf crossing.
XMPN OUT PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPP OUT PARKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6

* input short, on until the release
* It holds INN at VCM so the pair is balanced while the amplifier wakes, and takes the
* current that VIN drives through Rin, so none of it crosses the park gate.
XMIN INN PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP INN PARKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
CW1 INN VSS 20f
CW2 OUT VSS 10f
.ends gs_feedback
