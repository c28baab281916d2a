import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing.amplifier import (
    MAX_PASSES,
    SETTINGS,
    InnNetwork,
    Spec,
    SpecError,
    build_problem,
    doublet_lag,
    inn_network,
    loop_terms,
    make_variables,
    margin_posynomial,
    margin_tangent,
    pair_gate,
    posynomial_margin,
    size,
)
from sizing.gp import Monomial, Problem, Variables
from tests.conftest import CASE_STARTS, CASES, DEFAULT_STARTS, SIZING_PASSES, TABLES, case_spec

ROOT = Path(__file__).resolve().parent.parent

# Starts that end more than 2% from their nominal start's sizes, or unconverged, after eight
# passes. They stay in as listed misses; one that starts to agree fails the run, so the list
# is kept true.
MISSES = {}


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
    assert figures["phase_margin_deg"] >= Spec().phase_margin
    assert figures["phase_margin_gain1_deg"] >= Spec().phase_margin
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


# INN network by hand
#
# With no capacitance at the tap, the tap's source and the switch are one resistor of
# 10 + 2.5 = 12.5 kohm into INN, so V(INN)/V(OUT) is exactly (1/3) (1 + s tz) / (1 + s tp):
#   tp = 12.5 kohm * (40 + 40 + 20) fF = 1.25 ns
#   tz = Rf Clead (1 + Rsw/Rs) = 30 kohm * 20 fF * 1.25 = 0.75 ns
# At 1e8 rad/s the lead zero gives atan(0.075) = +4.289 deg and the INN pole
# atan(0.125) = -7.125 deg, -2.836 deg in all. A lead pole in place of the zero would
# read -11.41 deg and a doubled tp -9.75 deg.
HAND_NETWORK = InnNetwork(source=10e3, switch=2.5e3, feedback=30e3, tap=0.0, inn=40e-15, lead=20e-15)
HAND_PAIR = 40e-15
HAND_CROSSOVER = 1e8
# open-circuit time constants once the tap has 30 fF:
# 10 kohm * (30 + 100) fF + 2.5 kohm * 100 fF = 1.55 ns
TAPPED_NETWORK = InnNetwork(source=10e3, switch=2.5e3, feedback=30e3, tap=30e-15, inn=40e-15, lead=20e-15)


def test_inn_network_phase_by_hand():
    beta = HAND_NETWORK.beta(1j * HAND_CROSSOVER, HAND_PAIR)
    assert math.degrees(np.angle(beta)) == pytest.approx(-2.836, abs=0.002)
    assert abs(beta) == pytest.approx(1 / 3 * math.sqrt(1.005625 / 1.015625), rel=1e-6)
    assert HAND_NETWORK.beta(0.0, HAND_PAIR).real == pytest.approx(1 / 3, rel=1e-12)
    assert 1e9 * HAND_NETWORK.pole(HAND_PAIR) == pytest.approx(1.25, rel=1e-9)
    assert 1e9 * HAND_NETWORK.zero() == pytest.approx(0.75, rel=1e-9)

    assert 1e9 * TAPPED_NETWORK.pole(HAND_PAIR) == pytest.approx(1.55, rel=1e-9)
    assert 1e15 * pair_gate(80e-15) == pytest.approx(40, rel=1e-9)


