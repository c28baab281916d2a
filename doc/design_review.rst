Design review
=============

The plan was reviewed before any design work against the specification
alone. Each finding below was shown on a concrete case, the plan was fixed,
and no limit was eased. The last column names the test or signoff run of
this project that covers the fix. A second reading of the plan added
findings 9 and 10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8 mirror at ss_1v62_m40c puts N1 near 0.3 to 0.5 V, which
       drives the input pair into triode, so gain, THD and the function
       row collapse at that corner.
     - high
     - M3, M4 and M6 are pfet_01v8_lvt. The sizer holds the pair and the
       tail 50 mV out of triode with the ss_1v62_m40c table.
     - the sizer's pair_saturation and tail_saturation constraints at
       ss_1v62_m40c; function and thd rows at ss_1v62_m40c
   * - 2
     - A transmission gate of standard devices at VOUT = VCM, 1.62 V and
       ss_1v62_m40c barely conducts, so the park gate leaves tens of mV
       and the sampling gate cuts the 2 pF off below the crossover.
     - high
     - Both gates are built from nfet_01v8_lvt and pfet_01v8_lvt, with Ron
       under 0.5 kOhm (park) and 2 kOhm (sampling). Loop and noise are
       taken at VOUT of 0.5, 0.9 and 1.3 V, and parking is read at VIN of
       0.7 and 1.1 V.
     - function row (parked at both ends) at every corner; loop and noise
       benches at three output levels
   * - 3
     - At ff_1v98_85c the VBN clamp keeps sinking the 10 uA that the
       microcontroller's PMOS mirror delivers into IBIAS, ten times the
       power-down row.
     - high
     - gs_bias opens the IBIAS path with a series nfet_01v8 switch while
       PD is high and keeps the clamp. The benches feed IBIAS from a
       pfet_01v8 mirror and count I(VDD) plus I(IBIAS).
     - pd_current row at every corner
   * - 4
     - With res low at ff_1v98_85c, Rz falls by 25% while gm6 barely moves.
       Rz·gm6 of 1.3 at tt drops to about 1.0 and the phase margin loses
       about 6 degrees.
     - high
     - Rz·gm6 = 1.6 at tt, an equality of the sizer.
     - pm and pm_schematic rows at ff_1v98_85c
   * - 5
     - Rz appeared only in an inequality, so the sizer left it wherever it
       started and two starts differed by a factor of 10.
     - medium
     - Every variable appears in the objective or in an equality.
     - convergence test from small, large and random starts in
       tests/test_sizing.py
   * - 6
     - The mean of I(VDD) reads negative in ngspice, so a lone maximum can
       never fail.
     - high
     - Supply figures are printed as positive magnitudes of the current
       drawn.
     - supply bench against a known resistor load in tests/test_benches.py
   * - 7
     - A static curve fitted to the closed-loop DC transfer carries the DC
       loop gain to the harmonics, so the model reads THD 16 to 20 dB low.
     - medium
     - Superseded by finding 9.
     - model_thd row at tt
   * - 8
     - At ff_1v98_85c the 100 Ohm source costs 2.3 mV against the source
       level, and the feedback network's load on OUT takes 5 to 8 dB off
       the gain, together 3.0 to 3.3 mV before any offset.
     - medium
     - The ideal transfer is taken from the voltage at the VIN pin, and the
       sizer's gain constraint includes Rf + Rin + 100 Ohm on OUT.
     - function_tt and function rows
   * - 9
     - With the nonlinearity placed after the dominant pole, the model
       suppresses HD2 by 44 dB and HD3 by 41 dB. In the Miller amplifier Cc
       closes a local loop around the second stage, so the nonlinear part
       of the input error stays flat up to g1/(2π·Cc), near 100 kHz, and the
       harmonics see close to the DC loop gain. The model would read HD2
       about 16 dB and HD3 about 19 dB high.
     - medium
     - The model fits V(INN) − VCM against VOUT from a closed-loop DC sweep
       and adds its nonlinear part as a static error at the amplifier
       input. The poles shape only the linear gain.
     - model_thd row at tt (0.38 dB); the model bench's figure at the other
       four corners in doc/records.rst; tests/test_model.py on a known cubic
       (HD3 at the noise gain)
   * - 10
     - With gm/ID and gds/ID held constant within a pass, the gain
       constraint contains no channel length, so area drives every length
       to its lower bound. The next pass finds much higher gds/ID there and
       the passes oscillate or become infeasible. A sizing run with those
       slopes set to zero showed it: L6 fell to 0.35 um, the constraints
       were missed by a factor of 3 to 5 from the second pass on, and the
       small and large starts ended with different lengths.
     - high
     - Each pass fits local monomials to the tables, gds/ID against length
       and current density and gm/ID against current density and length,
       and limits each step (a factor of 4 in the first pass, then 2, then
       narrowing).
     - convergence test from small, large and random starts in
       tests/test_sizing.py

