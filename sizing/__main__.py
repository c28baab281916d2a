"""Size the core: python3 -m sizing --tables build/tables --out build/sizing/sizes.json"""

import argparse
import json
import sys
from pathlib import Path

from .amplifier import Spec, size
from .devices import Tables
from .gp import Infeasible
from .netlist import drawn
from .tables import TablesMissing

# what each size is printed in
UNITS = {"W": (1e-6, "um"), "L": (1e-6, "um"), "C": (1e-12, "pF"), "R": (1e3, "kohm"), "I": (1e-6, "uA")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/sizing/sizes.json")
    parser.add_argument("--ugf", type=float, default=Spec.ugf, help="unity-gain frequency in Hz")
    arguments = parser.parse_args(argv)

    try:
        tables = Tables(arguments.tables)
        result = size(tables, Spec(ugf=arguments.ugf))
    except (TablesMissing, Infeasible) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    for name, value in result.sizes.items():
        unit, label = UNITS[name[0]]
        print(f"{name:3} {value / unit:10.4f} {label}")
    for name, value in result.predicted.items():
        print(f"{name:20} {value:12.4g}")
    print("drawn (fingers x w / l, um):")
    for name, (fingers, width, length) in drawn(result.sizes, tables.extras).items():
        print(f"  {name:3} {fingers} x {width:8.3f} / {length:7.3f}")
    state = "converged" if result.converged else "not converged"
    print(f"passes {result.passes} ({state}), wall time {result.seconds:.2f} s")

    target = Path(arguments.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    record = {
        "sizes": result.sizes,
        "passes": result.passes,
        "converged": result.converged,
        "predicted": result.predicted,
        "history": result.history,
        "drawn": drawn(result.sizes, tables.extras),
    }
    target.write_text(json.dumps(record, indent=2) + "\n")
    return 0 if result.converged else 1


if __name__ == "__main__":
    sys.exit(main())
