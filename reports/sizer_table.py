import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import crossing, printed, waveform
from measure.common import MeasureError
from sizing.amplifier import Spec

from . import runner

ROOT = runner.ROOT

CONFIG = "signoff/giant_swing.toml"
SIZES = "build/sizing/sizes.json"
OUT = "build/sizer_table"
TABLE = "doc/sizer_table.rst"
CORNER = "tt"
JOBS = 2

# VIN level in the data file names, VOUT at VCM in both settings
LEVEL = "0.9"
GAIN1 = ("gain", 1)
BETA = 1.0 / 3.0
LOOP_SPAN = (10.0, 1e9)
NOISE_SPAN = (10.0, 10e6)
WHITE_BAND = (100e3, 10e6)
VCM = 0.9
VOUT_TOLERANCE = 0.01
PARK_OPEN = 0.1
# the crossover found in the data file must be the one that the bench printed
CROSSOVER_AGREEMENT = 0.01

NETLISTS = ("schematic", "extracted")
NO_MODEL = "the model bench is not in the configuration yet"


class TableError(MeasureError):
    pass


# runs

@dataclass(frozen=True)
class Run:
    name: str
    config: str
    bench: str
    schematic: bool
    # a row's setting as (name, value), read from the plain run's folder of that setting
    at: tuple = ()

    def out(self, out):
        return f"{out}/runs/{self.name}"

    def command(self, out):
        return runner.command(self.config, self.bench, CORNER, self.out(out), self.schematic)

    def folder(self, out):
        point = CORNER if not self.at else f"{CORNER}_{self.at[0]}_{self.at[1]:g}"
        return ROOT / out / "runs" / self.name / "spec" / self.bench / point


def scratch_config(out):
    return f"{out}/sizer_table.toml"


def write_scratch_config(out):
    """The project's configuration with the amplifier noise bench added, which only this table uses."""
    path = ROOT / scratch_config(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        f'include = "{CONFIG}"\n\n[[bench]]\nname = "amplifier_noise"\ndeck = "benches/amplifier_noise.sp"\n'
    )


def bench_names(config, seen=None):
    """Bench names of a configuration and of every file that it includes."""
    seen = seen if seen is not None else set()
    if config in seen:
        return set()
    seen.add(config)
    path = ROOT / config
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{config}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: not readable TOML ({error})") from None
    names = {bench.get("name") for bench in document.get("bench", [])}
    includes = document.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        names |= bench_names(include, seen)
    return names


def plan(out, model):
    """Every run of the table, keyed by (source, netlist)."""
    scratch = scratch_config(out)
    runs = {
        ("loop", "extracted"): Run("loop_extracted", CONFIG, "loop", False),
        # the schematic loop carries the core's estimated wire capacitors, as pm_schematic does
        ("loop", "schematic"): Run("loop_schematic", CONFIG, "loop_schematic", True),
        ("loop_gain1", "extracted"): Run("loop_extracted", CONFIG, "loop", False, GAIN1),
        ("loop_gain1", "schematic"): Run("loop_schematic", CONFIG, "loop_schematic", True, GAIN1),
        ("amplifier_noise", "extracted"): Run("amplifier_noise_extracted", scratch, "amplifier_noise", False),
        ("amplifier_noise", "schematic"): Run("amplifier_noise_schematic", scratch, "amplifier_noise", True),
        ("supply", "extracted"): Run("supply_extracted", CONFIG, "supply", False),
        ("supply", "schematic"): Run("supply_schematic", CONFIG, "supply", True),
    }
    if model:
        runs[("model", "extracted")] = Run("model_extracted", CONFIG, "model", False)
        runs[("model", "schematic")] = Run("model_schematic", CONFIG, "model", True)
    return runs


def simulate(run, out):
    return run, runner.simulate(run.config, run.bench, CORNER, run.out(out), run.schematic)


def simulate_all(runs, out):
    failed = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        # runs that differ only in the setting they read share one simulation
        unique = list({run.name: run for run in runs.values()}.values())
        for run, simulation in pool.map(lambda run: simulate(run, out), unique):
            print(f"{' '.join(simulation.command)}  ({simulation.seconds:.1f} s)")
            if simulation.returncode != 0:
                failed.append((run.bench, run.out(out), simulation.returncode, simulation.last_line()))
    if failed:
        bench, folder, code, last = failed[0]
        others = f" (and {len(failed) - 1} more)" if len(failed) > 1 else ""
        raise TableError(f"signoff sim {bench} into {folder} exited {code}{others}: {last}")


# data

