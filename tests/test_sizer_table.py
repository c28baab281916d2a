import json
import math

import numpy as np
import pytest

from measure.common import MeasureError
from reports import runner, sizer_table
from sizing.amplifier import Spec

PREDICTED = {
    "gain_db": 70.0,
    "ugf_hz": 20e6,
    "crossover_hz": 6.8e6,
    "loop_crossover_hz": 6.05e6,
    "loop_crossover_gain1_hz": 6.15e6,
    "phase_margin_deg": 64.9,
    "phase_margin_gain1_deg": 64.2,
    "posynomial_margin_deg": 70.0,
    "posynomial_margin_gain1_deg": 70.3,
    "slew_v_per_us": 15.0,
    "noise_white_nv": 20.0,
    "flicker_corner_hz": 5e3,
    "supply_ua": 130.0,
}

# single-pole loop gain: T0 at DC, crossing |T| = 1 at T0 * pole
LOOP_T0 = 1000.0
LOOP_POLE = 5e3


def write_rows(path, header, rows):
    lines = [" ".join(f"{name:17}" for name in header)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def loop_run(folder, log="run.log", pm=(61.0, 62.5, 63.0)):
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 9, 321)
    gain = LOOP_T0 / (1 + 1j * frequency / LOOP_POLE)
    write_rows(folder / "loop_0.9.txt", ("frequency", "loop_re", "loop_im"), zip(frequency, gain.real, gain.imag))
    crossover = LOOP_POLE * math.sqrt(LOOP_T0**2 - 1) / 1e6
    text = "".join(f"crossover           =  {crossover * 1e6:e}\npm_deg = {value:.10e}\ncrossover_mhz = {crossover:.10e}\n" for value in pm)
    (folder / log).write_text("Doing analysis at TEMP = 27.000000\n" + text)
    return folder


def noise_run(folder, white=20.5e-9, corner=6e3):
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 7, 121)
    density = white * np.sqrt(1 + corner / frequency)
    write_rows(folder / "amplifier_noise.txt", ("frequency", "inoise_spectrum", "onoise_spectrum"), zip(frequency, density, density * 1e3))
    (folder / "run.log").write_text("vout_v = 8.9991e-01\npark_v = 2.6e-09\ninput_noise_uv = 75.8\n")
    return folder


def supply_run(folder, idd=141.4):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"idd_ua = {idd:.10e}\nibias_ua = 9.98\n")
    return folder


def all_runs(out, model=False):
    for (source, _), run in sizer_table.plan(str(out), model).items():
        folder = run.folder(str(out))
        if source in ("loop", "loop_gain1"):
            # the gain -1 runs read 3 degrees above the gain -2 ones
            pm = (61.0, 62.5, 63.0) if source == "loop" else (64.0, 65.5, 66.0)
            loop_run(folder, log="command.log" if run.bench == "loop_schematic" else "run.log", pm=pm)
        elif source == "amplifier_noise":
            noise_run(folder)
        elif source == "supply":
            supply_run(folder)
        else:
            folder.mkdir(parents=True)
            (folder / "command.log").write_text("a0_db = 68.7\nslew_rise_v_per_us = 13.7\nslew_fall_v_per_us = -14.0\n")


def sizes_file(folder, predicted=PREDICTED):
    path = folder / "sizes.json"
    path.write_text(json.dumps({"sizes": {}, "predicted": predicted}))
    return path


def test_differences_have_the_transistors_less_the_sizer():
    assert sizer_table.difference("dB", 70.85, 70.0) == pytest.approx(0.85)
    assert sizer_table.difference("deg", 62.6, 67.4) == pytest.approx(-4.8)
    assert sizer_table.difference("%", 13.57, 20.38) == pytest.approx(-33.42, abs=0.01)
    assert sizer_table.difference("%", 141.4, 130.0) == pytest.approx(8.77, abs=0.01)
    assert sizer_table.format_difference("dB", 0.85) == "+0.85 dB"
    assert sizer_table.format_difference("deg", -4.8) == "−4.8 deg"
    assert sizer_table.format_difference("%", -33.42) == "−33.4%"
    assert sizer_table.format_difference("%", 0.01) == "0.0%"


def test_loop_figures_of_a_single_pole(tmp_path):
    figures = sizer_table.loop_figures(loop_run(tmp_path / "loop"))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3 * LOOP_T0), abs=1e-4)
    assert figures["ugf_hz"] == pytest.approx(LOOP_POLE * math.sqrt((3 * LOOP_T0) ** 2 - 1), rel=2e-3)
    assert figures["crossover_hz"] == pytest.approx(LOOP_POLE * math.sqrt(LOOP_T0**2 - 1), rel=2e-3)
    assert figures["phase_margin_deg"] == 62.5


