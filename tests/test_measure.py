import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import crossing, printed, thd, waveform
from measure.gain_change import windows
from measure.overload import rail_excursion, slots
from measure.common import MeasureError, spice_number
from measure.settle import settling, worst_by_direction
from measure.wakeup import excursion, kicks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCY = 10e3
AMPLITUDE = 0.4
HD2_DBC = -60.0
HD3_DBC = -75.0
TAU = 50e-9


def tone(time, amplitude=AMPLITUDE, offset=0.9):
    phase = 2 * np.pi * FREQUENCY * time
    second = amplitude * 10 ** (HD2_DBC / 20)
    third = amplitude * 10 ** (HD3_DBC / 20)
    return offset + amplitude * np.sin(phase) + second * np.cos(2 * phase + 0.3) - third * np.sin(3 * phase)


def expected_thd():
    return 10 * math.log10(10 ** (HD2_DBC / 10) + 10 ** (HD3_DBC / 10))


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(time, *columns.values()):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(module, *arguments, folder=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = printed.Printed(stdout, "stdout")
    assert sum(len(found.values(name)) for name in found.names()) == len(stdout.splitlines()), stdout
    return {name: found.value(name) for name in found.names()}


# distortion

def test_coherent_tone():
    points = 2**14
    time = 2 / FREQUENCY * np.arange(points) / points
    result = thd.distortion(tone(time), cycles=2)
    assert result.hd_dbc(2) == pytest.approx(HD2_DBC, abs=0.1)
    assert result.hd_dbc(3) == pytest.approx(HD3_DBC, abs=0.1)
    assert result.thd_dbc == pytest.approx(expected_thd(), abs=0.1)
    assert result.vpp == pytest.approx(2 * AMPLITUDE, rel=1e-4)


def test_model_length_record():
    points = 2**16
    time = 7 / FREQUENCY * np.arange(points) / points
    result = thd.distortion(tone(time, amplitude=0.2), cycles=7)
    assert result.hd_dbc(2) == pytest.approx(HD2_DBC, abs=0.1)
    assert result.hd_dbc(3) == pytest.approx(HD3_DBC, abs=0.1)
    assert result.vpp == pytest.approx(0.4, rel=1e-4)


def test_non_uniform_record_through_resampling():
    generator = np.random.default_rng(7)
    period = 1 / FREQUENCY
    steps = generator.uniform(0.2, 1.0, 20000) * period / 60
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 3 * period]
    time = np.append(time, 3 * period)
    result = thd.measure(time, tone(time), FREQUENCY, periods=2)
    assert result.hd_dbc(2) == pytest.approx(HD2_DBC, abs=0.1)
    assert result.hd_dbc(3) == pytest.approx(HD3_DBC, abs=0.1)
    assert result.thd_dbc == pytest.approx(expected_thd(), abs=0.1)
    assert result.vpp == pytest.approx(2 * AMPLITUDE, rel=1e-4)


def test_coarse_step_is_refused():
    period = 1 / FREQUENCY
    time = np.linspace(0, 3 * period, 120)
    with pytest.raises(MeasureError, match="period/50"):
        thd.measure(time, tone(time), FREQUENCY)


def test_short_record_is_refused():
    period = 1 / FREQUENCY
    time = np.linspace(0, 2.5 * period, 2000)
    with pytest.raises(MeasureError, match="need"):
        thd.measure(time, tone(time), FREQUENCY)


def test_flat_record_is_refused():
    with pytest.raises(MeasureError, match="no dominant tone"):
        thd.distortion(np.full(4096, 0.9) + 1e-6 * np.random.default_rng(3).standard_normal(4096), cycles=2)


