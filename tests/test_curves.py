import argparse

import numpy as np
import pytest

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