def test_noise_figures(tmp_path):
    figures = sizer_table.noise_figures(noise_run(tmp_path / "noise", white=20.5e-9, corner=6e3))
    assert figures["noise_white_nv"] == pytest.approx(20.5, rel=1e-3)
    assert figures["flicker_corner_hz"] == pytest.approx(6e3, rel=1e-2)


def test_noise_without_a_flicker_corner_fails(tmp_path):
    with pytest.raises(sizer_table.TableError, match="no crossing to find"):
        sizer_table.noise_figures(noise_run(tmp_path / "noise", corner=0.0))


@pytest.mark.parametrize("old, new, message", [
    ("vout_v = 8.9991e-01", "", "vout_v is not printed"),
    ("vout_v = 8.9991e-01", "vout_v = 1.3", "not at VCM"),
    ("park_v = 2.6e-09", "park_v = 1.8", "still parked"),
    ("park_v = 2.6e-09", "park_v = nan", "park_v is not finite"),
])
def test_noise_run_off_its_operating_point_fails(tmp_path, old, new, message):
    folder = noise_run(tmp_path / "noise")
    (folder / "run.log").write_text((folder / "run.log").read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        sizer_table.noise_figures(folder)


def test_full_table_without_the_model(tmp_path):
    all_runs(tmp_path / "out")
    text = sizer_table.build(str(tmp_path / "out"), str(sizes_file(tmp_path)), model=False)
    assert text.startswith(".. Generated by make sizer-table")
    assert "   * - Supply current (uA)\n     - 130.0\n     - 141.4\n     - 141.4\n     - +8.8%\n     - +8.8%" in text
    assert "   * - Slew rate, rising (V/us)\n     - 15.0\n" + "     - not measured\n" * 4 in text
    assert f"Not measured (dc gain, closed-loop dc sweep, slew rate, rising, slew rate, falling): {sizer_table.NO_MODEL}." in text
    assert "\n     - \n" not in text


def test_model_left_out_with_its_reason(tmp_path):
    all_runs(tmp_path / "out")
    sizes = sizes_file(tmp_path)
    table = tmp_path / "sizer_table.rst"
    reason = "the model bench fails on this netlist"
    code = sizer_table.main(["--no-runs", "--out", str(tmp_path / "out"), "--sizes", str(sizes), "--table", str(table), "--no-model", reason])
    assert code == 0
    text = table.read_text()
    assert f"closed-loop dc sweep, slew rate, rising, slew rate, falling): {reason}." in text
    assert "model --corner" not in text


def test_full_table_with_the_model(tmp_path):
    all_runs(tmp_path / "out", model=True)
    text = sizer_table.build(str(tmp_path / "out"), str(sizes_file(tmp_path)), model=True)
    assert "not measured" not in text
    assert "   * - Slew rate, falling (V/us)\n     - 15.0\n     - 14.0\n     - 14.0\n     - −6.7%\n" in text


def test_phase_margin_rows_of_both_gains(tmp_path):
    all_runs(tmp_path / "out")
    text = sizer_table.build(str(tmp_path / "out"), str(sizes_file(tmp_path)), model=False)
    assert "   * - Phase margin, gain −2 (deg)\n     - 64.9\n     - 62.5\n     - 62.5\n     - −2.4 deg\n     - −2.4 deg\n" in text
    assert "   * - Phase margin, gain −1 (deg)\n     - 64.2\n     - 65.5\n     - 65.5\n     - +1.3 deg\n     - +1.3 deg\n" in text
    assert "   * - Phase-margin posynomial, gain −2 (deg)\n     - 70.0\n     - 62.5\n     - 62.5\n     - −7.5 deg\n     - −7.5 deg\n" in text
    assert "   * - Phase-margin posynomial, gain −1 (deg)\n     - 70.3\n     - 65.5\n     - 65.5\n     - −4.8 deg\n     - −4.8 deg\n" in text
    assert text.index("Phase margin, gain −2") < text.index("Phase-margin posynomial, gain −2") < text.index("Phase margin, gain −1")
    assert f"The constraint holds it at {Spec().phase_margin:g} degrees or more." in text
    crossover = LOOP_POLE * math.sqrt(LOOP_T0**2 - 1)
    assert f"   * - Loop crossover, gain −1 (MHz)\n     - 6.15\n     - {crossover / 1e6:.2f}\n" in text


def test_gain1_runs_carry_the_gain_setting(tmp_path):
    runs = sizer_table.plan("out", model=False)
    for netlist in sizer_table.NETLISTS:
        run = runs[("loop_gain1", netlist)]
        plain = runs[("loop", netlist)]
        # one plain run serves both settings, and the gain -1 figures come from its own folder
        assert run.command("out") == plain.command("out")
        assert "--at" not in plain.command("out")
        assert run.folder("out").name == "tt_gain_1"
        assert plain.folder("out").name == "tt"
        assert run.folder("out").parent == plain.folder("out").parent


def test_model_bench_is_found_through_includes(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[[bench]]\nname = "loop"\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{base}"\n\n[[bench]]\nname = "model"\ncommand = "true"\n')
    assert sizer_table.bench_names(str(base)) == {"loop"}
    assert sizer_table.bench_names(str(top)) == {"loop", "model"}


def test_missing_figure_fails(tmp_path):
    folder = supply_run(tmp_path / "supply")
    (folder / "run.log").write_text("ibias_ua = 9.98\n")
    with pytest.raises(MeasureError, match="idd_ua is not printed"):
        sizer_table.supply_figures(folder)

    for name in ("phase_margin_deg", "phase_margin_gain1_deg", "posynomial_margin_deg", "posynomial_margin_gain1_deg"):
        predicted = dict(PREDICTED)
        del predicted[name]
        with pytest.raises(sizer_table.TableError, match=f"predicted {name} is missing"):
            sizer_table.read_predicted(sizes_file(tmp_path, predicted))


def test_missing_run_fails(tmp_path):
    with pytest.raises(sizer_table.TableError, match="no run here"):
        sizer_table.loop_figures(tmp_path / "nothing")


DAMAGES = {
    "cut_number": lambda lines: lines[:40] + [lines[40][:-6]] + lines[41:],
    "missing_field": lambda lines: lines[:40] + [" ".join(lines[40].split()[:2])] + lines[41:],
    "short_record": lambda lines: lines[: len(lines) * 3 // 4],
    "wrong_header": lambda lines: [lines[0].replace("frequency", "time")] + lines[1:],
}


@pytest.mark.parametrize("damage", DAMAGES.values(), ids=DAMAGES.keys())
@pytest.mark.parametrize("run, name, figures", [
    (loop_run, "loop_0.9.txt", sizer_table.loop_figures),
    (noise_run, "amplifier_noise.txt", sizer_table.noise_figures),
], ids=["loop", "noise"])
def test_garbled_data_file_fails(tmp_path, damage, run, name, figures):
    folder = run(tmp_path / "run")
    path = folder / name
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(sizer_table.TableError, match=name):
        figures(folder)


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"predicted": {"gain_db": 70.0,')
    with pytest.raises(sizer_table.TableError, match="not readable JSON"):
        sizer_table.read_predicted(path)


def test_main_fails_in_one_line_and_writes_nothing(tmp_path, capsys):
    table = tmp_path / "sizer_table.rst"
    code = sizer_table.main(["--no-runs", "--out", str(tmp_path / "out"), "--sizes", str(sizes_file(tmp_path)), "--table", str(table)])
    error = capsys.readouterr().err
    assert code == 1
    assert error.startswith("sizer_table: ") and error.count("\n") == 1
    assert not table.exists()


def test_failed_runs_are_counted(monkeypatch, capsys):
    def simulate(config, bench, corner, out, schematic=False):
        code = 1 if bench.startswith("loop") else 0
        return runner.Simulation(["signoff", "sim", config, bench], code, "", "row pm, missed\n" if code else "", 2.0)

    monkeypatch.setattr(runner, "simulate", simulate)
    with pytest.raises(sizer_table.TableError, match=r"signoff sim loop into out/runs/loop_extracted exited 1 \(and 1 more\): row pm, missed"):
        sizer_table.simulate_all(sizer_table.plan("out", model=False), "out")
    assert capsys.readouterr().out.count("(2.0 s)") == 6


def test_a_sizing_without_the_posynomial_margins_fails(tmp_path, capsys):
    all_runs(tmp_path / "out")
    predicted = {name: value for name, value in PREDICTED.items() if not name.startswith("posynomial")}
    table = tmp_path / "sizer_table.rst"
    code = sizer_table.main(["--no-runs", "--out", str(tmp_path / "out"), "--sizes", str(sizes_file(tmp_path, predicted)),
                             "--table", str(table), "--no-model", "left out"])
    assert code == 1
    assert "predicted posynomial_margin_deg is missing" in capsys.readouterr().err
    assert not table.exists()
