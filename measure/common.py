import math
import os
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(s|v|a|hz)?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def resolve(argument):
    path = Path(argument)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / path if folder else path


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


def run(main, program):
    try:
        main()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
