import os
import stat
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from sizing.amplifier import Spec, size, start_point
from sizing.devices import Tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# pass counts and spreads of the sizing starts, printed at the end of the run
SIZING_PASSES = {}

# starts of each specification: the default one, then the cases in tests/cases
DEFAULT_STARTS = [("small", None), ("large", None)] + [("random", seed) for seed in range(1, 21)]
CASE_STARTS = [("small", None), ("large", None)] + [("random", seed) for seed in range(1, 11)]
CASES = ("sizing_ugf_binds", "sizing_low_gain")


def case_spec(case):
    if case == "default":
        return Spec()
    return Spec(**tomllib.loads((ROOT / "tests/cases" / f"{case}.toml").read_text())["spec"])


def pytest_terminal_summary(terminalreporter):
    if SIZING_PASSES:
        terminalreporter.write_sep("-", "sizing passes from each start")
        for start, (passes, converged, spread) in SIZING_PASSES.items():
            state = "converged" if converged else "not converged"
            terminalreporter.write_line(f"{start:28} {passes} passes, {state:13}, {100 * spread:5.1f}% from the nominal start")


def _run(job):
    case, kind, seed = job
    result = size(Tables(TABLES), case_spec(case), start=start_point(kind, seed))
    return {"sizes": result.sizes, "passes": result.passes, "converged": result.converged}


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A stand-in for signoff on PATH, a Python script of the given text."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    path = folder / "signoff"

    def install(text):
        path.write_text(f"#!{sys.executable}\n{text}")
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        return path

    return install


@pytest.fixture(scope="session")
def tables():
    return Tables(TABLES)


@pytest.fixture(scope="session")
def nominal(tables):
    """The sizing from the nominal start, shared by the sizer and netlist tests."""
    return size(tables)


@pytest.fixture(scope="session")
def sizings(tables):
    """Every start of every specification, sized in a process pool, keyed by (case, kind, seed).

    SIZING_WORKERS sets the pool (default: the machine's cores, at most 8).
    """
    jobs = [("default", "nominal", None)] + [("default", kind, seed) for kind, seed in DEFAULT_STARTS]
    for case in CASES:
        jobs += [(case, "nominal", None)] + [(case, kind, seed) for kind, seed in CASE_STARTS]
    workers = int(os.environ.get("SIZING_WORKERS", min(8, os.cpu_count() or 1)))
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(_run, jobs))
    return dict(zip(jobs, results))