def hand_terms():
    # crossover beta gm1 / Cc = 300 uS / 3 / 1 pF = 1e8 rad/s, and at that crossover:
    #   second pole   (c1 c2 / Cc + c1 + c2) / gm6, c1 = 100 + 15 fF of wire: 2679.5 fF / 1 mS -> 0.26795
    #   nulling pole  Rz c1 = 1 kohm * 115 fF -> 0.0115
    #   INN pole      10 kohm * (30 + 40 + 20 + 20) fF + 2.5 kohm * (40 + 20 + 20) fF = 1.3 ns -> 0.13
    #                 (half of the pair's 40 fF gate)
    #   mirror        2 Cgg3 / gm3 = 200 fF / 200 uS -> 0.1, its zero at 0.05, a net lag of
    #                 atan(0.1) - atan(0.05) = atan(0.05 / 1.005) -> 0.0497512
    #   lead zero     0.75 ns -> 0.075; nulling zero Cc Rz (1 - 1/1.6) -> 0.0375
    constant = Monomial.constant
    devices = {
        "M1": {"gm": constant(300e-6), "cgg": constant(HAND_PAIR)},
        "M3": {"gm": constant(200e-6), "cgg": constant(100e-15)},
        "M6": {"gm": constant(1e-3), "cgg": constant(100e-15)},
    }
    symbol = {"Cc": constant(1e-12), "Rz": constant(1e3)}
    centre = np.zeros(0)
    return loop_terms(devices, symbol, Spec(), TAPPED_NETWORK, centre), centre


def test_phase_margin_terms_by_hand():
    terms, centre = hand_terms()
    assert terms.crossover.value(centre) == pytest.approx(1e8, rel=1e-9)
    poles = {name: term.value(centre) for name, term in terms.poles.items()}
    assert poles == pytest.approx({"second": 0.26795, "nulling": 0.0115, "inn": 0.13, "mirror": 0.05 / 1.005}, rel=1e-6)
    leads = {name: term.value(centre) for name, term in terms.leads.items()}
    assert leads == pytest.approx({"lead": 0.075, "zero": 0.0375}, rel=1e-9)

    # 90 + atan(0.075) + atan(0.0375) - the poles' atan summed (25.914) = 70.523 degrees. A lead
    # counted as a lag would read 57.65, and a mirror without its zero 67.66.
    assert posynomial_margin(terms, centre) == pytest.approx(70.523, abs=0.002)

    # S1 = 0.459201 and S2 = 0.0597806 over the pairs give S1 / (1 - S2) = 0.488398 against
    # tan(25.914 deg) = 0.485876 for the poles' summed phase, so the tangent is scaled by
    # 1.005190 for the pass and the bound binds at the exact margin
    tangent = Monomial.constant(math.tan(math.radians(90 - 70.523) + math.atan(0.075) + math.atan(0.0375)))
    assert margin_posynomial(terms, tangent, centre).value(centre) == pytest.approx(1.0, abs=1e-4)

    # the loop's crossover scale and its slope in beta gm1 / Cc
    variables = Variables()
    variables.add("g", 1.0, 1e-5, 1e-2)
    moving = variables.monomial("g")
    devices = {"M1": {"gm": moving, "cgg": Monomial.constant(HAND_PAIR)}, "M3": {"gm": Monomial.constant(200e-6), "cgg": Monomial.constant(100e-15)}, "M6": {"gm": Monomial.constant(1e-3), "cgg": Monomial.constant(100e-15)}}
    symbol = {"Cc": Monomial.constant(1e-12), "Rz": Monomial.constant(1e3)}
    scaled = loop_terms(devices, symbol, Spec(), TAPPED_NETWORK, np.array([math.log(300e-6)]), (0.9, 0.8))
    assert scaled.crossover.value(np.array([math.log(300e-6)])) == pytest.approx(0.9e8, rel=1e-9)
    assert scaled.crossover.exponents[0] == pytest.approx(0.8, rel=1e-9)


