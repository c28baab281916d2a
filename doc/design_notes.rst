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

Wake-up pulled VOUT off the park level
   With every part released on the one PD edge, the sink was up in about
   20 ns while N1 still sat at VDD, so VOUT fell to 0.27 V at tt before M6
   conducted, then overshot. The wakeup bench, now waking four times both
   ways, read excursions of 397 to 627 mV at tt. The release is now timed
   (see the next three entries and the design review).

Follower wake-up starved M6
   The first proposal woke the amplifier as a unity follower (a switch from
   OUT to INN) held by the park gate. The current that VIN drives through Rin
   crossed the follower, so the loop asked M6 for less than nothing and N1
   stayed near VDD at ss and sf, 1.62 V, −40 C, with excursions of 300 to
   450 mV at the release in simulation. It was dropped before it was built.
   INN is now held at VCM by a switch of its own, which takes the Rin
   current, and N1 is tied to the mirror's diode, so M6 follows the tail
   current as M7 follows VBN.

First-stage short without overdrive
   The first-stage short was a pfet_01v8_lvt alone. At sf, 1.62 V, −40 C the
   mirror's diode sits near 0.77 V, the pfet had no overdrive, N1 drifted
   down and the park gate held OUT 70 mV above VCM before the release. A
   nfet_01v8_lvt beside it covers that corner and the pfet covers fs, where
   the nfet has none (excursion 28 mV at sf, 1.62 V, −40 C afterwards).

Bias fell before the park gate closed
   The VBN clamp followed PD directly, so with a PD edge of 100 to 500 ns the
   bias was falling while the loop was still closed and unparked, and VOUT
   overshot by up to 85 mV at fs, 1.98 V, 85 C. PD now enters only the gate
   that makes PARK, and the bias is switched off by NOT(PD AND PARK). The
   entries with 300 and 500 ns PD edges in the wakeup bench read under
   4 mV.

PD inverter pull-up leakage
   At minimum length the inverter's pfet_01v8 pull-up, off in power-down,
   leaked 57 nA at ff_1v98_85c. At L = 0.3 um it leaks about 3 pA.

Park gate nfet does not conduct at the slow cold corner
   At VCM and ss_1v62_m40c the park gate's nfet_01v8_lvt has almost no
   overdrive, so the pfet_01v8_lvt carries the current. The pfet is 64 um wide
   at L = 0.35 um (Ron 182, 364, 244 and 142 Ω at tt, ss_1v62_m40c,
   ss_1v62_85c and ff_1v98_85c). At 56 um it reached 492 Ω at the sf crossing.

Quiet VCM
---------

These were met while ordering the power-down so that VCM, driven from 1 kOhm
and 10 pF, stays within 20 mV (vcm_source bench, schematic, gs_bias,
gs_core and gs_feedback from their cells, runs of 2026-12-25). On the landed
sequence that bench read 74 to 128 mV.

Slower bias only spread the wake-up's charge
   In power-down N1 and the mirror's diode float to about VDD − 0.09 V, and on
   waking they must fall about 0.6 V across Cc, M6's gate and the mirror's
   gates (about 4 pF) on the tail current alone, while M7 follows VBN within
   30 ns. M7 sinks about five times the tail current meanwhile, so the park
   gate carried 115 uA (ff_1v62_m40c). A 10 pF capacitor on VBN, and then a
   current-limited diode switch as well, still left 52 and 42 uA, because a
   slower bias moves the same charge. The sink now follows M6 through a
   replica while parked, which took the wake-up kicks to 8 to 16 mV.

Soft park through Rf
   A first entry cut the bias at once, slaved the sink and let the output
   reach VCM through Rf, with INN held at VCM and the taps still closed. The
   replica's error grows at low current (M7 carried 1.19 times M6 at 1 uA per
   finger, from the different drain voltages of the replica and the stage),
   and 1.5 uA through 30 kOhm took the output 54 mV under VCM on entry at
   ff_1v62_m40c. That entry also drew VIN's current through the input units
   into VCM, 13 uA at gain −1. The entry now holds the loop on the bias, at
   the shunt's first third, until a timer parks it.

