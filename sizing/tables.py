import argparse
import hashlib
import json
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8_lvt": "n",
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}

CORNERS = {
    "tt": {"process": "tt", "temp": 27.0, "supply": 1.8},
    "ss_1v62_m40c": {"process": "ss", "temp": -40.0, "supply": 1.62},
    "ss_1v62_85c": {"process": "ss", "temp": 85.0, "supply": 1.62},
    "fs_1v62_85c": {"process": "fs", "temp": 85.0, "supply": 1.62},
    "ff_1v62_85c": {"process": "ff", "temp": 85.0, "supply": 1.62},
    "ff_1v98_85c": {"process": "ff", "temp": 85.0, "supply": 1.98},
}

# the sizer's corners: typical, then the headroom and swing corners (fs has the slow
# nfet and the fast pfet_01v8_lvt in this kit's parameter files)
SIZING_CORNERS = ("tt", "ss_1v62_m40c", "ss_1v62_85c", "fs_1v62_85c", "ff_1v62_85c")

WIDTH = 5.0
LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
VGS = np.round(np.arange(0.0, 1.8001, 0.025), 4)
VDS = np.round(np.arange(0.05, 1.8001, 0.05), 4)
VSB = (0.0, 0.15, 0.3, 0.45, 0.6)
QUANTITIES = ("id", "gm", "gds", "vdsat", "vth", "cgg")

# noise fit bias, about 1 uA/um at L = 1 um
NOISE_LENGTH = 1.0
NOISE_CURRENT_DENSITY = 1e-6
NOISE_FREQUENCIES = (10.0, 100.0, 1e7)

# passive calibration geometries (w, l in um); two lengths at the nulling resistor's width
# make the fit exact there, and every width is one that the kit characterises
RESISTORS = ((1.41, 4.0), (1.41, 12.0), (0.69, 4.0))
CAPACITORS = ((10.0, 10.0), (30.0, 30.0))

# mid-rail lvt transmission gates of gs_feedback, (nfet w, l), (pfet w, l) in um: the tap
# switches SG2 and SG3, which the input short matches, and the shunt switch
SWITCHES = {
    "tap": ((4.0, 0.5), (8.0, 0.35)),
    "shunt": ((2.0, 0.5), (4.0, 0.35)),
}
SWITCH_LEVEL = 0.9
SWITCH_SUPPLY = 1.8
SWITCH_STEP = 1e-3
DIFFUSION = 0.29

BUILD_HINT = "build them with `python3 -m sizing.tables --out build/tables` (or `make tables`)"


class TablesMissing(RuntimeError):
    pass


class TablesDamaged(TablesMissing):
    pass


def library_line(corner):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {CORNERS[corner]['process']}"


def table_path(folder, corner, device):
    return Path(folder) / f"{corner}_{device}.npz"


def extras_path(folder):
    return Path(folder) / "extras.json"


def stamp_path(folder):
    return Path(folder) / "stamp.json"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def expected_files(corners, folder):
    return [table_path(folder, corner, device) for corner in corners for device in DEVICES] + [extras_path(folder)]


def write_stamp(corners, folder):
    files = {path.name: digest(path) for path in expected_files(corners, folder)}
    stamp = {"script": digest(__file__), "corners": list(corners), "files": files}
    stamp_path(folder).write_text(json.dumps(stamp, indent=1) + "\n")


def stale(corners, folder):
    """Why the tables in folder must be rebuilt for these corners, or None when the stamp matches every file."""
    path = stamp_path(folder)
    try:
        stamp = json.loads(path.read_text())
        files, script, stamped = stamp["files"], stamp["script"], stamp["corners"]
    except (OSError, ValueError, KeyError, TypeError):
        return f"{path} is missing or unreadable"
    if script != digest(__file__):
        return "sizing/tables.py changed since the tables were built"
    missing = [corner for corner in corners if corner not in stamped]
    if missing:
        return f"no tables for {', '.join(missing)}"
    for table in expected_files(corners, folder):
        if not table.exists():
            return f"{table} is missing"
        if files.get(table.name) != digest(table):
            return f"{table} differs from the one that was built"
    return None


