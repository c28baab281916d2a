# giant-swing

giant-swing is a power-gated inverting ADC driver for the SAR input of a SKY130
microcontroller. It amplifies VIN about VCM by −2 and drives the SAR's sampling
gate and its 2 pF capacitor. A two-stage Miller op-amp with an nfet_01v8_lvt
input pair closes the loop through res_high_po resistors (Rin 20 kΩ, Rf 40 kΩ).
The non-inverting input sits at VCM, so the pair sees only the loop error. While
PD is high the bias is cut off and a transmission gate parks VOUT at VCM.

```
            Rin 20k            Rf 40k
 VIN o----/\/\/----+---------/\/\/----------+---------o VOUT --[TG]--||-- 2 pF (SAR, bench side)
                   | INN                     |
                   +---|-\   N1       ___    |
                       |  >---+--Rz--|Cc|----+
 VCM o-----+-----------|+/    |              |
           |          input   +---[M6 PMOS CS, M7 NMOS sink]
           |          stage        output stage
           +---[park TG, on while PD is high]--- VOUT
 IBIAS o---[gs_bias: switch, diode, VBN clamp, PD inverter]--- VBN, PDB
 PD o------'
```

## Results

All figures below are from the schematic (cells/*.spice with junction areas
and estimated wire capacitors), made by `signoff run signoff/giant_swing.toml`
on the commit that carries this table, and by `signoff sim
signoff/giant_swing.toml BENCH --corner tt` for the typical column. Nothing
here is extracted yet. The corners are tt (1.8 V, 27 C), ss_1v62_m40c,
ss_1v62_85c (res and cap high) and ff_1v98_85c (res and cap low).

| Parameter | Limit | tt | Over the four corners | Worst at |
|---|---|---|---|---|
| THD, 10 kHz, 0.8 Vpp at VOUT | −70 dBc max | −93.0 dBc | −93.0 to −82.5 dBc | ss_1v62_85c |
| Settling, 0.5 V step to 1 mV | 1 us max | 0.181 us | 0.162 to 0.194 us | ff_1v98_85c |
| Phase margin at β = 1/3, VOUT 0.5, 0.9, 1.3 V | 55 deg min | 62.2 deg | 59.1 to 68.7 deg | ff_1v98_85c |
| Output noise, 100 Hz to 1 MHz | 200 uVrms max | 77.0 uVrms | 68.2 to 91.6 uVrms | ss_1v62_85c |
| Wake-up to 1 mV | 3 us max | 0.259 us | 0.241 to 0.305 us | ss_1v62_m40c |
| Power-down current | 1 uA max | 0.0002 uA | 0.00002 to 0.054 uA | ff_1v98_85c |
| Active current, I(VDD) + I(IBIAS) | 260 uA max at tt | 140.3 uA | | tt |
| Function error, active and parked | ±5 mV | −0.72 to 0.60 mV | −1.11 to 1.10 mV | ss_1v62_m40c |
| Input offset, sigma of 30 mismatch samples | reported | 1.36 mV | | tt |
| Model THD against the transistors | 3 dB max | not built | | |

The THD, settling and phase-margin rows of the specification are judged on the
extracted core. Until gs_core is drawn they are taken on the schematic and stay
open in signoff/pending together with every other part not built yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | input | 0.7 to 1.1 V | Signal, through the internal 20 kΩ input resistor |
| VCM | input | 0.9 V | Common-mode reference, non-inverting input and park level |
| PD | input | 0 or VDD | Power-down, active high |
| IBIAS | input | 10 uA into the pin | Bias reference, opened while PD is high |
| VOUT | output | 0.5 to 1.3 V | To the SAR sampling gate and its 2 pF capacitor |
| VDD, VSS | supply | 1.62 to 1.98 V | −40 to 85 C |

## Blocks

| Cell | Contents |
|---|---|
| gs_bias | nfet_01v8 diode for IBIAS, series switch that opens while PD is high, VBN clamp, PD inverter |
| gs_input_stage | nfet_01v8_lvt pair, pfet_01v8_lvt mirror, nfet_01v8 tail |
| gs_output_stage | pfet_01v8_lvt common source, nfet_01v8 sink, power-down pull-up of N1 |
| gs_compensation | res_high_po Rz in series with the cap_mim_m3_1 Miller capacitor |
| gs_feedback | Rin and Rf from six equal 10 kΩ res_high_po units, park gate of lvt devices |
| gs_core | input stage, output stage and compensation |
| giant_swing | the macro: gs_bias, gs_core and gs_feedback, INP tied to VCM |

The benches load VOUT with sar_input (an lvt transmission gate and a 2 pF
cap_mim_m3_1) and feed IBIAS from a pfet_01v8 mirror on VDD. Both are bench
cells in benches/, not part of the macro.

## Sizing

The core's widths, lengths, Cc, Rz and mirror ratios come from the project's
sequential geometric-programming sizer (sizing/). `make tables` sweeps the four
MOS devices in ngspice at tt and ss_1v62_m40c into build/tables, and `make
size` runs the sizer and prints the sizes, the drawn fingers, its predicted
figures, the pass count and the wall time. Each pass fits local monomials to the
tables at the present operating point, writes the two-stage constraint set of
Mandal and Visvanathan, "CMOS Op-Amp Sizing Using a Geometric Programming
Formulation" (Section V, with the phase-margin posynomial of Section V-D and the
balance equation of Section V-C) in log variables, and solves it with SLSQP for
least current and area.
tests/test_netlists.py checks that the cells carry the sizer's sizes on the 5 nm
grid.

## Build and test

| Command | Does |
|---|---|
| `make` | builds the tables and the sizing, then prints the typical-corner figures of every bench |
| `make test` | runs the unit tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make size` | prints the sizer's result (a benchmark, not a timed test) |

`make test` is the test command, and .ci/run installs what it needs and calls
it. The project needs these tools on PATH:

- ngspice (45 was used) and the sky130A kit under `$PDK_ROOT`
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that every failing item stands in signoff/pending.
- Python 3.11 with the packages pinned in requirements.txt

## Open items

signoff/pending lists every row not yet met and every part not yet built: the
model and its model_thd row, the drawn core, the planted faults, the datasheet
and the crossings runs. The sizer misses its 2% agreement from four of ten
random starts (see the design notes, section Sizer), listed as misses in
tests/test_sizing.py.