Review of the first cut
-----------------------

The first cut was measured at its four corners, at eleven crossings and on
sizer starts that its tests did not use. Every binding row held on the
schematic. The faults below were shown on concrete cases and mended.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The series IBIAS switch had its source at VBN, so at ss_1v62_m40c and
       at fs, 1.62 V, −40 C it dropped 0.65 V, the bench mirror left
       saturation and the macro got 7.5 to 7.65 uA instead of 10 uA.
     - high
     - The switch closes the bias diode's gate to its drain and carries no
       DC current, so the pin sits at VBN (lvt nfet and a 1 um lvt pfet).
     - bias_current row (9.8 to 10.2 uA) on the supply bench at every
       corner, with the pin's headroom printed; the crossings record
   * - 12
     - The tail M5 was 1 to 4 mV out of triode at ss_1v62_85c and at fs,
       85 C, because the sizer held headroom with the ss_1v62_m40c tables
       only.
     - high
     - The sizer holds every saturation margin with the tables of
       ss_1v62_m40c, ss_1v62_85c, fs_1v62_85c and ff_1v62_85c, and
       ``make size`` prints them.
     - ``make size`` margins; ``make oppoint`` (schematic figures in the
       design notes)
   * - 13
     - M6 at VOUT = 1.3 V, 1.62 V and 85 C stood 27 mV (fs) and 42 mV (ff)
       out of triode, and THD reached −78.4 dBc at fs, 1.62 V, 85 C.
     - medium
     - The swing constraint holds at the hot low-supply corners, and the
       crossing with the thinnest margin is a fifth corner of the
       configuration. M6 still stands 40.3 mV out of triode there on the
       schematic against the 50 mV of the plan (pending, three attempts in
       the design notes).
     - thd at fs, 1.62 V, 85 C in the crossings record (−80.03 dBc); every
       row at the fifth corner in CI; ``make oppoint``
   * - 14
     - On one PD edge the bias was up in 20 ns, so the sink pulled VOUT to
       0.27 V (tt) and 0.145 V (ss_1v62_m40c) before M6 conducted.
     - medium
     - A bias-timed release (see the review of the wake-up sequence
       below).
     - wake_excursion row (at most 50 mV) after four releases and three
       entries into power-down at every corner
   * - 15
     - Held-out sizer starts agreed 18 times in 29, SLSQP ended in status 8
       unread, and a pass at its step limit reported converged.
     - high
     - Each pass is a checked two-stage solve of the smooth convex form, the
       step limit follows the fits' prediction, and convergence means a
       refit moves no size by more than 0.5%.
     - tests/test_sizing.py: small, large and 20 random starts, and two
       cases in tests/cases from seven starts each (misses listed)
   * - 16
     - A zero, negative or NaN target was reported as infeasible with the
       wrong constraint, and a truncated table ended in a traceback.
     - low
     - Targets are checked on entry, a damaged table names its file and
       ``make tables``, and a sizing that does not converge exits with its
       own status.
     - tests/test_sizing.py input tests
   * - 17
     - A wrdata line cut inside its last number was read, and THD came out
       at −43.6 dBc with exit 0.
     - low
     - The reader refuses a field printed unlike the rest of the file and a
       record that ends before the transient's stop time.
     - tests/test_measure.py (cut line, short record, on each command)
   * - 18
     - Rz, Rin and Rf were drawn at w = 1 um, a width that the kit does not
       characterise.
     - medium
     - All three are 1.41 um wide, with lengths from the fit and from the
       kit at that width.
     - tests/test_netlists.py width test; LVS of the drawn Rz
   * - 19
     - One fifth corner cannot be the worst crossing of every row, and fs
       has the slow NMOS and the fast pfet_01v8_lvt in this kit.
     - medium
     - Every crossing stays in ``make crossings``, each block is checked at
       its own worst crossing there, and the thinnest one is the fifth
       corner.
     - doc/crossings.rst; the fifth corner in CI
   * - 20
     - Extracted devices are renumbered, so an operating point cannot be
       read from the models configuration once gs_core is drawn.
     - medium
     - ``make oppoint`` reads the schematic cells on purpose and marks its
       figures as schematic.
     - the operating points in the design notes
   * - 21
     - LVS refuses ideal elements, so the core's wire capacitors had to
       leave its cells, which would have left pm_schematic without wire
       loads.
     - low
     - The estimates live in benches/gs_core_schematic.spice, which only
       loop_schematic reads.
     - pm_schematic with wire loads; LVS without them

