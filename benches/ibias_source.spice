* ibias_source
.subckt ibias_source OUT VDDB VSS current=10u cut=1

* reference of the microcontroller, bench side only
IREF REF VSS PWL(0 {current} {cut} {current} {cut + 10n} 0)

* pfet_01v8 mirror, long and wide to stay saturated down to 1.62 V with vth near 1.13 V
XMR REF REF VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMO OUT REF VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ibias_source
