giant-swing datasheet
=====================

giant-swing is a power-gated inverting ADC driver for the SAR input of a SKY130
microcontroller. It amplifies VIN about VCM by −2, or by −1 with GAIN high, and
drives the SAR's sampling gate and its 2 pF capacitor. The amplifier is a
two-stage Miller op-amp with an nfet_01v8_lvt input pair, a pfet_01v8_lvt
common-source output stage and a res_high_po nulling resistor in series with a
cap_mim_m3_1 Miller capacitor. The feedback network is a string of six equal
10 kΩ res_high_po units from VIN to VOUT. GAIN selects the tap that reaches the
inverting input through an lvt transmission gate: T2, two units from VIN
(Rin 20 kΩ, Rf 40 kΩ, gain −2), or T3, three units from VIN (Rin = Rf = 30 kΩ,
gain −1). At gain −1 a shunt of three more units from T3 to VCM puts 10 kΩ at
the tap, as the two against four units do at gain −2, so the feedback factor
is 1/3 in both settings and one compensation serves both. A MIM capacitor of
about 100 fF across Rf returns the phase that the tap switch takes. The
non-inverting input sits at VCM, so the input pair sees only the loop error.
When PD rises the loop first brings VOUT to VCM with the bias still on,
then a transmission gate parks VOUT at VCM and the bias is cut off, with the
sink slaved to the common source so that the two fall together. After PD
falls the output stays parked, again with the sink slaved, until a timer that
runs on the bias current releases it, and VOUT then moves straight from VCM
to its value. For an entry soon after a release, none of these steps draws
more than a few uA from the VCM pin; an entry after a long active period is
described under Power-down and wake-up.

::

                u1    u2  T2   u3  T3   u4    u5    u6
     VIN o----/\/\--/\/\--+--/\/\--+--/\/\--/\/\--/\/\--+-----o VOUT --[TG]--||-- 2 pF (SAR)
                          |        |                    |
                       [SG2]    [SG3]--[SSH]--3 units--o VCM
                          |        |                    |
                          +---+----+---||-- Clead ------+
                              | INN        N1     ___   |
                              +---|-\  +--Rz--|Cc|-----+
     VCM o--+---------------------|+/--+                |
            |                        [M6 PMOS CS, M7 NMOS sink]
            +--[input short, INN to VCM]                |
            +--[park gate, OUT to VCM]------------------+
            +--3 shunt units, INN at the first third, OUT at the far end in the hold
     IBIAS o---[gs_bias: diode, switch, clamp, PD gate, entry and release timers]--- VBN, PARK, HOLD, STOP
     PD o------'

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - input
     - 0.7 to 1.1 V at gain −2, 0.5 to 1.3 V at gain −1
     - Signal, through the internal input resistor (20 kΩ at gain −2,
       30 kΩ at gain −1). In power-down the tap switches are open and VIN
       sees the whole string (60 kΩ) to VOUT, parked at VCM, and carries up
       to 4.0 uA at gain −2 and 7.9 uA at gain −1 at the ends of its range
       (pd_vin_current rows, extracted core, at ff_1v62_m40c)
   * - VCM
     - input
     - 0.9 V
     - Common-mode reference, non-inverting input and park level
   * - PD
     - input
     - 0 or VDD
     - Power-down, active high; must be high while VDD ramps
   * - GAIN
     - input
     - 0 or VDD
     - Gain select, low for −2 and high for −1. Static, and may change at
       any time, active or parked
   * - IBIAS
     - input
     - 10 uA into the pin
     - Bias reference, opened while PD is high
   * - VOUT
     - output
     - 0.5 to 1.3 V
     - To the SAR sampling gate and its 2 pF capacitor
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Supply
   * - VSS
     - supply
     - 0 V
     - Ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - −40 to 85 C
   * - VCM
     - 0.9 V, from 50 Ω in the benches, and from 1 kΩ with 10 pF at the pin
       in the vcm_source bench
   * - VIN source
     - 100 Ω, edges of 10 ns or slower
   * - IBIAS
     - 10 uA from a pfet_01v8 mirror on VDD
   * - Load on VOUT
     - SAR sampling gate (lvt transmission gate, nfet 4/0.5 um and pfet
       16/0.35 um) and a 2 pF cap_mim_m3_1 capacitor