Review of the wake-up sequence
------------------------------

The change of the power-down sequence was read and simulated, before it was
built, against the specification and the plan. A first version woke the
amplifier as a unity follower (a switch from OUT to INN) held by the park
gate. It failed and was dropped. The second version, which was built, parks
OUT, holds INN at VCM and ties N1 to the mirror's diode until a timer that
runs on the bias current releases all three together. Findings 22 to 27 are
those of the first version, 28 and 29 those of the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With a follower switch, the current that VIN drives through Rin
       crossed it, so M6 was asked for less than nothing and N1 stayed at
       1.57 V at ss_1v62_m40c and VIN = 1.1 V. VOUT fell to 0.058 V at the
       release (444 mV excursion).
     - high
     - The follower was dropped. INN is held at VCM by its own switch, which
       takes the Rin current, and N1 is tied to N1M.
     - wake_excursion row at VIN of 0.7, 0.775, 1.025 and 1.1 V
   * - 23
     - The sink pulled OUT 52 mV under VCM through a 96 um park gate at sf,
       1.62 V, −40 C before M6 conducted.
     - medium
     - M6 now follows the tail current through the first-stage short, so it
       rises with M7, and the park gate is 160 um wide.
     - wake_excursion row; crossings record
   * - 24
     - In the follower version N1 settled more slowly the stronger the park
       gate, and was 264 mV from its level at the release at ff, 1.62 V,
       −40 C with a 160 um park gate.
     - medium
     - Does not apply to the built version, whose N1 is set by the diode.
     - wake_excursion row at ff, 1.62 V, −40 C in the crossings record
   * - 25
     - The wakeup bench woke at VIN = 0.775 V only, and its post line no
       longer matched the measure.
     - medium
     - Four releases at 0.775, 1.025, 0.7 and 1.1 V and three entries into
       power-down in one deck.
     - the wakeup bench itself
   * - 26
     - On entry into power-down the park gate waited for the timer buffer,
       and VOUT rose 75 mV at ss_1v62_m40c.
     - low
     - PARK = PD or T, so the park gate closes on the PD edge.
     - excursion on each entry window of the wakeup bench
   * - 27
     - Power-up with PD held low gives no sequence.
     - low
     - PD must be high while VDD ramps (README, Pins).
     - not simulated in CI
   * - 28
     - With a PD edge of 100 to 500 ns the VBN clamp pulled the bias down
       before PARK rose, and VOUT overshot by up to 85 mV at fs, 1.98 V,
       85 C (52 to 63 mV on the first cut too).
     - medium
     - PD enters only the PARK gate. The bias is switched off by NOT(PD AND
       PARK), so it falls only after the output is parked.
     - entry windows with 300 and 500 ns PD edges in the wakeup bench
   * - 29
     - The timer capacitor coupled too little of a VDD ramp into T to hold
       PARK at power-up with PD low (VOUT fell to 0.24 V at ss_1v62_m40c).
     - low
     - The claim was dropped and PD must be high while VDD ramps. The timer
       capacitor sits on VSS.
     - not simulated in CI

Review of the model and the datasheet
-------------------------------------

