import argparse
import csv
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import runner
from .runner import ROOT

CONFIG = "signoff/giant_swing.toml"
TIMEOUT = 1800

# name, process, supply, temperature, passives (None keeps them typical)
CROSSINGS = (
    ("ss_1v98_m40c", "ss", 1.98, -40, "high"),
    ("ff_1v62_85c", "ff", 1.62, 85, "low"),
    ("ff_1v62_m40c", "ff", 1.62, -40, "low"),
    ("sf_1v62_m40c", "sf", 1.62, -40, None),
    ("fs_1v62_m40c", "fs", 1.62, -40, None),
    ("sf_1v98_85c", "sf", 1.98, 85, None),
    ("fs_1v98_85c", "fs", 1.98, 85, None),
    ("sf_1v62_85c", "sf", 1.62, 85, None),
    ("fs_1v62_85c", "fs", 1.62, 85, None),
    ("ss_1v62_m40c_plow", "ss", 1.62, -40, "low"),
    ("ss_1v62_85c_plow", "ss", 1.62, 85, "low"),
    ("ff_1v98_85c_phigh", "ff", 1.98, 85, "high"),
)

BENCHES = ("supply", "pd_current", "pd_pulse", "function", "loop", "loop_schematic", "wakeup", "vcm_source", "overload", "settle", "noise", "thd", "gain_change")


def configuration(folder):
    lines = [f'include = "{CONFIG}"', ""]
    for name, process, supply, temperature, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}", f"temp = {temperature}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def limits():
    """Binding rows that hold at every corner, in both gain settings: row name -> (min, max)."""
    rows = {}
    for path in (ROOT / "signoff/giant_swing.limits.toml", ROOT / CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if not spec.get("stretch") and "corners" not in spec:
                rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def run(job):
    """One bench at one crossing, each row at its own gain setting.

    The values of a run that exits non-zero are kept, so that a miss is recorded with its figure
    beside the exit status.
    """
    config, bench, corner, folder = job
    out = folder / "runs" / f"{bench}_{corner}"
    try:
        simulation = runner.simulate(config, bench, corner, out, timeout=TIMEOUT)
    except runner.RunError as error:
        return bench, corner, None, [str(error)]
    last = [simulation.last_line()] if simulation.last_line() else []
    values = out / "spec" / "values.csv"
    if not values.exists():
        return bench, corner, None, last or [f"exited {simulation.returncode} with no values"]
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    return bench, corner, rows, [f"exited {simulation.returncode}:", *last] if simulation.returncode != 0 else []


def margin(value, bounds):
    low, high = bounds
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def pick_worst(results, bounds):
    """Worst value of each row at each crossing, the one nearest to or past its limit."""
    worst = {}
    failed = []
    for bench, corner, rows, message in results:
        if message:
            failed.append(f"{bench} at {corner}: {' '.join(message)}")
        if rows is None:
            continue
        for row in rows:
            name = row["row"]
            if name not in bounds:
                continue
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                failed.append(f"{bench} at {corner}: {name} has no number ({row['value']!r})")
                continue
            key = (name, corner)
            if key not in worst or margin(value, bounds[name]) < margin(worst[key][0], bounds[name]):
                worst[key] = (value, row["unit"], row["netlist"])
    return worst, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reports.crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=[crossing[0] for crossing in CROSSINGS])
    arguments = parser.parse_args(argv)

    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)
    corners = arguments.corner or [crossing[0] for crossing in CROSSINGS]
    jobs = [(config, bench, corner, folder) for corner in corners for bench in arguments.bench or BENCHES]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(run, jobs))

    bounds = limits()
    worst, failed = pick_worst(results, bounds)

    lines = ["| Row | Crossing | Worst | Unit | Limit | Margin | Netlist |", "|---|---|---|---|---|---|---|"]
    for (name, corner), (value, unit, netlist) in sorted(worst.items()):
        low, high = bounds[name]
        limit = ", ".join(text for text in (f"min {low}" if low is not None else "", f"max {high}" if high is not None else "") if text)
        lines.append(f"| {name} | {corner} | {value:.6g} | {unit} | {limit} | {margin(value, bounds[name]):.4g} | {netlist} |")
    lines += [""] + [f"run failed: {text}" for text in failed]
    (folder / "record.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # matrix of worst values
    names = sorted({name for name, _ in worst})
    # a column wider than its longest name, so that no two names run together
    width = max([16] + [len(name) + 2 for name in names])
    matrix = ["crossing".ljust(20) + "".join(name.rjust(width) for name in names)]
    for corner in corners:
        cells = [f"{worst[(name, corner)][0]:.4g}" if (name, corner) in worst else "-" for name in names]
        matrix.append(corner.ljust(20) + "".join(cell.rjust(width) for cell in cells))
    (folder / "matrix.txt").write_text("\n".join(matrix) + "\n")
    print("\n" + "\n".join(matrix))

    # thinnest crossing of each row
    print("\nthinnest crossing of each row:")
    for name in sorted({name for name, _ in worst}):
        corner = min((key[1] for key in worst if key[0] == name), key=lambda corner: margin(worst[(name, corner)][0], bounds[name]))
        value = worst[(name, corner)][0]
        low, high = bounds[name]
        scale = (high - low) / 2 if low is not None and high is not None and high > low else abs(low if high is None else high)
        print(f"  {name:16} {corner:20} {value:10.5g}  margin {100 * margin(value, bounds[name]) / scale:6.1f}% of the limit or half band")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
