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
     - model_thd row at tt (the model is not built yet)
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
     - model_thd row at tt (the model is not built yet, listed in
       signoff/pending)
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
