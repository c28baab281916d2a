* gs_feedback
.subckt gs_feedback VIN INN OUT VCM PD PDB VDD VSS

* rin, two 10 k units at a width the kit characterises
XRIN1 VIN NIN VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRIN2 NIN INN VSS sky130_fd_pr__res_high_po w=1.41 l=42.215

* rf, four units equal to those of rin for ratio matching
XRF1 INN NF1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRF2 NF1 NF2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRF3 NF2 NF3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.215
XRF4 NF3 OUT VSS sky130_fd_pr__res_high_po w=1.41 l=42.215

* park gate, under 0.5 k at vcm in the slow cold corner
* The nfet has a threshold of overdrive or less at 1.62 V, so the pfet carries most of the
* conduction there. The nfet length of 0.5 um beats minimum length at that corner.
XMPN OUT PD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPP OUT PDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58

* wire estimates
CW1 INN VSS 20f
CW2 OUT VSS 10f
.ends gs_feedback
