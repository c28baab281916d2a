import argparse

import numpy as np
import pytest

from measure import crossing, waveform
from reports import curves, runner

# two poles, 60 dB at low frequency
GAIN = 1000.0
POLES = (1e4, 1e7)


def loop_gain(frequency):
    return GAIN / ((1 + 1j * frequency / POLES[0]) * (1 + 1j * frequency / POLES[1]))


def write_loop(path, frequency=None):
    if frequency is None:
        frequency = np.logspace(1, 9, 321)
    gain = loop_gain(frequency)
    lines = [" frequency         loop_re           loop_im          "]
    lines += [f" {f: .10e} {g.real: .10e} {g.imag: .10e} " for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")
    return path


def garble(path, kind):
    lines = path.read_text().splitlines()
    if kind == "column dropped":
        lines[50] = " ".join(lines[50].split()[:2])
    elif kind == "frequency falls":
        lines[50], lines[51] = lines[51], lines[50]
    elif kind == "number cut":
        lines[50] = lines[50][:-8]
    elif kind == "record cut":
        lines = lines[:200]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["column dropped", "frequency falls", "number cut", "record cut"])
def test_garbled_loop_file_is_refused(tmp_path, kind):
    path = write_loop(tmp_path / "loop_0.9.txt")
    garble(path, kind)
    with pytest.raises(curves.CurveError, match="loop_0.9.txt"):
        curves.read_loop(path)


def test_missing_file_fails_the_plot(tmp_path, capsys):
    with pytest.raises(curves.CurveError, match="no such file"):
        curves.read_loop(tmp_path / "loop_0.9.txt")

    runs = tmp_path / "runs"
    for bench, corners in curves.RUNS.items():
        for corner in corners:
            folder = curves.data_folder(runs, bench, corner)
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* gs_core, extracted by Magic\n")
    write_loop(curves.data_folder(runs, "loop", "tt") / "loop_0.9.txt")
    with pytest.raises(SystemExit) as exit:
        curves.main(["plot", "--runs", str(runs), "--doc", str(tmp_path)])
    assert exit.value.code == 1
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and "ff_1v62_m40c/loop_0.9.txt" in message
    assert not list(tmp_path.glob("*.png"))


def test_synthetic_loop_gives_its_crossover(tmp_path):
    # |L| = 1 is a quadratic in the square of the frequency
    first, second = (1 / pole**2 for pole in POLES)
    square = max(np.roots([first * second, first + second, 1 - GAIN**2]).real)
    expected = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(expected / POLES[0]) + np.arctan(expected / POLES[1]))

    frequency, gain = curves.read_loop(write_loop(tmp_path / "loop_0.9.txt"))
    unity, phase_margin = curves.crossover(frequency, gain)
    assert unity == pytest.approx(expected, rel=0.01)
    assert phase_margin == pytest.approx(margin, abs=0.5)

    # the same loop with its feedback's sign flipped starts at 180 degrees and must fail
    with pytest.raises(curves.CurveError, match="not near 0"):
        curves.crossover(frequency, -gain)


def test_every_failed_run_is_named(monkeypatch, capsys):
    def simulate(config, bench, corner, out):
        if bench == "noise":
            raise runner.RunError("signoff did not start")
        code = 1 if (bench, corner) == ("loop", "ff_1v62_m40c") else 0
        return runner.Simulation(["signoff", "sim", config, bench], code, f"{bench} {corner}: done\n", "", 1.0)

    monkeypatch.setattr(runner, "simulate", simulate)
    with pytest.raises(curves.CurveError) as error:
        curves.run(argparse.Namespace(out="build/curves"))
    assert str(error.value) == "signoff sim failed: loop at ff_1v62_m40c, noise at tt, noise at ss_1v62_85c"
    assert "  settle tt: done" in capsys.readouterr().out


def test_crossings_of_a_ramp_both_ways():
    time = np.arange(0, 10e-6, 10e-9)
    values = np.interp(time, [0, 2e-6, 4e-6, 6e-6, 8e-6], [0, 1.8, 1.8, 0, 0])
    assert crossing.times(time, values, 0.9, True) == pytest.approx([1e-6], abs=1e-12)
    assert crossing.times(time, values, 0.9, False) == pytest.approx([5e-6], abs=1e-12)
    assert crossing.times(time, values, 0.45, True) == pytest.approx([0.5e-6], abs=1e-12)
    assert crossing.times(time, values, 2.0, True) == []


def phase_record(path, hold, release, park_missing=False):
    """PD rises at 1 us and falls at 5 us with 10 ns edges; PARK follows after hold and release."""
    time = np.arange(0, 8e-6, 1e-9)
    pd = np.interp(time, [0, 1e-6, 1.01e-6, 5e-6, 5.01e-6], [0, 0, 1.8, 1.8, 0])
    rise = 1.005e-6 + hold
    fall = 5.005e-6 + release
    park = np.interp(time, [0, rise - 5e-9, rise + 5e-9, fall - 5e-9, fall + 5e-9], [0, 0, 1.8, 1.8, 0])
    if park_missing:
        park = np.where(time < rise, park, 1.8)
    columns = {"v(pd)": pd, "v(xdut.park)": park}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in (moment, *(column[n] for column in columns.values())))
              for n, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return waveform.read(path, scale="time")


@pytest.mark.parametrize("hold, release", [(0.7e-6, 1.1e-6), (1.1e-6, 0.7e-6)])
def test_phase_times_known_answer(tmp_path, hold, release):
    times = curves.phase_times(phase_record(tmp_path / "wakeup.txt", hold, release))
    assert times["hold"] == pytest.approx([hold], abs=1e-10)
    assert times["release"] == pytest.approx([release], abs=1e-10)


def test_phase_times_refuses_a_park_that_never_follows(tmp_path):
    record = phase_record(tmp_path / "wakeup.txt", 0.7e-6, 1.1e-6, park_missing=True)
    with pytest.raises(curves.CurveError, match="does not follow the PD edge at 5.005"):
        curves.phase_times(record)
    with pytest.raises(waveform.WaveformError):
        record.column("v(xdut.hold)")