The rows of the macro's configuration are simulated at the six corners
below, except those that the specification holds at tt alone (active current,
function_tt, model_thd, model_thd_g1 and the offset sigma). The rows named
with g1 run at gain −1, the others at gain −2. The drawn core's own
configuration runs the first four. Resistors and capacitors follow the
process, high at the slow corners and low at the fast ones. The fifth corner is
the crossing of the specification's ranges with the thinnest phase margin, and
the sixth the crossing with the least margin on the vcm_kick row
(doc/crossings.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - res and cap
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_1v62_m40c
     - ss
     - 1.62 V
     - −40 C
     - high
   * - ss_1v62_85c
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_1v98_85c
     - ff
     - 1.98 V
     - 85 C
     - low
   * - ff_1v62_m40c
     - ff
     - 1.62 V
     - −40 C
     - low
   * - fs_1v62_m40c
     - fs (slow NMOS, fast pfet_01v8_lvt)
     - 1.62 V
     - −40 C
     - typical

Electrical characteristics
--------------------------

The table holds every row of the specification and the project's own rows,
from ``signoff run signoff/giant_swing.toml`` and ``signoff run
signoff/gs_core.toml``. In both, gs_core is simulated from its layout,
extracted by Magic with capacitance only, and gs_bias and gs_feedback from
their schematics with junction areas and estimated wire capacitors
(extracted). pm_schematic uses the schematic of every block, with the core's
wire estimates. The typical column is the worst value at tt where a bench
reads several (three output levels, five input levels, four releases), and
the worst column is the worst over every corner. The thd and settle rows read
the SAR's capacitor, so they include its sampling gate. The line under the
table gives each run's verdict. The rows named with g1 run at gain −1 and the
others at gain −2. Each run also applies its planted faults to a copy (a
Miller capacitor on VSS, Rf drawn with three units, the shunt switch on the
wrong tap, the entry timer without its capacitor, a pair finger on the wrong
drain), and a row catches each of them.

.. results table, written by make datasheet from the signoff runs; edits are lost

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Worst at
     - Unit
     - Netlist
     - Run
     - Status
   * - THD at 10 kHz, 0.8 Vpp output into the sampling load (extracted core)
     - -70 dBc max
     - -93.14
     - -83.44
     - ss_1v62_m40c
     - dBc
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Settling of a 0.5 V output step to within 1 mV on the 2 pF sample capacitor (extracted core)
     - 1 us max
     - 0.138
     - 0.1722
     - ff_1v98_85c
     - us
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Loop phase margin at feedback factor 1/3 with the real load (extracted core)
     - 55 deg min
     - 65.52
     - 60.78
     - ff_1v62_m40c
     - deg
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Loop phase margin at feedback factor 1/3 with the real load (schematic)
     - 55 deg min
     - 65.82
     - 61.05
     - ff_1v62_m40c
     - deg
     - schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output noise from .noise, integrated from 100 Hz to 1 MHz
     - 200 uV max
     - 77.66
     - 92.56
     - ss_1v62_85c
     - uV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Wake-up from power-down release to within 1 mV of the settled output
     - 3 us max
     - 1.19
     - 1.441
     - ss_1v62_m40c
     - us
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Supply current with power-down high, bounded at 1.98 V, 85 C and the fast corner, held at every corner
     - 1 uA max
     - 0.000575
     - 0.09932
     - ff_1v98_85c
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Active supply current
     - 260 uA max
     - 142.3
     - 
     - 
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Sampled output error against VCM - 2 (VIN - VCM), and against VCM while parked (typical)
     - -5 to 5 mV
     - -0.5754
     - 
     - 
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Sampled output error against VCM - 2 (VIN - VCM), and against VCM while parked
     - -5 to 5 mV
     - -0.5754
     - -0.9347
     - ss_1v62_85c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Model THD against the transistors' THD at 10 kHz, 0.8 Vpp
     - 3 dB max
     - 0.4265
     - 
     - 
     - dB
     - model against gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - THD at 10 kHz, 0.8 Vpp output (stretch, extracted core)
     - -80 dBc max (stretch)
     - -93.14
     - -83.44
     - ss_1v62_m40c
     - dBc
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - met (stretch)
   * - Untrimmed input offset, sigma of 30 fixed-seed mismatch samples (reported)
     - reported
     - 1.067
     - 
     - 
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - reported
   * - Current delivered into IBIAS by the bench's pfet_01v8 mirror, within 2% of 10 uA
     - 9.8 to 10.2 uA
     - 9.982
     - 9.96
     - ss_1v62_m40c
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output beyond the span between VCM and its settled level, after each PD edge both ways
     - 50 mV max
     - 19.3
     - 25.29
     - ff_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Loop phase margin in the hold at the start of power-down, with the real load (extracted core)
     - 55 deg min
     - 71.34
     - 68.06
     - ff_1v98_85c hold=1
     - deg
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Loop phase margin in the hold at the start of power-down, with the real load (schematic)
     - 55 deg min
     - 71.57
     - 68.23
     - ff_1v98_85c hold=1
     - deg
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Hold setting that the loop_schematic deck ran for the hold rows, read back
     - 1 to 1 
     - 1
     - 1
     - tt hold=1
     - 
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Hold setting that the loop deck ran for the hold rows, read back
     - 1 to 1 
     - 1
     - 1
     - tt hold=1
     - 
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - VCM pin beyond the span between its levels at a PD edge and at the next edge, VCM from 1 kOhm and 10 pF
     - 20 mV max
     - 11.37
     - 18.3
     - fs_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output beyond the span between VCM and its settled level after each PD edge, VCM from 1 kOhm and 10 pF
     - 50 mV max
     - 17.69
     - 26.27
     - ff_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Source resistance of VCM that the vcm_source deck ran, read back from its own parameter
     - 1000 to 1000 Ohm
     - 1000
     - 1000
     - tt
     - Ohm
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output from VCM, parked at VIN's low end, through a 200 ns PD release and 10 us after it
     - 20 mV max
     - 1.371
     - 2.598
     - ss_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output from VCM for 10 us after PD falls with the IBIAS reference at zero
     - 5 mV max
     - 0.2507
     - 0.447
     - ss_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - IBIAS pin current in the run without a reference, read back
     - 0.01 uA max
     - 9.402e-05
     - 0.0004961
     - ss_1v62_m40c
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output from VCM from 1 us after PD rises, with the IBIAS reference lost 2 us before while active
     - 5 mV max
     - 0.2496
     - 0.4481
     - ss_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output from VCM just before the reference is lost, read back to show the run was active there
     - 0.2 V min
     - 0.3974
     - 0.3969
     - ff_1v62_m40c
     - V
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - IBIAS pin current from 2 us after the reference is lost, read back
     - 0.01 uA max
     - 0.0032
     - 0.003236
     - ff_1v98_85c
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - PD level 9 us into the release without a reference, read back
     - 0.1 V max
     - 6.5e-07
     - 2.982e-06
     - fs_1v62_m40c
     - V
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Sampled output error against VCM - (VIN - VCM), and against VCM while parked, at gain -1
     - -5 to 5 mV
     - -0.6681
     - -0.9705
     - ss_1v62_85c gain=1
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - THD at 10 kHz, 0.8 Vpp output into the sampling load at gain -1 (extracted core)
     - -70 dBc max
     - -90.69
     - -83.44
     - ff_1v98_85c gain=1
     - dBc
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Settling of a 0.5 V output step to within 1 mV on the 2 pF sample capacitor at gain -1 (extracted core)
     - 1 us max
     - 0.1356
     - 0.1649
     - ss_1v62_85c gain=1
     - us
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Loop phase margin at gain -1, feedback factor 1/3 through the shunt, with the real load (extracted core)
     - 55 deg min
     - 65.83
     - 61.01
     - ff_1v62_m40c gain=1
     - deg
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Loop phase margin at gain -1, feedback factor 1/3 through the shunt, with the real load (schematic)
     - 55 deg min
     - 66.08
     - 61.23
     - ff_1v62_m40c gain=1
     - deg
     - schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output noise from .noise, integrated from 100 Hz to 1 MHz, at gain -1
     - 200 uV max
     - 73.22
     - 86.53
     - ss_1v62_85c gain=1
     - uV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Gain magnitude that the loop_schematic deck ran, read back from its own parameter
     - 2 to 2 
     - 2
     - 2
     - tt
     - 
     - schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Gain magnitude that the loop_schematic deck ran for the gain -1 rows, read back
     - 1 to 1 
     - 1
     - 1
     - tt gain=1
     - 
     - schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Settling to within 1 mV after each GAIN edge while active
     - 1 us max
     - 0.125
     - 0.151
     - ss_1v62_85c
     - us
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output beyond the span between its levels before and after each GAIN edge, active and parked
     - 50 mV max
     - 11.01
     - 19.59
     - ff_1v98_85c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Model THD against the transistors' THD at 10 kHz, 0.8 Vpp, gain -1
     - 3 dB max
     - 0.4838
     - 
     - 
     - dB
     - model against gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Recovery to within 1 mV on the sample capacitor after VIN returns from past either supply rail
     - 1 us max
     - 0.2863
     - 0.3903
     - fs_1v62_m40c
     - us
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Recovery to within 1 mV on the sample capacitor after VIN returns from past either supply rail, at gain -1
     - 1 us max
     - 0.2802
     - 0.3764
     - fs_1v62_m40c gain=1
     - us
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Settled output after each overload against VCM - 2 (VIN - VCM)
     - -5 to 5 mV
     - -0.6457
     - -0.8767
     - ss_1v62_85c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Settled output after each overload against VCM - (VIN - VCM), at gain -1
     - -5 to 5 mV
     - -0.715
     - -0.9317
     - ss_1v62_85c gain=1
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - VOUT above VDD or below VSS from each overload to the end of its recovery
     - 300 mV max
     - 1.648
     - 4.105
     - ss_1v62_m40c
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - VOUT above VDD or below VSS from each overload to the end of its recovery, at gain -1
     - 300 mV max
     - 0
     - 0.729
     - ss_1v62_m40c gain=1
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - pass
   * - Output noise on the capacitor from .noise, 100 Hz to 100 MHz, all of which a sample folds into its band (reported)
     - reported
     - 300.1
     - 353.9
     - ff_1v98_85c
     - uV
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - reported
   * - THD at 10 kHz, 0.8 Vpp output at gain -1 (stretch, extracted core)
     - -80 dBc max (stretch)
     - -90.69
     - -83.44
     - ff_1v98_85c gain=1
     - dBc
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - met (stretch)
   * - Current into the VIN pin with power-down high, VIN at both ends of its range (reported)
     - reported
     - 3.321
     - 3.972
     - ff_1v62_m40c
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - reported
   * - Current into the VIN pin with power-down high at gain -1, VIN at both ends of its range (reported)
     - reported
     - 6.642
     - 7.945
     - ff_1v62_m40c gain=1
     - uA
     - gs_core extracted, others schematic
     - signoff run signoff/giant_swing.toml
     - reported
   * - Loop phase margin at feedback factor 1/3 with the real load, extracted core
     - 55 deg min
     - 65.52
     - 61.77
     - ff_1v98_85c
     - deg
     - gs_core extracted, others schematic
     - signoff run signoff/gs_core.toml
     - pass
   * - Untrimmed input offset of the extracted core, sigma of 30 fixed-seed mismatch samples (reported)
     - reported
     - 1.067
     - 
     - 
     - mV
     - gs_core extracted, others schematic
     - signoff run signoff/gs_core.toml
     - reported

Written from ``signoff run signoff/giant_swing.toml`` of 2026-12-25 17:31 UTC (SIGNOFF PASS) and ``signoff run signoff/gs_core.toml`` of 2026-12-25 17:31 UTC (SIGNOFF PASS).

.. end of results table

One figure of the plan is not met and is stated here with its best value. M6
stands 38.8 mV out of triode at fs, 1.62 V, 85 C and VOUT 1.3 V on the
schematic (``make oppoint`` of 2026-12-25), against the 50 mV that the plan
asks of the sizer, and three attempts are recorded in the design notes. THD
at that crossing is −80.41 dBc at gain −2 and −80.97 dBc at gain −1 (``make
crossings`` of 2026-12-25, doc/crossings.rst), inside the −70 dBc row by
10 dB and the −80 dBc that the plan asks at every crossing by 0.41 dB.

Typical curves
--------------

``make curves`` runs the benches below with ``signoff sim
signoff/giant_swing.toml BENCH --corner CORNER`` (gs_core extracted, gs_bias
and gs_feedback on the schematic) and draws these plots from their data files
(reports/curves.py). The plots and the figures in their captions come from
its run of 2026-12-25 16:54 UTC on the cells and benches of this datasheet. They are at gain −2, except the wake-up, which wakes in both
settings.

.. figure:: loop_gain.png

   Loop gain and phase at VOUT = 0.9 V, from the loop bench's double injection
   at VOUT, at tt and at ff_1v62_m40c. The crossover is 6.09 MHz at tt with
   66.0 degrees of margin and 7.95 MHz at ff_1v62_m40c with 61.4 degrees. The
   thinnest margin of that corner, 60.8 degrees, is at VOUT = 0.5 V.

.. figure:: step.png

   The settle bench's 0.5 V output steps on the sampling capacitor at tt and
   at ff_1v98_85c, the slowest corner, with the 1 mV band. They settle in 138
   and 137 ns at tt and in 168 and 172 ns at ff_1v98_85c.

.. figure:: noise_density.png

   Output noise density on the capacitor from .noise, 100 Hz to 100 MHz, at
   VOUT of 0.5, 0.9 and 1.3 V at tt, and at 0.9 V at ss_1v62_85c, the
   noisiest corner. The density is 77 nV/√Hz at 100 kHz at tt.

.. figure:: wakeup.png

   The wakeup bench at tt and ss_1v62_m40c: four releases from the park level
   at gain −2 (VIN 0.775, 1.025, 0.7 and 1.1 V, the last with a 500 ns PD
   edge) and the same four output levels at gain −1 from 41 us (VIN 0.65,
   1.15, 0.5 and 1.3 V), with seven entries into power-down. The output is
   within 1 mV of its value 0.89 to 1.19 us after PD falls at tt and 1.09 to
   1.44 us at ss_1v62_m40c.

Model and long records
----------------------

The closed-loop model in model/ takes every parameter from the model bench's
own block runs at each corner and gain setting (gs_core extracted, gs_bias
and gs_feedback on the schematic). It is a DC gain, a gain-bandwidth, a
second pole and a zero, slew at the measured rates, the static input error of
a closed-loop DC sweep added at the amplifier's input, the sampling gate's
resistance against level with the capacitor behind it, and the .noise density
on the capacitor. The model's THD is held against the thd bench's at tt by the
model_thd and model_thd_g1 rows above. The figures below are model figures
from ``make records`` (doc/records.rst, which names the commit and date of
its run), except the transistor columns, which the model bench measures on
the same netlists. The worst is over the five corners. These records predate
the ordered power-down and were not run again on it: its macro stopped the
model bench's closed-loop DC sweep at ff_1v98_85c (no converged, monotonic
sweep) and at fs_1v62_m40c the bench's settling check read the model 13% off
against its 10% limit (``signoff sim ... model`` runs of 2026-12-25). The
model rows at tt, which gate, hold (0.43 and 0.48 dB).

