# giant-swing

giant-swing is a power-gated inverting ADC driver for the SAR input of a SKY130
microcontroller. It amplifies VIN about VCM by −2, or by −1 with GAIN high, and
drives the SAR's sampling gate and its 2 pF capacitor. A two-stage Miller op-amp
with an nfet_01v8_lvt input pair closes the loop through a string of six equal
res_high_po units. GAIN selects the tap that reaches the inverting input (two
units from VIN for −2, three for −1), and at −1 a shunt of three more units to
VCM keeps the feedback factor at 1/3, so one compensation serves both settings.
The non-inverting input sits at VCM, so the pair sees only the loop error. When
PD rises the loop first brings VOUT to VCM on the bias, then a transmission gate
parks it and the bias falls, with the sink slaved to the common source. After
PD falls the output stays parked until a timer that runs on the bias current
releases it, so VOUT moves straight from VCM to its value. For an entry into
power-down shortly after a release, VCM may come from a shared 1 kΩ reference:
no step of the sequence then draws more than a few uA from it. After a long
active period at 85 C, the park's kick into a 1 kΩ source fails the vcm_kick
row.

## Quick start

```
python3 -m pip install -r requirements.txt
make
make test
```

On this machine (8 cores, with the EDA tools, the kit and `signoff` in place),
on a fresh clone on 2026-12-25: `make` took 2 min 13 s (the device tables, the
sizing, the layout and every bench at tt), and .ci/run, which installs the
packages and runs `make test` (the unit tests, then `signoff run` on both
configurations at six corners), took 7 min 52 s. `make test` ends with the list in
signoff/pending.

## Circuit

```
            u1    u2  T2   u3  T3   u4    u5    u6
 VIN o----/\/\--/\/\--+--/\/\--+--/\/\--/\/\--/\/\--+-----o VOUT --[TG]--||-- 2 pF (SAR, bench side)
                      |        |                    |
                   [SG2]    [SG3]--[SSH]--3 units--o VCM   GAIN low: SG2 on, gain -2
                      |        |                    |      GAIN high: SG3 and SSH on, gain -1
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
```

## Results

The datasheet, doc/datasheet.rst, holds every figure with its limit, typical
and worst-corner value and the netlist and run that gave it, with the main
curves, the power-down behaviour and the sizer against the transistors. The
figures below come from `signoff run signoff/giant_swing.toml` and `signoff
run signoff/gs_core.toml` of 2026-12-25 17:31 UTC on the cells of the commit
that carries this table; the tt column is each row's worst at tt in those runs.
gs_core is simulated from its extracted layout (Magic, capacitance only) and
gs_bias and gs_feedback from their schematics, with junction areas and
estimated wire capacitors; pm_schematic uses the schematic of every block. The
corners are tt (1.8 V, 27 C), ss_1v62_m40c and ss_1v62_85c (res and cap high),
ff_1v98_85c (res and cap low), the fifth corner ff_1v62_m40c (res and cap
low), the crossing with the thinnest phase margin, and the sixth fs_1v62_m40c,
the crossing with the least margin on the vcm_kick row (doc/crossings.rst).