def model_name(device):
    return f"sky130_fd_pr__{device}"


def deck(device, corner):
    sign = 1.0 if DEVICES[device] == "n" else -1.0
    model = model_name(device)
    lines = [
        f"{device} {corner} table sweep",
        library_line(corner),
        f".option temp={CORNERS[corner]['temp']}",
        f"vd d 0 {sign * 0.9}",
        f"vg g 0 {sign * 0.9}",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"Xm{index} d g 0 b {model} w={WIDTH} l={length}")

    saves = [
        f"@m.xm{index}.m{model}[{quantity}]"
        for index in range(len(LENGTHS))
        for quantity in QUANTITIES
    ]
    step = VGS[1] - VGS[0]
    vds_step = VDS[1] - VDS[0]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
    ]
    for position, vsb in enumerate(VSB):
        lines += [
            f"alter vb dc = {-sign * vsb}",
            f"dc vg {sign * VGS[0]} {sign * VGS[-1]} {sign * step} vd {sign * VDS[0]} {sign * VDS[-1]} {sign * vds_step}",
            f"wrdata sweep{position}.txt " + " ".join(saves),
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(text, scratch, label):
    Path(scratch, "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=scratch, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {label}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def sweep(job):
    device, corner, folder = job
    shape = (len(LENGTHS), len(VSB), len(VDS), len(VGS))
    data = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        run_deck(deck(device, corner), scratch, f"{device} at {corner}")
        for position in range(len(VSB)):
            output = Path(scratch, f"sweep{position}.txt")
            if not output.exists():
                raise RuntimeError(f"{device} at {corner}: {output.name} was not written")
            values = np.loadtxt(output, skiprows=1)
            if values.shape[0] != len(VDS) * len(VGS):
                raise RuntimeError(f"{device} at {corner}: sweep has {values.shape[0]} points")
            for index in range(len(LENGTHS)):
                for column, quantity in enumerate(QUANTITIES):
                    block = values[:, 1 + index * len(QUANTITIES) + column]
                    data[quantity][index, position] = np.abs(block).reshape(len(VDS), len(VGS))

    current = np.maximum(data["id"], 1e-18)
    target = table_path(folder, corner, device)
    np.savez(
        target,
        device=device,
        corner=corner,
        temp=CORNERS[corner]["temp"],
        supply=CORNERS[corner]["supply"],
        width=WIDTH,
        lengths=np.array(LENGTHS),
        vgs=VGS,
        vds=VDS,
        vsb=np.array(VSB),
        id_w=current / WIDTH,
        gm_id=data["gm"] / current,
        gds_id=data["gds"] / current,
        vdsat=data["vdsat"],
        vth=data["vth"],
        cgg_w=data["cgg"] / WIDTH,
    )
    return str(target)


def noise_bias(folder, device):
    """Gate voltage that gives NOISE_CURRENT_DENSITY at NOISE_LENGTH, VDS 0.9 V, no body bias."""
    table = np.load(table_path(folder, "tt", device))
    length = int(np.argmin(np.abs(table["lengths"] - NOISE_LENGTH)))
    drain = int(np.argmin(np.abs(table["vds"] - 0.9)))
    curve = np.log(table["id_w"][length, 0, drain])
    return float(np.interp(np.log(NOISE_CURRENT_DENSITY), curve, table["vgs"]))


def junctions(width):
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def switch_lines(kind, geometry):
    """One gate on with a small drop across it, one off and one on with both ends driven."""
    (nwidth, nlength), (pwidth, plength) = geometry
    level, supply = SWITCH_LEVEL, SWITCH_SUPPLY
    lines = [
        f"vra_{kind} ra_{kind} 0 {level + SWITCH_STEP / 2}",
        f"vrb_{kind} rb_{kind} 0 {level - SWITCH_STEP / 2}",
        f"vca_{kind} ca_{kind} 0 dc {level} ac 1",
        f"vcb_{kind} cb_{kind} 0 {level}",
        f"vct_{kind} ct_{kind} 0 dc {level} ac 1",
    ]
    # resistance, off, tied
    for label, (a, b), on in (("r", ("ra", "rb"), True), ("c", ("ca", "cb"), False), ("t", ("ct", "ct"), True)):
        ngate, pgate = ("hi", "0") if on else ("0", "hi")
        lines += [
            f"xn{label}_{kind} {a}_{kind} {ngate} {b}_{kind} 0 {model_name('nfet_01v8_lvt')} w={nwidth} l={nlength} {junctions(nwidth)}",
            f"xp{label}_{kind} {a}_{kind} {pgate} {b}_{kind} hi {model_name('pfet_01v8_lvt')} w={pwidth} l={plength} {junctions(pwidth)}",
        ]
    return lines


def extras_deck(biases):
    lines = ["noise fits and passive calibration", library_line("tt"), ".option temp=27"]
    for index, device in enumerate(DEVICES):
        sign = 1.0 if DEVICES[device] == "n" else -1.0
        lines += [
            f"vg{index} g{index} 0 dc {sign * biases[device]:.4f} ac 1",
            f"vs{index} d{index} 0 {sign * 0.9}",
            f"h{index} o{index} 0 vs{index} 1",
            f"xm{index} d{index} g{index} 0 0 {model_name(device)} w={WIDTH} l={NOISE_LENGTH}",
        ]
    for index, (width, length) in enumerate(RESISTORS):
        lines += [f"vr{index} r{index} 0 1", f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po w={width} l={length}"]
    for index, (width, length) in enumerate(CAPACITORS):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    lines.append(f"vhi hi 0 {SWITCH_SUPPLY}")
    for kind, geometry in SWITCHES.items():
        lines += switch_lines(kind, geometry)

    start, stop = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    lines += [".control", "set num_threads=1", "op"]
    for index, device in enumerate(DEVICES):
        lines.append(f"let gm{index} = @m.xm{index}.m{model_name(device)}[gm]")
    for index in range(len(DEVICES)):
        lines.append(f"echo gm{index} $&gm{index}")
    for index in range(len(RESISTORS)):
        lines += [f"let res{index} = -1/i(vr{index})", f"echo res{index} $&res{index}"]
    for kind in SWITCHES:
        lines += [f"let ron_{kind} = {SWITCH_STEP}/(-i(vra_{kind}))", f"echo ron_{kind} $&ron_{kind}"]
    lines += ["ac lin 1 1e6 1e6"]
    for index in range(len(CAPACITORS)):
        lines += [f"let cap{index} = -imag(i(vc{index}))/(2*pi*1e6)", f"echo cap{index} $&cap{index}"]
    for kind in SWITCHES:
        for label in ("ca", "ct"):
            lines += [f"let {label}_{kind} = -imag(i(v{label}_{kind}))/(2*pi*1e6)", f"echo {label}_{kind} $&{label}_{kind}"]
    plot = 1
    for index in range(len(DEVICES)):
        lines += [f"noise v(o{index}) vg{index} dec 1 {start:g} {stop:g}", f"setplot noise{plot}"]
        for point, frequency in enumerate(NOISE_FREQUENCIES):
            position = int(round(np.log10(frequency / start)))
            lines += [f"let s{point} = inoise_spectrum[{position}]", f"echo noise{index}_{point} $&s{point}"]
        plot += 2
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_echo(stdout):
    values = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) == 2:
            try:
                values[parts[0]] = float(parts[1])
            except ValueError:
                pass
    return values


def fit_resistor(resistances):
    """R = (sheet * l + head) / (w - shrink), exact through the three calibration points."""
    from scipy.optimize import fsolve

    def residual(parameters):
        sheet, head, shrink = parameters
        return [
            (sheet * length + head) / (width - shrink) - value
            for (width, length), value in zip(RESISTORS, resistances)
        ]

    sheet, head, shrink = fsolve(residual, [325.0, 350.0, 0.0])
    return {"sheet": float(sheet), "head": float(head), "shrink": float(shrink)}


def fit_capacitor(capacitances):
    matrix = np.array([[width * length, 2 * (width + length)] for width, length in CAPACITORS])
    area, perimeter = np.linalg.solve(matrix, np.array(capacitances))
    return {"area": float(area), "perimeter": float(perimeter)}


def extras(folder):
    biases = {device: noise_bias(folder, device) for device in DEVICES}
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        values = parse_echo(run_deck(extras_deck(biases), scratch, "noise and passives"))
    boltzmann = 1.380649e-23 * 300.15

    noise = {}
    for index, device in enumerate(DEVICES):
        keys = [f"noise{index}_{point}" for point in range(len(NOISE_FREQUENCIES))]
        if f"gm{index}" not in values or any(key not in values for key in keys):
            raise RuntimeError(f"noise run for {device} printed no result")
        low, middle, white = (values[key] ** 2 for key in keys)
        exponent = float(np.log10((low - white) / (middle - white)))
        area = WIDTH * NOISE_LENGTH
        noise[device] = {
            "gamma": white * values[f"gm{index}"] / (4 * boltzmann),
            "flicker": (low - white) * area * NOISE_FREQUENCIES[0] ** exponent,
            "exponent": exponent,
            "bias_vgs": biases[device],
        }

    resistances = [values[f"res{index}"] for index in range(len(RESISTORS))]
    capacitances = [values[f"cap{index}"] * 1e15 for index in range(len(CAPACITORS))]
    # the on gate's channel and junctions split evenly between its two ends
    switches = {}
    for kind in SWITCHES:
        keys = [f"ron_{kind}", f"ca_{kind}", f"ct_{kind}"]
        if any(key not in values for key in keys):
            raise RuntimeError(f"switch run for {kind} printed no result")
        switches[kind] = {"resistance": values[keys[0]], "off": values[keys[1]], "on": values[keys[2]] / 2}
    result = {
        "noise": noise,
        "res_high_po": fit_resistor(resistances),
        "cap_mim_m3_1": fit_capacitor(capacitances),
        "switch": switches,
    }
    extras_path(folder).write_text(json.dumps(result, indent=2) + "\n")
    return str(extras_path(folder))


def build(corners, folder, workers=4):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stamp_path(folder).unlink(missing_ok=True)
    jobs = [(device, corner, str(folder)) for corner in corners for device in DEVICES]
    workers = max(1, min(workers, len(jobs)))
    print(f"sweeping {len(jobs)} device tables on {workers} workers", flush=True)
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(sweep, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            device, corner, _ = futures[future]
            future.result()
            print(f"  {done:2d}/{len(jobs)}  {corner} {device}  ({time.monotonic() - start:.0f} s)", flush=True)
    written = [str(table_path(folder, corner, device)) for corner in corners for device in DEVICES]
    print("noise and passive fits", flush=True)
    written.append(extras(folder))
    write_stamp(corners, folder)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tables")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--if-stale", action="store_true", help="rebuild only when the stamp does not match the tables")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(SIZING_CORNERS)
    if "tt" not in corners:
        corners.insert(0, "tt")

    if arguments.if_stale:
        reason = stale(corners, arguments.out)
        if reason is None:
            print(f"{arguments.out}: tables match their stamp, nothing to build")
            return 0
        print(f"{arguments.out}: rebuilding, {reason}")

    start = time.monotonic()
    written = build(corners, arguments.out, arguments.jobs)
    print(f"{len(written)} tables in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
