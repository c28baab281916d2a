import argparse
import dataclasses
import json
import sys
import tomllib
from pathlib import Path

from .amplifier import HEADROOM, MAX_PASSES, TYPICAL, Spec, SpecError, size, start_point
from .devices import Tables
from .gp import Infeasible
from .netlist import drawn
from .tables import TablesMissing

# what each size is printed in
UNITS = {"W": (1e-6, "um"), "L": (1e-6, "um"), "C": (1e-12, "pF"), "R": (1e3, "kohm"), "I": (1e-6, "uA")}

# exit status of each outcome
INFEASIBLE = 1
BAD_INPUT = 2
NO_TABLES = 3
NOT_CONVERGED = 4


def read_spec(arguments):
    """Spec from --spec (a TOML file with a [spec] table) and the flags, checked on entry."""
    values = {}
    if arguments.spec:
        try:
            values.update(tomllib.loads(Path(arguments.spec).read_text())["spec"])
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise SpecError(f"{arguments.spec}: no readable [spec] table ({error})")
    if arguments.ugf is not None:
        values["ugf"] = arguments.ugf
    if arguments.gain_db is not None:
        values["gain_db"] = arguments.gain_db
    known = {field.name for field in dataclasses.fields(Spec)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise SpecError(f"unknown target {unknown[0]}")
    return Spec(**values).check()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/sizing/sizes.json")
    parser.add_argument("--spec", help="TOML file whose [spec] table overrides the default targets")
    parser.add_argument("--ugf", type=float, help="unity-gain frequency in Hz")
    parser.add_argument("--gain-db", type=float, help="open-loop gain in dB")
    parser.add_argument("--start", default="nominal", choices=("nominal", "small", "large", "random"))
    parser.add_argument("--seed", type=int, default=1, help="seed of a random start")
    parser.add_argument("--passes", type=int, default=MAX_PASSES, help="most passes")
    arguments = parser.parse_args(argv)

    try:
        spec = read_spec(arguments)
    except (SpecError, TypeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return BAD_INPUT
    try:
        tables = Tables(arguments.tables)
        result = size(tables, spec, start=start_point(arguments.start, arguments.seed), max_passes=arguments.passes)
    except TablesMissing as error:
        print(f"sizing: {error}", file=sys.stderr)
        return NO_TABLES
    except Infeasible as error:
        print(f"sizing: {error}", file=sys.stderr)
        return INFEASIBLE

    for name, value in result.sizes.items():
        unit, label = UNITS[name[0]]
        print(f"{name:3} {value / unit:10.4f} {label}")
    for name, value in result.predicted.items():
        print(f"{name:28} {value:12.4g}")
    print("saturation margins, vds - vdsat (mV, tables; M6 at VOUT = 1.3 V and M7 at 0.5 V off tt):")
    print(f"  {'corner':14} {'M5':>7} {'M1':>7} {'M6':>7} {'M7':>7}")
    for corner in (TYPICAL,) + HEADROOM:
        row = result.margins[corner]
        print(f"  {corner:14} " + " ".join(f"{1e3 * row[name]:7.1f}" for name in ("M5", "M1", "M6", "M7")))
    print("drawn (fingers x w / l, um):")
    for name, (fingers, width, length) in drawn(result.sizes, tables.extras).items():
        print(f"  {name:3} {fingers} x {width:8.3f} / {length:7.3f}")
    state = "converged" if result.converged else "not converged"
    print(f"passes {result.passes} ({state}), wall time {result.seconds:.2f} s")
    if not result.converged:
        print(f"sizing: not converged in {result.passes} passes: a refit at the result still moves a size by more than 0.5%", file=sys.stderr)
        return NOT_CONVERGED

    target = Path(arguments.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    record = {
        "sizes": result.sizes,
        "passes": result.passes,
        "converged": result.converged,
        "predicted": result.predicted,
        "margins": result.margins,
        "history": result.history,
        "drawn": drawn(result.sizes, tables.extras),
    }
    target.write_text(json.dumps(record, indent=2, default=float) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