def test_thd_command_line(tmp_path):
    period = 1 / FREQUENCY
    time = np.linspace(0, 3 * period, 15001)
    write_record(tmp_path / "tone.txt", time, {"v(cap)": tone(time)})
    result = cli("thd", "tone.txt", "--stop", "300u", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"thd_dbc", "hd2_dbc", "hd3_dbc", "vout_vpp"}
    assert values["thd_dbc"] == pytest.approx(expected_thd(), abs=0.1)
    assert values["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.1)
    assert values["vout_vpp"] == pytest.approx(0.8, rel=1e-4)


# settling

def grid(stop, step=1e-9):
    return np.linspace(0, stop, round(stop / step) + 1)


def steps(first_tau, second_tau, rising_first=True, high=1.15, low=0.65):
    time = grid(6e-6)
    start, end = (low, high) if rising_first else (high, low)
    values = np.full_like(time, start)
    after_first = time >= 1e-6
    values[after_first] = end + (start - end) * np.exp(-(time[after_first] - 1e-6) / first_tau)
    after_second = time >= 3.5e-6
    values[after_second] = start + (end - start) * np.exp(-(time[after_second] - 3.5e-6) / second_tau)
    return time, values


def test_exponential_settling():
    time, values = steps(TAU, TAU)
    result = settling(time, values, 1e-6, 3.5e-6)
    assert result.seconds == pytest.approx(TAU * math.log(500), abs=0.2e-9)
    assert result.step == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("rising_first", [True, False])
@pytest.mark.parametrize("first_tau, second_tau", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_worse_edge_is_picked(tmp_path, first_tau, second_tau, rising_first):
    time, values = steps(first_tau, second_tau, rising_first)
    write_record(tmp_path / "settle.txt", time, {"v(cap)": values, "v(in)": 1.8 - values})
    result = cli("settle", "settle.txt", "--column", "v(cap)", "--edges", "1u", "3.5u", "--end", "6u", "--stop", "6u", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    rise_tau, fall_tau = (first_tau, second_tau) if rising_first else (second_tau, first_tau)
    assert values["settle_rise_us"] == pytest.approx(rise_tau * math.log(500) * 1e6, abs=3e-4)
    assert values["settle_fall_us"] == pytest.approx(fall_tau * math.log(500) * 1e6, abs=3e-4)
    assert values["settle_us"] == pytest.approx(80e-9 * math.log(500) * 1e6, abs=3e-4)


def test_ringing_is_caught_at_the_last_excursion():
    time = grid(4e-6)
    values = np.where(time >= 1e-6, 1.15 - 0.5 * np.exp(-(time - 1e-6) / TAU) * np.cos(2 * np.pi * 5e6 * (time - 1e-6)), 0.65)
    result = settling(time, values, 1e-6, 4e-6)
    assert TAU * math.log(500) - 100e-9 < result.seconds <= TAU * math.log(500)
    band = np.abs(values[time >= 1e-6 + result.seconds + 1e-9] - 1.15)
    assert band.max() <= 1e-3


def test_one_direction_is_refused():
    with pytest.raises(MeasureError, match="both ways"):
        worst_by_direction([settling(*steps(TAU, TAU), 1e-6, 3.5e-6)])


def test_unsettled_window_is_refused():
    time, values = steps(1e-6, TAU)
    with pytest.raises(MeasureError, match="not settled"):
        settling(time, values, 1e-6, 3.5e-6)


def test_missing_step_is_refused():
    time = grid(3e-6)
    with pytest.raises(MeasureError, match="under 100 mV"):
        settling(time, np.full_like(time, 0.9), 1e-6, 3e-6)


# wake-up

PARKED = 0.9
HOLD = 50e-9


def wake_edge(time, release, final, excursion, tau):
    """Parked until release, held an excursion beyond the span for HOLD, then an exponential to final."""
    if final > PARKED or excursion == 0:
        held = PARKED - excursion
    else:
        held = final - excursion
    values = np.full_like(time, PARKED)
    values[time >= release] = held
    after = time >= release + HOLD
    values[after] = final + (held - final) * np.exp(-(time[after] - release - HOLD) / tau)
    return values, HOLD + tau * math.log(abs(final - held) / 1e-3)


def wakeup_record(path, first, second, entry=0.0, tau=100e-9):
    """Releases at 2 us (up to 1.15 V) and 10 us (down to 0.65 V), parked again at 9 us."""
    time = grid(16e-6)
    rising, rise_time = wake_edge(time, 2e-6, 1.15, first, tau)
    falling, fall_time = wake_edge(time, 10e-6, 0.65, second, tau)
    parking = time >= 9e-6
    falling[parking & (time < 9e-6 + HOLD)] = PARKED - entry
    late = parking & (time >= 9e-6 + HOLD) & (time < 10e-6)
    falling[late] = PARKED - entry * np.exp(-(time[late] - 9e-6 - HOLD) / tau)
    values = np.where(parking, falling, rising)
    write_record(path, time, {"v(cap)": values, "v(vcm)": np.full_like(time, PARKED)})
    return rise_time, fall_time


WAKE = ["--column", "v(cap)", "--reference", "v(vcm)", "--release", "2u", "10u", "--end", "8u", "16u",
        "--park", "9u", "--stop", "16u"]


def listed(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.split("=")[0].strip() == name]


@pytest.mark.parametrize("first, second, entry", [(30e-3, 12e-3, 0.0), (12e-3, 30e-3, 20e-3), (0.0, 0.0, 0.0)])
def test_wakeup_both_ways(tmp_path, first, second, entry):
    rise_time, fall_time = wakeup_record(tmp_path / "wake.txt", first, second, entry)
    result = cli("wakeup", "wake.txt", *WAKE, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert listed(result.stdout, "wake_us") == pytest.approx([rise_time * 1e6, fall_time * 1e6], abs=2e-3)
    assert listed(result.stdout, "excursion_mv") == pytest.approx([first * 1e3, second * 1e3, entry * 1e3], abs=1e-3)
    assert len(listed(result.stdout, "park_us")) == 1


def test_excursion_towards_the_target_is_no_excursion():
    time = grid(2e-6)
    values = np.where(time < 1e-6, PARKED, 1.15 - 0.25 * np.exp(-(time - 1e-6) / 100e-9))
    assert excursion(time, values, 1e-6, 2e-6, PARKED, 1.15) == pytest.approx(0.0, abs=1e-12)
    assert excursion(time, values + 0.02, 1e-6, 2e-6, PARKED, 1.15) == pytest.approx(0.02, abs=1e-4)
    falling = 2 * PARKED - values
    assert excursion(time, falling, 1e-6, 2e-6, PARKED, 0.65) == pytest.approx(0.0, abs=1e-12)
    assert excursion(time, falling - 0.02, 1e-6, 2e-6, PARKED, 0.65) == pytest.approx(0.02, abs=1e-4)


def test_wakeup_dip_counts():
    time = grid(8e-6)
    plain, _ = wake_edge(time, 2e-6, 1.15, 0.0, TAU)
    dipped, _ = wake_edge(time, 2e-6, 1.15, 0.25, TAU)
    assert settling(time, dipped, 2e-6, 8e-6).seconds > settling(time, plain, 2e-6, 8e-6).seconds + 20e-9


def test_parked_output_is_refused(tmp_path):
    time = grid(16e-6)
    write_record(tmp_path / "wake.txt", time, {"v(cap)": np.full_like(time, 0.9), "v(vcm)": np.full_like(time, 0.9)})
    result = cli("wakeup", "wake.txt", *WAKE, folder=tmp_path)
    assert result.returncode != 0
    assert "under 100 mV" in result.stderr
    assert result.stdout == ""


def vcm_record(path, bumps):
    """VCM at 0.9 V with a level of its own in each window and one bump in it, beyond or inside its span."""
    time = grid(16e-6)
    windows = [(2e-6, 9e-6), (9e-6, 10e-6), (10e-6, 16e-6)]
    levels = [0.9, 0.91, 0.895, 0.9]
    values = np.full_like(time, levels[0])
    for (start, stop), level, (bump, at) in zip(windows, levels[1:], bumps):
        inside = (time >= start + 10e-9) & (time < stop + 10e-9)
        values[inside] = level
        values[inside & (time >= start + at) & (time < start + at + 20e-9)] = bump
    wakeup_record(path, 0.0, 0.0)
    record = np.loadtxt(path, skiprows=1)
    write_record(path, record[:, 0], {"v(cap)": record[:, 1], "v(vcm)": record[:, 2], "v(pin)": np.interp(record[:, 0], time, values)})


@pytest.mark.parametrize("bumps, expected", [
    # the release at 2 us goes from 0.900 V to 0.910 V, the park at 9 us to 0.895 V, the release at 10 us to 0.900 V
    ([(0.885, 100e-9), (0.925, 300e-9), (0.9, 1e-6)], [15e-3, 15e-3, 0.0]),
    ([(0.93, 100e-9), (0.875, 300e-9), (0.897, 1e-6)], [20e-3, 20e-3, 0.0]),
    ([(0.905, 100e-9), (0.9, 300e-9), (0.86, 1e-6)], [0.0, 0.0, 35e-3]),
])
def test_vcm_kick_against_the_levels_at_both_edges(tmp_path, bumps, expected):
    vcm_record(tmp_path / "wake.txt", bumps)
    result = cli("wakeup", "wake.txt", *WAKE, "--vcm", "v(pin)", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert listed(result.stdout, "vcm_kick_mv") == pytest.approx([value * 1e3 for value in expected], abs=0.05)


def test_vcm_kick_needs_its_column_and_ordered_edges(tmp_path):
    vcm_record(tmp_path / "wake.txt", [(0.9, 1e-6)] * 3)
    result = cli("wakeup", "wake.txt", *WAKE, "--vcm", "v(vref)", folder=tmp_path)
    assert result.returncode != 0 and "no column 'v(vref)'" in result.stderr
    time = grid(2e-6)
    with pytest.raises(MeasureError, match="distinct"):
        kicks(time, np.full_like(time, 0.9), [1e-6, 1e-6], 2e-6)
    with pytest.raises(MeasureError, match="distinct"):
        kicks(time, np.full_like(time, 0.9), [1e-6], 0.5e-6)


@pytest.mark.parametrize("change, message", [
    (["--reference", "v(ref)"], "no column 'v(ref)'"),
    (["--end", "8u"], "2 releases but 1 window ends"),
    (["--end", "12u", "16u"], "windows in order"),
    (["--park", "5u"], "between a window's end and the next release"),
    (["--park", "17u"], "between a window's end and the next release"),
])
def test_wakeup_arguments_are_checked(tmp_path, change, message):
    wakeup_record(tmp_path / "wake.txt", 0.0, 0.0)
    arguments = list(WAKE)
    option = arguments.index(change[0])
    count = {"--release": 3, "--end": 3}.get(change[0], 2)
    arguments[option:option + count] = change
    result = cli("wakeup", "wake.txt", *arguments, folder=tmp_path)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""


# gain change

def gain_edge(time, values, edge, start, final, overshoot, tau):
    """From start to final at edge, held overshoot beyond final for HOLD, then an exponential."""
    held = final + math.copysign(overshoot, final - start)
    values[time > edge + 1e-10] = held
    late = time >= edge + HOLD
    values[late] = final + (held - final) * np.exp(-(time[late] - edge - HOLD) / tau)
    return HOLD + tau * math.log(overshoot / 1e-3) if overshoot > 1e-3 else None


def gain_change_record(path, first, second, bump, tau=60e-9):
    """Active edges at 1 us (1.3 to 1.1 V) and 3 us (back), parked from 4.5 us with a bump at 5 us."""
    time = grid(7e-6)
    values = np.full_like(time, 1.3)
    first_time = gain_edge(time, values, 1e-6, 1.3, 1.1, first, tau)
    second_time = gain_edge(time, values, 3e-6, 1.1, 1.3, second, tau)
    values[time > 4.5e-6 + 1e-10] = PARKED
    pulse = (time > 5e-6 + 1e-10) & (time < 5e-6 + HOLD)
    values[pulse] = PARKED + bump
    write_record(path, time, {"v(cap)": values})
    return first_time, second_time


GAIN_CHANGE = ["--column", "v(cap)", "--active", "1u", "3u", "--parked", "5u", "--cut", "4.5u", "--end", "7u", "--stop", "7u"]


@pytest.mark.parametrize("first, second", [(20e-3, 8e-3), (8e-3, 20e-3)])
def test_gain_change_edges(tmp_path, first, second):
    first_time, second_time = gain_change_record(tmp_path / "gain.txt", first, second, 4e-3)
    result = cli("gain_change", "gain.txt", *GAIN_CHANGE, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert listed(result.stdout, "settle_us") == pytest.approx([first_time * 1e6, second_time * 1e6], abs=2e-3)
    assert listed(result.stdout, "excursion_mv") == pytest.approx([first * 1e3, second * 1e3, 4.0], abs=1e-2)


def test_gain_change_windows_run_to_the_next_edge_or_cut():
    assert windows([3e-6, 1e-6], [5e-6], [4.5e-6], 7e-6) == [
        (1e-6, 3e-6, True), (3e-6, 4.5e-6, True), (5e-6, 7e-6, False)]


@pytest.mark.parametrize("active, parked, cuts, end, message", [
    ([], [], [], 7e-6, "no GAIN edges"),
    ([1e-6], [1e-6], [], 7e-6, "must differ"),
    ([1e-6], [], [1e-6], 7e-6, "must differ"),
    ([1e-6, 8e-6], [], [], 7e-6, "before the end"),
])
def test_gain_change_windows_are_checked(active, parked, cuts, end, message):
    with pytest.raises(MeasureError, match=message):
        windows(active, parked, cuts, end)


def test_gain_change_without_a_step_is_refused(tmp_path):
    time = grid(7e-6)
    write_record(tmp_path / "gain.txt", time, {"v(cap)": np.full_like(time, 1.3)})
    result = cli("gain_change", "gain.txt", *GAIN_CHANGE, folder=tmp_path)
    assert result.returncode != 0 and "under 100 mV" in result.stderr and result.stdout == ""


# overload recovery

RAIL_HIGH = 1.78
RAIL_LOW = 0.04
OVERLOAD = ["--column", "v(cap)", "--output", "v(vout)", "--input", "v(vin)", "--reference", "v(vcm)",
            "--gain", "v(gain_value)", "--supply", "v(vdd)", "--ground", "v(vss)",
            "--overload", "1u", "6u", "--return", "3u", "8u", "--end", "6u", "12u", "--stop", "12u",
            "--minimum-step", "0.25"]


def recovery(time, values, edge, held, final, tau):
    """Held at a rail until edge, then an exponential to final; returns the time to within 1 mV."""
    after = time >= edge
    values[after] = final + (held - final) * np.exp(-(time[after] - edge) / tau)
    return tau * math.log(abs(final - held) / 1e-3)


def overload_record(path, gain, taus, errors, bumps):
    """VIN past the low rail from 1 us and back at 3 us, past the high rail from 6 us and back at 8 us.

    errors: the settled output against the ideal transfer, V. bumps: (above VDD, below VSS) for
    each slot, on the output before the sampling gate only.
    """
    time = grid(12e-6)
    low, high = PARKED - 0.4 / gain, PARKED + 0.4 / gain
    vin = np.select([time <= 1e-6, time < 3e-6, time <= 6e-6, time < 8e-6], [low, -0.3, low, 2.1], high)
    cap = np.full_like(time, PARKED + 0.4)
    cap[time > 1e-6] = RAIL_HIGH
    first = recovery(time, cap, 3e-6, RAIL_HIGH, PARKED + 0.4 + errors[0], taus[0])
    cap[time > 6e-6] = RAIL_LOW
    second = recovery(time, cap, 8e-6, RAIL_LOW, PARKED - 0.4 + errors[1], taus[1])
    vout = cap.copy()
    for start, (above, below) in zip((1e-6, 6e-6), bumps):
        vout[(time > start) & (time < start + HOLD)] = 1.8 + above
        vout[(time > start + 2 * HOLD) & (time < start + 3 * HOLD)] = -below
    write_record(path, time, {"v(cap)": cap, "v(vout)": vout, "v(vin)": vin, "v(vcm)": np.full_like(time, PARKED),
                              "v(gain_value)": np.full_like(time, float(gain)), "v(vdd)": np.full_like(time, 1.8),
                              "v(vss)": np.zeros_like(time)})
    return first, second


@pytest.mark.parametrize("gain", [2, 1])
@pytest.mark.parametrize("taus, errors", [((50e-9, 80e-9), (2e-3, -0.7e-3)), ((80e-9, 50e-9), (-0.7e-3, 2e-3))])
def test_overload_recovery(tmp_path, gain, taus, errors):
    bumps = [(0.04, 0.015), (0.0, 0.025)]
    first, second = overload_record(tmp_path / "overload.txt", gain, taus, errors, bumps)
    result = cli("overload", "overload.txt", *OVERLOAD, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert listed(result.stdout, "recovery_us") == pytest.approx([first * 1e6, second * 1e6], abs=2e-4)
    assert listed(result.stdout, "settled_error_mv") == pytest.approx([errors[0] * 1e3, errors[1] * 1e3], abs=1e-3)
    assert listed(result.stdout, "beyond_rail_mv") == pytest.approx([40.0, 25.0], abs=1e-3)


@pytest.mark.parametrize("above, below, expected", [(0.04, 0.015, 0.04), (0.015, 0.04, 0.04), (0.0, 0.0, 0.0)])
def test_rail_excursion_takes_the_worse_side(above, below, expected):
    time = grid(2e-6)
    values = np.full_like(time, 0.9)
    values[(time > 0.5e-6) & (time < 0.6e-6)] = 1.8 + above
    values[(time > 1.2e-6) & (time < 1.3e-6)] = -below
    supply, ground = np.full_like(time, 1.8), np.zeros_like(time)
    assert rail_excursion(time, values, supply, ground, 0.0, 2e-6) == pytest.approx(expected, abs=1e-12)
    # only the window counts
    assert rail_excursion(time, values, supply, ground, 1.4e-6, 2e-6) == 0.0


def test_overload_windows():
    assert slots([1e-6, 6e-6], [3e-6, 8e-6], [6e-6, 12e-6]) == [(1e-6, 3e-6, 6e-6), (6e-6, 8e-6, 12e-6)]


@pytest.mark.parametrize("overloads, returns, ends, message", [
    ([], [], [], "no overload"),
    ([1e-6], [3e-6, 8e-6], [6e-6], "1 overloads, 2 returns and 1 window ends"),
    ([3e-6], [1e-6], [6e-6], "before its return"),
    ([1e-6], [3e-6], [3e-6], "before its window's end"),
    ([1e-6, 5e-6], [3e-6, 8e-6], [6e-6, 12e-6], "end before the next overload"),
])
def test_overload_windows_are_checked(overloads, returns, ends, message):
    with pytest.raises(MeasureError, match=message):
        slots(overloads, returns, ends)


def test_overload_without_a_rail_is_refused(tmp_path):
    overload_record(tmp_path / "overload.txt", 2, (TAU, TAU), (0.0, 0.0), [(0.0, 0.0)] * 2)
    text = (tmp_path / "overload.txt").read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        # the output stays at the end of its range, as if VIN had never left it
        row[names.index("v(cap)")] = f"{PARKED + 0.4:.8e}"
    (tmp_path / "overload.txt").write_text("\n".join([text[0]] + [" " + "  ".join(row) for row in rows]) + "\n")
    result = cli("overload", "overload.txt", *OVERLOAD, folder=tmp_path)
    assert result.returncode != 0 and "under 250 mV" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("column, replacement, message", [
    ("v(gain_value)", None, "no column 'v(gain_value)'"),
    ("v(vin)", None, "no column 'v(vin)'"),
    ("v(gain_value)", "ramp", "one positive value"),
    ("v(gain_value)", "negative", "one positive value"),
])
def test_overload_inputs_are_checked(tmp_path, column, replacement, message):
    path = tmp_path / "overload.txt"
    overload_record(path, 2, (TAU, TAU), (0.0, 0.0), [(0.0, 0.0)] * 2)
    record = waveform.read(path)
    columns = dict(record.columns)
    if replacement is None:
        del columns[column]
    elif replacement == "ramp":
        columns[column] = np.linspace(1.0, 2.0, len(record.time))
    else:
        columns[column] = -columns[column]
    write_record(path, record.time, columns)
    result = cli("overload", "overload.txt", *OVERLOAD, folder=tmp_path)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""


# printed figures and the worst of several

@pytest.mark.parametrize("pick, values, expected", [
    ("min", [55.0, 61.0, 70.0], 55.0),
    ("min", [70.0, 61.0, 55.0], 55.0),
    ("max", [90.0, 130.0], 130.0),
    ("max", [130.0, 90.0], 130.0),
    ("signed", [-3.0, 2.0], -3.0),
    ("signed", [2.0, -3.0], -3.0),
    ("signed", [3.0, -2.0], 3.0),
    ("signed", [-2.0, 3.0], 3.0),
])
def test_worst(pick, values, expected):
    assert printed.worst(values, pick) == expected


def test_worst_refuses_no_values_and_an_unknown_pick():
    with pytest.raises(MeasureError, match="no values"):
        printed.worst([], "min")
    with pytest.raises(MeasureError, match="non-finite"):
        printed.worst([61.0, math.nan], "min")
    with pytest.raises(MeasureError, match="unknown pick"):
        printed.worst([61.0], "median")


LOG = """Doing analysis at TEMP = 27.000000
crossover           =  5.862370e+06
pm_deg = 6.45e+01
title = giant swing loop
other = 1
  pm_deg   =  58.25
pm_deg = 61
"""


def test_printed_values_keep_their_order(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    log = printed.read(tmp_path / "run.log")
    assert log.values("pm_deg") == [64.5, 58.25, 61.0]
    assert log.value("pm_deg", index=1, count=3) == 58.25
    assert log.value("crossover") == 5.86237e6
    assert printed.worst(log.values("pm_deg", count=3), "min") == 58.25


@pytest.mark.parametrize("old, new, message", [
    ("pm_deg = 61", "pm_deg = 6x1", r"run.log:7: pm_deg is not a number \('6x1'\)"),
    ("pm_deg = 61", "pm_deg = nan", "run.log:7: pm_deg is not finite"),
    ("other = 1", "other = -inf", "run.log:5: other is not finite"),
    ("pm_deg", "pm_dg", "pm_deg is not printed"),
])
def test_garbled_or_missing_figure_fails(tmp_path, old, new, message):
    (tmp_path / "run.log").write_text(LOG.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        printed.read(tmp_path / "run.log").values("pm_deg")


def test_a_figure_printed_too_few_times_fails():
    with pytest.raises(MeasureError, match="pm_deg is printed 3 times, expected 4"):
        printed.Printed(LOG, "run.log").value("pm_deg", index=3, count=4)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        printed.read(tmp_path / "run.log")


def test_other_garbled_names_pass():
    log = printed.Printed(LOG.replace("other = 1", "other = n/a"), "run.log")
    assert log.value("crossover") == 5.86237e6
    with pytest.raises(MeasureError, match="other is not a number"):
        log.value("other")


# reader

GOOD = " time            v(cap)          v(in)\n 0.00000000e+00  9.00000000e-01  9.00000000e-01\n 1.00000000e-09  9.10000000e-01  8.90000000e-01\n 2.00000000e-09  9.20000000e-01  8.80000000e-01\n"


def test_reader_takes_good_file(tmp_path):
    (tmp_path / "good.txt").write_text(GOOD)
    record = waveform.read(tmp_path / "good.txt", scale="time")
    assert record.time == pytest.approx([0, 1e-9, 2e-9])
    assert record.column("V(CAP)") == pytest.approx([0.9, 0.91, 0.92])


def test_repeated_time_keeps_last_row(tmp_path):
    # ngspice prints 9 digits, so two steps closer than that share a printed time
    text = GOOD.replace(" 2.00000000e-09  9.20000000e-01", " 1.00000000e-09  9.15000000e-01  8.85000000e-01\n 2.00000000e-09  9.20000000e-01")
    (tmp_path / "repeat.txt").write_text(text)
    record = waveform.read(tmp_path / "repeat.txt")
    assert record.time == pytest.approx([0, 1e-9, 2e-9])
    assert record.column("v(cap)") == pytest.approx([0.9, 0.915, 0.92])


BAD_FILES = {
    "empty": ("", "empty file"),
    "truncated": (GOOD[:-9], "truncated"),
    "short row": (GOOD.replace("  8.80000000e-01\n", "\n"), "2 fields, header has 3"),
    "garbled": (GOOD.replace("9.10000000e-01", "9.1O000000e-01"), "not a number"),
    "non-finite": (GOOD.replace("9.10000000e-01", "nan"), "non-finite"),
    "backwards": (GOOD.replace(" 2.00000000e-09", " 0.50000000e-09"), "goes backwards"),
    "no header": (GOOD.split("\n", 1)[1], "no header"),
    "blank header": ("\n" + GOOD.split("\n", 1)[1], "blank header"),
    "two scales": (" time v(cap) time v(in)\n 0 1 0 2\n 1 1 1 2\n", "wr_singlescale"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_reader_refuses(tmp_path, case):
    text, message = BAD_FILES[case]
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(tmp_path / "bad.txt")


def test_reader_refuses_a_record_short_of_its_stop(tmp_path):
    (tmp_path / "good.txt").write_text(GOOD)
    assert waveform.read(tmp_path / "good.txt", stop=2e-9).time[-1] == pytest.approx(2e-9)
    with pytest.raises(waveform.WaveformError, match="before the stop"):
        waveform.read(tmp_path / "good.txt", stop=3e-9)


def test_line_cut_inside_its_last_number(tmp_path):
    # the cut leaves 0.81 where 0.8123... stood, a record that parses and ends on time
    period = 1 / FREQUENCY
    time = np.linspace(0, 3 * period, 15001)
    path = write_record(tmp_path / "tone.txt", time, {"v(cap)": tone(time)})
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:-12]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="cut or garbled"):
        waveform.read(path, stop=3 * period)
    result = cli("thd", "tone.txt", "--stop", "300u", folder=tmp_path)
    assert result.returncode != 0 and "cut or garbled" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("module", ["thd", "settle", "wakeup", "gain_change", "overload"])
def test_command_line_refuses_a_short_record(tmp_path, module):
    (tmp_path / "record.txt").write_text(GOOD)
    arguments = [argument if argument != "2n" else "3n" for argument in COMMANDS[module]]
    arguments[arguments.index("--stop") + 1] = "3n"
    result = cli(module, "record.txt", *arguments, folder=tmp_path)
    assert result.returncode != 0 and "before the stop" in result.stderr and result.stdout == ""


def test_missing_column(tmp_path):
    (tmp_path / "good.txt").write_text(GOOD)
    record = waveform.read(tmp_path / "good.txt")
    with pytest.raises(waveform.WaveformError, match="no column 'v\\(out\\)'"):
        record.column("v(out)")
    with pytest.raises(waveform.WaveformError, match="several columns"):
        record.column()


COMMANDS = {
    "thd": ["--column", "v(cap)", "--stop", "2n"],
    "settle": ["--column", "v(cap)", "--edges", "1n", "--end", "2n", "--stop", "2n"],
    "wakeup": ["--column", "v(cap)", "--reference", "v(in)", "--release", "1n", "--end", "2n", "--stop", "2n"],
    "gain_change": ["--column", "v(cap)", "--active", "1n", "--end", "2n", "--stop", "2n"],
    "overload": ["--column", "v(cap)", "--output", "v(in)", "--input", "v(in)", "--reference", "v(in)", "--gain", "v(in)",
                 "--supply", "v(in)", "--ground", "v(in)", "--overload", "0", "--return", "1n", "--end", "2n", "--stop", "2n"],
}
COMMAND_FAILURES = {
    "missing": (None, "no such file"),
    "empty": ("", "empty file"),
    "truncated": (GOOD[:-9], "truncated"),
    "garbled": (GOOD.replace("9.10000000e-01", "9.1O000000e-01"), "not a number"),
}


@pytest.mark.parametrize("case", list(COMMAND_FAILURES))
@pytest.mark.parametrize("module", list(COMMANDS))
def test_command_line_refuses(tmp_path, module, case):
    text, message = COMMAND_FAILURES[case]
    if text is not None:
        (tmp_path / "record.txt").write_text(text)
    result = cli(module, "record.txt", *COMMANDS[module], folder=tmp_path)
    assert result.returncode != 0
    assert f"measure.{module}:" in result.stderr and message in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_missing_column_on_command_line(tmp_path):
    (tmp_path / "record.txt").write_text(GOOD)
    result = cli("settle", "record.txt", "--column", "v(out)", "--edges", "1n", "--end", "2n", "--stop", "2n", folder=tmp_path)
    assert result.returncode != 0 and "no column 'v(out)'" in result.stderr and result.stdout == ""


def test_spice_numbers():
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("10MEG") == pytest.approx(1e7)
    assert spice_number("1e-3") == pytest.approx(1e-3)
    assert spice_number("3ns") == pytest.approx(3e-9)
    with pytest.raises(MeasureError):
        spice_number("2x")


# real ngspice output

def test_ngspice_records(tmp_path):
    shutil.copy(CASES / "measure_ngspice.cir", tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "measure_ngspice.cir"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    # analytic harmonics of the deck's polynomial
    amplitude, second, third = 0.4, 0.005, 0.0044456
    fundamental = amplitude + 3 * third * amplitude**3 / 4
    result = cli("thd", "tone.txt", "--stop", "300u", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd2_dbc"] == pytest.approx(20 * math.log10(second * amplitude**2 / 2 / fundamental), abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(20 * math.log10(third * amplitude**3 / 4 / fundamental), abs=0.1)
    assert values["vout_vpp"] == pytest.approx(fundamental, rel=1e-3)

    # the 1 ns edge delays the response by half its length
    result = cli("settle", "step.txt", "--column", "v(rc)", "--edges", "10u", "20u", "--end", "30u", "--stop", "30u", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = (TAU * math.log(500) + 0.5e-9) * 1e6
    for name in ("settle_us", "settle_rise_us", "settle_fall_us"):
        assert values[name] == pytest.approx(expected, rel=0.02)


# falling crossing

def test_falling_crossing_of_one_pole():
    frequency = np.logspace(1, 9, 801)
    magnitude = 1000 / np.sqrt(1 + (frequency / 1e4) ** 2)
    unity, index, fraction = crossing.falling(frequency, magnitude, 1.0)
    assert unity == pytest.approx(1e4 * math.sqrt(1000**2 - 1), rel=1e-4)
    assert frequency[index] <= unity <= frequency[index + 1] and 0 <= fraction <= 1
    # a level twice as high crosses at half the frequency on the -20 dB/decade slope
    assert crossing.falling(frequency, magnitude, 2.0)[0] == pytest.approx(unity / 2, rel=1e-3)


@pytest.mark.parametrize("magnitude, message", [
    ([0.5, 0.4, 0.3], "starts under"),
    ([3.0, 2.0, 1.5], "never falls"),
    ([3.0, 0.5], "3 frequencies against 2 magnitudes"),
    ([3.0, -1.0, 0.5], "not positive"),
])
def test_falling_crossing_refuses_what_has_none(magnitude, message):
    with pytest.raises(MeasureError, match=message):
        crossing.falling([1e3, 1e4, 1e5], magnitude, 1.0)