.. list-table::
   :header-rows: 1

   * - Figure, 10 kHz and 0.8 Vpp on the capacitor
     - tt, gain −2
     - Worst, gain −2
     - tt, gain −1
     - Worst, gain −1
     - Source
   * - THD, model
     - −93.56 dBc
     - −82.99 dBc (ss_1v62_m40c)
     - −91.17 dBc
     - −83.06 dBc (ss_1v62_m40c)
     - model
   * - THD, transistors (the thd bench's method)
     - −93.14 dBc
     - −83.44 dBc (ss_1v62_m40c)
     - −90.69 dBc
     - −83.45 dBc (ff_1v98_85c)
     - extracted
   * - Model THD against the transistors
     - 0.42 dB
     - 0.45 dB (ss_1v62_m40c)
     - 0.48 dB
     - 0.48 dB (tt)
     - model against extracted
   * - Settling of the settle bench's steps, model (transistors)
     - 0.132 us (0.138 us)
     - 0.171 us (0.171 us) (ff_1v98_85c)
     - 0.130 us (0.135 us)
     - 0.164 us (0.163 us) (ff_1v98_85c)
     - model (extracted)
   * - SFDR, 64k-point record
     - 94.1 dB
     - 85.9 dB (ss_1v62_85c)
     - 91.5 dB
     - 83.7 dB (ff_1v98_85c)
     - model
   * - Noise, 100 Hz to 2.01 MHz with the density to 100 MHz folded in
     - 302.5 uVrms
     - 356.8 uVrms (ff_1v98_85c)
     - 289.9 uVrms
     - 342.8 uVrms (ff_1v98_85c)
     - model
   * - SNR, same band
     - 59.42 dB
     - 57.98 dB (ff_1v98_85c)
     - 59.78 dB
     - 58.33 dB (ff_1v98_85c)
     - model
   * - SNDR, same band
     - 59.42 dB
     - 57.98 dB (ff_1v98_85c)
     - 59.78 dB
     - 58.32 dB (ff_1v98_85c)
     - model

The noise in these records is the .noise density of the closed loop on the
capacitor at VOUT = VCM from 100 Hz to 100 MHz, folded into the record's
first Nyquist zone, because a sample takes all of it. The SNR and SNDR
therefore hold the band from 100 Hz to the record's Nyquist frequency (2.01
MHz for the 10 kHz record at 4.02 MHz), not the specification's 100 Hz to
1 MHz, and they are some 11 dB under a figure that stops at 1 MHz. Above
0.8 Vpp and above 10 kHz the THD on the capacitor rises, the second from the
sampling gate whose resistance follows the level while the capacitor's
current grows with frequency. The thd deck retimed to 100 kHz gives −76.2 dBc
at tt and −63.8 dBc at ss_1v62_m40c on the transistors at gain −2 (the model
bench's runs behind doc/records.rst, extracted core), where the model reads
within 1.7 dB except at ff_1v98_85c (4.1 dB low at gain −2, 4.5 dB at gain
−1). These lie outside the specification's 10 kHz and 0.8 Vpp point.

.. figure:: thd_amplitude.png

   THD and SNDR against the amplitude on the capacitor at 10 kHz, at tt and
   ff_1v98_85c, the corner of lowest SNDR, at both gains (model, ``make
   records``).

.. figure:: thd_frequency.png

   THD and SNDR against frequency at 0.8 Vpp on the capacitor, at tt and
   ff_1v98_85c, at both gains (model, ``make records``).

.. figure:: spectrum.png

   The 64k-point spectrum at tt, 10 kHz and 0.8 Vpp, with the seeded noise
   record and the harmonics of the noise-free record (model, ``make
   records``).

Power-down and wake-up
----------------------

PD enters one inverter in gs_bias, and every other gate of the sequence takes
its output, so all of them see the same edge however slowly PD moves. Three
signals steer the blocks: HOLD, the entry's hold loop; PARK, the parked
state; and STOP (HOLD or PARK), which opens the tap and shunt switches.

.. list-table::
   :header-rows: 1

   * - State
     - Entered when
     - Bias
     - Loop
     - Park gate, input short, first-stage short
     - M7's gates
     - VOUT
   * - Active
     - the release timer expires, 0.58 to 1.05 us after PD falls
     - on
     - INN at T2 or T3, per GAIN
     - open
     - VBN
     - VCM − gain·(VIN − VCM)
   * - Hold
     - PD rises
     - on
     - taps open; the shunt's three units run from OUT to VCM with INN at
       their first third
     - open
     - VBN
     - driven to VCM by the loop
   * - Parked
     - the entry timer expires, 0.63 to 1.15 us after PD rises
     - off (IBIAS open, VBN clamped)
     - open (taps and shunt open)
     - closed
     - a diode fed by a replica of M6
     - VCM
   * - Waking
     - PD falls
     - on, VBN up in about 30 ns
     - open
     - closed
     - the replica's diode
     - VCM

The times are read from the wakeup bench's records of PD and PARK at the five
corners in the signoff run of 2026-12-25 17:31 UTC (extracted core), from PD
crossing VDD/2 to PARK crossing it, over edges of 10 to 500 ns; ``make
curves`` prints them for tt and ss_1v62_m40c. GAIN plays no part in the
sequence.

The hold loop has the feedback factor of both active settings, 1/3, and its
own margin rows: 68.1 degrees at worst on the extracted core (ff_1v98_85c)
and 68.2 on the schematic (pm_hold and pm_hold_schematic). It brings VOUT to
VCM from the supplies, so the output's and the sampling capacitor's charge
never crosses the VCM pin, and the park gate closes with VOUT already at VCM.
The bias then falls with M7 slaved to M6: four fingers of M6, their gates
switched onto N1 only while parked, feed a diode of two M7 fingers whose
gates M7's gates follow, so M6 and M7 carry the same current however N1
moves. On waking the same replica brings them up together, and the park gate
carries only the replica's error. A release timer on the bias current ends
the park, as before. The entry timer also runs on the bias; if IBIAS is gone
when PD rises, a detector on VBN ends the hold at once and the output parks.

Currents in the VCM pin:

.. list-table::
   :header-rows: 1

   * - State
     - Current into or out of VCM
   * - Active
     - leakage of the input pair's gate and the open switches only
   * - Hold
     - (VOUT − VCM)/30 kΩ through the shunt's units, at most 13 uA at the
       ends of VOUT's range, falling to zero as the loop settles in about
       0.3 us
   * - Parked
     - VIN's current through the whole string, (VIN − VCM)/60 kΩ, up to
       4.0 uA at gain −2 and 7.9 uA at gain −1 (pd_vin_current rows)
   * - Waking
     - the string's current and the replica's error, a few uA

The vcm_source bench drives VCM from 1 kΩ with 10 pF at the pin, a divider or
a reference shared with the SAR, through the wakeup bench's eight releases and
seven entries at both gains: the pin leaves the span between its levels at a
PD edge and at the next edge by at most 18.3 mV (vcm_kick row, 20 mV max,
fs_1v62_m40c; 11.6 mV at worst over the other five corners) and the output
leaves its span by at most 26.3 mV (wake_excursion_weak_vcm row, 50 mV max,
ff_1v62_m40c). These figures hold for an entry a few microseconds after a
release, 7 us in the bench. NR, the node on the gates of the replica of M6,
floats while the amplifier is active, and leakage takes it towards VSS over a
long active period; the park then joins it to N1, M6 turns hard on for a
moment and its current leaves through the park gate into VCM. An entry after
a long active period with VCM from 1 kΩ therefore fails both rows at 85 C; the
vcm_source bench does not run such an entry. The results assume VCM from
50 Ω, as the fixture drives it. With VCM from 50 Ω the output moves at most
25.3 mV beyond its span on the wakeup bench's PD edges (wake_excursion row).
The power-down current is at most 0.099 uA (ff_1v98_85c), part of it the
replica's off leakage.

Entering power-down with the output at a rail, that is with VIN beyond its
range, passes (VOUT − VCM)/30 kΩ into VCM during the hold, up to about 30 uA,
and kicked the 1 kΩ reference by 19 to 31 mV in the schematic runs of the
design review (finding 77). Inside VIN's range, and for an entry soon after a
release, the rows above hold.

A PD release of 200 ns, shorter than the release timer, leaves the output
within 2.6 mV of VCM (pd_pulse_parked row), and without IBIAS a release
leaves it parked within 0.45 mV, as does an entry with IBIAS lost while
active (unbiased_parked and lost_bias_parked rows).

PD must be held high while VDD ramps. With PD low at power-up no release is
timed, and VOUT can fall far under its range before the supply is in range.
While VDD is below about 1 V the park gate does not hold VOUT either way.

.. figure:: vcm_source.png

   The vcm_source bench at tt and ff_1v62_m40c: the VCM pin, driven from
   1 kΩ with 10 pF, and the output on the sampling capacitor through the
   wakeup bench's edges (``make curves``).

Offset and area
---------------

The untrimmed input offset, (VOUT − VCM)/3 at VIN = VCM, has a sigma of 1.07
mV over 30 fixed-seed mismatch samples at tt (offset_sigma row, extracted
core, gain −2, reported and not gating). The drawn core alone, with the sink's
replica, gives 1.15 mV (offset_core row of signoff/gs_core.toml).

gs_core, the two-stage amplifier with its compensation, is drawn by
layout/gs_core.py and measures 86.71 × 38.07 um, 3,301 um² (``make layout``).
The input pair and its mirror are common-centroid with dummies. gs_bias and
gs_feedback are not drawn.

.. figure:: gs_core_layout.png

   gs_core as drawn by ``make layout`` (``make layout-png``).

The sizer against the transistors
---------------------------------

``make sizer-table`` sets the sizer's predictions beside the benches at tt, on
the schematic and on the extracted core.

.. sizer table, copied by make datasheet from doc/sizer_table.rst; edits are lost

.. Generated by make sizer-table (python3 -m reports.sizer_table) from build/sizing/sizes.json and these runs; edits are lost.
   signoff sim signoff/giant_swing.toml loop --corner tt --out build/sizer_table/runs/loop_extracted
   signoff sim signoff/giant_swing.toml loop_schematic --corner tt --schematic --out build/sizer_table/runs/loop_schematic
   signoff sim build/sizer_table/sizer_table.toml amplifier_noise --corner tt --out build/sizer_table/runs/amplifier_noise_extracted
   signoff sim build/sizer_table/sizer_table.toml amplifier_noise --corner tt --schematic --out build/sizer_table/runs/amplifier_noise_schematic
   signoff sim signoff/giant_swing.toml supply --corner tt --out build/sizer_table/runs/supply_extracted
   signoff sim signoff/giant_swing.toml supply --corner tt --schematic --out build/sizer_table/runs/supply_schematic
   signoff sim signoff/giant_swing.toml model --corner tt --out build/sizer_table/runs/model_extracted
   signoff sim signoff/giant_swing.toml model --corner tt --schematic --out build/sizer_table/runs/model_schematic

.. list-table:: The sizer against the transistors at tt
   :header-rows: 1

   * - Figure
     - Sizer
     - Schematic
     - Extracted core
     - Schematic − sizer
     - Extracted − sizer
   * - DC gain, loop bench (dB)
     - 70.00
     - 71.37
     - 71.37
     - +1.37 dB
     - +1.37 dB
   * - DC gain, closed-loop DC sweep (dB)
     - 70.00
     - 69.21
     - 69.21
     - −0.79 dB
     - −0.79 dB
   * - Unity-gain frequency (MHz)
     - 20.79
     - 14.64
     - 14.36
     - −29.6%
     - −30.9%
   * - Loop crossover, gain −2 (MHz)
     - 6.48
     - 6.17
     - 6.09
     - −4.8%
     - −6.0%
   * - Loop crossover, gain −1 (MHz)
     - 6.61
     - 6.26
     - 6.18
     - −5.4%
     - −6.5%
   * - Phase margin, gain −2 (deg)
     - 65.5
     - 66.3
     - 66.0
     - +0.8 deg
     - +0.5 deg
   * - Phase-margin posynomial, gain −2 (deg)
     - 65.4
     - 66.3
     - 66.0
     - +0.9 deg
     - +0.5 deg
   * - Phase margin, gain −1 (deg)
     - 65.1
     - 66.7
     - 66.5
     - +1.7 deg
     - +1.4 deg
   * - Phase-margin posynomial, gain −1 (deg)
     - 65.0
     - 66.7
     - 66.5
     - +1.7 deg
     - +1.5 deg
   * - Slew rate, rising (V/us)
     - 15.4
     - 14.3
     - 14.1
     - −7.4%
     - −8.3%
   * - Slew rate, falling (V/us)
     - 15.4
     - 14.3
     - 14.1
     - −7.2%
     - −8.6%
   * - Input-referred white noise (nV/√Hz)
     - 20.00
     - 20.50
     - 20.50
     - +2.5%
     - +2.5%
   * - Flicker corner (kHz)
     - 4.93
     - 5.62
     - 5.62
     - +14.1%
     - +14.0%
   * - Supply current (uA)
     - 130.0
     - 142.3
     - 142.3
     - +9.4%
     - +9.4%

Every figure is taken at VIN = 0.9 V, which puts VOUT at VCM. A difference is the transistors' figure less the sizer's, in dB or degrees, or in percent of the sizer's figure.

The DC gain of the amplifier is \|T(10 Hz)\| / β and its unity-gain frequency is where \|T\| = β, from the loop bench's return ratio T with β = 1/3. The crossover is where \|T\| = 1 and the phase margin is the bench's ``pm_deg``. The bench's own β is 0.3344 with the 100 Ω source of the VIN pin, so the gain reads 0.03 dB high. The sizer's unity-gain frequency is gm1/(2π Cc) with no other pole. Its crossover and phase margin come from its own loop gain in each setting, which holds the second, nulling, mirror and INN poles, the nulling and mirror zeros and the lead zero of XCLEAD, with the tap's resistance, the tap switch and the capacitors at INN.

The phase-margin posynomial rows give the margin of the constraint that the sizer solves, evaluated at its result in each setting, beside the same loop bench. The constraint holds it at 65 degrees or more. The phase margin rows above it come from the sizer's full loop gain at the same sizes.

The gain −1 rows come from the same runs of the loop benches, which run their gain −1 rows at gain −1, where the shunt holds β at 1/3 and VIN = 0.9 V again puts VOUT at VCM.

The sizer loads OUT with Rf + Rin + 100 Ω (60.1 kΩ) and 2.3 pF. The loop bench loads OUT with the same feedback network through the VIN pin's source and with the SAR's sampling gate and its 2 pF capacitor, so the resistive loads agree and the capacitive load is the devices themselves in place of the sizer's lumped estimate.

The schematic column takes its loop figures from the ``loop_schematic`` bench, which adds the core's estimated wire capacitors as the pm_schematic row does, and every other figure from a run with ``--schematic``.

The white noise and the flicker corner come from ``benches/amplifier_noise.sp``, a .noise run of gs_bias and gs_core alone, loaded by the feedback network and the SAR input, with the loop held closed at DC by a servo and open at AC. Its input-referred density is taken at its lowest point from 100 kHz to 10 MHz, and the flicker corner where the density is √2 times that. The sizer counts the pair and the mirror, the bench every device.

The model bench's ``a0_db`` is the slope of a closed-loop DC sweep. INN stays at VCM in the closed loop, so OUT is loaded by Rf alone to a virtual ground, and the amplifier's output resistance takes more gain there than under the Rf + Rin that the loop bench and the sizer put on OUT. Its slew rates are measured on the transistors by the model bench's own large step.

The sizer's supply current is the amplifier's branches alone (I5 + I7 + IBIAS). The supply bench's ``idd_ua`` is I(VDD) + I(IBIAS) of the whole macro, from the late part of a transient. The transistors draw +12.3 uA on the schematic and +12.3 uA on the extracted core against the sizer's 130.0 uA.

.. end of sizer table
