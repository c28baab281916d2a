import argparse
import math
import re

from .common import MeasureError, emit, resolve, run

PICKS = ("min", "max", "signed")


def worst(values, pick):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value among {values}")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    if pick == "signed":
        # largest magnitude with its sign kept; a tie goes to the first in the list
        return max(values, key=abs)
    raise MeasureError(f"unknown pick {pick!r}, use one of {', '.join(PICKS)}")


def figures(argument, name):
    path = resolve(argument)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\S*)\s*", re.IGNORECASE)
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = pattern.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values.append(value)
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.worst", description="worst of the 'NAME = number' lines that a deck wrote to a file")
    parser.add_argument("file", help="text file, relative to SIGNOFF_DIR")
    parser.add_argument("--name", required=True, help="figure name, also the name printed")
    parser.add_argument("--pick", choices=PICKS, required=True, help="min, max, or signed (largest magnitude)")
    parser.add_argument("--count", type=int, required=True, help="number of values the file must hold")
    options = parser.parse_args(arguments)

    values = figures(options.file, options.name)
    if len(values) != options.count:
        raise MeasureError(f"{options.file}: {len(values)} values of {options.name}, expected {options.count}")
    emit(options.name, worst(values, options.pick))


if __name__ == "__main__":
    run(main, "measure.worst")
