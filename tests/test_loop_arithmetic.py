import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import waveform
from measure.printed import Printed
from model import decks
from model.amplifier import ModelError
from model.decks import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_two_pole.cir"
LEVELS = ("1.1", "0.9", "0.7")

# the case's hand-solved loop
MARGIN_DEG = 60.0
CROSSOVER_MHZ = 1.0
T0 = 2 * (1 + math.sqrt(3))


def control_block(bench):
    """The bench's .control block as the file holds it today."""
    blocks = re.findall(r"^\.control\s*$.*?^\.endc\s*$", (ROOT / "benches" / bench).read_text(), re.DOTALL | re.MULTILINE)
    assert len(blocks) == 1, f"benches/{bench} holds {len(blocks)} control blocks"
    return blocks[0]


def case_deck(case, control, **parameters):
    text = case.read_text()
    for name, value in parameters.items():
        line = re.compile(rf"^\.param {name}=.*$", re.MULTILINE)
        assert line.search(text), f"{case.name} sets no {name}"
        text = line.sub(f".param {name}={value}", text)
    return text + control + "\n.end\n"


def run_loop(folder, control=None, **parameters):
    deck = case_deck(CASE, control_block("loop.sp") if control is None else control, **parameters)
    log = decks.run(folder, "loop", deck)
    figures = Printed(log, folder / "loop.log")
    return figures.values("pm_deg", 3), figures.values("crossover_mhz", 3), log


def known(margins, crossovers):
    return (all(abs(margin - MARGIN_DEG) <= 0.5 for margin in margins)
            and all(abs(crossover / CROSSOVER_MHZ - 1) <= 0.01 for crossover in crossovers))


def test_two_pole_loop_reads_its_margin(tmp_path):
    margins, crossovers, log = run_loop(tmp_path)
    assert margins == pytest.approx([MARGIN_DEG] * 3, abs=0.5)
    assert crossovers == pytest.approx([CROSSOVER_MHZ] * 3, rel=0.01)
    assert re.search(r"^gain_setting = 2$", log, re.MULTILINE)

    # the files that the model and the curves read
    for level in LEVELS:
        record = waveform.read(tmp_path / f"loop_{level}.txt", minimum_points=50, scale="frequency")
        gain = record.column("loop_re") + 1j * record.column("loop_im")
        assert record.time[0] == pytest.approx(10.0)
        assert abs(gain[0]) == pytest.approx(T0, rel=1e-3)
        assert math.degrees(np.angle(gain[0])) == pytest.approx(0.0, abs=0.01)
        at_crossover = np.argmin(np.abs(record.time - 1e6))
        assert abs(gain[at_crossover]) == pytest.approx(1.0, rel=1e-3)
        assert math.degrees(np.angle(gain[at_crossover])) == pytest.approx(MARGIN_DEG - 180, abs=0.1)


# A loop of the wrong sign reads 180 degrees at 10 Hz and, after a subtraction of that phase, the
# same margin as the right one. A dominant pole at 2 Hz puts -79 degrees there.
@pytest.mark.parametrize("parameters", [{"feedback_sign": -1}, {"f1": 2}], ids=["sign_flipped", "pole_below_10hz"])
def test_phase_away_from_zero_at_10hz_gives_no_margin(tmp_path, parameters):
    with pytest.raises(SimulationError):
        run_loop(tmp_path, **parameters)
    log = (tmp_path / "loop.log").read_text()
    assert re.search(r"^error: loop phase at 10 Hz is \S+ degrees, not near 0$", log, re.MULTILINE)
    assert not re.search(r"^(pm_deg|crossover_mhz) = ", log, re.MULTILINE)


# each slip in the deck's arithmetic moves a figure out of the known answer, or stops the run
SLIPS = {
    "margin_sign": ("let pm_deg = 180 + phase_cross", "let pm_deg = 180 - phase_cross"),
    "phase_in_radians": ("let phase_deg = 180 / pi * cph(loop_gain)", "let phase_deg = cph(loop_gain)"),
    "crossover_in_khz": ("let crossover_mhz = crossover / 1e6", "let crossover_mhz = crossover / 1e3"),
    "crossover_at_gain_of_2": ("let gain_db = db(loop_gain)", "let gain_db = db(loop_gain / 2)"),
    "voltage_ratio_sign": ("let ratio_v = -v(drive) / v(vout)", "let ratio_v = v(drive) / v(vout)"),
    "current_ratio_sign": ("let ratio_i = -(1 + i(vinj)) / i(vinj)", "let ratio_i = (1 + i(vinj)) / i(vinj)"),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slips_in_the_arithmetic_are_caught(tmp_path, slip):
    old, new = SLIPS[slip]
    control = control_block("loop.sp")
    assert old in control, f"loop.sp no longer holds {old!r}"
    try:
        margins, crossovers, _ = run_loop(tmp_path, control.replace(old, new))
    except (SimulationError, ModelError):
        return
    assert not known(margins, crossovers)


def test_known_answer_check_refuses_scaled_or_negated_figures():
    assert known([MARGIN_DEG] * 3, [CROSSOVER_MHZ] * 3)
    for factor in (2, 0.5, -1, math.pi / 180):
        assert not known([MARGIN_DEG * factor] * 3, [CROSSOVER_MHZ] * 3)
        assert not known([MARGIN_DEG] * 3, [CROSSOVER_MHZ * factor] * 3)
    assert not known([180 + 120] * 3, [CROSSOVER_MHZ] * 3)