def test_margin_tangent_by_hand():
    # tan(90 - 70 + 4.289 deg) = tan(24.289 deg) = 0.4513 for a lead of 0.075; the lead
    # subtracted would give tan(15.711 deg) = 0.2813
    centre = np.zeros(0)
    lead = Monomial.constant(0.075)
    assert margin_tangent(Spec(phase_margin=70.0), [lead], centre).value(centre) == pytest.approx(0.4513, abs=2e-4)

    # the tangent follows each lead with exponent ratio / (1 + ratio^2) / (sin a cos a),
    # 0.07458 / 0.3750 = 0.1989 at a = 24.289 deg
    variables = Variables()
    variables.add("w", 1.0, 1e7, 1e9)
    moving = variables.monomial("w")
    tangent = margin_tangent(Spec(phase_margin=70.0), [0.75e-9 * moving], np.array([math.log(1e8)]))
    assert tangent.exponents[0] == pytest.approx(0.1989, abs=2e-4)

    # the net lag of a pole at x = 0.1 and its zero at 0.05, tan = 0.0497512, follows x with
    # exponent 1 - x^2 / (1 + x^2 / 2) = 0.990050
    variables = Variables()
    variables.add("x", 1.0, 1e-3, 10.0)
    lag = doublet_lag(variables.monomial("x"), np.array([math.log(0.1)]))
    assert lag.value(np.array([math.log(0.1)])) == pytest.approx(0.05 / 1.005, rel=1e-9)
    assert lag.exponents[0] == pytest.approx(1 - 0.01 / 1.005, rel=1e-9)


def test_posynomial_margin_is_the_constraint_at_the_result(nominal, tables):
    # the binding setting's posynomial reads the target exactly, the other one more
    figures = nominal.predicted
    margins = (figures["posynomial_margin_deg"], figures["posynomial_margin_gain1_deg"])
    assert min(margins) == pytest.approx(Spec().phase_margin, abs=0.05)
    variables = make_variables()
    inequalities, _ = build_problem(variables, nominal.point, Spec(), tables).evaluate(variables.to_log(nominal.sizes))
    binding = min(SETTINGS, key=lambda setting: -inequalities[f"phase_margin {setting.name}"]).name
    assert figures["posynomial_margin_deg" if binding == "gain2" else "posynomial_margin_gain1_deg"] == pytest.approx(min(margins))


def test_posynomial_margin_follows_the_prediction(nominal):
    figures = nominal.predicted
    assert abs(figures["posynomial_margin_deg"] - figures["phase_margin_deg"]) < 2
    assert abs(figures["posynomial_margin_gain1_deg"] - figures["phase_margin_gain1_deg"]) < 2


def test_inn_network_of_each_setting_by_hand():
    extras = {
        "switch": {
            "tap": {"resistance": 1e3, "on": 25e-15, "off": 5e-15},
            "shunt": {"resistance": 3e3, "on": 10e-15, "off": 2e-15},
        },
        "cap_mim_m3_1": {"area": 2.0, "perimeter": 0.5},
    }
    networks = {setting.name: inn_network(Spec(), setting, extras) for setting in SETTINGS}

    # gain -2: 20 kohm || 40 kohm; tap 25 + 5 fF of wire; INN 20 fF of wire, the closed
    # switch, two open ones; lead 2 fF/um2 * 49 um2 + 0.5 fF/um * 28 um = 112 fF
    gain2 = networks["gain2"]
    assert gain2.source == pytest.approx(40e3 / 3, rel=1e-9)
    assert (gain2.switch, gain2.feedback) == (1e3, 40e3)
    assert 1e15 * gain2.tap == pytest.approx(30, rel=1e-9)
    assert 1e15 * gain2.inn == pytest.approx(55, rel=1e-9)
    assert 1e15 * gain2.lead == pytest.approx(112, rel=1e-9)
    # 13.33 kohm * 237 fF + 1 kohm * 207 fF = 3.367 ns; 40 kohm * 112 fF * 1.075 = 4.816 ns
    assert 1e9 * gain2.pole(40e-15) == pytest.approx(3.367, rel=1e-6)
    assert 1e9 * gain2.zero() == pytest.approx(4.816, rel=1e-6)

    # gain -1: 30 kohm || 30 kohm || (30 + 3) kohm = 330 / 32 kohm, the shunt switch on the tap
    gain1 = networks["gain1"]
    assert gain1.source == pytest.approx(10.3125e3, rel=1e-9)
    assert gain1.feedback == 30e3
    assert 1e15 * gain1.tap == pytest.approx(40, rel=1e-9)
    assert 1e15 * gain1.inn == pytest.approx(55, rel=1e-9)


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