The closed-loop model, its bench, its long records and the datasheet were
reviewed after they were built, apart from their building, on mutated copies
of the model code, single-corner runs of the model bench and edited copies of
the signoff values. Each finding was shown on a concrete case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The periodic solution's sampling-gate path was never tested with a
       resistance that varies, so doubling its nonlinear drop passed every
       test and moved the records' THD by 3.6 to 6 dB.
     - high
     - A known gate curve with its worked-out HD2, both solutions compared
       with that gate, and a corner of the records refused when its
       periodic THD lies more than 0.3 dB from the bench's time-domain THD.
     - tests/test_model.py, tests/test_records.py, make records
   * - 31
     - The model_thd row does not see the linear part: a gain-bandwidth three
       times too high kept the THD error at 0.33 dB with a phase margin of
       35 degrees against the loop bench's 62.6.
     - medium
     - The model bench fails when the model's phase margin is more than 2
       degrees, its crossover 5% or its settling 10% from the loop and settle
       benches on the same netlist.
     - model bench at every corner of make records, model_thd row at tt
   * - 32
     - The sign of the static error was not pinned: flipped, the model's
       output at VIN = VCM moved from −0.27 mV to +0.27 mV and every test
       passed.
     - medium
     - A test of the steady state and the transient against a known curve
       with either sign of offset, and a bench check that the model's DC
       transfer lies within 1 uV of the sweep.
     - tests/test_model.py, dc_error_uv of the model bench
   * - 33
     - The datasheet's generator printed an unmet row under its limit with
       no mark, and its date and verdict sentence were not taken from the
       runs.
     - medium
     - Each row's status comes from the signoff report (stretch rows judged
       against their limit), and the line under the table gives each run's
       verdict and time.
     - tests/test_results_table.py
   * - 34
     - The netlist column was a constant.
     - low
     - It is read from the run's gs_core netlist.
     - tests/test_results_table.py
   * - 35
     - The datasheet said every row runs at the five corners.
     - low
     - The rows held at tt alone and the core's four corners are named.
     - the datasheet
   * - 36
     - The zero was printed as an angular frequency in MHz.
     - low
     - Printed in Hz (−82.9 MHz at tt, in the right half-plane).
     - model bench output
   * - 37
     - The power-down table's timer and bias times named no run.
     - low
     - The wakeup bench records PARK and VBN, and the times are read from it
       at the five corners.
     - the datasheet
   * - 38
     - The static error is flat only up to about 100 kHz, and the records'
       100 kHz points had no transistor figure beside them.
     - low
     - The model bench runs the thd deck retimed to 100 kHz. The model lies
       within 1.6 dB there at four corners and 3.9 dB low at ff_1v98_85c,
       recorded as it is.
     - doc/records.rst

