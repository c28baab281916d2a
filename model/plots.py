import argparse
import csv
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_BYTES = 200_000
DPI = 100
COLORS = ("C0", "C3")
STYLES = ("o-", "s--")
SETTINGS = (2, 1)


class PlotError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def number(row, name):
    return float(row[name]) if row.get(name) not in (None, "") else None


def save(figure, path):
    path = Path(path)
    partial = path.with_suffix(".part.png")
    figure.savefig(partial, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = partial.stat().st_size
    if size >= LIMIT_BYTES:
        partial.unlink()
        raise PlotError(f"{path}: {size} bytes, over {LIMIT_BYTES}")
    os.replace(partial, path)
    print(f"{path}: {size} bytes")


def swept_corners(records):
    """tt, then the worst corner, each with its sweep files."""
    corners = [corner for corner, sweep in records["sweeps"].items() if sweep["status"] == "ok"]
    if not corners:
        raise PlotError("no corner has sweeps to draw")
    return corners[:2]


def plot_sweep(settings, name, key, scale, xlabel, path):
    """tt and the worst corner of every setting, one line style a setting."""
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.6))
    for style, (runs, records) in zip(STYLES, settings):
        for color, corner in zip(COLORS, swept_corners(records)):
            rows = read_csv(Path(runs) / f"{name}_{corner}.csv")
            kept = [row for row in rows if row["status"] == "ok"]
            others = [row for row in rows if row["status"] != "ok"]
            at = [float(row[key]) * scale for row in kept]
            label = f"{corner}, gain −{records['gain']}"
            upper.semilogx(at, [number(row, "thd_dbc") for row in kept], style, color=color, markersize=3, label=label)
            lower.semilogx(at, [number(row, "sndr_db") for row in kept], style, color=color, markersize=3, label=label)
            for row in others:
                for axis in (upper, lower):
                    axis.axvline(float(row[key]) * scale, color=color, linestyle=":", linewidth=0.8)
            if others:
                upper.plot([], [], ":", color=color, label=f"{label}, refused")
    upper.set_ylabel("THD (dBc)")
    lower.set_ylabel("SNDR (dB)")
    lower.set_xlabel(xlabel)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)


def plot_spectrum(records, runs, path):
    corner = records["typical"]
    if records["corners"][corner]["status"] != "ok":
        raise PlotError(f"{corner} has no record to draw: {records['corners'][corner]['reason']}")
    figures = records["corners"][corner]["figures"]
    low, high = records["low_hz"], figures["sample_rate_hz"] / 2
    rows = [row for row in read_csv(Path(runs) / f"spectrum_{corner}.csv") if low <= float(row["frequency_hz"]) <= high]
    frequency = [float(row["frequency_hz"]) for row in rows]
    fundamental = records["frequency_hz"]

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(frequency, [float(row["noisy_dbc"]) for row in rows], color="C0", linewidth=0.4,
                  label=f"{corner}, with noise")
    axis.semilogx(frequency, [float(row["floor_dbc"]) for row in rows], color="k", linewidth=1.0,
                  label=f"{corner}, folded .noise floor in one bin")
    orders = range(2, records["harmonics"] + 1)
    harmonics = [(at, float(row["clean_dbc"])) for at, row in zip(frequency, rows)
                 if any(abs(at - order * fundamental) < 1e-6 * at for order in orders)]
    axis.semilogx(*zip(*harmonics), "v", color="C3", markersize=4, label=f"{corner}, harmonics 2 to {records['harmonics']} without noise")
    axis.set_xlim(low, high)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power in a bin (dBc)")
    axis.text(0.02, 0.04, f"{records['count']} points, {figures['sample_rate_hz'] / 1e6:.4f} MHz, {figures['cycles']} cycles",
              transform=axis.transAxes, fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="model.plots", description="the datasheet's plots of the model's long records")
    parser.add_argument("--records", required=True, help="folder of the records step, one gain_N folder a setting")
    parser.add_argument("--doc", required=True, help="folder for the PNG files")
    options = parser.parse_args(arguments)
    doc = Path(options.doc)
    try:
        folders = [Path(options.records) / f"gain_{gain}" for gain in SETTINGS]
        settings = [(folder, read_json(folder / "records.json")) for folder in folders]
        plot_sweep(settings, "amplitude", "vpp", 1.0, "Output amplitude on the capacitor (Vpp), 10 kHz", doc / "thd_amplitude.png")
        plot_sweep(settings, "frequency", "frequency_hz", 1e-3, "Frequency (kHz), 0.8 Vpp on the capacitor", doc / "thd_frequency.png")

        # the spectrum at the default gain, as the datasheet shows it
        plot_spectrum(settings[0][1], settings[0][0], doc / "spectrum.png")
    except (PlotError, KeyError) as error:
        print(f"model.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
