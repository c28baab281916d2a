import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sizing.amplifier import MAX_PASSES, size, start_point
from sizing.gp import Problem, Variables
from tests.conftest import SIZING_PASSES, TABLES

ROOT = Path(__file__).resolve().parent.parent

# Random starts that stop more than 2% from the nominal start's sizes, on the flat
# valley of the nfet_01v8 mirror length (see the design notes). They stay in as
# listed misses; one that starts to agree fails the run, so the list is kept true.
MISSES = {("random", 3), ("random", 5), ("random", 8), ("random", 9)}
STARTS = [("small", None), ("large", None)] + [("random", seed) for seed in range(1, 11)]


def spread(sizes, reference):
    return max(abs(sizes[name] / reference[name] - 1) for name in reference)


@pytest.mark.parametrize(
    "kind, seed",
    [
        pytest.param(kind, seed, marks=pytest.mark.xfail(strict=True, reason="listed miss")) if (kind, seed) in MISSES
        else (kind, seed)
        for kind, seed in STARTS
    ],
)
def test_starts_reach_the_same_sizes(tables, nominal, kind, seed):
    result = size(tables, start=start_point(kind, seed))
    label = kind if seed is None else f"{kind} {seed}"
    SIZING_PASSES[label] = (result.passes, spread(result.sizes, nominal.sizes))
    assert result.passes <= MAX_PASSES
    assert spread(result.sizes, nominal.sizes) < 0.02


def test_nominal_meets_its_targets(nominal):
    figures = nominal.predicted
    assert figures["gain_db"] >= 70 - 0.1
    assert figures["ugf_hz"] >= 10e6
    assert figures["slew_v_per_us"] >= 8
    assert figures["phase_margin_deg"] >= 65 - 0.5
    assert figures["noise_white_nv"] <= 20 * 1.01
    assert figures["flicker_corner_hz"] <= 30e3
    assert figures["supply_ua"] <= 260


def test_hand_solved_program():
    expected = tomllib.loads((ROOT / "tests/cases/gp_hand.toml").read_text())["expected"]
    variables = Variables()
    current = variables.add("I", 1.0, 0.1, 100.0)
    capacitance = variables.add("C", 1.0, 0.1, 100.0)
    width = variables.add("W", 1.0, 0.1, 100.0)
    length = variables.add("L", 1.0, 1.0, 100.0)
    problem = Problem(variables)
    problem.minimize(current + 10 * capacitance + width * length)
    problem.at_most_one("gm_capacitance", 25 / (current * capacitance))
    problem.at_most_one("slew", 8 * capacitance / current)
    problem.equal_one("aspect", width / (4 * length))

    # from all ones, and from all five (in the log variables, log 1 and log 5)
    for start in ([0.0] * 4, [1.6] * 4):
        y, violations, _ = problem.solve(start)
        problem.check_feasible(violations)
        values = variables.to_values(y)
        for name in ("I", "C", "W", "L"):
            assert values[name] == pytest.approx(expected[name], rel=1e-3)
        assert problem.objective.value(y) == pytest.approx(expected["objective"], rel=1e-4)


def run_sizer(*arguments, tmp_path):
    return subprocess.run(
        [sys.executable, "-m", "sizing", "--out", str(tmp_path / "sizes.json"), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=600,
    )


def test_unreachable_specification_names_the_binding_constraint(tmp_path):
    result = run_sizer("--tables", str(TABLES), "--ugf", "1e9", tmp_path=tmp_path)
    assert result.returncode != 0
    assert "infeasible" in result.stderr
    assert "constraint 'ugf' binds" in result.stderr
    assert not (tmp_path / "sizes.json").exists()


def test_missing_tables_say_how_to_build_them(tmp_path):
    result = run_sizer("--tables", str(tmp_path / "none"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "device tables missing" in result.stderr
    assert "make tables" in result.stderr
