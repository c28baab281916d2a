import argparse
import csv
import json
import math
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from measure import spectrum, thd
from measure.common import MeasureError
from reports import runner

from .amplifier import FOLD_TOP, Amplifier, ModelError, Parameters, folded_density
from .decks import ROOT

CONFIGURATION = "signoff/giant_swing.toml"
BENCH = "model"
EXTRACTED = "gs_core, extracted by Magic"
WORKERS = 2
TYPICAL = "tt"

COUNT = 2**16
RATE = 4e6
FREQUENCY = 10e3
VPP = 0.8
SEED = 1
LOW = 100.0
HARMONICS = 9

# gain magnitudes, each recorded in its own folder
# every run names its gain with --at, because a plain run of the model bench also runs the gain -1
# row's setting and would simulate it twice
SETTINGS = (2, 1)
DEFAULT_GAIN = 2

# the static curve is of degree 13, so 13 times the tone must lie under Nyquist or its top harmonics alias
DEGREE = 13
AMPLITUDES = np.geomspace(0.05, 1.0, 12)
FREQUENCIES = np.geomspace(1e3, 1e5, 10)

BENCH_FIGURES = ("thd_model_dbc", "thd_transistor_dbc", "thd_error_db", "settle_model_us", "settle_transistor_us",
                 "thd_100k_model_dbc", "thd_100k_transistor_dbc", "thd_100k_error_db", "gain_setting")

# the periodic record against the bench's time-domain THD of the same model, a check of the solver
SOLVER_LIMIT_DB = 0.3
POINT_COLUMNS = ("frequency_hz", "vpp", "status", "cap_vpp", "vin_vpp", "cycles", "sample_rate_hz", "thd_dbc", "hd2_dbc",
                 "hd3_dbc", "sfdr_db", "snr_db", "sndr_db", "snr_fft_db", "sndr_fft_db", "noise_uv", "reason")
CORNER_COLUMNS = ("corner", "status", "thd_dbc", "sfdr_db", "snr_db", "sndr_db", "snr_fft_db", "sndr_fft_db", "noise_uv",
                  "cap_vpp", "cycles", "sample_rate_hz") + BENCH_FIGURES + ("reason",)


# the records step's own files, removed before it writes them again
OUTPUTS = ("records.json", "tables.rst", "corners.csv", "spectrum_*.csv", "amplitude_*.csv", "frequency_*.csv")


class RecordError(Exception):
    pass


def corners(configuration=CONFIGURATION):
    """Corner names of the configuration, those of its included limits first."""
    path = ROOT / configuration
    try:
        project = tomllib.loads(path.read_text())
        included = project.get("include", [])
        included = [included] if isinstance(included, str) else included
        tables = [tomllib.loads((ROOT / name).read_text()) for name in included] + [project]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    names = [corner["name"] for table in tables for corner in table.get("corner", [])]
    if not names or len(set(names)) != len(names):
        raise RecordError(f"{path}: corners {names} are empty or repeated")
    return names


def setting_folder(out, gain):
    return Path(out) / f"gain_{gain}"


def run_folder(runs, corner, gain=DEFAULT_GAIN):
    """Where signoff leaves the model bench's files of one corner, inside a setting's folder."""
    return Path(runs) / "model" / corner / "spec" / BENCH / f"{corner}_gain_{float(gain):.1f}"


