import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import decks

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name: process, supply, temperature; passives stay nominal
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_1v62_m40c": ("ss", 1.62, -40),
    "ss_1v62_85c": ("ss", 1.62, 85),
    "fs_1v62_85c": ("fs", 1.62, 85),
    "ff_1v62_85c": ("ff", 1.62, 85),
}

# VIN for each output level, gain -2 about VCM
LEVELS = {0.5: 1.1, 1.3: 0.7}

# core blocks and their instance names in gs_core
BLOCKS = {"gs_input_stage": "xinput", "gs_output_stage": "xoutput"}

# the first-stage short is off while the core runs
SWITCHES = {"XMSHN", "XMSHP"}

MARGIN = 0.05

# output level at which the sizer predicts each margin; None takes the worse of both
PREDICTED_AT = {"M5": None, "M1": None, "M6": 1.3, "M7": 0.5}


def core_devices():
    """(label, vector path) of every MOS in the core's cells."""
    devices = []
    for cell, instance in BLOCKS.items():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("XM") or fields[0] in SWITCHES:
                continue
            models = [field for field in fields if field.startswith("sky130_fd_pr__") and "fet" in field]
            if models:
                name = fields[0].lower()
                devices.append((fields[0][1:], f"@m.xdut.xcore.{instance}.{name}.m{models[0]}"))
    if not devices:
        raise RuntimeError("no core devices found in cells/")
    return devices


def deck(corner, level, devices):
    process, supply, temperature = CORNERS[corner]
    lines = [
        f"giant_swing operating point at {corner}, VOUT {level} V",
        f".lib {KIT} {process}",
        f".option temp={temperature}",
        f".param vdd={supply}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "XDUT vin vcm pd gain ibias vout vdd vss giant_swing",
        f"VIN vin_src 0 {LEVELS[level]}",
        "VPD pd_src 0 0",
        "VGAIN gain_src 0 0",
        f"VTRACK track_src 0 {supply}",
        "VTRACKB trackb_src 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "echo vout $&v(vout)",
    ]
    for index, (label, path) in enumerate(devices):
        lines += [
            f"let vds{index} = abs({path}[vds])",
            f"let vdsat{index} = abs({path}[vdsat])",
            f"echo device {label} $&vds{index} $&vdsat{index}",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(job):
    corner, level, devices, folder = job
    folder = Path(folder) / f"{corner}_{level:g}v"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = decks.run(folder, "oppoint", deck(corner, level, devices))
    except decks.SimulationError as error:
        raise RuntimeError(f"{corner}, VOUT {level} V: {error}") from None
    margins = {}
    vout = None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "device":
            margins[fields[1]] = float(fields[2]) - float(fields[3])
        elif len(fields) == 2 and fields[0] == "vout":
            vout = float(fields[1])
    missing = [label for label, _ in devices if label not in margins]
    if missing or vout is None:
        raise RuntimeError(f"{corner}, VOUT {level} V: no figures for {missing or 'vout'}, see {folder / 'oppoint.log'}")
    return corner, level, vout, margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reports.oppoint")
    parser.add_argument("--out", default="build/oppoint")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--sizes", default=str(ROOT / "build/sizing/sizes.json"), help="sizer record to compare with")
    arguments = parser.parse_args(argv)

    devices = core_devices()
    corners = arguments.corner or list(CORNERS)
    jobs = [(corner, level, devices, arguments.out) for corner in corners for level in LEVELS]
    try:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(run, jobs))
    except RuntimeError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1

    print("worst vds - vdsat of each run (mV, schematic):")
    print(f"  {'corner':14} {'VOUT':>5} {'read':>6} {'worst':>7}  device")
    for corner, level, vout, margins in results:
        device = min(margins, key=margins.get)
        print(f"  {corner:14} {level:5.2f} {vout:6.3f} {1e3 * margins[device]:7.1f}  {device}")

    print("worst vds - vdsat of each core device (mV, schematic):")
    low = 0
    for label, _ in devices:
        corner, level, _, margins = min(results, key=lambda result: result[3][label])
        flag = "" if margins[label] >= MARGIN else f"  under {1e3 * MARGIN:.0f} mV"
        low += margins[label] < MARGIN
        print(f"  {label:4} {1e3 * margins[label]:7.1f}  {corner}, VOUT {level} V{flag}")
    print(f"{low} of {len(devices)} devices under {1e3 * MARGIN:.0f} mV somewhere")
    compare(results, arguments.sizes)
    return 0


def compare(results, path):
    """The sizer's predicted margins beside the schematic's, at the corners that both cover."""
    if not Path(path).exists():
        return
    predicted = json.loads(Path(path).read_text())["margins"]
    print(f"sizer against schematic, vds - vdsat (mV, {path}):")
    print(f"  {'corner':14} {'device':6} {'sizer':>7} {'schematic':>9} {'error':>7}")
    for corner in dict.fromkeys(result[0] for result in results):
        if corner not in predicted or corner == "tt":
            continue
        for device, level in PREDICTED_AT.items():
            figures = [
                margin
                for run_corner, run_level, _, margins in results
                if run_corner == corner and (level is None or run_level == level)
                for label, margin in margins.items()
                if re.fullmatch(device + "[A-H]?", label)
            ]
            sizer, schematic = 1e3 * predicted[corner][device], 1e3 * min(figures)
            print(f"  {corner:14} {device:6} {sizer:7.1f} {schematic:9.1f} {schematic - sizer:7.1f}")


if __name__ == "__main__":
    sys.exit(main())
