Design notes
============

Each entry is a failure met while building the design, with its cause and
the fix. Figures are from ngspice runs of the schematic unless an entry says
otherwise.

Bias and power-down
-------------------

IBIAS switch too narrow
   At w = 10 um the series switch in gs_bias dropped so much at ss_1v62_m40c
   that the IBIAS pin rose to 1.47 V, out of the bench mirror's compliance.
   Its source sits at VBN, near 0.8 V, so the gate has little more than a
   threshold of overdrive at 1.62 V. The switch is 40 um wide, which keeps the
   drop under 80 mV (block run of gs_bias at ss_1v62_m40c).

Series IBIAS switch without overdrive
   The 40 um switch still failed at ss_1v62_m40c and at fs, 1.62 V, −40 C. Its
   source sits at VBN (0.86 V), so its gate has 0.76 V against a threshold of
   about 0.91 V with body bias. The pin rose to 1.51 V, the bench mirror left
   saturation and delivered 7.65 uA (fs, 1.62 V, −40 C). The earlier note
   judged the drop from a block run at the wrong bias. The switch now closes
   the diode's gate to its drain, so it carries no DC current and drops
   nothing, and the pin sits at VBN. The delivered current is 9.956 to
   9.996 uA at tt, ss_1v62_m40c, ff_1v98_85c and fs, 1.62 V, −40 C (`signoff
   sim` of the supply bench, schematic).

Leaky diode switch
   The first diode switch had a pfet_01v8_lvt of 0.35 um in parallel with the
   nfet. In power-down the pin sits at VDD and that pfet leaked 1.5 uA into it
   at fs, 1.98 V, 85 C, over the power-down row. At 1 um it leaks 25 nA and the
   power-down current there is 0.21 uA.

PD inverter pull-up leakage
   At minimum length the inverter's pfet_01v8 pull-up, off in power-down,
   leaked 57 nA at ff_1v98_85c. At L = 0.3 um it leaks about 3 pA.

Park gate nfet does not conduct at the slow cold corner
   At VCM and ss_1v62_m40c the park gate's nfet_01v8_lvt has almost no
   overdrive, so the pfet_01v8_lvt carries the current. The pfet is 64 um wide
   at L = 0.35 um (Ron 182, 364, 244 and 142 Ω at tt, ss_1v62_m40c,
   ss_1v62_85c and ff_1v98_85c). At 56 um it reached 492 Ω at the sf crossing.

Core and compensation
---------------------

Input pair polarity
   With INN on the output side of the mirror, the loop through Rin and Rf
   closes with positive feedback. INN drives M1, on the diode side of the
   mirror, so N1 and then VOUT move against INN.

Body of the nulling resistor
   res_high_po has a body terminal. gs_compensation has a VSS port for it
   instead of leaving it floating.

Benches and measurement
-----------------------

Noise deck read the wrong plot
   After ``noise`` the integrated totals are in the current plot. A
   ``setplot previous`` before the read made the deck fail, so it was removed.

Unquoted waveform column in a post command
   ``--column v(cap)`` is a syntax error in sh. The column is quoted.

Waveform reader
   A blank header line crashed the reader, and a file without a time scale
   was accepted. Both now stop with a clear error and a non-zero exit.

Cube of a negative voltage
   ``v(x)^3`` in ngspice gives ``|x|^3`` for negative ``x``, so a test
   signal built that way had no odd harmonic. The measurement tests build
   their tones with explicit products.

Sizer
-----

Lengths driven to their lower bound
   With gm/ID and gds/ID held constant in each pass, the gain constraint held
   no channel length, so gate area drove every length to its lower bound and
   the next pass found much higher gds/ID there. Each pass now fits local
   monomials in current density and length (gm/ID, gds/ID, Vdsat, VGS and
   Cgg/W) and limits each step.

Two local optima in the mirror length
   gm/gds of nfet_01v8 is not monotonic in length at the mirror's density
   (149 at 0.7 um, 132 at 2.0 um and 151 at 4.0 um, from the tt table), an
   effect of the halo implant. Starts ended with the bias diode at 1.5 um or
   at 2.9 um, with objectives of 251.5 and 248.9. The mirror length of the
   bias diode, tail and sink has a lower bound of 2.0 um, past that region.

Oscillating passes
   A fixed step limit of a factor of 2 left the passes hopping between the
   corners of the fits. The limit is now a factor of 4 in the first pass,
   then 2, then narrows by half from the fourth pass, and the fits take
   secant slopes over the same span, so a pass sees the trend over the
   region that it may reach.

Flat valley of the mirror
   With 10 um² of area weighed as 1 uA, the output current left its
   100 uA floor and the mirror length floated: starts ended 2.5% apart with
   objectives within 0.05%. At 20 um² for 1 uA the output current sits on its
   floor and the small, large and six of ten random starts agree within 1.5%.
   Random starts 3, 5, 8 and 9 still stop 3.3%, 12.5%, 14.0% and 5.1% away,
   with the mirror and M6 widths apart, and stay listed as misses.

Wild starts off the tables
   A random start could ask for a current density beyond the sweep, and the
   spline extrapolated a negative Vdsat, so the fit took the logarithm of a
   negative number and the pass returned NaN. Densities are held at the
   ends of the sweep, and a quantity that is not positive stops the sizing
   with its device and bias named.