def shown(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# run step

def simulate(corner, out, gain=DEFAULT_GAIN):
    folder = Path(out) / "model" / corner
    at = f"gain={gain}"
    command = runner.command(CONFIGURATION, BENCH, corner, shown(folder), at=at)
    entry = {"corner": corner, "command": shlex.join(command), "seconds": 0.0, "status": "ok", "reason": ""}
    try:
        simulation = runner.simulate(CONFIGURATION, BENCH, corner, shown(folder), at=at)
    except runner.RunError as error:
        return dict(entry, status="failed", reason=str(error))
    entry["seconds"] = round(simulation.seconds, 1)
    (Path(out) / "model" / f"{corner}.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        entry.update(status="failed", reason=simulation.reason())
        return entry

    # the records state the extracted core, so a run that fell back to its schematic fails
    cells = run_folder(out, corner, gain) / "cells.spice"
    try:
        extracted = EXTRACTED in cells.read_text()
    except OSError:
        extracted = False
    if not extracted:
        entry.update(status="failed", reason=f"{shown(cells)} does not hold the extracted gs_core")
    return entry


def revision():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() or "unknown", bool(state.stdout.strip())


def run(out, settings=SETTINGS):
    """The model bench at every corner and gain setting, two runs at a time, each setting in its own folder."""
    names = corners()
    for gain in settings:
        (setting_folder(out, gain) / "model").mkdir(parents=True, exist_ok=True)
    head, dirty = revision()
    started = datetime.now(timezone.utc)
    jobs = [(gain, corner) for gain in settings for corner in names]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        entries = list(pool.map(lambda job: simulate(job[1], setting_folder(out, job[0]), job[0]), jobs))

    status = 0
    for gain in settings:
        done = [entry for (setting, _), entry in zip(jobs, entries) if setting == gain]
        for entry in done:
            state = "ok" if entry["status"] == "ok" else f"FAILED: {entry['reason']}"
            print(f"{entry['command']}  ({entry['seconds']:.0f} s) {state}")
        summary = {"configuration": CONFIGURATION, "bench": BENCH, "gain": gain, "date": started.strftime("%Y-%m-%d %H:%M UTC"),
                   "head": head, "dirty": dirty, "corners": done}
        (setting_folder(out, gain) / "runs.json").write_text(json.dumps(summary, indent=1) + "\n")
        failed = [entry["corner"] for entry in done if entry["status"] != "ok"]
        if failed:
            print(f"model bench failed at gain -{gain}, {', '.join(failed)}", file=sys.stderr)
            status = 1
    return status


# reading a run

def finite_numbers(value):
    if isinstance(value, list):
        return all(finite_numbers(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_run(runs, corner, gain=DEFAULT_GAIN):
    """The corner's fitted parameters and the model bench's figures, checked."""
    folder = run_folder(runs, corner, gain)
    try:
        parameters = Parameters.load(folder / "model.json")
    except ModelError as error:
        raise RecordError(str(error)) from None

    path = folder / "figures.json"
    try:
        figures = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: not a figures file ({error})") from None
    if not isinstance(figures, dict):
        raise RecordError(f"{path}: not a figures file")
    for name in BENCH_FIGURES:
        if not finite_numbers(figures.get(name)):
            raise RecordError(f"{path}: {name} is missing or not finite")
    if figures["gain_setting"] != gain:
        raise RecordError(f"{path}: a run at gain -{figures['gain_setting']:g}, filed under gain -{gain}")
    return parameters, {name: figures[name] for name in BENCH_FIGURES}


# one record

def coherent(frequency, count=COUNT, rate=RATE):
    """Odd cycle count nearest the frequency at the nominal rate, and the sample rate that makes it exact."""
    cycles = max(1, 2 * int(round((frequency * count / rate - 1) / 2)) + 1)
    return cycles, frequency * count / cycles


def record(amplifier, frequency, vpp, count=COUNT, rate=RATE, seed=SEED):
    """Capacitor record of a sine of vpp on the capacitor, noise-free and with the seeded noise added."""
    cycles, sample_rate = coherent(frequency, count, rate)
    if 2 * DEGREE * cycles >= count:
        raise RecordError(f"{frequency:g} Hz puts harmonic {DEGREE} over Nyquist at {sample_rate:g} Hz")
    transfer = abs(amplifier.signal_transfer(frequency) * amplifier.sampling_transfer(frequency))
    amplitude = vpp / 2 / transfer
    phase = 2 * math.pi * cycles * np.arange(count) / count
    _, vcap = amplifier.periodic(amplifier.p.vcm + amplitude * np.sin(phase), sample_rate)
    noise = amplifier.noise_record(count, sample_rate, seed)
    return cycles, sample_rate, 2 * amplitude, vcap, vcap + noise


def measure_point(amplifier, frequency, vpp, count=COUNT, rate=RATE, seed=SEED, low=LOW):
    """Figures of one record and the record; a record that the model refuses is kept with its reason.

    Noise, SNR and SNDR hold the band from low to the record's Nyquist frequency, into which the
    sampling folds the .noise density up to FOLD_TOP.
    """
    entry = {"frequency_hz": float(frequency), "vpp": float(vpp)}
    try:
        cycles, sample_rate, vin_vpp, clean, noisy = record(amplifier, frequency, vpp, count, rate, seed)
    except (ModelError, RecordError) as error:
        return dict(entry, status="refused", reason=str(error)), None
    try:
        distortion = thd.distortion(clean, cycles, HARMONICS)
        tone = spectrum.tone(clean, cycles, HARMONICS)
        noise = amplifier.folded_noise(sample_rate, low)
        reading = spectrum.read(noisy, cycles, sample_rate, low, sample_rate / 2, HARMONICS)
        entry.update(
            status="ok", cap_vpp=distortion.vpp, vin_vpp=vin_vpp, cycles=cycles, sample_rate_hz=sample_rate,
            thd_dbc=distortion.thd_dbc, hd2_dbc=distortion.hd_dbc(2), hd3_dbc=distortion.hd_dbc(3),
            sfdr_db=spectrum.sfdr_db(clean, cycles, HARMONICS),
            snr_db=spectrum.snr_db(tone.signal, noise ** 2),
            sndr_db=spectrum.sndr_db(tone.signal, noise ** 2, tone.distortion),
            snr_fft_db=reading.snr_db, sndr_fft_db=reading.sndr_db, noise_uv=noise * 1e6, reason="")
    except (ModelError, MeasureError) as error:
        return dict(entry, status="failed", reason=str(error)), None
    return entry, (cycles, sample_rate, clean, noisy)


def point(amplifier, frequency, vpp, count=COUNT, rate=RATE, seed=SEED, low=LOW):
    return measure_point(amplifier, frequency, vpp, count, rate, seed, low)[0]


def write_spectrum(path, amplifier, cycles, sample_rate, clean, noisy):
    """Bins of both records in dBc, beside the floor that the folded .noise density puts in one bin."""
    signal = spectrum.tone(clean, cycles, HARMONICS).signal
    count = len(clean)
    frequency = np.arange(count // 2 + 1) * sample_rate / count
    p = amplifier.p
    floor = np.full(len(frequency), np.nan)
    inside = frequency >= LOW
    floor[inside] = folded_density(p.noise_hz, np.square(p.noise_density), sample_rate, frequency[inside]) * sample_rate / count

    bottom = 10 ** (thd.FLOOR_DBC / 10) * signal
    clean_dbc = 10 * np.log10(np.maximum(spectrum.powers(clean), bottom) / signal)
    noisy_dbc = 10 * np.log10(np.maximum(spectrum.powers(noisy), bottom) / signal)
    with np.errstate(invalid="ignore"):
        floor_dbc = 10 * np.log10(floor / signal)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("frequency_hz", "clean_dbc", "noisy_dbc", "floor_dbc"))
        for index in range(1, len(frequency)):
            floor_cell = "" if math.isnan(floor_dbc[index]) else f"{floor_dbc[index]:.2f}"
            writer.writerow((f"{frequency[index]:.6g}", f"{clean_dbc[index]:.2f}", f"{noisy_dbc[index]:.2f}", floor_cell))


# worst corner

def worst_corner(sndr):
    """Corner of lowest SNDR; a tie goes to the first in the configuration's order."""
    if not sndr:
        raise RecordError("no corner has figures to pick the worst from")
    for corner, value in sndr.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise RecordError(f"SNDR at {corner} is not a finite number ({value})")
    return min(sndr, key=lambda corner: sndr[corner])


# records step

def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in (row.get(name, "") for name in columns)])


def read_runs(runs):
    path = Path(runs) / "runs.json"
    try:
        summary = json.loads(path.read_text())
        entries = {entry["corner"]: entry for entry in summary["corners"]}
        gain = summary["gain"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a record of the run step ({error})") from None
    if gain not in SETTINGS:
        raise RecordError(f"{path}: gain {gain!r} is none of the settings {SETTINGS}")
    return summary, entries


def corner_record(runs, corner, entry, count=COUNT, gain=DEFAULT_GAIN):
    """The corner's figures at 10 kHz, 0.8 Vpp, its amplifier and its record, or the reason it has none."""
    if entry is None:
        return {"status": "failed", "reason": "not in the run step's record"}, None, None
    if entry.get("status") != "ok":
        return {"status": "failed", "reason": entry.get("reason") or "run failed"}, None, None
    try:
        parameters, bench = load_run(runs, corner, gain)
        amplifier = Amplifier(parameters)
    except (RecordError, ModelError) as error:
        return {"status": "failed", "reason": str(error)}, None, None
    figures, data = measure_point(amplifier, FREQUENCY, VPP, count)
    if figures["status"] != "ok":
        return {"status": "failed", "reason": figures["reason"], "bench": bench}, amplifier, None
    gap = abs(figures["thd_dbc"] - bench["thd_model_dbc"])
    if gap > SOLVER_LIMIT_DB:
        reason = f"periodic THD {figures['thd_dbc']:.2f} dBc is {gap:.2f} dB from the bench's time-domain {bench['thd_model_dbc']:.2f} dBc"
        return {"status": "failed", "reason": reason, "bench": bench}, amplifier, None
    return {"status": "ok", "figures": figures, "bench": bench}, amplifier, data


def sweep(amplifier, count=COUNT):
    return {"status": "ok",
            "amplitude": [point(amplifier, FREQUENCY, vpp, count) for vpp in AMPLITUDES],
            "frequency": [point(amplifier, frequency, VPP, count) for frequency in FREQUENCIES]}


def records(runs, count=COUNT, document_path=None):
    """The records of one gain setting's folder; the document, when given, gets this setting's tables alone."""
    runs = Path(runs)
    summary, entries = read_runs(runs)
    gain = summary["gain"]
    names = corners()
    if TYPICAL not in names:
        raise RecordError(f"{CONFIGURATION} has no corner {TYPICAL}")
    for pattern in OUTPUTS:
        for path in runs.glob(pattern):
            path.unlink()

    # every corner at 10 kHz, 0.8 Vpp
    results = {}
    amplifiers = {}
    for corner in names:
        results[corner], amplifiers[corner], data = corner_record(runs, corner, entries.get(corner), count, gain)
        result = results[corner]
        if result["status"] != "ok":
            print(f"gain -{gain}, {corner}: FAILED, {result['reason']}")
            continue
        write_spectrum(runs / f"spectrum_{corner}.csv", amplifiers[corner], *data)
        figures = result["figures"]
        print(f"gain -{gain}, {corner}: THD {figures['thd_dbc']:.1f} dBc, SFDR {figures['sfdr_db']:.1f} dB, "
              f"SNR {figures['snr_db']:.2f} dB (FFT {figures['snr_fft_db']:.2f}), "
              f"SNDR {figures['sndr_db']:.2f} dB (FFT {figures['sndr_fft_db']:.2f})")

    # sweeps at tt and at the corner of lowest SNDR
    sndr = {corner: result["figures"]["sndr_db"] for corner, result in results.items() if result["status"] == "ok"}
    try:
        worst, worst_reason = worst_corner(sndr), ""
    except RecordError as error:
        worst, worst_reason = None, str(error)
    sweeps = {}
    for corner in dict.fromkeys(name for name in (TYPICAL, worst) if name is not None):
        if results[corner]["status"] != "ok":
            sweeps[corner] = {"status": "failed", "reason": results[corner]["reason"]}
            print(f"gain -{gain}, {corner} sweeps: FAILED, {results[corner]['reason']}")
            continue
        sweeps[corner] = sweep(amplifiers[corner], count)
        for name in ("amplitude", "frequency"):
            points = sweeps[corner][name]
            write_csv(runs / f"{name}_{corner}.csv", POINT_COLUMNS, points)
            others = [entry for entry in points if entry["status"] != "ok"]
            print(f"gain -{gain}, {corner} {name} sweep: {len(points) - len(others)} of {len(points)} points")
            for entry in others:
                print(f"  {entry['frequency_hz']:g} Hz, {entry['vpp']:g} Vpp {entry['status']}: {entry['reason']}")

    rows = []
    for corner, result in results.items():
        row = dict(result.get("figures", {}), **result.get("bench", {}))
        row.update(corner=corner, status=result["status"], reason=result.get("reason", ""))
        rows.append(row)
    write_csv(runs / "corners.csv", CORNER_COLUMNS, rows)

    document = {
        "gain": gain, "date": summary.get("date"), "head": summary.get("head"), "dirty": summary.get("dirty"),
        "runs": [entries[name] for name in names if name in entries], "count": count, "seed": SEED,
        "low_hz": LOW, "fold_top_hz": FOLD_TOP, "harmonics": HARMONICS, "frequency_hz": FREQUENCY, "vpp": VPP, "typical": TYPICAL,
        "corners": results,
        "worst": {"corner": worst, "by": "lowest SNDR at 10 kHz, 0.8 Vpp", "reason": worst_reason},
        "sweeps": sweeps,
    }
    (runs / "records.json").write_text(json.dumps(document, indent=1) + "\n")
    (runs / "tables.rst").write_text(tables(document))
    if document_path is not None:
        write_document(document_path, tables(document))
    print(f"gain -{gain}, worst corner: {worst or 'none, ' + worst_reason}")

    failed = [corner for corner, result in results.items() if result["status"] != "ok"]
    if failed:
        print(f"records failed at gain -{gain}, {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def record_settings(runs, count=COUNT, document_path=None, settings=SETTINGS):
    """Records of every gain setting under runs, and the document's tables for all of them."""
    status, text = 0, ""
    for gain in settings:
        folder = setting_folder(runs, gain)
        try:
            status |= records(folder, count)
            body = (folder / "tables.rst").read_text()
        except RecordError as error:
            print(f"model.records: {error}", file=sys.stderr)
            status, body = 1, f"No records: {error}\n"
        title = f"Gain −{gain}"
        text += ("\n" if text else "") + f"{title}\n{'~' * len(title)}\n\n{body}"
    if document_path is not None:
        write_document(document_path, text)
    return status


# tables for doc/records.rst

BEGIN = ".. records tables, written by make records; edits are lost"
END = ".. end of records tables"


def write_document(path, text):
    """Puts the tables between the document's two marker lines."""
    lines = Path(path).read_text().splitlines()
    if BEGIN not in lines or END not in lines or lines.index(END) < lines.index(BEGIN):
        raise RecordError(f"{path}: no {BEGIN!r} line followed by {END!r}")
    start, stop = lines.index(BEGIN), lines.index(END)
    Path(path).write_text("\n".join(lines[:start + 1] + [""] + text.rstrip("\n").splitlines() + [""] + lines[stop:]) + "\n")

def cell(value, digits=1):
    return f"{value:.{digits}f}" if isinstance(value, (int, float)) else "n/a"


def grid(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def tables(document):
    tree = "with uncommitted changes" if document.get("dirty") else "clean"
    corner_rows, bench_rows, notes = [], [], []
    for corner, result in document["corners"].items():
        figures = result.get("figures", {})
        bench = result.get("bench", {})
        state = "ok" if result["status"] == "ok" else "failed"
        corner_rows.append([corner, cell(figures.get("thd_dbc")), cell(figures.get("sfdr_db")), cell(figures.get("noise_uv")),
                            cell(figures.get("snr_db"), 2), cell(figures.get("sndr_db"), 2),
                            cell(figures.get("snr_fft_db"), 2), cell(figures.get("sndr_fft_db"), 2), state])
        bench_rows.append([corner, cell(bench.get("thd_model_dbc"), 2), cell(bench.get("thd_transistor_dbc"), 2),
                           cell(bench.get("thd_error_db"), 2), cell(bench.get("thd_100k_model_dbc"), 2),
                           cell(bench.get("thd_100k_transistor_dbc"), 2), cell(bench.get("thd_100k_error_db"), 2),
                           cell(bench.get("settle_model_us"), 3), cell(bench.get("settle_transistor_us"), 3)])
        if result["status"] != "ok":
            notes.append(f"{corner}: {result['reason']}")
    header = ["Corner", "THD (dBc)", "SFDR (dB)", "Noise (uVrms)", "SNR (dB)", "SNDR (dB)", "SNR, FFT (dB)", "SNDR, FFT (dB)",
              "Record"]
    text = f"Run on {document.get('date')} at commit {document.get('head')} ({tree}).\n\n" + grid(header, corner_rows)
    text += "\n" + grid(["Corner", "thd_model_dbc", "thd_transistor_dbc", "thd_error_db", "thd_100k_model_dbc",
                         "thd_100k_transistor_dbc", "thd_100k_error_db", "settle_model_us", "settle_transistor_us"], bench_rows)
    for note in notes:
        text += f"\n{note}\n"

    for corner, result in document["sweeps"].items():
        if result["status"] != "ok":
            text += f"\n{corner}: sweeps failed, {result['reason']}\n"
            continue
        for name, key, unit in (("amplitude", "vpp", "Output (Vpp)"), ("frequency", "frequency_hz", "Frequency (kHz)")):
            rows = []
            for entry in result[name]:
                at = entry[key] / 1e3 if key == "frequency_hz" else entry[key]
                state = entry["status"] if entry["status"] == "ok" else f"{entry['status']}: {entry['reason']}"
                rows.append([f"{at:.3g}", cell(entry.get("thd_dbc")), cell(entry.get("sfdr_db")), cell(entry.get("sndr_db"), 2),
                             cell(entry.get("sndr_fft_db"), 2), state])
            text += f"\n{corner}, {name} sweep\n\n"
            text += grid([unit, "THD (dBc)", "SFDR (dB)", "SNDR (dB)", "SNDR, FFT (dB)", "Record"], rows)
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="model.records", description="the model's long records at every corner")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("run", help="the model bench at every corner").add_argument("--out", required=True)
    step = steps.add_parser("records", help="spectra and sweeps from the runs of every gain setting")
    step.add_argument("--runs", required=True)
    step.add_argument("--doc", help="document whose marked tables are rewritten, e.g. doc/records.rst")
    options = parser.parse_args(arguments)
    try:
        if options.step == "run":
            return run(options.out)
        return record_settings(options.runs, document_path=options.doc)
    except RecordError as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
