import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import waveform
from measure.common import MeasureError
from measure import crossing
from measure.crossing import falling
from measure.settle import settling
from model.plots import PlotError, save

from . import runner

CONFIG = "signoff/giant_swing.toml"

# bench, corners, in legend order
RUNS = {
    "loop": ("tt", "ff_1v62_m40c"),
    "settle": ("tt", "ff_1v98_85c"),
    "noise": ("tt", "ss_1v62_85c"),
    "vcm_source": ("tt", "ff_1v62_m40c"),
    "wakeup": ("tt", "ss_1v62_m40c"),
}

# VIN level of each output level, as the loop and noise benches name their files
LEVELS = {0.5: "1.1", 0.9: "0.9", 1.3: "0.7"}

SETTLE_EDGES = (3e-6, 6e-6)
SETTLE_STOP = 9e-6
WAKEUP_RELEASES = (3e-6, 13e-6, 23e-6, 33e-6, 43e-6, 53e-6, 63e-6, 73e-6)
WAKEUP_ENDS = (10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 70e-6, 80e-6)
WAKEUP_STOP = 80e-6
LOOP_SPAN = (10.0, 1e9)
# the loop bench's own limit on the phase at 10 Hz
LOW_PHASE_LIMIT = 5.0
NOISE_SPAN = (100.0, 1e6)
BAND = 1e-3
COLORS = ("C0", "C3")


class CurveError(MeasureError):
    pass


# runs

def simulate(bench, corner, out):
    try:
        return bench, corner, runner.simulate(CONFIG, bench, corner, Path(out).absolute() / bench / corner)
    except runner.RunError as error:
        return bench, corner, error


def run(options):
    jobs = [(bench, corner) for bench, corners in RUNS.items() for corner in corners]
    failed = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for bench, corner, simulation in pool.map(lambda job: simulate(*job, options.out), jobs):
            if isinstance(simulation, runner.RunError):
                print(simulation, file=sys.stderr)
                failed.append(f"{bench} at {corner}")
                continue
            print(" ".join(simulation.command))
            if simulation.returncode != 0:
                print(simulation.stdout[-2000:] + simulation.stderr[-2000:], file=sys.stderr)
                failed.append(f"{bench} at {corner}")
                continue
            for line in simulation.stdout.splitlines():
                if line.startswith(f"{bench} {corner}:"):
                    print(f"  {line}")
    if failed:
        raise CurveError(f"signoff sim failed: {', '.join(failed)}")


# data files

def data_folder(runs, bench, corner):
    return Path(runs).absolute() / bench / corner / "spec" / bench / corner


def check_extracted(runs, bench, corner):
    # the datasheet names the core's netlist, so a run that fell back to the schematic is refused
    path = data_folder(runs, bench, corner) / "cells.spice"
    try:
        text = path.read_text()
    except OSError:
        raise CurveError(f"{path}: no such file") from None
    if "gs_core, extracted by Magic" not in text:
        raise CurveError(f"{path}: gs_core is not the extracted layout")


def check_span(path, scale, values, low, high):
    if values[0] > low * (1 + 1e-6) or values[-1] < high * (1 - 1e-6):
        raise CurveError(f"{path}: {scale} spans {values[0]:.6g} to {values[-1]:.6g}, expected {low:.6g} to {high:.6g}")


def read_loop(path, span=LOOP_SPAN):
    """Frequency and complex loop gain from the loop bench's file of its real and imaginary parts."""
    try:
        record = waveform.read(path, scale="frequency")
        gain = record.column("loop_re") + 1j * record.column("loop_im")
    except MeasureError as error:
        raise CurveError(str(error)) from None
    if record.time[0] <= 0:
        raise CurveError(f"{path}:2: frequency is not positive")
    if span is not None:
        check_span(path, "frequency", record.time, *span)
    return record.time, gain


def read_record(path, scale, names, stop=None, span=None):
    record = waveform.read(path, scale=scale, stop=stop)
    if span is not None:
        check_span(path, scale, record.time, *span)
    for name in names:
        record.column(name)
    return record


