* macro fixture
.include ../cells/giant_swing.spice
.include sar_input.spice
.include ibias_source.spice

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMREF vcm_src 0 0.9
RCM vcm_src vcm {vcm_ohm}

* source of the VCM reference
* The vcm_source bench raises it to that of a shared reference.
.param vcm_ohm=50

* bias from the microcontroller's mirror
* The mirror sits on its own supply so that only the pin current counts as the macro's.
XREF ibias_src vddb vss ibias_source current={ibias_ref} cut={ibias_cut}
.param ibias_ref=10u
.param ibias_cut=1
VIBIAS ibias_src ibias 0

* gain setting, 2 or 1
* A row at gain -1 sets gain = 1 for its runs; the decks drive GAIN low for 2 and high for 1.
.param gain=2

* entry's hold loop, run by the loop benches' hold rows
.param hold=0

* source impedances
RVIN vin_src vin 100
RPD pd_src pd 1k
RGAIN gain_src gain 1k
RTRACK track_src track 1k
RTRACKB trackb_src trackb 1k

* sampling load
XSAR vout track trackb cap vddb vss sar_input