| Parameter | Limit | tt | Over the six corners | Worst at | Netlist |
|---|---|---|---|---|---|
| THD, 10 kHz, 0.8 Vpp at VOUT, gain −2 | −70 dBc max | −93.1 dBc | −93.1 to −83.4 dBc | ss_1v62_m40c | extracted core |
| THD, gain −1 (own row) | −70 dBc max | −90.7 dBc | −91.2 to −83.4 dBc | ff_1v98_85c | extracted core |
| THD, stretch, both gains | −80 dBc max | −90.7 dBc | −83.4 dBc | ss_1v62_m40c | extracted core |
| Settling, 0.5 V step to 1 mV, gain −2 / −1 | 1 us max | 0.138 / 0.136 us | 0.172 / 0.165 us | ff_1v98_85c / ss_1v62_85c | extracted core |
| Phase margin at β = 1/3, VOUT 0.5, 0.9, 1.3 V, gain −2 / −1 | 55 deg min | 65.5 / 65.8 deg | 60.8 / 61.0 deg | ff_1v62_m40c | extracted core |
| Phase margin, schematic, gain −2 / −1 | 55 deg min | 65.8 / 66.1 deg | 61.1 / 61.2 deg | ff_1v62_m40c | schematic |
| Phase margin of the entry's hold loop (own rows) | 55 deg min | 71.3 deg | 68.1 deg (schematic 68.2) | ff_1v98_85c | extracted core |
| Phase margin, gs_core configuration | 55 deg min | 65.5 deg | 61.8 deg | ff_1v98_85c | extracted core (four corners) |
| Output noise, 100 Hz to 1 MHz, gain −2 / −1 | 200 uVrms max | 77.7 / 73.2 uVrms | 92.6 / 86.5 uVrms | ss_1v62_85c | extracted core |
| Output noise, 100 Hz to 100 MHz (reported) | | 300.1 uVrms | 353.9 uVrms | ff_1v98_85c | extracted core |
| Wake-up to 1 mV, both gains | 3 us max | 1.19 us | 1.44 us | ss_1v62_m40c | extracted core |
| Power-down current | 1 uA max | 0.0006 uA | 0.099 uA | ff_1v98_85c | extracted core |
| VIN pin current in power-down, gain −2 / −1 (reported) | | 3.3 / 6.6 uA | 4.0 / 7.9 uA | ff_1v62_m40c | extracted core |
| Active current, I(VDD) + I(IBIAS) | 260 uA max at tt | 142.3 uA | | tt | extracted core |
| Function error, active and parked, gain −2 | ±5 mV | −0.58 mV | −0.93 mV | ss_1v62_85c | extracted core |
| Function error, gain −1 (own row) | ±5 mV | −0.67 mV | −0.97 mV | ss_1v62_85c | extracted core |
| GAIN change, settling to 1 mV (own row) | 1 us max | 0.125 us | 0.151 us | ss_1v62_85c | extracted core |
| GAIN change, excursion beyond the span (own row) | 50 mV max | 11.0 mV | 19.6 mV | ff_1v98_85c | extracted core |
| Input offset, sigma of 30 mismatch samples | reported | 1.07 mV | | tt | extracted core |
| Current delivered into IBIAS (own row) | 9.8 to 10.2 uA | 9.98 uA | 9.96 uA | ss_1v62_m40c | extracted core |
| Wake-up excursion beyond VCM and the final level (own row) | 50 mV max | 19.3 mV | 25.3 mV | ff_1v62_m40c | extracted core |
| VCM kick with VCM from 1 kΩ and 10 pF, entry 7 us after a release (own row) | 20 mV max | 11.4 mV | 18.3 mV | fs_1v62_m40c | extracted core |
| Wake-up excursion with VCM from 1 kΩ and 10 pF, entry 7 us after a release (own row) | 50 mV max | 17.7 mV | 26.3 mV | ff_1v62_m40c | extracted core |
| Model THD against the transistors, gain −2 / −1 | 3 dB max at tt | 0.43 / 0.48 dB | | tt | model against extracted core |

The wake-up figure holds eight releases, four at each gain, the last of each
with a 500 ns PD edge, and includes the release timer. The excursion rows also
hold the seven entries into power-down. The GAIN change toggles GAIN with
10 ns edges at both ends of VIN's range while active, twice while parked and
once while the amplifier wakes. Every row also holds at the twelve crossings of
the specification's ranges on the same netlists, in both settings
(doc/crossings.rst).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | input | 0.7 to 1.1 V at gain −2, 0.5 to 1.3 V at gain −1 | Signal, through the internal input resistor (20 kΩ or 30 kΩ); in power-down the taps are open and it reaches VCM through the whole string and the park gate |
| VCM | input | 0.9 V | Common-mode reference, non-inverting input and park level |
| PD | input | 0 or VDD | Power-down, active high; must be high while VDD ramps |
| GAIN | input | 0 or VDD | Gain select, low for −2 and high for −1; static, may change at any time |
| IBIAS | input | 10 uA into the pin | Bias reference, opened while PD is high |
| VOUT | output | 0.5 to 1.3 V | To the SAR sampling gate and its 2 pF capacitor |
| VDD, VSS | supply | 1.62 to 1.98 V | −40 to 85 C |