Starved entry timer
   A starved lvt pfet charging 0.3 pF timed the first hold at 90 ns at
   ff_1v62_m40c instead of the 0.6 us or more that the output needs, and the
   park then took 27 mV. The entry timer now runs on bias mirrors like the
   release timer, so its spread is the bias current's.

Replica gate switch fought its pull-up
   With the replica's gates pulled to VDD by a pfet on PARK while open, that
   pfet turned on before the gate switch opened and pulled N1 up at the
   release: the output dipped 49 mV at ff_1v62_m40c. The pull-up was weakened
   first, and then removed (next entry).

Replica gate switch leaked into N1
   With its far side held at VDD, the open gate switch leaked 244 nA into N1
   at ff_1v98_85c and 402 nA at fs, 1.98 V, 85 C, −1.6 and −2.7 mV at the
   input, and the function row read −5.47 mV (design review of the ordered
   power-down, finding 1). The replica's gates now float while the switch is
   open, so it has no voltage across it, and a pfet in the replica's drain
   stops its current instead (function −0.58 mV at ff_1v98_85c and −0.77 mV
   at fs, 1.98 V, 85 C).

Replica enable starved at the slow cold corner
   An nfet_01v8_lvt enable in the replica's drain sat with its source at the
   diode's 0.82 V, so with body bias it had little overdrive at
   ss_1v62_m40c, squeezed the replica out of saturation and let M7 carry
   17% less than M6. The park gate then carried 16 uA while waking and the
   kick read 17.5 mV. A pfet_01v8_lvt enable sees the full drain voltage as
   its overdrive and brings the error back to about 1%.

Quarter-size replica too slow on the first wake
   The first wake-up after a long park starts with N1 at VDD, so Cc's charge
   (−14 uA) and then the sink's lag behind M6 (+17 uA) reached VCM, and the
   kick read 17.3 mV at tt with a replica a quarter of M6. At half of M6 the
   sink's gates follow twice as fast and the worst kick is 11.7 mV over the
   five corners.

Entry timer without IBIAS
   The entry timer runs on the bias, so with IBIAS lost while active a PD
   edge never parked the output: VOUT drifted from 1.30 to 1.13 V and the
   supply drew 14 to 18 uA (design review of the ordered power-down, finding
   2). A detector, a fifth of the bias diode against a long pfet, now ends
   the hold at once when VBN is gone.

Sink behind M6 at the park, slow NMOS
   At fs, 1.62 V, −40 C the VCM kick read 18.3 mV (``make crossings``),
   against 11.6 mV at the five corners. The bias is cut at the park, N1 rises
   and M6 falls from 113 to 47 uA in 20 ns, while the slaved sink, through a
   slow NMOS diode, is still at 71 uA, so VCM dips 17 mV for about 50 ns. A
   dummy beside the park gate (0.8 mV less) and a clamp on VBN 24 times
   longer (1.6 mV less) were tried on the schematic and not kept. The
   crossing is now the sixth corner of signoff/giant_swing.toml, so the row
   is held there in CI.

Model sweep stopped on the whole macro
   The model bench's closed-loop DC sweep runs at reltol = 1e-9. With the
   gates and timers of the ordered power-down the macro's operating point no
   longer converged at that tolerance (the model rows gave no value), and at
   1e-8 one point in a few hundred still needed gmin stepping, whose
   "failed" note stopped the run. The sweep runs at 1e-8, 10 pV and 10 fA
   with 1000 iterations a point, and a point that a later homotopy step
   completes is accepted (model/decks.py, with its tests).
   The model bench then passes at tt, ss_1v62_m40c, ss_1v62_85c and
   ff_1v62_m40c, but not yet at ff_1v98_85c (the sweep stops, and at gain −1
   its output is not monotonic) nor at fs_1v62_m40c at gain −2 (settling
   13% off the transistors against 10%). ``make records`` was not run again.

Core and compensation
---------------------

Input pair polarity
   With INN on the output side of the mirror, the loop through Rin and Rf
   closes with positive feedback. INN drives M1, on the diode side of the
   mirror, so N1 and then VOUT move against INN.

Body of the nulling resistor
   res_high_po has a body terminal. gs_compensation has a VSS port for it
   instead of leaving it floating.

