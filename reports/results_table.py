import argparse
import csv
import json
import math
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("giant_swing", "gs_core")
TYPICAL = "tt"

BEGIN = ".. results table, written by make datasheet from the signoff runs; edits are lost"
END = ".. end of results table"
SIZER_BEGIN = ".. sizer table, copied by make datasheet from doc/sizer_table.rst; edits are lost"
SIZER_END = ".. end of sizer table"

# rows that do not run the configuration's netlists as they are
SCHEMATIC_ROWS = ("pm_schematic", "pm_g1_schematic", "gain_setting", "gain_setting_g1")
MODEL_ROWS = ("model_thd", "model_thd_g1")
EXTRACTED = "* gs_core, extracted by Magic"


class TableError(Exception):
    pass


def limits(configuration):
    """Rows of a configuration and of the files it includes, in their order."""
    rows = []
    path = ROOT / "signoff" / f"{configuration}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if "include" in data:
        rows += limits(Path(data["include"]).stem)
    return rows + data.get("spec", [])


def margin(value, row):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else -value


def worst(values, row):
    """The value nearest to or past the row's limit; a reported row's largest."""
    if not values:
        raise TableError(f"{row['name']}: no values")
    return min(values, key=lambda item: margin(item[1], row))


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
            name, where = record["row"], record["where"]
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}:{number}: not a row, place and number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {record['value']} is not finite")
        values.setdefault(name, []).append((where, value))
    return values


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"{row['min']:g} {unit} min"
    elif "max" in row:
        text = f"{row['max']:g} {unit} max"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") and ("min" in row or "max" in row) else "")


def report(runs, configuration):
    """Verdict, each row's status, the run's time and whether its gs_core was the extraction."""
    folder = Path(runs) / configuration
    path = folder / "report.json"
    try:
        data = json.loads(path.read_text())
        verdict = data["verdict"]
        status = {item["name"]: item["status"] for item in data["checks"]["spec"]["items"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None
    netlist = folder / "netlists" / "gs_core.spice"
    try:
        extracted = netlist.read_text().startswith(EXTRACTED)
    except OSError:
        raise TableError(f"{netlist}: no such file") from None
    when = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return verdict, status, extracted, when


def corner(where):
    """The corner of a place such as 'tt', 'tt, sample 3' or 'tt gain=1'."""
    return where.split(",")[0].split()[0]


def source(name, extracted):
    core = "gs_core extracted, others schematic" if extracted else "schematic"
    if name in SCHEMATIC_ROWS:
        return "schematic"
    if name in MODEL_ROWS:
        return f"model against {core}"
    return core


def table(runs):
    lines, verdicts = [], []
    for configuration in CONFIGURATIONS:
        values = read_values(Path(runs) / configuration / "spec" / "values.csv")
        verdict, status, extracted, when = report(runs, configuration)
        verdicts.append((configuration, verdict, when))
        for row in limits(configuration):
            name = row["name"]
            if name not in values:
                raise TableError(f"{configuration}: no values for row {name}")
            typical = [item for item in values[name] if corner(item[0]) == TYPICAL]
            if not typical:
                raise TableError(f"{configuration}: row {name} has no value at {TYPICAL}")
            where, value = worst(values[name], row)
            corners = sorted({corner(item[0]) for item in values[name]})
            if row.get("stretch"):
                # signoff prints a stretch row and gates nothing on it, so its state is read here
                if "min" not in row and "max" not in row:
                    state = "reported"
                else:
                    state = "met (stretch)" if margin(value, row) >= 0 else "**missed (stretch)**"
            elif name in status:
                state = status[name] if status[name] == "pass" else f"**{status[name]}**"
            else:
                raise TableError(f"{configuration}: the report has no status for row {name}")
            lines.append([row.get("about", name), limit_text(row), f"{worst(typical, row)[1]:.4g}",
                          f"{value:.4g}" if len(corners) > 1 else "", where if len(corners) > 1 else "",
                          row.get("unit", ""), source(name, extracted), f"signoff run signoff/{configuration}.toml", state])
    return lines, verdicts


def render(lines, verdicts):
    heading = ["Parameter", "Limit", "Typical", "Worst", "Worst at", "Unit", "Netlist", "Run", "Status"]
    text = [BEGIN, "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [heading] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    runs = " and ".join(f"``signoff run signoff/{name}.toml`` of {when} (SIGNOFF {verdict})" for name, verdict, when in verdicts)
    text += ["", f"Written from {runs}."] + ["", END]
    return text


def splice(document, begin, end, block):
    lines = document.splitlines()
    try:
        first, last = lines.index(begin), lines.index(end)
    except ValueError:
        raise TableError(f"the datasheet has no line {begin!r} or {end!r}") from None
    if last < first:
        raise TableError("the datasheet's table markers are out of order")
    return "\n".join(lines[:first] + block + lines[last + 1:]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m reports.results_table", description="results and sizer tables of the datasheet, from the signoff runs")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--sizer", default="doc/sizer_table.rst", help="generated sizer table")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    options = parser.parse_args(arguments)
    try:
        datasheet = Path(options.datasheet)
        text = splice(datasheet.read_text(), BEGIN, END, render(*table(options.runs)))
        sizer = Path(options.sizer).read_text().splitlines()
        text = splice(text, SIZER_BEGIN, SIZER_END, [SIZER_BEGIN, ""] + sizer + ["", SIZER_END])
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