def bench_log(folder):
    """The log that carries a run's printed figures: run.log for a deck, command.log for a command."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return printed.read(folder / name)
    raise TableError(f"{folder}: no run here (no run.log or command.log), run make sizer-table")


def read_data(path, names, span):
    """A wrdata file with a frequency scale and exactly the named columns, as rows of the scale and columns."""
    try:
        record = waveform.read(path, scale=names[0])
    except waveform.WaveformError as error:
        raise TableError(str(error)) from None
    if list(record.columns) != list(names[1:]):
        raise TableError(f"{path}:1: columns {' '.join(record.columns)!r}, expected {' '.join(names[1:])!r}")
    frequency = record.time
    if frequency[0] > span[0] * (1 + 1e-9) or frequency[-1] < span[1] * (1 - 1e-9):
        raise TableError(f"{path}: spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {span[0]:.4g} to {span[1]:.4g} Hz")
    return np.column_stack([frequency] + [record.columns[name] for name in names[1:]])


def falling_crossing(frequency, magnitude, level, path):
    try:
        return crossing.falling(frequency, magnitude, level)[0]
    except MeasureError as error:
        raise TableError(f"{path}: {error}") from None


# figures of each bench

def loop_figures(folder):
    log = bench_log(folder)

    # the levels run 1.1, 0.9, 0.7, so the VCM level is the second of three
    phase_margin = log.value("pm_deg", index=1, count=3)
    crossover_printed = log.value("crossover_mhz", index=1, count=3) * 1e6

    path = folder / f"loop_{LEVEL}.txt"
    data = read_data(path, ("frequency", "loop_re", "loop_im"), LOOP_SPAN)
    frequency = data[:, 0]
    magnitude = np.abs(data[:, 1] + 1j * data[:, 2])
    crossover = falling_crossing(frequency, magnitude, 1.0, path)
    if abs(crossover / crossover_printed - 1) > CROSSOVER_AGREEMENT:
        raise TableError(
            f"{path}: crossover {crossover:.4g} Hz, but {Path(log.source).name} prints {crossover_printed:.4g} Hz, the files are not of one run"
        )
    return {
        "gain_db": 20 * math.log10(magnitude[0] / BETA),
        "ugf_hz": falling_crossing(frequency, magnitude, BETA, path),
        "crossover_hz": crossover,
        "phase_margin_deg": phase_margin,
    }


def noise_figures(folder):
    log = bench_log(folder)
    vout = log.value("vout_v")
    park = log.value("park_v")
    if abs(vout - VCM) > VOUT_TOLERANCE:
        raise TableError(f"{log.source}: VOUT at {vout:.4g} V, not at VCM")
    if park > PARK_OPEN:
        raise TableError(f"{log.source}: PARK at {park:.4g} V, the output is still parked")

    path = folder / "amplifier_noise.txt"
    data = read_data(path, ("frequency", "inoise_spectrum", "onoise_spectrum"), NOISE_SPAN)
    frequency, density = data[:, 0], data[:, 1]
    band = np.flatnonzero((frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1]))
    lowest = band[np.argmin(density[band])]
    white = float(density[lowest])

    # flicker corner at sqrt(2) times the white floor
    corner = falling_crossing(frequency[: lowest + 1], density[: lowest + 1], math.sqrt(2) * white, path)
    return {"noise_white_nv": white * 1e9, "flicker_corner_hz": corner}


def supply_figures(folder):
    return {"supply_ua": bench_log(folder).value("idd_ua")}


def model_figures(folder):
    log = bench_log(folder)
    return {
        "a0_db": log.value("a0_db"),
        "slew_rise": abs(log.value("slew_rise_v_per_us")),
        "slew_fall": abs(log.value("slew_fall_v_per_us")),
    }


MEASURES = {
    "loop": loop_figures,
    "loop_gain1": loop_figures,
    "amplifier_noise": noise_figures,
    "supply": supply_figures,
    "model": model_figures,
}


# rows

@dataclass(frozen=True)
class Figure:
    label: str
    unit: str
    predicted: str
    source: str
    measured: str
    scale: float
    digits: int
    difference: str


FIGURES = (
    Figure("DC gain, loop bench", "dB", "gain_db", "loop", "gain_db", 1, 2, "dB"),
    Figure("DC gain, closed-loop DC sweep", "dB", "gain_db", "model", "a0_db", 1, 2, "dB"),
    Figure("Unity-gain frequency", "MHz", "ugf_hz", "loop", "ugf_hz", 1e-6, 2, "%"),
    Figure("Loop crossover, gain −2", "MHz", "loop_crossover_hz", "loop", "crossover_hz", 1e-6, 2, "%"),
    Figure("Loop crossover, gain −1", "MHz", "loop_crossover_gain1_hz", "loop_gain1", "crossover_hz", 1e-6, 2, "%"),
    Figure("Phase margin, gain −2", "deg", "phase_margin_deg", "loop", "phase_margin_deg", 1, 1, "deg"),
    Figure("Phase-margin posynomial, gain −2", "deg", "posynomial_margin_deg", "loop", "phase_margin_deg", 1, 1, "deg"),
    Figure("Phase margin, gain −1", "deg", "phase_margin_gain1_deg", "loop_gain1", "phase_margin_deg", 1, 1, "deg"),
    Figure("Phase-margin posynomial, gain −1", "deg", "posynomial_margin_gain1_deg", "loop_gain1", "phase_margin_deg", 1, 1, "deg"),
    Figure("Slew rate, rising", "V/us", "slew_v_per_us", "model", "slew_rise", 1, 1, "%"),
    Figure("Slew rate, falling", "V/us", "slew_v_per_us", "model", "slew_fall", 1, 1, "%"),
    Figure("Input-referred white noise", "nV/√Hz", "noise_white_nv", "amplifier_noise", "noise_white_nv", 1, 2, "%"),
    Figure("Flicker corner", "kHz", "flicker_corner_hz", "amplifier_noise", "flicker_corner_hz", 1e-3, 2, "%"),
    Figure("Supply current", "uA", "supply_ua", "supply", "supply_ua", 1, 1, "%"),
)


def read_predicted(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such file, run make size") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not readable JSON ({error})") from None
    predicted = record.get("predicted") if isinstance(record, dict) else None
    if not isinstance(predicted, dict):
        raise TableError(f"{path}: no predicted section")
    for name in sorted({figure.predicted for figure in FIGURES}):
        value = predicted.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: predicted {name} is missing or not a finite number ({value!r})")
    return predicted


def difference(kind, measured, predicted):
    """Transistors less sizer: dB and degrees as a plain difference, the rest in percent of the sizer's figure."""
    if kind in ("dB", "deg"):
        return measured - predicted
    return 100 * (measured / predicted - 1)