Second gain setting
-------------------

These were met while adding GAIN (the tap and shunt switches, the lead
capacitor and the rows at gain −1).

Tap switch took the margin
   With SG2 in the INN path the loop bench read 55.55 to 57.51 degrees at
   gain −2 and 57.13 to 57.88 at gain −1 at ff_1v62_m40c (schematic feedback
   network, extracted core), against 58.4 without the switch. The switch's
   resistance and junctions add to the INN pole, and no size avoids it. An
   ideal capacitor across Rf in a prototype of the network gave 59.5 to 61.4
   degrees at 60 fF, 63.2 to 65.1 at 120 fF and 67.7 to 69.5 at 200 fF, with
   the crossover moved by under 0.5 MHz. A 7 × 7 um MIM (about 100 fF) is
   drawn across Rf, with its bottom plate on OUT.

Fixture default overrode the run's gain
   loop_schematic.sh writes the run's header ahead of the bench deck, and
   the fixture's default ``.param gain=2`` then came last and won, so the
   gain −1 schematic rows measured gain −2. The script states the run's gain
   again ahead of ``.end``, the deck prints the gain that it ran, and own
   rows hold that figure in each setting. The model bench met the same trap
   in its assembled decks and drops a deck's parameter that the header sets.

Settle bench stepped by half
   With the VIN step written as 0.125 V over the gain magnitude the output
   stepped 0.25 V, and the post's 0.1 V minimum step could not see it. The
   step is 0.25 V over the gain, and the post refuses a step under 0.45 V.

Reported VIN current showed its smallest value
   The power-down VIN current at VCM (a fraction of a nA) stood beside the
   currents at the ends of the range under one name, and the reported row
   showed the smallest. The level at VCM now prints as pd_vin_mid_ua, and
   each setting has its own row.

Sizer spent the lead capacitor's margin
   Once the lead zero entered the phase-margin constraint, sizing to the
   old target of 65 degrees cut Cc from 1.33 to 0.95 pF and the predicted
   margin fell to 56.7 degrees. The lead loosens the constraint and the
   solver traded it for area and current. The target is now 70 degrees,
   where the constraint keeps Cc where it was.

Half the pair's gate made the pair look cheap
   Counting half of M1's gate capacitance at INN in the constraint (the
   share that a differential pair presents) let the pair grow by 11% in W
   and 9% in L. The constraint counts the whole gate, as a conservative
   bound, and only the prediction counts half.

The old 4.5 degrees were mostly the mirror
   The sizer read the margin 4.5 degrees high before any switch was added,
   and most of that was the mirror's diode node (about 1.09 pF against gm3
   = 84 uS, a pole near 12 MHz), not the INN pole. The prediction now holds
   the mirror's pole and zero. On the schematic loop at tt, 1.09 pF more on
   N1M cost 4.7 degrees against 3.7 in the model, 100 fF on INN 2.7 against
   2.8, and removing the lead capacitor 6.1 and 4.6 degrees at the two gains
   against 6.9 and 5.4.

Model fit at gain −1 bent by the shunt switch
   With INN left open the shunt switch carried current and its resistance
   bent the feedback network's fit by 250 uV. The fit is taken along the
   closed-loop line, where T3 stays at VCM, with ±2 mV offsets.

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

GAIN edge past the end of the record
   measure/gain_change.py sorted the window end in among the GAIN edges and
   cuts, so an edge given after the end crashed with an index error instead
   of a plain refusal. The end is now placed last, and an edge or cut at or
   past it is refused.

Crossings hid a failed run
   To keep a missed row's figure, reports/crossings.py was changed to read
   the values of any run that wrote them, and then no longer reported a run
   that exited non-zero, so a bench that failed part way would have left its
   rows out of the record without a word. A run's values are still kept, and
   its exit status is listed among the failed runs beside them.

Waveform record cut short
   A wrdata line cut inside its last number, but ended with a newline, was
   read as a valid point, and THD came out at −43.6 dBc. The reader now
   refuses a field printed unlike the rest of the file and a record that ends
   before the transient's stop time, which each post command passes with
   --stop.

