import pytest

# pass counts of the sizing starts, printed at the end of the run
SIZING_PASSES = {}


def pytest_terminal_summary(terminalreporter):
    if SIZING_PASSES:
        terminalreporter.write_sep("-", "sizing passes from each start")
        for start, (passes, spread) in SIZING_PASSES.items():
            terminalreporter.write_line(f"{start:12} {passes} passes, {100 * spread:.2f}% from the nominal start")