def signed(value, digits):
    text = f"{abs(value):.{digits}f}"
    if float(text) == 0:
        return text
    return ("+" if value > 0 else "−") + text


def format_difference(kind, value):
    if kind == "%":
        return f"{signed(value, 1)}%"
    return f"{signed(value, 2 if kind == 'dB' else 1)} {kind}"


def rows(predicted, measured, absent):
    """Table rows; measured is keyed by (source, netlist), absent by source with its reason."""
    table = []
    for figure in FIGURES:
        sizer = predicted[figure.predicted]
        row = [f"{figure.label} ({figure.unit})", f"{sizer * figure.scale:.{figure.digits}f}"]
        if figure.source in absent:
            table.append(row + ["not measured"] * 4)
            continue
        values = []
        for netlist in NETLISTS:
            figures = measured[(figure.source, netlist)]
            if figure.measured not in figures:
                raise TableError(f"{figure.source} ({netlist}) gives no {figure.measured}")
            values.append(figures[figure.measured])
        row += [f"{value * figure.scale:.{figure.digits}f}" for value in values]
        row += [format_difference(figure.difference, difference(figure.difference, value, sizer)) for value in values]
        table.append(row)
    return table


def notes(predicted, measured, absent):
    spec = Spec()
    bench_beta = (spec.load_resistance - spec.feedback_resistance) / spec.load_resistance
    paragraphs = [
        f"Every figure is taken at VIN = {LEVEL} V, which puts VOUT at VCM. A difference is the transistors' figure "
        "less the sizer's, in dB or degrees, or in percent of the sizer's figure.",
        "The DC gain of the amplifier is \\|T(10 Hz)\\| / β and its unity-gain frequency is where \\|T\\| = β, from the loop "
        "bench's return ratio T with β = 1/3. The crossover is where \\|T\\| = 1 and the phase margin is the bench's ``pm_deg``. "
        f"The bench's own β is {bench_beta:.4f} with the 100 Ω source of the VIN pin, so the gain reads "
        f"{20 * math.log10(bench_beta / BETA):.2f} dB high. The sizer's unity-gain frequency is gm1/(2π Cc) with no other "
        "pole. Its crossover and phase margin come from its own loop gain in each setting, which holds the second, nulling, "
        "mirror and INN poles, the nulling and mirror zeros and the lead zero of XCLEAD, with the tap's resistance, the "
        "tap switch and the capacitors at INN.",
        "The phase-margin posynomial rows give the margin of the constraint that the sizer solves, evaluated at its "
        "result in each setting, beside the same loop bench. The constraint holds it at "
        f"{spec.phase_margin:g} degrees or more. The phase margin rows above it come from the sizer's full loop gain at "
        "the same sizes.",
        "The gain −1 rows come from the same runs of the loop benches, which run their gain −1 rows at gain −1, where the shunt holds β at 1/3 and "
        "VIN = 0.9 V again puts VOUT at VCM.",
        f"The sizer loads OUT with Rf + Rin + 100 Ω ({spec.load_resistance / 1e3:.1f} kΩ) and "
        f"{spec.load_capacitance * 1e12:.1f} pF. The loop bench loads OUT with the same feedback network through the VIN "
        "pin's source and with the SAR's sampling gate and its 2 pF capacitor, so the resistive loads agree and the "
        "capacitive load is the devices themselves in place of the sizer's lumped estimate.",
        "The schematic column takes its loop figures from the ``loop_schematic`` bench, which adds the core's estimated wire "
        "capacitors as the pm_schematic row does, and every other figure from a run with ``--schematic``.",
        "The white noise and the flicker corner come from ``benches/amplifier_noise.sp``, a .noise run of gs_bias and gs_core "
        "alone, loaded by the feedback network and the SAR input, with the loop held closed at DC by a servo and open at "
        f"AC. Its input-referred density is taken at its lowest point from {WHITE_BAND[0] / 1e3:g} kHz to "
        f"{WHITE_BAND[1] / 1e6:g} MHz, and the flicker corner where "
        "the density is √2 times that. The sizer counts the pair and the mirror, the bench every device.",
    ]
    if "model" not in absent:
        paragraphs.append(
            "The model bench's ``a0_db`` is the slope of a closed-loop DC sweep. INN stays at VCM in the closed loop, so "
            "OUT is loaded by Rf alone to a virtual ground, and the amplifier's output resistance takes more gain there "
            "than under the Rf + Rin that the loop bench and the sizer put on OUT. Its slew rates are measured on the "
            "transistors by the model bench's own large step."
        )
    if "supply" not in absent:
        parts = []
        for netlist in NETLISTS:
            value = measured[("supply", netlist)]["supply_ua"]
            parts.append(f"{signed(value - predicted['supply_ua'], 1)} uA on the {'extracted core' if netlist == 'extracted' else netlist}")
        paragraphs.append(
            "The sizer's supply current is the amplifier's branches alone (I5 + I7 + IBIAS). The supply bench's ``idd_ua`` is "
            "I(VDD) + I(IBIAS) of the whole macro, from the late part of a transient. The transistors draw "
            f"{' and '.join(parts)} against the sizer's {predicted['supply_ua']:.1f} uA."
        )
    for source, reason in absent.items():
        labels = [figure.label.lower() for figure in FIGURES if figure.source == source]
        paragraphs.append(f"Not measured ({', '.join(labels)}): {reason}.")
    return paragraphs