Cube of a negative voltage
   ``v(x)^3`` in ngspice gives ``|x|^3`` for negative ``x``, so a test
   signal built that way had no odd harmonic. The measurement tests build
   their tones with explicit products.

Loop of the wrong sign read a normal margin
   The loop bench took the margin as 180 degrees plus the phase at crossover
   less the phase at 10 Hz. ngspice's ``cph`` unwraps from 10 Hz, where a loop
   of the wrong sign reads 180 degrees, so the subtraction hid the sign. A
   copy of the bench with the core's output inverted at AC alone read
   72.1 degrees at tt and met the pm row. The phase at 10 Hz is now held
   within 5 degrees of 0 (the amplifier reads −0.04 to −0.13 degree at the
   five corners), and the margin is 180 degrees plus the phase at crossover.
   Past the limit the deck prints an error and exits 1, and the same copy is
   not measured. Every margin fell by its 10 Hz phase, about 0.1 degree.

Noise of a missing node read as zero
   ``noise`` on a node that the circuit lacks gives a total of zero and no
   error, and a copy of the noise bench that named such a node met the
   200 uVrms row at tt with 0 uV. The deck now prints an error and exits 1
   when either total is not positive.

Comparison read as a redirect
   In the control language ``let ok = abs(x) < 5`` takes its input from a
   file named 5. The decks compare with ``lt`` and ``gt``.

Overload at the supply rails left gain −1 in control
   The first overload bench held VIN at 0 V and at VDD. At gain −1 the ideal
   output is 1.8 V less VIN, so with VIN at VDD of 1.62 V the loop held the
   output at 0.18 V with INN 0.2 mV from VCM, and at 1.98 V with VIN at 0 V it
   held 1.79 V, so those returns measured a settle and not a recovery. VIN is
   now held 0.3 V past each rail, which puts the ideal output past both rails
   at every supply. INN then stood at least 47 mV from VCM in every hold at
   tt, ss_1v62_m40c and ff_1v98_85c.

Overload slots refused where they met
   measure/overload.py first required every overload, return and window end
   to increase strictly, so a window that ended at the next overload, as the
   bench's do, was refused. A window's end may now equal the next overload.

Rail excursion read as a missing prefix
   signoff took 1.75 mV beyond VSS, against the 300 mV row, for a figure
   printed without its prefix. The figure is in mV, and the bench lists it in
   as_printed.

Model
-----

These were met while fitting the closed-loop model (model/) to the model
bench's block runs at tt, gs_core extracted.

Distortion of the sampling gate left out
   The first model stopped at VOUT and read −95.97 dBc against the thd
   bench's −93.21 dBc on the capacitor. The same transient read −95.94 dBc at
   VOUT, so the extra HD2 (−93.8 against −97.1 dBc) comes from the SAR's lvt
   gate, whose on-resistance runs from 770 to 310 Ohm over the swing while it
   carries the capacitor's current. The model now carries the gate's
   resistance against level, from a block run of sar_input, and the capacitor
   behind it, and reads −93.59 dBc. At ss_1v62_m40c, with 1.4 kOhm of gate,
   the gate sets most of the THD on the capacitor (−82.9 dBc there against
   −93.0 dBc at VOUT, model).

Gate resistance as a polynomial
   A degree-6 Chebyshev fit of the gate's resistance was 4.9% off, because
   the resistance turns sharply near 0.6 V where the nfet hands the current to
   the pfet. The resistance is kept as the swept table under a cubic spline.

Static curve at the ends of the sweep
   A degree-9 fit of V(INN) − VCM left 0.15 uV rms at ss_1v62_85c and 0.87 uV
   at the ends, where M6 nears triode at 1.62 V. Degree 13 leaves under 3 nV
   rms at every corner, and the fit is refused when its residual passes 1% of
   the curve's nonlinear part.

DC gain of the sweep and of the loop
   The loop bench's return ratio at 10 Hz, over beta, is 70.85 dB at tt while
   the sweep's slope gives 68.71 dB. Both are right. In the closed loop INN
   sits at a virtual ground, so the output resistance works into Rf alone,
   while the return ratio sees Rf + Rin. The model takes its DC gain from the
   sweep, which keeps the closed-loop DC transfer exact (−1.99780 at tt,
   against −1.99780 from an AC run of the macro), and its gain-bandwidth,
   second pole and zero from the loop. The dominant pole follows as their
   ratio.