# figures read off the data

def crossover(frequency, gain):
    """Unity-gain frequency (first fall through 0 dB) and phase margin, 180 degrees plus the
    phase there. The phase at the lowest frequency must be near 0, as the loop bench holds it,
    so a loop of the wrong sign fails instead of reading a margin."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= LOW_PHASE_LIMIT:
        raise CurveError(f"loop phase at {frequency[0]:g} Hz is {phase[0]:.3g} degrees, not near 0")
    try:
        unity, index, fraction = falling(frequency, np.abs(gain), 1.0)
    except MeasureError as error:
        raise CurveError(f"loop gain {error}") from None
    phase_cross = phase[index] + fraction * (phase[index + 1] - phase[index])
    return unity, 180 + phase_cross


def windows(record, column, starts, ends):
    values = record.column(column)
    try:
        return [settling(record.time, values, start, end, tolerance=BAND) for start, end in zip(starts, ends)]
    except MeasureError as error:
        raise CurveError(f"{record.path}: {error}") from None


def phase_times(record):
    """For each PD rise, the time to PARK rising (the hold); for each PD fall, to PARK falling (the release)."""
    pd, park = record.column("v(pd)"), record.column("v(xdut.park)")
    level = float(np.max(pd)) / 2
    times = {}
    for name, rising in (("hold", True), ("release", False)):
        edges = crossing.times(record.time, pd, level, rising)
        follows = crossing.times(record.time, park, level, rising)
        times[name] = []
        for edge in edges:
            later = [moment for moment in follows if moment > edge]
            if not later:
                raise CurveError(f"{record.path}: PARK does not follow the PD edge at {edge * 1e6:.3f} us")
            times[name].append(later[0] - edge)
    if not times["hold"] or not times["release"]:
        raise CurveError(f"{record.path}: no PD edge both ways")
    return times


def density_at(frequency, density, at):
    return 10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density))


# plots

def plot_loop(plt, loops, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for number, (corner, (frequency, gain, unity, margin)) in enumerate(loops.items()):
        color = COLORS[number]
        phase = np.degrees(np.unwrap(np.angle(gain)))
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, label=f"{corner}, VOUT 0.9 V")
        upper.plot(unity, 0, "o", color=color, markersize=4)
        lower.semilogx(frequency, phase - phase[0], color=color,
                       label=f"{corner}: crossover {unity / 1e6:.2f} MHz, PM {margin:.1f} deg")
        lower.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                       arrowprops={"arrowstyle": "<->", "color": color, "linewidth": 1, "shrinkA": 0, "shrinkB": 0})
        for axis in (upper, lower):
            axis.axvline(unity, color=color, linestyle=":", linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.8)
    lower.axhline(-180, color="grey", linewidth=0.8)
    upper.set_ylabel("Loop gain (dB)")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    lower.set_ylim(-270, 10)
    lower.set_yticks([-270, -180, -90, 0])
    upper.legend(fontsize=8, loc="lower left")
    lower.legend(fontsize=8, loc="lower left")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    save(figure, path)


def plot_step(plt, steps, path):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8.0, 3.2), gridspec_kw={"width_ratios": [1.2, 1]})
    for number, (corner, (record, results)) in enumerate(steps.items()):
        color = COLORS[number]
        values = record.column("v(cap)")
        whole.plot(record.time * 1e6, values, color=color, label=corner)
        for result, style in zip(results, ("-", "--")):
            inside = (record.time >= result.edge) & (record.time <= result.edge + 0.5e-6)
            direction = "falling" if result.step < 0 else "rising"
            band.plot((record.time[inside] - result.edge) * 1e9, (values[inside] - result.final) * 1e3, style,
                      color=color, label=f"{corner}, {direction}")
    whole.set_xlim(2, SETTLE_STOP * 1e6)
    whole.set_xlabel("Time (us)")
    whole.set_ylabel("v(cap) (V)")
    whole.legend(fontsize=8)
    band.axhspan(-BAND * 1e3, BAND * 1e3, color="grey", alpha=0.2, linewidth=0)
    band.set_xlim(0, 500)
    band.set_ylim(-5, 5)
    band.set_xlabel("Time after the input edge (ns)")
    band.set_ylabel("v(cap) minus final value (mV)")
    band.legend(fontsize=7, loc="lower right")
    for axis in (whole, band):
        axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    save(figure, path)


def plot_noise(plt, curves, path):
    from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

    figure, axis = plt.subplots(figsize=(6.4, 3.8))

    # the three typical levels lie almost on one another, so they differ in line style
    styles = [("C0", "-"), ("C1", "--"), ("C2", ":"), ("C3", "-")]
    for (label, record), (color, style) in zip(curves.items(), styles):
        axis.loglog(record.time, record.column("onoise_spectrum") * 1e9, style, color=color, label=label)
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(*NOISE_SPAN)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_wakeup(plt, wakes, path):
    figure, (control, output) = plt.subplots(2, 1, sharex=True, figsize=(8.0, 4.8), gridspec_kw={"height_ratios": [1, 2]})
    for number, (corner, (record, _, _)) in enumerate(wakes.items()):
        color = COLORS[number]
        time = record.time * 1e6
        control.plot(time, record.column("v(pd)"), color=color, label=f"{corner}, v(pd)")
        output.plot(time, record.column("v(cap)"), color=color, label=f"{corner}, v(cap)")
        output.plot(time, record.column("v(vcm)"), color=color, linestyle=":", label=f"{corner}, v(vcm)")
    control.set_ylabel("v(pd) (V)")
    output.set_ylabel("Voltage (V)")
    output.set_xlabel("Time (us)")
    output.set_xlim(0, WAKEUP_STOP * 1e6)

    # one legend under both panels, a column for each signal and a row for each corner
    pd = control.get_legend_handles_labels()[0]
    cap, vcm = output.get_legend_handles_labels()[0][0::2], output.get_legend_handles_labels()[0][1::2]
    figure.legend(handles=pd + cap + vcm, fontsize=7, loc="lower center", ncol=3)
    for axis in (control, output):
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def plot_reference(plt, references, path):
    figure, (pin, output) = plt.subplots(2, 1, sharex=True, figsize=(8.0, 4.8), gridspec_kw={"height_ratios": [1, 2]})
    for number, (corner, record) in enumerate(references.items()):
        color = COLORS[number]
        time = record.time * 1e6
        pin.plot(time, (record.column("v(vcm)") - 0.9) * 1e3, color=color, label=f"{corner}, v(vcm)")
        output.plot(time, record.column("v(cap)"), color=color, label=f"{corner}, v(cap)")
    pin.set_ylabel("v(vcm) − 0.9 V (mV)")
    output.set_ylabel("v(cap) (V)")
    output.set_xlabel("Time (us)")
    output.set_xlim(0, WAKEUP_STOP * 1e6)
    pin.legend(fontsize=7, loc="upper right", ncol=2)
    output.legend(fontsize=7, loc="upper right", ncol=2)
    for axis in (pin, output):
        axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    save(figure, path)


def load(runs):
    for bench, corners in RUNS.items():
        for corner in corners:
            check_extracted(runs, bench, corner)

    loops = {}
    for corner in RUNS["loop"]:
        path = data_folder(runs, "loop", corner) / f"loop_{LEVELS[0.9]}.txt"
        frequency, gain = read_loop(path)
        try:
            loops[corner] = (frequency, gain, *crossover(frequency, gain))
        except CurveError as error:
            raise CurveError(f"{path}: {error}") from None

    steps = {}
    for corner in RUNS["settle"]:
        record = read_record(data_folder(runs, "settle", corner) / "settle.txt", "time", ["v(cap)"], stop=SETTLE_STOP)
        steps[corner] = (record, windows(record, "v(cap)", SETTLE_EDGES, SETTLE_EDGES[1:] + (SETTLE_STOP,)))

    typical, noisiest = RUNS["noise"]
    levels = [(typical, vout, level) for vout, level in LEVELS.items()] + [(noisiest, 0.9, LEVELS[0.9])]
    noise = {f"{corner}, VOUT {vout} V": read_record(data_folder(runs, "noise", corner) / f"noise_{level}.txt",
                                                     "frequency", ["onoise_spectrum"], span=NOISE_SPAN)
             for corner, vout, level in levels}

    wakes = {}
    for corner in RUNS["wakeup"]:
        record = read_record(data_folder(runs, "wakeup", corner) / "wakeup.txt", "time",
                             ["v(cap)", "v(pd)", "v(vcm)", "v(xdut.park)"], stop=WAKEUP_STOP)
        wakes[corner] = (record, windows(record, "v(cap)", WAKEUP_RELEASES, WAKEUP_ENDS), phase_times(record))

    references = {corner: read_record(data_folder(runs, "vcm_source", corner) / "vcm_source.txt", "time",
                                      ["v(cap)", "v(vcm)"], stop=WAKEUP_STOP)
                  for corner in RUNS["vcm_source"]}
    return loops, steps, noise, wakes, references


def report(loops, steps, noise, wakes, references):
    for corner, (frequency, gain, unity, margin) in loops.items():
        print(f"loop {corner}, VOUT 0.9 V: crossover {unity / 1e6:.3f} MHz, phase margin {margin:.1f} deg, "
              f"{20 * np.log10(abs(gain[0])):.1f} dB at {frequency[0]:g} Hz")
    for corner, (_, results) in steps.items():
        for result in results:
            print(f"settle {corner}: {result.initial:.3f} V to {result.final:.3f} V, "
                  f"within 1 mV {result.seconds * 1e9:.0f} ns after the input edge")
    for label, record in noise.items():
        density = record.column("onoise_spectrum")
        readings = [f"{density_at(record.time, density, at) * 1e9:.0f} nV/sqrt(Hz) at {name}"
                    for at, name in ((1e3, "1 kHz"), (1e5, "100 kHz"))]
        print(f"noise {label}: {', '.join(readings)}")
    for corner, (_, results, phases) in wakes.items():
        times = ", ".join(f"{result.seconds * 1e6:.2f}" for result in results)
        print(f"wakeup {corner}: within 1 mV {times} us after each PD fall")
        for name, edge in (("hold", "rise"), ("release", "fall")):
            spans = ", ".join(f"{span * 1e6:.2f}" for span in phases[name])
            print(f"wakeup {corner}: PARK follows each PD {edge} after {spans} us ({name})")
    for corner, record in references.items():
        vcm = record.column("v(vcm)")
        print(f"vcm_source {corner}: VCM pin from {vcm.min() * 1e3:.1f} to {vcm.max() * 1e3:.1f} mV")


def plot(options):
    # read and measure every file before drawing anything
    loops, steps, noise, wakes, references = load(options.runs)
    report(loops, steps, noise, wakes, references)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc = Path(options.doc)
    plot_loop(plt, loops, doc / "loop_gain.png")
    plot_step(plt, steps, doc / "step.png")
    plot_noise(plt, noise, doc / "noise_density.png")
    plot_wakeup(plt, wakes, doc / "wakeup.png")
    plot_reference(plt, references, doc / "vcm_source.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m reports.curves", description="datasheet curves from signoff sim runs of the transistor benches")
    steps = parser.add_subparsers(dest="step", required=True)
    runner = steps.add_parser("run", help="simulate each bench at its corners")
    runner.add_argument("--out", default="build/curves", help="folder of the runs, one per bench and corner")
    plotter = steps.add_parser("plot", help="draw the PNGs from the runs")
    plotter.add_argument("--runs", default="build/curves", help="folder that run wrote")
    plotter.add_argument("--doc", default="doc", help="folder for the PNGs")
    options = parser.parse_args(arguments)
    try:
        if options.step == "run":
            run(options)
        else:
            plot(options)
    except (MeasureError, PlotError) as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
