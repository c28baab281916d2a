import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing.amplifier import MAX_PASSES, Spec, SpecError, build_problem, make_variables, size
from sizing.gp import Problem, Variables
from tests.conftest import CASE_STARTS, CASES, DEFAULT_STARTS, SIZING_PASSES, TABLES, case_spec

ROOT = Path(__file__).resolve().parent.parent

# Starts that end more than 2% from their nominal start's sizes, or unconverged, after eight
# passes. They stay in as listed misses; one that starts to agree fails the run, so the list
# is kept true.
MISSES = {
    ("sizing_ugf_binds", "random", 3): "wanders to a 4x larger M6 and stalls with the trust region rejecting",
    ("sizing_low_gain", "random", 3): "ends 3.0% away on the pair width, not converged after eight passes",
}


def spread(sizes, reference):
    return max(abs(sizes[name] / reference[name] - 1) for name in reference)


def start_cases():
    cases = [("default", kind, seed) for kind, seed in DEFAULT_STARTS]
    cases += [(case, kind, seed) for case in CASES for kind, seed in CASE_STARTS]
    for case, kind, seed in cases:
        marks = ()
        if (case, kind, seed) in MISSES:
            marks = pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSES[case, kind, seed]}")
        name = f"{case}-{kind}" + ("" if seed is None else f"-{seed}")
        yield pytest.param(case, kind, seed, marks=marks, id=name)


@pytest.mark.parametrize("case, kind, seed", start_cases())
def test_starts_reach_the_same_sizes(sizings, case, kind, seed):
    reference = sizings[case, "nominal", None]
    result = sizings[case, kind, seed]
    distance = spread(result["sizes"], reference["sizes"])
    label = f"{case} {kind}" + ("" if seed is None else f" {seed}")
    SIZING_PASSES[label] = (result["passes"], result["converged"], distance)
    assert reference["converged"]
    assert result["converged"]
    assert result["passes"] <= MAX_PASSES
    assert distance < 0.02


@pytest.mark.parametrize("case", CASES)
def test_cases_bind_what_they_claim(tables, case):
    expect = tomllib.loads((ROOT / "tests/cases" / f"{case}.toml").read_text())["expect"]
    spec = case_spec(case)
    result = size(tables, spec)
    variables = make_variables()
    inequalities, _ = build_problem(variables, result.point, spec, tables).evaluate(variables.to_log(result.sizes))
    for name in expect.get("binds", []):
        assert inequalities[name] > -1e-3, name
    for name in expect.get("slack", []):
        assert inequalities[name] < -1e-2, name


def test_nominal_meets_its_targets(nominal):
    figures = nominal.predicted
    assert nominal.converged
    assert figures["gain_db"] >= 70 - 0.1
    assert figures["ugf_hz"] >= 10e6
    assert figures["slew_v_per_us"] >= 8
    assert figures["phase_margin_deg"] >= 65 - 0.5
    assert figures["noise_white_nv"] <= 20 * 1.01
    assert figures["flicker_corner_hz"] <= 30e3
    assert figures["supply_ua"] <= 260


def test_margins_hold_at_every_headroom_corner(nominal):
    # 1% of slack in the final check is about 1 mV on a margin
    for corner, margins in nominal.margins.items():
        for device, margin in margins.items():
            assert margin >= 0.05 - 0.002, f"{device} at {corner}: {1e3 * margin:.1f} mV"


def test_every_pass_of_the_nominal_start_solved(nominal):
    assert all("failed" not in record for record in nominal.history)
    assert nominal.history[-1]["move"] < math.log(1.005)


def hand_problem():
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
    return variables, problem