Layout
------

These were met while drawing gs_core with layout/gs_core.py and checking it
with `signoff run signoff/gs_core.toml`.

Cuts 5 nm too long
   Cuts centred on gates of an odd length in 5 nm fell on a 2.5 nm half grid
   and were snapped edge by edge into 0.175 um contacts and 0.155 um vias
   (KLayout ct.1 and via.1a). The centre of a cut is snapped before it is
   drawn.

Met3 landing pads too small
   0.4 um squares under via2 and via3 are 0.16 um², under the 0.24 um² of
   m3.6. The pads are 0.5 um squares.

False capacitance between OUT and NZ
   A met4 sheet over the MIM plate added 54 fF between OUT and NZ in the
   extraction, because Magic does not treat capm as a shield between met3 and
   met4 (about 4% more Cc). A met4 comb was worse. The top plate is reached
   by one met4 bus with a row of via3 along its lower edge, which leaves
   3.7 fF.

capm.11 near the OUT riser
   With the widest Rz a via2 pad stood 50 nm out of the 0.4 um riser within
   1.34 um of capm. The risers are 0.5 um wide, flush with the pads.

N1 shorted to NZ
   With a short, wide Rz the met2 drop of N1 ran up the strip's centre line
   through the NZ via stack. N1 now drops beside the strip.

Ring corners
   After a change of sizes the last tap contact at a ring corner had under
   0.08 um of li on two sides (li.5). The contact rows stop 0.54 um short of
   the corners.

Listed cells without a layout
   With gs_bias, gs_core and gs_feedback listed in the analog configuration,
   signoff failed pm_core because gs_bias and gs_feedback have no layout
   ("met on the schematic"). signoff/gs_core.toml lists gs_core alone, and
   the decks bring the other two in from cells/ through their own includes.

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

Wild starts off the tables
   A random start could ask for a current density beyond the sweep, and the
   spline extrapolated a negative Vdsat, so the fit took the logarithm of a
   negative number and the pass returned NaN. Densities are held at the
   ends of the sweep, and a quantity that is not positive stops the sizing
   with its device and bias named.