def render(table, paragraphs, commands, sizes):
    header = ["Figure", "Sizer", "Schematic", "Extracted core", "Schematic − sizer", "Extracted − sizer"]
    lines = [
        f".. Generated by make sizer-table (python3 -m reports.sizer_table) from {sizes} and these runs; edits are lost.",
    ]
    lines += [f"   {' '.join(command)}" for command in commands]
    lines += [
        "",
        f".. list-table:: The sizer against the transistors at {CORNER}",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + table:
        if any(not cell.strip() for cell in row):
            raise TableError(f"a cell of row {row[0]!r} is empty")
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")
    for paragraph in paragraphs:
        lines += [paragraph, ""]
    return "\n".join(lines)


def build(out, sizes, model, reason=NO_MODEL):
    """The table's text from sizes.json and the run folders, which must all be there."""
    predicted = read_predicted(ROOT / sizes)
    runs = plan(out, model)
    absent = {} if model else {"model": reason}
    measured = {key: MEASURES[key[0]](run.folder(out)) for key, run in runs.items()}
    commands = list({tuple(run.command(out)): run.command(out) for run in runs.values()}.values())
    return render(rows(predicted, measured, absent), notes(predicted, measured, absent), commands, sizes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reports.sizer_table")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--no-runs", action="store_true", help="write the table from the runs already in --out")
    parser.add_argument("--no-model", metavar="REASON", help="leave the model bench out, with this reason in the table")
    arguments = parser.parse_args(argv)

    try:
        model = "model" in bench_names(CONFIG) and arguments.no_model is None
        if not arguments.no_runs:
            write_scratch_config(arguments.out)
            simulate_all(plan(arguments.out, model), arguments.out)
        text = build(arguments.out, arguments.sizes, model, arguments.no_model or NO_MODEL)
    except (MeasureError, runner.RunError) as error:
        print(f"sizer_table: {error}", file=sys.stderr)
        return 1

    # written whole or not at all, so a failed run never leaves half a table
    target = ROOT / arguments.table
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    print(f"{arguments.table} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