def test_hand_solved_program():
    expected = tomllib.loads((ROOT / "tests/cases/gp_hand.toml").read_text())["expected"]
    variables, problem = hand_problem()

    # from all ones, and from all five (in the log variables, log 1 and log 5)
    for start in ([0.0] * 4, [1.6] * 4):
        solution = problem.solve(start)
        assert solution.status == 0
        problem.check_feasible(solution.violations)
        values = variables.to_values(solution.y)
        for name in ("I", "C", "W", "L"):
            assert values[name] == pytest.approx(expected[name], rel=1e-3)
        assert problem.objective.value(solution.y) == pytest.approx(expected["objective"], rel=1e-4)


def test_hand_solved_program_in_a_region():
    # Within +-10% of all fives no point is feasible. The slacks fall where they must: C/I is
    # at least 0.826, so slew is short by 8 * 0.826 = 6.61, and W / (4 L) is at most 0.3025.
    # I C = 5.5 * 5 / 1.1 = 25 then meets gm_capacitance exactly.
    variables, problem = hand_problem()
    start = np.full(4, math.log(5.0))
    solution = problem.solve(start, start - math.log(1.1), start + math.log(1.1))
    assert not solution.feasible
    assert solution.violations["slew"] == pytest.approx(math.log(8 * (5 / 1.1) / 5.5), rel=1e-5)
    assert solution.violations["aspect"] == pytest.approx(math.log(4 * (5 / 1.1) / 5.5), rel=1e-5)
    assert solution.violations["gm_capacitance"] < 1e-6
    values = variables.to_values(solution.y)
    assert values["I"] == pytest.approx(5.5, rel=1e-5)
    assert values["C"] == pytest.approx(5 / 1.1, rel=1e-5)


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
    assert result.returncode == 1
    assert "infeasible" in result.stderr
    assert "constraint 'ugf' binds" in result.stderr
    assert not (tmp_path / "sizes.json").exists()


@pytest.mark.parametrize("value", ["0", "-1", "nan", "inf"])
def test_bad_target_stops_on_entry(tmp_path, value):
    result = run_sizer("--tables", str(tmp_path / "none"), "--ugf", value, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "target ugf" in result.stderr
    assert "Traceback" not in result.stderr


def test_bad_target_in_a_spec_file(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[spec]\ngain_db = -65.0\n")
    result = run_sizer("--tables", str(TABLES), "--spec", str(spec), tmp_path=tmp_path)
    assert result.returncode == 2
    assert "target gain_db" in result.stderr
    with pytest.raises(SpecError, match="phase_margin"):
        Spec(phase_margin=95.0).check()


def test_missing_tables_say_how_to_build_them(tmp_path):
    result = run_sizer("--tables", str(tmp_path / "none"), tmp_path=tmp_path)
    assert result.returncode == 3
    assert "device tables missing" in result.stderr
    assert "make tables" in result.stderr


def damaged_copy(tmp_path, name, cut):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.iterdir():
        if path.name == name:
            (folder / name).write_bytes(path.read_bytes()[:cut])
        elif path.is_file():
            (folder / path.name).symlink_to(path)
    return folder


@pytest.mark.parametrize("name, cut", [("tt_nfet_01v8_lvt.npz", 100_000), ("ss_1v62_85c_nfet_01v8.npz", 10)])
def test_damaged_table_names_the_file(tmp_path, name, cut):
    folder = damaged_copy(tmp_path, name, cut)
    result = run_sizer("--tables", str(folder), tmp_path=tmp_path)
    assert result.returncode == 3
    assert name in result.stderr
    assert "make tables" in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("cut", [0, 200])
def test_damaged_extras_names_the_file(tmp_path, cut):
    folder = damaged_copy(tmp_path, "extras.json", cut)
    result = run_sizer("--tables", str(folder), tmp_path=tmp_path)
    assert result.returncode == 3
    assert "extras.json" in result.stderr
    assert "make tables" in result.stderr


def test_unconverged_sizing_has_its_own_status(tmp_path):
    result = run_sizer("--tables", str(TABLES), "--passes", "1", tmp_path=tmp_path)
    assert result.returncode == 4
    assert "not converged" in result.stderr
    assert not (tmp_path / "sizes.json").exists()