PD must be held high while VDD ramps. With PD low at power-up no release is
timed, and VOUT can fall far under its range before the supply is in range
(design review, finding 29). While VDD is below about 1 V the park gate does
not hold VOUT either way.

## Power-down and wake-up

| State | Entered when | Bias | Loop | Park gate, input short, first-stage short | M7's gates | VOUT |
|---|---|---|---|---|---|---|
| Active | the release timer expires, 0.58 to 1.05 us after PD falls | on | INN at T2 or T3 | open | VBN | its value |
| Hold | PD rises | on | taps open, shunt units from OUT to VCM, INN at their first third | open | VBN | driven to VCM |
| Parked | the entry timer expires, 0.63 to 1.15 us after PD rises | off | open | closed | replica of M6 | VCM |
| Waking | PD falls | on | open | closed | replica of M6 | VCM |

PD enters one inverter in gs_bias and every gate of the sequence takes its
output. In the hold the amplifier brings VOUT to VCM at a feedback factor of
1/3 (pm_hold rows, 68.1 degrees at worst), so the output's charge never crosses
the VCM pin, and the park closes with VOUT already there. While parked, M7's
gates follow a diode fed by four fingers of M6 whose gates join N1, so M6 and
M7 fall and rise together and the park gate carries only a few uA. The tap and
shunt switches are open while the hold or the park lasts. Both timers are bias
mirrors discharging a MIM, and a detector on VBN parks the output at once if
IBIAS is gone when PD rises. With VCM from 1 kΩ and 10 pF, and each entry 7 us
after a release, the pin stays within 18.3 mV of the span between its levels
at successive PD edges (vcm_kick row, 20 mV max). NR, the replica's gate,
floats while active, so an entry after a long active period fails both the
vcm_kick and the wake_excursion_weak_vcm rows with VCM from 1 kΩ at 85 C. The
times come from the wakeup records of the signoff run of 2026-12-25 17:31 UTC,
from PD crossing VDD/2 to PARK crossing it, and the datasheet has the VCM
pin's currents in each state.

## Overload

The overload bench holds VIN 0.3 V past each supply rail for 5 us and then
returns it with a 10 ns edge to the near end of its range and, in two more
slots, to the far end. At gain −1 the ideal output then lies past both rails at
every supply, so the output sits at a rail in both settings, while VIN still
reaches nothing but the poly string. After each return the output must settle
to within 1 mV on the sampling capacitor within 1 us, its settled value must
meet the function rows' ±5 mV against the ideal transfer (an output that latched
or came back offset fails there), and VOUT must stay within 0.3 V of VDD and
VSS, short of a drain junction's forward drop. Each figure has a row at each
gain.

| Figure | Limit | Over the six corners, gain −2 / −1 | Worst at |
|---|---|---|---|
| Recovery to 1 mV | 1 us max | 0.197 to 0.390 / 0.191 to 0.376 us | fs_1v62_m40c |
| Settled error against the ideal transfer | ±5 mV | −0.88 / −0.93 mV | ss_1v62_85c |
| VOUT beyond VDD or VSS | 300 mV max | 4.1 / 0.7 mV | ss_1v62_m40c |

These come from the signoff run of 2026-12-25 17:31 UTC, on the gs_core
extraction, with gs_bias and gs_feedback from their schematics.

## Blocks