Pass solved to no optimum
   SLSQP ended 238 of 239 pass solves with status 8, the status was never
   read, and a pass that stopped at its step limit counted as converged. Each
   pass is now two checked solves of the convex form (the log-sum-exp of every
   posynomial, exact gradients, variables scaled to the pass's region). The
   first finds the least sum of violations with a slack for each constraint,
   the second the least objective with each constraint held within its slack.
   A status other than success fails the pass, which is recorded and counted
   as a rejected step. A sizing has converged only when a refit at its result
   moves no size by more than 0.5%. The second solve from an infeasible start
   was later dropped (Pass decided by rounding, below).

Uniform relaxation drained the current floors
   A first version held every constraint within the one worst violation. From
   an infeasible start the objective then pulled the tail and output currents
   to half their floors, and random start 16 ended infeasible. One slack for
   each constraint puts the relaxation only where it is needed.

Trust region
   The step limit follows the ratio of the change in merit (log objective plus
   ten times the violations) that the refit tables show to the change that the
   fits predicted. Below 0.25 the region halves, above 0.75 at its edge it
   doubles up to a factor of 4, and below 0.1 the step is rejected.
   Violations under 0.5% are left out of the merit, because the true violation
   after a step is of second order and counting it rejected steps that the
   next pass repaired (random starts 5 and 11).

Held balance and mirror factors
   The balance factor and the mirror factors of the tail and the sink were
   held for a pass, so each pass fixed the balance with the old factor and the
   refit undid half of it. The balance is now VSG6 = VSG3, both as fitted
   monomials, and the mirror factors are monomials in the bias diode's density
   and length.

Alternating passes with the unity-gain frequency binding
   At 25 MHz the passes alternated about the result with a rate of -0.5,
   because a monomial carries none of the tables' curvature, and no start
   converged in eight passes. When two accepted steps in a row have a rate r
   between -0.9 and -0.1, the pass goes to step / (1 - r). This was later
   replaced by a secant through the last two steps (Rate extrapolation
   overshot, below).

Headroom hot
   With the tables of ss_1v62_m40c alone the tail ended 1 to 4 mV out of
   triode at ss_1v62_85c and fs_1v62_85c, and M6 27 mV (fs) and 42 mV (ff)
   out of triode at VOUT = 1.3 V, 1.62 V and 85 C. The tail, pair, M6 and M7
   margins of 50 mV now hold with the tables of ss_1v62_m40c, ss_1v62_85c,
   fs_1v62_85c and ff_1v62_85c. In this kit's parameter files fs has the slow
   nfet (threshold of nfet_01v8 0.567 V at 85 C against 0.590 V at tt and 27 C)
   and the fast pfet_01v8_lvt (0.168 V against 0.444 V). M6 is taken at the
   current of the sink at VOUT = 1.3 V plus the 10 uA of the feedback network.
   The tail and M6 margins bind at fs_1v62_85c.

Mirror current off the tables' width
   The tables are swept at W = 5 um, but the kit's nfet_01v8 model depends on
   the width. At fs_1v62_85c and VGS = 0.838 V it carries 3.25 uA/um at the
   diode's 3.065 um, 3.49 uA/um at 5 um and 3.65 uA/um at the sink's 7.64 um
   fingers, so the sink carries 112 uA at VOUT = 1.3 V instead of the 102 uA
   that the sizer takes. M6 then stands 40.3 mV out of triode there on the
   schematic, against the sizer's 50.0 mV. This is still open; on the core
   resized for the margin posynomial below, ``make oppoint`` of 2026-12-25
   reads 38.8 mV.

Tables at the finger width (second attempt, reverted)
   The tables were swept at finger widths of 1 to 40 um and every device was
   looked up at its own finger width, with length interpolated within each of
   the kit's length bins. M6 then stood 53.0 mV out of triode at fs_1v62_85c
   and the tail 49.8 mV, with the sizer's margins within 3.2 mV of the
   schematic's. It broke convergence: random start 20 of the default targets
   ended 30% away, and no start of sizing_ugf_binds converged, because L6
   settled at the 1.0 um bin edge of pfet_01v8_lvt and the passes alternated
   about it. The tables grew to 963 MB. The change was reverted, and the M6
   margin of 40.3 mV stands on the schematic.

Blended bin edges (third attempt, reverted)
   The width tables were trimmed to the kit's bins (184 MB in single
   precision, 78 s to build on three cores) and blended with a smoothstep
   across each length bin edge and each inner width point, so values and
   slopes are continuous there. The tail then stood 49.996 mV and M6 53.4 mV
   out of triode at fs_1v62_85c, but W6 and L6 sat in a flat valley of the
   objective and kept moving 1 to 3% a pass. Only 4 of the 22 default starts
   and none of sizing_ugf_binds converged in eight passes, worse than the
   second attempt. The change was reverted. The sizing that converges from
   every default start stands, with M6 at 40.3 mV on the schematic at
   fs_1v62_85c and VOUT = 1.3 V, and the 50 mV of the plan stays open. THD at
   that crossing is −80.03 dBc (doc/crossings.rst).

Nulling resistor width
   Rz was drawn at w = 1 um, a width that the kit does not characterise. It
   is now 1.41 um, and the resistor fit is calibrated at 1.41 um (two lengths)
   and 0.69 um.

Margin angle past 90 degrees
   Random starts 6 and 9 of the default targets also missed once the lead
   zero entered the margin. Start 9 begins with a crossover of 118 MHz, 3.2
   times the lead zero at gain −2, so the lead's phase carried the target
   angle of the margin posynomial past 90 degrees, its tangent turned
   negative and every pass's solve failed. The angle is now held at 80
   degrees at most, which only tightens the bound far from the optimum, and
   both starts converge within 0.05% in 5 and 6 passes.

Sizer starts followed the BLAS kernel
   With the environment stripped, OpenBLAS picked another kernel than the
   Haswell one that this machine selects, and two starts changed their
   outcome while the rest agreed. The Makefile then fixed OPENBLAS_CORETYPE to
   Haswell, which only chose which start failed on another host (Pass decided
   by rounding); the pin is gone and the sizing no longer rests on it.