Found sound in that review: the curve is V(INN) − VCM against VOUT from a
closed-loop sweep with the SAR load, added at the amplifier's input, with the
poles acting on the linear gain only; the model bench's thd deck simulates the
same netlist as the thd bench and reads the same window (−93.2094 dBc both);
a wrong column fails the row by 79 dB; the fits accept every corner with wide
margin and refuse garbage; the SNR, SNDR and SFDR arithmetic; and the planted
fault rf_three_units moves the model's gain to −1.498 and its feedback factor
to 0.400 at tt while the function row catches it at every corner.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landed design was measured from outside: a reading and simulation of the
netlists and benches with VCM from weaker sources, PD pulses, a missing IBIAS
and the SAR's charge kick, the model at twelve points that it was never
fitted on, and a run of the README on a fresh clone. The plan's changes for
the second gain setting, the quiet VCM and the drawn macro were then read with
short schematic runs of the loop at the new taps. Findings 39, 40, 47 and 48
(the power-down sequence and the VCM pin) were answered by the ordered
power-down (see its own review below), and 49 (the whole macro drawn) is not
built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Wake-up at ff_1v62_m40c, VIN 0.7 V: the sink is up about 50 ns
       before M6 and the park gate carries 127 to 133 uA from VCM, then
       17 uA until the release. With VCM from 1 kOhm the output leaves its
       span by 123 mV.
     - high
     - While parked, M7's gates follow a diode fed by a replica of M6 whose
       gates join N1, so M6 and M7 come up together; the park gate carries
       the replica's error, a few uA (design notes, Quiet VCM).
     - vcm_kick (18.3 mV at worst, at fs_1v62_m40c, 20 mV max) and
       wake_excursion_weak_vcm (26.3 mV, 50 mV max) at every corner in the
       signoff run of 2026-12-25 17:31 UTC, extracted core, both gains; the
       crossings
   * - 40
     - Entry into power-down with the output at 1.3 or 0.5 V dumps about
       1.3 pC into VCM (700 uA peak, 210 mV with 1 kOhm).
     - medium
     - An ordered entry: a hold loop on the bias brings VOUT to VCM from the
       supplies, then the park closes and the bias falls with M7 slaved.
     - vcm_kick at every corner; the planted fault
       entry_timer_without_capacitor, caught by vcm_kick at every corner
   * - 41
     - fs_1v98_85c, PD high, VIN at 0.7 or 1.1 V: 9.3 uA flow from VIN
       through Rin and the input short into VCM, and pd_current held VIN at
       VCM, so it never showed.
     - medium
     - pd_current runs VIN at VCM and at both ends of its range (0.5 and
       1.3 V at gain −1) and prints the VIN pin's current. The datasheet's
       pin table states it. Opening the tap switches while parked is part
       of finding 48.
     - reported own rows pd_vin_current and pd_vin_current_g1;
       test_pd_current_reads_the_vin_pin in tests/test_benches.py
   * - 42
     - The records' noise stopped at 1 MHz, while the closed loop's density
       stays flat to about 6 MHz, and a sample folds all of it.
     - medium
     - The noise bench also integrates to 100 MHz and keeps that density,
       and the records fold it into their band. The datasheet's SNR and
       SNDR name their band.
     - reported own row noise_wideband; doc/records.rst
   * - 43
     - On a fresh clone `make` failed for want of the layout, the README
       had no install step, `make tables` ran silently with a stamp that
       survived a deleted table, and the layout script ended in a traceback
       or exited 0 over its budget.
     - medium
     - The figures depend on the GDS, the README opens with a quick start
       and its times, the sweep prints its progress and the stamp holds a
       digest of every table, the layout script names the missing folder or
       device in one line and exits 1 over its budget.
     - tests/test_tables_stamp.py, tests/test_layout.py, a clean-clone run
       of `make` and `make test`
   * - 44
     - About a tenth of the comment blocks were bare labels, and cells
       carried verification results that go stale.
     - low
     - Cell comments are labels or the reason for a size, and figures are
       kept in the documents with their run. The report drivers share one
       runner and one parser (finding 70).
     - reading of the cells
   * - 45
     - A plain tap at three units gives β = 1/2 at gain −1, and 44.4 to 49.1
       degrees with its switches.
     - high
     - At gain −1 a shunt of three units from T3 to VCM holds β at 1/3.
     - pm_g1 and pm_g1_schematic at every corner
   * - 46
     - The tap switch costs the binding β = 1/3 row about 2.4 degrees
       (58.5 to 56.1 at ff_1v62_m40c on the schematic), whatever its size,
       and the sizer read the margin 4.5 degrees high.
     - high
     - A lead capacitor across Rf (7 × 7 um MIM, about 100 fF) returns
       about 6 degrees. The sizer's phase-margin posynomial holds the
       string at the tap, the tap switch, the pair's gate, the junctions,
       the wire and the lead zero, for both settings.
     - pm, pm_schematic, pm_g1 and pm_g1_schematic at the five corners and
       the crossings; the sizer table at tt (doc/sizer_table.rst)
   * - 47
     - With PARK = PD or T the bias dies within gate delays of PD rising, so
       the loop cannot bring VOUT to VCM first.
     - high
     - The bias stays on through the hold, timed by an entry timer on bias
       mirrors; the park then closes with VOUT at VCM and M6 and M7 fall
       together through the replica. The hold loop has its own margin rows
       (finding 64).
     - vcm_kick, wake_excursion and wake_excursion_weak_vcm at every corner;
       pm_hold and pm_hold_schematic (68.1 and 68.2 degrees at worst)
   * - 48
     - With VCM from 1 kOhm the input short carries the VIN current while
       parked, 25.7 and 29.4 mV of kick at the two gains against 20 mV.
     - medium
     - The tap and shunt switches open on STOP, which is high through the
       hold and the park, so VIN reaches VCM only through the whole string
       (3.3 uA at gain −2 and 6.6 uA at gain −1 at tt).
     - pd_vin_current rows (4.0 and 7.9 uA at worst); vcm_kick at both
       gains
   * - 49
     - A flat extraction of the whole macro has no point between the core's
       output and VOUT for the loop bench.
     - medium
     - Open with the macro's layout: each block listed with its own layout,
       the top judged in its own configuration.
     - signoff/pending (macro_layout)

