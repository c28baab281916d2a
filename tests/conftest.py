from pathlib import Path

import pytest

from sizing.amplifier import size
from sizing.devices import Tables

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"

# pass counts of the sizing starts, printed at the end of the run
SIZING_PASSES = {}


def pytest_terminal_summary(terminalreporter):
    if SIZING_PASSES:
        terminalreporter.write_sep("-", "sizing passes from each start")
        for start, (passes, spread) in SIZING_PASSES.items():
            terminalreporter.write_line(f"{start:12} {passes} passes, {100 * spread:.2f}% from the nominal start")


@pytest.fixture(scope="session")
def tables():
    return Tables(TABLES)


@pytest.fixture(scope="session")
def nominal(tables):
    """The sizing from the nominal start, shared by the sizer and netlist tests."""
    return size(tables)
