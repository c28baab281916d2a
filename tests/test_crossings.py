import pytest

from reports import crossings, runner

BOUNDS = {"pm": (55, None), "noise": (None, 200), "function": (-5, 5)}


def rows(*pairs):
    return [{"row": name, "value": value, "unit": "", "netlist": "schematic"} for name, value in pairs]


def test_margin_to_the_nearer_limit():
    assert crossings.margin(58.0, (55, None)) == pytest.approx(3.0)
    assert crossings.margin(91.0, (None, 200)) == pytest.approx(109.0)
    assert crossings.margin(-4.0, (-5, 5)) == pytest.approx(1.0)
    assert crossings.margin(4.5, (-5, 5)) == pytest.approx(0.5)
    assert crossings.margin(54.0, (55, None)) == pytest.approx(-1.0)
    assert crossings.margin(201.0, (None, 200)) == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    values = [("pm", "62.0"), ("pm", "58.4"), ("noise", "80"), ("noise", "95"), ("function", "1.5"), ("function", "-3.0")]
    worst, failed = crossings.pick_worst([("loop", "ff", rows(*values[::order]), [])], BOUNDS)
    assert not failed
    assert worst[("pm", "ff")][0] == 58.4
    assert worst[("noise", "ff")][0] == 95.0
    assert worst[("function", "ff")][0] == -3.0


def test_failed_and_garbled_runs_are_reported():
    results = [("loop", "ff", None, ["ngspice: error"]), ("noise", "fs", rows(("noise", "n/a")), [])]
    worst, failed = crossings.pick_worst(results, BOUNDS)
    assert worst == {}
    assert failed == ["loop at ff: ngspice: error", "noise at fs: noise has no number ('n/a')"]


def test_rows_of_both_gain_settings_are_held():
    bounds = crossings.limits()
    assert {"function", "pm", "thd", "settle", "noise", "function_g1", "pm_g1", "thd_g1", "settle_g1", "noise_g1"} <= set(bounds)
    assert bounds["function_g1"] == (-5, 5)
    assert "thd_stretch" not in bounds and "active_current" not in bounds


def test_a_run_that_exits_non_zero_keeps_its_values_and_is_reported():
    results = [("loop", "ff", rows(("pm", "54.0")), ["exited 1:", "row pm, missed"])]
    worst, failed = crossings.pick_worst(results, BOUNDS)
    assert worst[("pm", "ff")][0] == 54.0
    assert failed == ["loop at ff: exited 1: row pm, missed"]


def test_a_run_without_values_is_reported_even_when_silent(tmp_path, monkeypatch):
    def silent(config, bench, corner, out, timeout=None):
        return runner.Simulation(["signoff", "sim"], 0, "", "", 1.0)

    def missing(config, bench, corner, out, timeout=None):
        raise runner.RunError("signoff did not start")

    monkeypatch.setattr(runner, "simulate", silent)
    bench, corner, rows, message = crossings.run(("crossings.toml", "loop", "ff_1v62_m40c", tmp_path))
    assert rows is None and message == ["exited 0 with no values"]

    monkeypatch.setattr(runner, "simulate", missing)
    results = [crossings.run(("crossings.toml", "loop", "ff_1v62_m40c", tmp_path))]
    assert crossings.pick_worst(results, BOUNDS) == ({}, ["loop at ff_1v62_m40c: signoff did not start"])