Review of the second gain setting
---------------------------------

The change that adds GAIN (ports, the tap and shunt switches, the GAIN
inverter, the lead capacitor, the fixture's gain parameter and the benches
that use it) was read against the specification and the architecture before
it landed, with short runs of the schematic at tt, ss_1v62_m40c, ss_1v62_85c,
ff_1v98_85c, ff_1v62_m40c and fs_1v62_85c. It did not run the extracted core,
mismatch, the crossings or a whole signoff run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - pm_g1_schematic ran at gain −2: loop_schematic.sh writes the run's
       header ahead of the fixture, whose default gain then wins. At
       ff_1v62_m40c the row read 61.54 degrees, the gain −2 figure, against
       61.29 at gain −1.
     - high
     - The script states the run's gain again ahead of .end, and the deck
       prints the gain it ran. Deck benches need no such step, because
       signoff writes the run's parameters after the deck as well.
     - own rows gain_setting and gain_setting_g1 on loop_schematic
   * - 51
     - The settle bench stepped the output by 0.25 V in both settings, and
       the post's 0.1 V minimum step could not see it.
     - high
     - VIN steps by 0.25 V over the gain, and the post refuses a step under
       0.45 V.
     - settle and settle_g1 rows
   * - 52
     - The model bench stopped on the old gs_feedback ports, on decks that
       dropped VGAIN and on VIN levels that are now expressions, so
       model_thd had no value.
     - high
     - The model bench drives GAIN in every deck, resolves the benches'
       parameters, and fits each gain setting from its own runs.
     - model_thd and model_thd_g1 at tt
   * - 53
     - The planted circuit fault rf_three_units no longer applied to the
       six-unit string.
     - high
     - Rewritten on the string (XU5 straight to OUT, gain −1.5 and −0.67).
       A second fault ties the shunt switch to T2, which only gain −1
       shows.
     - faults circuit_fault_model (function) and shunt_on_wrong_tap
       (function_g1)
   * - 54
     - The resistor-load stub of the supply tests kept seven ports, and the
       device-type test refused the GAIN inverter's standard devices.
     - medium
     - GAIN added to the stub, and the test holds every switch of
       gs_feedback to lvt devices and the inverter to standard ones.
     - tests/test_benches.py, tests/test_netlists.py
   * - 55
     - The sizer modelled neither the switches nor the lead capacitor, and
       agreed with the bench only because the two omissions cancel.
     - medium
     - As finding 46.
     - the sizer table at tt, both settings
   * - 56
     - pd_vin_current showed its smallest value (VIN at VCM, 0.16 nA)
       against 10.4 and 14.3 uA at the ends of the range, and ran gain −2
       twice.
     - medium
     - The level at VCM prints under its own name, and each setting has its
       own reported row.
     - pd_vin_current and pd_vin_current_g1
   * - 57
     - The shunt switch's comment claimed under 2% on the feedback factor.
       At ss_1v62_m40c its 5.45 kOhm raises β by 5.4%, which only adds
       margin (70.4 degrees there).
     - low
     - Comment corrected.
     - pm_g1 at ss_1v62_m40c
   * - 58
     - The wakeup bench's first two gain −1 slots put the output 125 mV,
       not 250 mV, from VCM, and no bench toggled GAIN while the amplifier
       wakes (15 to 26 mV beyond the span in a separate deck).
     - low
     - VIN of 0.65 and 1.15 V in those slots, and a GAIN edge 0.3 us after
       PD falls in the gain_change bench.
     - wakeup, gain_change_excursion

Found sound in that review: the switch polarities (function error at gain −1
within −0.97 to +0.73 mV at tt, ss_1v62_m40c and ff_1v98_85c), no signal
current in SG2, SG3 or the shunt switch, the tap gate's resistance at VCM
(2.61 kOhm at ss_1v62_m40c), the inverter's trip point (0.57 to 0.76 V), the
open tap's leakage (1.2 pA at 85 C), the lead capacitor's orientation (top
plate on INN), THD at gain −1 (−80.6 dBc at fs_1v62_85c), noise at tt (77.6
and 73.2 uVrms to 1 MHz at the two gains), a slow or mid-level GAIN that
never opens the loop, and a power-down current that the inverter leaves at
0.068 uA at ff_1v98_85c.