| Cell | Contents |
|---|---|
| gs_bias | nfet_01v8 diode for IBIAS, lvt diode switch that opens while parked, VBN clamp, PD inverter, PARK, HOLD and STOP gates, bias-off gate, entry and release timers, bias detector |
| gs_input_stage | nfet_01v8_lvt pair, pfet_01v8_lvt mirror, nfet_01v8 tail, first-stage short (lvt transmission gate, N1 to N1M) |
| gs_output_stage | pfet_01v8_lvt common source, nfet_01v8 sink, and the sink's replica (four M6 fingers into a two-finger M7 diode) with its switches |
| gs_compensation | res_high_po Rz (1.41 um) in series with the cap_mim_m3_1 Miller capacitor, bottom plate on OUT |
| gs_feedback | string of six equal 10 kΩ res_high_po units (1.41 um) with lvt tap switches to INN, a shunt of three more units with its own switch, the hold switches that run the shunt from OUT with INN at its first third, the GAIN inverter and tap selects, a MIM lead capacitor across Rf, park gate and input short of lvt devices |
| gs_core | input stage, output stage and compensation, the drawn core |
| giant_swing | the macro: gs_bias, gs_core and gs_feedback, INP tied to VCM |

The benches load VOUT with sar_input (an lvt transmission gate and a 2 pF
cap_mim_m3_1) and feed IBIAS from a pfet_01v8 mirror on VDD. Both are bench
cells in benches/, not part of the macro. The core's estimated wire capacitors
(50 fF on N1 and on OUT, from its extraction) live in
benches/gs_core_schematic.spice, which only the schematic loop bench reads,
because LVS refuses ideal elements in the drawn cell.

## Layout

![gs_core layout](doc/gs_core_layout.png)

layout/gs_core.py draws gs_core with gdstk from the device sizes in the three
block netlists, and `make layout` writes build/gds/gs_core.gds. The pair is a
common-centroid ABBA quad with a dummy at each end, and the mirror an ABBA row
with dummies on the same axis. M5 sits between two pairs of M7 fingers on the
pair's centre line, and M6's eight fingers form one row. M7's gates share one
G7 bar above the row, and M5's gates have their own VBN bar below it. The
replica's two M7 fingers follow M7 on the same line, then the park switches of
G7 and NR. The four replica fingers of M6 stand in M6's row, beyond the pfet
that joins NR to the end of the N1 line, with the replica's enable after them.
A p-tap ring surrounds the NMOS and an n-tap ring with its n-well the PMOS. Rz
is one res_high_po strip drawn 0.16 um shorter than its schematic length, and
Cc one 25.3 um MIM plate beside M6 with its bottom plate on OUT. The cell is
86.7 × 38.1 um, 3,301 um² against the budget of 4,000 um², and the script exits
non-zero over that budget. `signoff run signoff/gs_core.toml` gives zero errors
in Magic's and KLayout's DRC and an LVS match. Its extracted netlist has about
47 fF of wiring on N1 and 44 fF on OUT. `make layout-png` redraws the picture
with matplotlib.

## Sizing

The core's widths, lengths, Cc, Rz and mirror ratios come from the project's
sequential geometric-programming sizer (sizing/). `make tables` sweeps the four
MOS devices in ngspice at tt, ss_1v62_m40c, ss_1v62_85c, fs_1v62_85c and
ff_1v62_85c into build/tables, and `make size` runs the sizer and prints the
sizes, the drawn fingers, its predicted figures, the saturation margin of the
tail, pair, M6 and M7 at each of those corners, the pass count and the wall
time. Each pass fits local monomials to the tables at the present operating
point, writes the two-stage constraint set of Mandal and Visvanathan, "CMOS
Op-Amp Sizing Using a Geometric Programming Formulation" (Section V, with the
phase-margin posynomial of Section V-D and the balance equation of Section V-C)
in log variables, and solves its smooth convex form with SLSQP for least current
and area. The phase-margin posynomial is written for each gain setting with
the loop's own crossover, the second, nulling, mirror and INN poles, the
nulling zero, the mirror's zero and the lead capacitor's zero; the INN network
holds the string's resistance at the tap, the tap switch's resistance and
capacitances (measured with the tables), the pair's gate and the wire
estimates. The sizer prints its margin at the result (`posynomial_margin_deg`,
`posynomial_margin_gain1_deg`) beside the margin of its full loop gain, and
`make sizer-table` sets both beside the loop benches' at tt
(doc/sizer_table.rst). A pass from an infeasible point takes the least sum of
violations, and from a feasible point the least objective with every
constraint held. The monomials are fitted over a fixed span about each pass's
point, a step that the refit tables do not bear out is cut back along its own
direction before the step limit shrinks, and a sizing counts as converged only
when a refit at its result moves no size by more than 0.5%. The Makefile pins
no BLAS kernel; tests/test_sizing.py gave the same pass table under OpenBLAS's
Haswell, Sandybridge, Prescott and Zen kernels (Design notes, Sizer).
tests/test_sizing.py sizes the default targets from the nominal, small, large
and 20 random starts, and two more specifications in tests/cases from the
nominal, small, large and 10 random starts each, and checks the loop's terms
against hand-worked values. tests/test_netlists.py checks that the cells
carry the sizer's sizes on the 5 nm grid and that every resistor has a width that the kit characterises.
`make oppoint` runs an operating point of the schematic cells at the headroom
corners and prints the worst vds − vdsat of every core device beside the
sizer's figure.

