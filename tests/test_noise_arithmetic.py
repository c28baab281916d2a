import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Chebyshev, Polynomial

from measure.common import MeasureError
from measure.printed import Printed
from model import bench, decks, records
from model.amplifier import FOLD_TOP, Amplifier, ModelError, Parameters, folded_density, folded_power
from model.decks import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise_rc.cir"

# 20 kohm on 2 pF at 300 K
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
RESISTANCE = 20e3
CAPACITANCE = 2e-12
WHITE = 4 * BOLTZMANN * TEMPERATURE * RESISTANCE
CORNER = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
RATE = 4e6
TOLERANCE = 1e-3


def primitive(frequency):
    """Integral of the RC density from 0 to frequency."""
    return WHITE * CORNER * math.atan(frequency / CORNER)


def band(low, high):
    return math.sqrt(primitive(high) - primitive(low))


def images(low, high, rate, top=FOLD_TOP):
    """Power that sampling at rate folds into [low, high], every image band k rate +- [low, high] under top."""
    total = 0.0
    for k in range(int(top // rate) + 2):
        for start, stop in ((k * rate + low, k * rate + high), (k * rate - high, k * rate - low)):
            if k == 0 and start < 0:
                continue
            start, stop = max(start, 0.0), min(stop, top)
            if stop > start:
                total += primitive(stop) - primitive(start)
    return total


def density_at(frequency):
    return WHITE / (1 + (np.asarray(frequency) / CORNER) ** 2)


def parameters(frequency, density):
    curve = Polynomial([0.0, -1e-4]).convert(kind=Chebyshev, domain=[-0.6, 0.6])
    levels = np.linspace(-0.7, 0.7, 15)
    return Parameters(
        vcm=0.9, gain_in=2 / 3, beta=1 / 3, a0=1e4, gbw_hz=20e6, p2_hz=60e6, zero_inverse_s=0.0,
        slew_rise=1e7, slew_fall=1e7, offset=0.0, nonlinear_coef=curve.coef.tolist(), nonlinear_domain=[-0.6, 0.6],
        gate_level=levels.tolist(), gate_ohm=[500.0] * len(levels), cs=2e-12,
        noise_hz=list(map(float, frequency)), noise_density=list(map(float, density)))


def control_block(name):
    blocks = re.findall(r"^\.control\s*$.*?^\.endc\s*$", (ROOT / "benches" / name).read_text(), re.DOTALL | re.MULTILINE)
    assert len(blocks) == 1, f"benches/{name} holds {len(blocks)} control blocks"
    return blocks[0]


def measure(folder, monkeypatch, case=None):
    """The model's own reading of the noise bench, with the bench's control block run on the case."""
    text = CASE.read_text() if case is None else case

    def assemble(name, header, netlist, body=None):
        assert name == "noise.sp"
        return text + control_block(name) + "\n.end\n"

    monkeypatch.setattr(decks, "assemble", assemble)
    return bench.measure_noise(folder, None, None)


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_rc")
    with pytest.MonkeyPatch.context() as monkeypatch:
        frequency, density, total, wide = measure(folder, monkeypatch)
    return folder, frequency, density, total, wide


def test_hand_figures():
    assert math.sqrt(BOLTZMANN * TEMPERATURE / CAPACITANCE) == pytest.approx(45.5e-6, abs=0.05e-6)
    assert band(0, math.inf) == pytest.approx(math.sqrt(BOLTZMANN * TEMPERATURE / CAPACITANCE), rel=1e-12)
    assert band(100, 1e6) == pytest.approx(18.017e-6, abs=0.001e-6)
    assert band(100, 100e6) == pytest.approx(44.928e-6, abs=0.001e-6)

    # the pole cuts into both bands by far more than the tolerance
    assert band(100, 1e6) / math.sqrt(WHITE * (1e6 - 100)) < 1 - 5 * TOLERANCE
    assert band(100, 100e6) / band(0, math.inf) < 1 - 5 * TOLERANCE


def test_bench_figures_of_a_resistor_on_2pf(rc_run):
    folder, frequency, density, total, wide = rc_run
    assert total == pytest.approx(band(100, 1e6) * 1e6, rel=TOLERANCE)
    assert wide == pytest.approx(band(100, 100e6) * 1e6, rel=TOLERANCE)
    assert frequency[0] == pytest.approx(100) and frequency[-1] == pytest.approx(100e6)
    assert np.square(density) == pytest.approx(density_at(frequency), rel=TOLERANCE)

    figures = Printed((folder / "noise.log").read_text(), folder / "noise.log")
    assert figures.values("noise_uv", 3) == pytest.approx([total] * 3, rel=1e-9)
    assert figures.values("noise_wideband_uv", 3) == pytest.approx([wide] * 3, rel=1e-9)


def test_model_integrates_the_bench_density(rc_run):
    _, frequency, density, _, _ = rc_run
    amplifier = Amplifier(parameters(frequency, density))
    assert amplifier.integrated_noise() == pytest.approx(band(100, 1e6), rel=TOLERANCE)
    assert amplifier.integrated_noise(100, 100e6) == pytest.approx(band(100, 100e6), rel=TOLERANCE)
    assert amplifier.integrated_noise(1e6, 10e6) == pytest.approx(band(1e6, 10e6), rel=TOLERANCE)
    assert amplifier.integrated_noise(10e6, 100e6) == pytest.approx(band(10e6, 100e6), rel=TOLERANCE)


def test_model_folds_the_bench_density(rc_run):
    _, frequency, density, _, _ = rc_run
    amplifier = Amplifier(parameters(frequency, density))
    power = np.square(density)

    # the first Nyquist zone gathers every image to 100 MHz, less 200 Hz about each multiple of the rate
    assert images(100, RATE / 2, RATE) == pytest.approx(band(100, 100e6) ** 2, rel=1e-4)
    assert amplifier.folded_noise(RATE) == pytest.approx(band(100, 100e6), rel=TOLERANCE)

    # part of the zone, where the aliases triple the power
    partial = images(100, 1e6, RATE)
    assert partial > 2 * band(100, 1e6) ** 2
    assert folded_power(frequency, power, RATE, 100, 1e6) == pytest.approx(partial, rel=TOLERANCE)

    at = np.array([1e3, 1e6, 1.9e6])
    expected = [sum(density_at(abs(k * RATE + sign * f)) for k in range(26) for sign in ((1,) if k == 0 else (1, -1))
                    if abs(k * RATE + sign * f) <= FOLD_TOP) for f in at]
    assert folded_density(frequency, power, RATE, at) == pytest.approx(expected, rel=TOLERANCE)


def test_records_report_the_folded_noise(rc_run):
    _, frequency, density, _, wide = rc_run
    amplifier = Amplifier(parameters(frequency, density))
    entry = records.point(amplifier, 10e3, 0.8, count=2**12)
    assert entry["status"] == "ok", entry.get("reason")
    assert entry["noise_uv"] == pytest.approx(band(100, 100e6) * 1e6, rel=TOLERANCE)
    assert entry["noise_uv"] == pytest.approx(wide, rel=2 * TOLERANCE)

    count = 2**16
    record = amplifier.noise_record(count, RATE, seed=1)
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / count ** 2
    bins = np.fft.rfftfreq(count, 1 / RATE)
    inside = (bins >= 100) & (bins <= 1e6)
    assert math.sqrt(power[inside].sum()) == pytest.approx(math.sqrt(images(100, 1e6, RATE)), rel=0.03)


# missing or garbled noise input

@pytest.mark.parametrize("old, new", [
    ("R1 vin cap {resistance}\nCSAMPLE cap 0 2p\n", "R1 vin out {resistance}\nCSAMPLE out 0 2p\n"),
    ("VIN vin 0 dc 0.9 ac 1\n", "VSIG vin 0 dc 0.9 ac 1\nVIN spare 0 0\nRSPARE spare 0 1k\n"),
    ("R1 vin cap {resistance}\n", ""),
], ids=["output_node_missing", "input_without_ac", "capacitor_floating"])
def test_circuit_without_noise_at_the_output_fails(tmp_path, monkeypatch, old, new):
    case = CASE.read_text()
    assert old in case
    with pytest.raises((SimulationError, ModelError)):
        measure(tmp_path, monkeypatch, case.replace(old, new))
    assert not re.search(r"^noise_(wideband_)?uv = ", (tmp_path / "noise.log").read_text(), re.MULTILINE)


def garble(path, damage):
    lines = path.read_text().splitlines(keepends=True)
    header, rows = lines[0], lines[1:]
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text("".join(lines)[:-20])
    elif damage == "nan":
        rows[40] = rows[40].split()[0] + "  nan \n"
        path.write_text(header + "".join(rows))
    elif damage == "negative":
        rows[40] = re.sub(r"\s(\S+)\s*$", lambda match: f" -{match.group(1)} \n", rows[40])
        path.write_text(header + "".join(rows))
    elif damage == "backwards":
        rows[40], rows[41] = rows[41], rows[40]
        path.write_text(header + "".join(rows))
    elif damage == "short":
        path.write_text(header + "".join(rows[:-20]))
    elif damage == "wrong_column":
        path.write_text(header.replace("onoise_spectrum", "inoise_spectrum") + "".join(rows))
    elif damage == "header_only":
        path.write_text(header)


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such file"), ("truncated", "truncated"), ("nan", "non-finite"), ("negative", "must be positive"),
    ("backwards", "goes backwards"), ("short", "short of"), ("wrong_column", "no column"), ("header_only", "0 points"),
    ("figure_missing", "printed 2 times, expected 3"),
])
def test_garbled_density_or_figures_fail(tmp_path, monkeypatch, rc_run, damage, message):
    folder = rc_run[0]
    shutil.copy(folder / "noise_0.9.txt", tmp_path)
    log = (folder / "noise.log").read_text()
    if damage == "figure_missing":
        log = log.replace("noise_uv = ", "noise_uv: ", 1)
    else:
        garble(tmp_path / "noise_0.9.txt", damage)
    monkeypatch.setattr(decks, "run", lambda folder, name, deck: log)

    with pytest.raises((MeasureError, ModelError), match=message):
        frequency, density, _, _ = measure(tmp_path, monkeypatch)
        amplifier = Amplifier(parameters(frequency, density))
        amplifier.integrated_noise()
        amplifier.folded_noise(RATE)