Pass decided by rounding
   On an AMD EPYC host (AVX2, no AVX-512) a clean clone failed
   tests/test_sizing.py: the default small start took 8 passes and did not
   converge. From that start the gain constraint was short by 9.6 times, the
   first solve of pass 1 left violations, and the second solve held each
   violated constraint within about 1 ppm of its first value, so whether
   SLSQP's line search stalled (status 8) was decided by rounding. A failed
   pass shrank the step limit fourfold, and the pass count followed the
   OpenBLAS kernel; the Makefile's pinned Haswell kernel only chose which start
   failed (on that host the default small start failed under every kernel).
   From an infeasible point a pass now solves once, for the least sum of
   slacks with 0.01 times the log objective as a tie-break, and takes that
   point; the exact constraints are solved only from a feasible point. A
   status 8 point is judged by its constraints like any other, not failed
   outright. OPENBLAS_CORETYPE is no longer set.

Fits held over a 5% step
   The monomials were secants over 5% in density and length, while a pass
   may move a size by a factor of 4. Far from the result the fits did not
   hold over the step, and the step limit cycled in the flat valley of W1 and
   W3 (sizing_ugf_binds and sizing_low_gain, random start 3 of each). The
   secants now span a fixed 0.35 in the logarithm (a factor of 1.42) each
   side of the pass's point, whatever the step limit, so the fits do not
   follow the path.

Second optimum in the pair length
   gds/ID of nfet_01v8_lvt has a plateau from 0.5 to 1 um at the pair's
   density, and starts that fell into it ended there: random start 16 of the
   default targets at an objective of 268.9 against 194.0, and sizing_low_gain
   with L1 = 0.63 um at 165.66 against 161.27. L1 has a lower bound of
   1.0 um.

Rejected steps shrank the step limit
   A rejected pass halved the step limit and solved again from the same
   point, two passes for one step, and a violation under 0.5% counted against
   steps of 20% or more, whose true violation is of second order. A rejected
   step is now cut back along its own direction to 0.5 and 0.25 of itself,
   each judged on a refit, before the limit shrinks, and the violation left
   out of the merit is the step's square, from 0.5% up to 3%.

Rate extrapolation overshot
   Going to step / (1 - r) after two alternating steps overshot once the
   fits were held over the fixed span, and passes were rejected near the
   result. Near the result (a step under 0.3 in the logarithm) the pass now
   goes to the fixed point of a secant through the last two steps (mixing of
   depth one), if that lies within three steps of where the pass went.

Infeasible after one pass
   Random start 45, one of the seeds that the tests do not use, was declared
   infeasible, because a single pass whose least violation no step limit held
   ended the sizing. Far from the result the fits can miss a way out that the
   next refit finds. A specification is now declared infeasible only
   after two passes in a row, each refit at its start, cut the worst
   violation by less than 1%; the infeasible case in tests/test_sizing.py
   still names its binding constraint.

Negative VGS at a wild start
   Random start 37 (a seed that the tests do not use) asked for a short pfet
   at a density where the table's VGS was below zero, and the fit took its
   logarithm. VGS and Vdsat are held at 10 mV or more in the fits, which only
   touches points far from any result.