## Model

model/ holds a model of the closed loop that the long records run on. The
amplifier is a DC gain, a gain-bandwidth, a second pole and a zero, with a
first stage that slews at the measured rates. The static nonlinearity is
V(INN) − VCM against VOUT from a closed-loop DC sweep with the real load, and
its nonlinear part enters as a static error at the amplifier's input, so the
poles shape only the linear gain. The sampling gate's resistance against
level and the capacitor follow the output, and the .noise density on the
capacitor is added to it. The command bench `model` makes its own block runs
at each corner and gain setting through the sign-off header and netlist (the
feedback network and the sampling gate alone, the macro's DC sweep, its loop,
.noise, a slew step and the thd deck with the thd bench's own measurement),
fits the parameters and prints the model's THD beside the transistors'.
`make records` runs it at every corner in both settings and writes the
64k-point spectra and the dynamic-range sweeps (doc/records.rst). Their noise
is the .noise density to 100 MHz folded into the record's band, so their SNR
and SNDR hold 100 Hz to the record's Nyquist frequency.

## Build and test

| Command | Does |
|---|---|
| `make` | builds the tables, the sizing and the layout, then prints the typical-corner figures of every bench, with the gain −1 rows at their own setting |
| `make test` | runs the unit tests, draws the core and runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make size` | prints the sizer's result (a benchmark, not a timed test) |
| `make layout` | draws build/gds/gs_core.gds and prints its area against the budget |
| `make crossings` | runs every bench at the crossings of the specification's ranges in both gain settings, outside CI |
| `make oppoint` | saturation margins of the schematic core at the headroom corners, outside CI |
| `make records` | runs the model bench at every corner and writes the model's long records, outside CI |
| `make curves` | runs the benches behind the datasheet's curves and draws them into doc/ |
| `make sizer-table` | sets the sizer's predictions beside the benches at tt, into doc/sizer_table.rst |
| `make datasheet` | writes the datasheet's results table from the last signoff runs and copies in the sizer table |

The report targets (oppoint, sizer-table, crossings, datasheet, curves) run the
modules of reports/ with `python3 -m reports.NAME` from the project's root.

`make test` is the test command, and .ci/run installs what it needs and calls
it. The project needs these tools on PATH:

- ngspice (45 was used), Magic, netgen and KLayout, and the sky130A kit under
  `$PDK_ROOT`
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that every failing item stands in signoff/pending.
- Python 3.11 with the packages pinned in requirements.txt

## Open items

signoff/pending lists what is not met or not built yet. One figure of the
plan is missed after three recorded attempts: M6 stands 38.8 mV out of triode
at fs, 1.62 V, 85 C against 50 mV (THD there reads −80.41 dBc at gain −2,
inside the −80 dBc that the plan asks at every crossing). Not built yet: the
drawn macro (gs_bias, gs_feedback and the top) with its views. No signoff check judges these items, so both
configurations end in SIGNOFF PASS while they stay listed, and `make test`
prints the list after the runs.