Review of the sizer on other hosts and of the margin arithmetic
---------------------------------------------------------------

The landed gain setting was measured again from outside the project, with
the sizer under other floating-point kernels and a reading of the loop and
noise arithmetic and of the report drivers. These are the findings of that
review that concern the sizer, the margin and the report code; the figures
in the Covered by column name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 59
     - A clean clone failed tests/test_sizing.py on an AMD EPYC host (AVX2,
       no AVX-512): the default small start took 8 passes and did not
       converge, because the second solve held each violated constraint
       within about 1 ppm and SLSQP's line search stalled or not by
       rounding. The pinned OpenBLAS kernel only chose which start failed.
     - high
     - From an infeasible point a pass takes the least sum of violations;
       fits over a fixed span of 0.35 in the logarithm; rejected steps cut
       back along their direction; secant mixing near the result; L1 of
       1 um or more; no kernel pinned (Design notes, Sizer).
     - tests/test_sizing.py, 46 starts and 3 nominal sizings with no listed
       miss, the same pass table under OPENBLAS_CORETYPE Haswell,
       Sandybridge, Prescott and Zen (runs of 2026-12-25); a clean clone's
       .ci/run
   * - 60
     - The phase-margin posynomial bound at 70 degrees while the loop bench
       at tt read 65.8 and 65.9 degrees, because it left out the mirror
       pole and its zero and took the crossover as β·gm1/Cc.
     - medium
     - The posynomial holds the loop's own crossover, the mirror's net lag
       and the nulling zero's lead, and is exact at each pass's point; its
       target is 65 degrees. The sizer prints posynomial_margin_deg and
       posynomial_margin_gain1_deg beside predict()'s margins.
     - tests/test_sizing.py (each term by hand, the posynomial within 2
       degrees of predict()); the sizer table of 2026-12-25: the extracted
       loop bench at tt 0.5 and 1.5 degrees above the posynomial at gain −2
       and −1 (the schematic with wire estimates 0.9 and 1.7 above), in the
       run after the ordered power-down
   * - 61
     - The loop bench subtracted the phase at 10 Hz, which hid a loop of the
       wrong sign, and neither the margin nor the noise integration had a
       known-answer test.
     - medium
     - The phase at 10 Hz is held within 5 degrees of 0 and the margin is
       180 degrees plus the phase at crossover; the noise bench stops on a
       total that is not positive; the model refuses a garbled density.
     - tests/test_loop_arithmetic.py (a two-pole loop of 60.0 degrees, its
       sign-flipped copy fails), tests/test_noise_arithmetic.py (20 kOhm on
       2 pF: 18.017 and 44.928 uVrms, garbled inputs fail),
       tests/test_curves.py
   * - 70
     - Report drivers in benches/ and doc/ patched sys.path and parsed
       ngspice's name = value lines twice; cells carried design figures and
       seven Python files opened with a summary docstring.
     - low
     - One package, reports/, run with python3 -m, with one runner of
       signoff sim (reports/runner.py) and one parser (measure/printed.py);
       figures out of the cell comments; summary docstrings removed.
     - tests/test_runner.py and tests/test_measure.py; a reading of the
       cells, benches/thd.sp and the files named in the finding (not of
       every comment block)

Review of the ordered power-down
--------------------------------