Margin posynomial four to five degrees high
   The phase-margin posynomial bound at 70 degrees while the loop bench at tt
   read 65.8 and 65.9 degrees at gain −2 and −1 (VOUT 0.9 V), because it left
   out the mirror pole and its zero, which the sizer's full loop gain holds,
   and took the crossover as β·gm1/Cc (6.8 MHz against the loop's 5.8 MHz).
   The posynomial now holds the loop's own crossover (a monomial in gm1/Cc
   whose slope is read from the loop gain at gm1 × e^±0.05), the second,
   nulling, INN and mirror poles, and as leads the lead capacitor's zero and
   the nulling zero's share ωc·Cc·Rz·(1 − 1/1.6); the mirror's pole and zero
   enter as their net lag. Each pass scales the tangent bound by the ratio of
   the terms that the posynomial drops, so it is exact at the pass's point.
   Its target is 65 degrees. A first version took the crossover in hertz
   against poles in radians per second, so every pole term was 2π too small;
   tests/test_sizing.py now holds each term against hand-worked values. At
   the result (``make size`` of 2026-12-25, model) the posynomial reads 65.41
   and 65.00 degrees and the full loop gain 65.47 and 65.06 at gain −2 and −1.
   ``make sizer-table`` of 2026-12-25, run after the ordered power-down added
   the hold switches' junctions at INN and the replica switch's at N1, read
   the loop bench at tt, VOUT 0.9 V, at 66.0 and 66.5 degrees on the
   extracted core (0.5 and 1.5 degrees above the posynomial) and 66.3 and
   66.7 on the schematic with wire estimates (0.9 and 1.7 degrees above). The
   smallest margin of the signoff run of 2026-12-25 17:31 UTC is 60.78
   degrees at gain −2 and 61.01 at gain −1, both at ff_1v62_m40c on the
   extracted core.

Feedback factor's lead read high
   A run of gs_feedback alone in ngspice gave its feedback factor a lead of
   1.83 and 0.98 degrees at 6 MHz (gain −2 and −1), where the sizer's INN
   network gives 3.01 and 1.96 degrees, and the amplifier alone reads 1.7
   degrees apart between the two settings on the bench, which the sizer's
   model does not show. The two errors partly cancel in the sizer's loop
   gain. Not yet traced; the margin rows hold with the bench's own figures.

Fault patch after the resize
   The planted fault cc_bottom_plate_on_vss no longer applied once the
   Miller capacitor was resized, and signoff's faults item failed on it. The
   patch was written again against the resized cell.

Operating point of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make oppoint`` (reports/oppoint.py) runs an operating point of the cells
with benches/fixture.spice at each corner below, passives nominal, with VOUT
at 0.5 V (VIN 1.1 V) and 1.3 V (VIN 0.7 V). The figures are the worst
vds - vdsat of each core device, schematic, from the run of 2026-12-25 on
the resized core.

==============  =====================  =====================  ====================
Device          Worst margin (mV)      Corner                 VOUT (V)
==============  =====================  =====================  ====================
M1, M2          383                    ss_1v62_m40c           1.3
M3, M4          209                    fs_1v62_85c            0.5
M5              53.2                   fs_1v62_85c            1.3
M6              38.8                   fs_1v62_85c            1.3
M7              210                    ss_1v62_85c            0.5
==============  =====================  =====================  ====================

M6 stays under the 50 mV target at fs_1v62_85c (53.7 mV at ff_1v62_85c), for
the reason in the entry on the mirror current above.

Sizer starts
~~~~~~~~~~~~

tests/test_sizing.py sizes each specification from its nominal, small and
large starts and from random starts with fixed seeds (1 to 20 for the default
targets, 1 to 10 for each case in tests/cases), 49 sizings in all. In the run
of 2026-12-25 every start converged within 0.1% of its nominal start, and no
start is a listed miss. Passes to converge, over the 46 starts other than
the nominal ones:

======  =====
Passes  Starts
======  =====
4       1
5       10
6       20
7       12
8       3
======  =====

``OPENBLAS_CORETYPE=Haswell``, ``Sandybridge``, ``Prescott`` and ``Zen``
(``python3 -m pytest tests/test_sizing.py``, one run of each) and
``NPY_DISABLE_CPU_FEATURES=X86_V3`` gave this same pass table on the AMD
EPYC host. The raw sizes differed between kernels by at most 1.24 ppm, and
the drawn sizes were the same: the nearest 5 nm boundary is 0.17 nm from
Rz's length, 19 times that difference (the starts' distance is printed to
0.1% for the same reason). Before the changes above, that host failed the
default small start under every kernel, with 3 to 5 starts missing.

Seeds 21 to 80 of the three cases, 189 starts that the tests do not use,
were run once with ``OPENBLAS_CORETYPE`` unset: 188 converged, and
sizing_ugf_binds random 28 did not converge in eight passes (0.10% from its
nominal start). Passes: 3 (1), 4 (14), 5 (58), 6 (61), 7 (43), 8 (11).
