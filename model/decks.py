import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S.*?)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# an ngspice log holds these only when a run went wrong, although ngspice still exits 0
TROUBLE = re.compile(r"^error|failed|no convergence|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)

# except a failed homotopy step at one point that a later one completes: ngspice then has the
# point to its tolerances
FALLBACK = re.compile(r"^warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)
RECOVERED = re.compile(r"^note: (dynamic gmin|true gmin|source) stepping completed$", re.IGNORECASE)


def trouble(text):
    """The first line of a log that shows a failed run, or None."""
    lines = [line.strip() for line in text.splitlines()]
    for number, line in enumerate(lines):
        if not TROUBLE.search(line):
            continue
        if not FALLBACK.match(line):
            return line
        for later in lines[number + 1:]:
            if RECOVERED.match(later):
                break
            if TROUBLE.search(later) and not FALLBACK.match(later):
                return later
        else:
            return line
    return None


class SimulationError(Exception):
    pass


def defined(netlist):
    return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}


def parameters(text):
    """Names and values of the one-per-line .param statements of a deck or header, the last one winning."""
    values = {}
    for line in text.splitlines():
        match = PARAM.match(line.strip())
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def overridden(line, given):
    match = PARAM.match(line.strip())
    return bool(match) and match.group(1).lower() in given


def expand(path, blocks, seen=None):
    """Lines of a bench or level file with its includes resolved.

    A file that defines a block of the netlist is left out, because the netlist brings that block
    (from its extraction where it is drawn). Any other file is inlined without its own includes.
    """
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)

    text = path.read_text()
    names = {name.lower() for name in SUBCKT.findall(text)}
    if names and names <= blocks:
        return []

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines += expand(path.parent / match.group(1), blocks, seen)
        else:
            lines.append(line)
    return lines


def assemble(bench, header, netlist, body=None):
    """A deck from a bench deck of benches/, on the blocks of the given netlist.

    body, when given, replaces everything from the stimulus on (the lines after the deck's
    instance of the macro), so a deck can share the fixture and change the analysis.
    """
    blocks = defined(netlist)

    # ngspice keeps the last .param of a name, so the fixture's default gain would win over the
    # header's. The deck's own .param of a name that the header sets is dropped.
    try:
        given = set(parameters(Path(header).read_text()))
    except OSError:
        given = set()
    source = (BENCHES / bench).read_text().splitlines()
    title, rest = source[0], source[1:]
    if body is not None:
        cut = next(index for index, line in enumerate(rest) if line.upper().startswith("XDUT "))
        rest = rest[: cut + 1] + body.splitlines()

    lines = [title, f".include {header}", f".include {netlist}"]
    for line in rest:
        match = INCLUDE.match(line.strip())
        if match:
            lines += expand(BENCHES / match.group(1), blocks)
        else:
            lines.append(line)
    lines = [line for line in lines if not overridden(line, given)]
    return "\n".join(lines) + "\n"


def run(folder, name, deck):
    """Runs one deck in folder with ngspice and returns its log; any sign of a failed run raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    line = trouble(text)
    if line:
        raise SimulationError(f"{name}: {line} ({log})")
    return text