The change of the power-down sequence that answers findings 39, 40, 47 and 48
was read and simulated before it was built, against the specification and the
plan, by a reader who had no part in it. In that proposal PD enters one
inverter, a hold phase keeps the bias on and closes the loop through the
shunt's three units from OUT to VCM with INN at their first third, an entry
timer on bias mirrors then parks the output, the bias falls, and M7 follows M6
through a replica while parked. The reader's runs were schematic runs of the
proposal's netlists with VCM from 1 kOhm and 10 pF, at the five corners and
the fs, 1.98 V, 85 C crossing, with 12 mismatch samples at tt and
ff_1v62_m40c, PD pulses both ways, 1 us PD edges, power-up ramps of 100 ns to
10 us and IBIAS removed at power-up and after an active period. Findings 71
to 78 are that reader's. Each was fixed before the change was committed,
except where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 71
     - The replica's gate switch, open while active with VDD across it,
       leaked 244 nA into N1 at ff_1v98_85c and 402 nA at fs, 1.98 V, 85 C,
       and the function row read −5.47 mV (−8.91 mV at fs).
     - high
     - The replica's gates float while the switch is open, so it has no
       voltage across it, and a pfet enable in the replica's drain stops its
       current.
     - function, function_tt and function_g1 at every corner and the fs,
       1.98 V, 85 C crossing in `make crossings`
   * - 72
     - IBIAS lost while active, then PD rises: the entry timer runs on the
       bias, so the output never parked (VOUT drifted from 1.30 to 1.13 V,
       14 to 18 uA from VDD).
     - high
     - A bias detector (a fifth of the bias diode against a long pfet) ends
       the hold at once when VBN is gone.
     - lost_bias_parked (the pd_pulse bench's third run) at every corner;
       unbiased_parked keeps the landed case, no IBIAS at the release
   * - 73
     - The drawn core did not hold the replica and the sink's gate switches,
       so gs_core failed LVS.
     - medium
     - layout/gs_core.py draws them.
     - LVS and every row of signoff/gs_core.toml; the extracted rows of
       signoff/giant_swing.toml
   * - 74
     - The rows that the proposal rested on did not exist; its kicks came
       from a script outside the project, and the hold loop's bench swept
       three VIN levels that all put OUT at VCM.
     - medium
     - measure.wakeup prints vcm_kick_mv with known-answer tests; rows
       vcm_kick, wake_excursion_weak_vcm, pm_hold and pm_hold_schematic. The
       hold loop keeps the three VIN levels, which change only the string's
       current on OUT.
     - tests/test_measure.py; the rows at every corner
   * - 75
     - While waking, the entry timer's precharge (on PD low) fought its clamp
       (on PARK), 78 to 171 uA for the whole release.
     - low
     - The precharge follows STOP, which is low only while active.
     - supply figures of the wakeup records
   * - 76
     - The replica's off leakage raised the power-down current from 0.066 to
       0.083 uA at ff_1v98_85c and from 0.225 to 0.282 uA at fs, 1.98 V,
       85 C.
     - low
     - Kept and reported; the 1 uA row holds.
     - pd_current at every corner and crossing
   * - 77
     - Entering power-down with the output at a rail (VIN beyond its range)
       passes (VOUT − VCM)/30 kOhm into VCM in the hold: 19.0 to 31.2 mV of
       kick.
     - low
     - Stated in the datasheet beside the overload figures; VIN beyond its
       range is outside the rows.
     - the datasheet's power-down section
   * - 78
     - benches/amplifier_noise.sp kept the old ports; a comment named a net
       that no longer existed; gs_bias had a net named N1, as the core does.
     - low
     - Ports, comment and net name corrected.
     - make sizer-table
   * - 64
     - A loop closed during the entry is an amplifier of its own; a follower
       at INN = OUT has 42.7 degrees at ff_1v62_m40c.
     - high
     - The hold loop runs at the feedback factor of both active settings,
       1/3, through the shunt's units.
     - pm_hold and pm_hold_schematic at every corner
   * - 79
     - After landing: NR, the replica's gate, floats while active; entries
       after long activity fail vcm_kick and wake_excursion_weak_vcm from
       1 kOhm at 85 C.
     - medium
     - Not fixed; claims limited to entries soon after a release.
     - the datasheet's power-down section

Found sound in that review: the hold loop's margin (68.6 to 77.6 degrees on
the schematic at the five corners); the replica's error while waking over 12
mismatch samples (the park gate carries about 4 uA or less); the entry timer
(0.68 to 1.38 us at the corners, the output within 10 mV of VCM by 0.34 us
and within 7.6 mV when the park closes); PD pulses high of 300 to 900 ns and
low of 300 to 740 ns at tt; 1 us PD edges both ways; power-up with PD high
and VDD ramps of 100 ns to 10 us, also with no IBIAS; a GAIN edge during the
hold; and the wakeup, gain_change and function benches at the corners it
ran. Not run in that review: any extracted view, the thd, settle and noise
rows, the loop at the other three corners, mismatch beyond 12 samples at two
corners, and the crossings.
