import json
import math

import numpy as np
import pytest
from numpy.polynomial import Chebyshev, Polynomial

from model import plots, records
from model.amplifier import Amplifier, Parameters
from model.records import RecordError

CORNERS = records.corners()
BETA = 1 / 3
HD3_DBC = -80.0
DENSITY = 100e-9
SHORT = 2**12


def parameters(hd3_dbc=HD3_DBC, density=DENSITY, domain=0.6, slew=1e7):
    # a cubic input error k y^3 gives the output k y^3 / beta, so HD3 = k a^2 / (4 beta) at amplitude a
    cubic = 4 * BETA * 10 ** (hd3_dbc / 20) / 0.4 ** 2
    curve = Polynomial([0.0, -1e-4, 0.0, cubic]).convert(kind=Chebyshev, domain=[-domain, domain])
    levels = np.linspace(-0.7, 0.7, 15)
    noise_hz = np.geomspace(100.0, 1e8, 61)
    return Parameters(
        vcm=0.9, gain_in=2 / 3, beta=BETA, a0=1e4, gbw_hz=20e6, p2_hz=60e6, zero_inverse_s=0.0,
        slew_rise=slew, slew_fall=slew, offset=0.0, nonlinear_coef=curve.coef.tolist(),
        nonlinear_domain=[-domain, domain], gate_level=levels.tolist(), gate_ohm=[500.0] * len(levels), cs=2e-12,
        noise_hz=noise_hz.tolist(), noise_density=[density] * len(noise_hz))


def expected_snr(density=DENSITY, vpp=0.8):
    # a flat density to 100 MHz folds whole into the record's band, less 100 Hz at each image of 100 Hz
    return 10 * math.log10((vpp / 2) ** 2 / 2 / (density ** 2 * (1e8 - 100.0)))


# one record

def test_coherent_counts():
    assert records.coherent(10e3) == (163, pytest.approx(10e3 * 2**16 / 163))
    for frequency in list(records.FREQUENCIES) + [records.FREQUENCY]:
        cycles, rate = records.coherent(frequency)
        assert cycles % 2 == 1
        assert rate == pytest.approx(records.RATE, rel=0.05)
        assert 13 * frequency < rate / 2
        assert cycles * rate / records.COUNT == pytest.approx(frequency, rel=1e-12)


def test_sweeps_span_the_asked_ranges():
    assert len(records.AMPLITUDES) == 12 and records.AMPLITUDES[0] == pytest.approx(0.05)
    assert records.AMPLITUDES[-1] == pytest.approx(1.0)
    assert records.FREQUENCIES[0] == pytest.approx(1e3) and records.FREQUENCIES[-1] == pytest.approx(1e5)


def test_record_of_a_known_cubic_and_white_noise():
    entry = records.point(Amplifier(parameters()), 10e3, 0.8)
    assert entry["status"] == "ok"
    assert entry["cycles"] == 163
    assert entry["cap_vpp"] == pytest.approx(0.8, rel=1e-3)
    assert entry["vin_vpp"] == pytest.approx(0.4, rel=1e-2)
    assert entry["thd_dbc"] == pytest.approx(HD3_DBC, abs=0.2)
    assert entry["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.2)
    assert entry["hd2_dbc"] < -200
    assert entry["sfdr_db"] == pytest.approx(-HD3_DBC, abs=0.2)
    assert entry["noise_uv"] == pytest.approx(DENSITY * math.sqrt(1e8) * 1e6, rel=1e-4)
    assert entry["snr_db"] == pytest.approx(expected_snr(), abs=0.02)
    distortion = 10 ** (HD3_DBC / 10)
    assert entry["sndr_db"] == pytest.approx(-10 * math.log10(10 ** (-expected_snr() / 10) + distortion), abs=0.02)

    # the FFT of the seeded record against the .noise integral
    assert entry["snr_fft_db"] == pytest.approx(entry["snr_db"], abs=0.1)
    assert entry["sndr_fft_db"] == pytest.approx(entry["sndr_db"], abs=0.1)


def test_amplitude_moves_the_figures():
    amplifier = Amplifier(parameters())
    small = records.point(amplifier, 10e3, 0.4, count=SHORT)
    large = records.point(amplifier, 10e3, 0.8, count=SHORT)
    assert large["thd_dbc"] - small["thd_dbc"] == pytest.approx(20 * math.log10(4), abs=0.2)
    assert large["snr_db"] - small["snr_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_noise_record_is_seeded():
    amplifier = Amplifier(parameters())
    first = records.record(amplifier, 10e3, 0.8, count=SHORT)[4]
    again = records.record(amplifier, 10e3, 0.8, count=SHORT)[4]
    other = records.record(amplifier, 10e3, 0.8, count=SHORT, seed=2)[4]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("change, vpp, message", [
    ({"domain": 0.45}, 1.0, "fitted range"),
    ({"slew": 1e4}, 0.8, "slews"),
])
def test_refused_point_is_kept_with_its_reason(change, vpp, message):
    entry = records.point(Amplifier(parameters(**change)), 10e3, vpp, count=SHORT)
    assert entry["status"] == "refused"
    assert message in entry["reason"]
    assert entry["vpp"] == vpp


# worst corner

@pytest.mark.parametrize("sndr, expected", [
    ({"tt": 71.3, "ss_1v62_85c": 69.8}, "ss_1v62_85c"),
    ({"tt": 69.8, "ss_1v62_85c": 71.3}, "tt"),
    ({"tt": 70.0, "ss_1v62_m40c": 70.0, "ff_1v98_85c": 72.0}, "tt"),
    ({"ff_1v98_85c": 72.0, "tt": 70.5, "ss_1v62_m40c": 70.4}, "ss_1v62_m40c"),
])
def test_worst_corner_is_the_lowest_sndr(sndr, expected):
    assert records.worst_corner(sndr) == expected


@pytest.mark.parametrize("sndr", [{}, {"tt": math.nan, "ss_1v62_85c": 70.0}, {"tt": None}])
def test_worst_corner_refuses_bad_figures(sndr):
    with pytest.raises(RecordError):
        records.worst_corner(sndr)


# run folders

FIGURES = {"gain_setting": 2.0, "thd_model_dbc": -80.2, "thd_transistor_dbc": -80.0, "thd_error_db": 0.2, "settle_model_us": 0.18,
           "thd_100k_model_dbc": -70.5, "thd_100k_transistor_dbc": -70.0, "thd_100k_error_db": 0.5,
           "settle_transistor_us": 0.19, "zero_mhz": math.inf}


def write_run(runs, corner, model=None, figures=None, gain=2):
    folder = records.run_folder(runs, corner, gain)
    folder.mkdir(parents=True, exist_ok=True)
    (model or parameters()).save(folder / "model.json")
    (folder / "figures.json").write_text(json.dumps(FIGURES if figures is None else figures))
    return folder


def test_run_folder_loads(tmp_path):
    write_run(tmp_path, "tt")
    loaded, bench = records.load_run(tmp_path, "tt")
    assert loaded == parameters()
    assert bench == {name: FIGURES[name] for name in records.BENCH_FIGURES}


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "model.json").unlink(), "not a model parameter file"),
    (lambda folder: (folder / "model.json").write_text('{"vcm": 0.9, "beta"'), "not a model parameter file"),
    (lambda folder: (folder / "model.json").write_text('{"vcm": 0.9}'), "not a model parameter file"),
    (lambda folder: (folder / "model.json").write_text(
        (folder / "model.json").read_text().replace('"a0": 10000.0', '"a0": NaN')), "a0 is not a finite"),
    (lambda folder: (folder / "figures.json").unlink(), "not a figures file"),
    (lambda folder: (folder / "figures.json").write_text("[1, 2]"), "not a figures file"),
    (lambda folder: (folder / "figures.json").write_text('{"thd_model_dbc": -80, "thd_transistor_dbc": -80}'),
     "thd_error_db is missing"),
    (lambda folder: (folder / "figures.json").write_text(
        '{"thd_model_dbc": NaN, "thd_transistor_dbc": -80, "thd_error_db": 0.1}'), "thd_model_dbc is missing or not finite"),
])
def test_damaged_run_folder_fails(tmp_path, damage, message):
    damage(write_run(tmp_path, "tt"))
    with pytest.raises(RecordError, match=message):
        records.load_run(tmp_path, "tt")


def test_corners_come_from_both_files():
    assert CORNERS[0] == "tt"
    assert set(CORNERS) == {"tt", "ss_1v62_m40c", "ss_1v62_85c", "ff_1v98_85c", "ff_1v62_m40c", "fs_1v62_m40c"}
    assert CORNERS[-2:] == ["ff_1v62_m40c", "fs_1v62_m40c"]


# run step, on a stand-in for signoff

FAKE = """import pathlib, sys
arguments = sys.argv[1:]
corner = arguments[arguments.index("--corner") + 1]
out = pathlib.Path(arguments[arguments.index("--out") + 1])
name = corner + "_gain_" + str(float(arguments[arguments.index("--at") + 1].split("=")[1]))
if corner == "ss_1v62_85c":
    print("model ss_1v62_85c: started", flush=True)
    print("ngspice done\\nmodel: sweep: no convergence", file=sys.stderr)
    sys.exit(1)
folder = out / "spec" / "model" / name
folder.mkdir(parents=True)
text = "* schematic" if corner == "ff_1v62_m40c" else "* gs_core, extracted by Magic"
(folder / "cells.spice").write_text(text + "\\n")
"""


def test_run_step_records_a_failed_corner_and_runs_the_rest(tmp_path, fake_signoff):
    fake_signoff(FAKE)
    assert records.run(tmp_path / "out") == 1
    for gain in (2, 1):
        summary = json.loads((tmp_path / "out" / f"gain_{gain}" / "runs.json").read_text())
        assert summary["gain"] == gain
        entries = {entry["corner"]: entry for entry in summary["corners"]}
        assert list(entries) == CORNERS
        assert entries["ss_1v62_85c"]["status"] == "failed"
        assert entries["ss_1v62_85c"]["reason"] == "model: sweep: no convergence"
        assert entries["ff_1v62_m40c"]["status"] == "failed"
        assert "extracted" in entries["ff_1v62_m40c"]["reason"]
        for corner in ("tt", "ss_1v62_m40c", "ff_1v98_85c"):
            assert entries[corner]["status"] == "ok"
            assert entries[corner]["command"].startswith(f"signoff sim signoff/giant_swing.toml model --corner {corner} --at gain={gain} --out")


# records step

def write_runs(runs, failed=None, damaged=None, gain=2):
    entries = []
    for corner in CORNERS:
        entry = {"corner": corner, "command": f"signoff sim ... {corner}", "seconds": 1.0, "status": "ok", "reason": ""}
        if corner == failed:
            entry.update(status="failed", reason="model: sweep: no convergence")
        else:
            # the noisiest corner and a narrow fitted range at tt, so the top amplitude is refused there
            density = 2 * DENSITY if corner == "ss_1v62_85c" else DENSITY
            folder = write_run(runs, corner, parameters(density=density, domain=0.48 if corner == "tt" else 0.6),
                               dict(FIGURES, gain_setting=float(gain)), gain)
            if corner == damaged:
                (folder / "model.json").write_text("garbled")
        entries.append(entry)
    (runs / "runs.json").write_text(json.dumps({"gain": gain, "date": "2026-01-01 00:00 UTC", "head": "0" * 40, "dirty": False,
                                                "corners": entries}))


def test_records_step_end_to_end(tmp_path):
    write_runs(tmp_path)
    assert records.records(tmp_path, count=SHORT) == 0
    document = json.loads((tmp_path / "records.json").read_text())
    assert document["worst"]["corner"] == "ss_1v62_85c"
    assert list(document["sweeps"]) == ["tt", "ss_1v62_85c"]
    snr = {corner: result["figures"]["snr_db"] for corner, result in document["corners"].items()}
    assert snr["tt"] - snr["ss_1v62_85c"] == pytest.approx(20 * math.log10(2), abs=0.01)

    amplitude = document["sweeps"]["tt"]["amplitude"]
    assert len(amplitude) == 12
    assert amplitude[-1]["status"] == "refused" and "fitted range" in amplitude[-1]["reason"]
    assert all(entry["status"] == "ok" for entry in amplitude[:-2])
    assert all(entry["status"] == "ok" for entry in document["sweeps"]["ss_1v62_85c"]["amplitude"])
    assert len(document["sweeps"]["tt"]["frequency"]) == 10

    lines = (tmp_path / "amplitude_tt.csv").read_text().splitlines()
    assert len(lines) == 13 and "refused" in lines[-1]
    assert len((tmp_path / "spectrum_tt.csv").read_text().splitlines()) == SHORT // 2 + 1
    assert "refused" in (tmp_path / "tables.rst").read_text()


def test_both_settings_reach_the_document_and_the_plots(tmp_path):
    for gain in records.SETTINGS:
        folder = records.setting_folder(tmp_path, gain)
        folder.mkdir()
        write_runs(folder, gain=gain)
    document = tmp_path / "records.rst"
    document.write_text(f"intro\n{records.BEGIN}\n{records.END}\n")
    assert records.record_settings(tmp_path, count=SHORT, document_path=document) == 0
    text = document.read_text()
    assert text.index("Gain −2") < text.index("Gain −1")
    assert text.count("tt, amplitude sweep") == 2

    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["--records", str(tmp_path), "--doc", str(doc)]) == 0
    for name in ("thd_amplitude.png", "thd_frequency.png", "spectrum.png"):
        assert 0 < (doc / name).stat().st_size < plots.LIMIT_BYTES


def test_a_run_filed_under_the_other_gain_fails(tmp_path):
    write_run(tmp_path, "tt", figures=dict(FIGURES, gain_setting=1.0))
    with pytest.raises(RecordError, match="filed under gain -2"):
        records.load_run(tmp_path, "tt")
    write_run(tmp_path, "tt", figures=FIGURES, gain=1)
    with pytest.raises(RecordError, match="filed under gain -1"):
        records.load_run(tmp_path, "tt", 1)


@pytest.mark.parametrize("failed, damaged", [("ss_1v62_m40c", None), (None, "ff_1v98_85c"), ("tt", None)])
def test_records_step_keeps_failed_corners_and_fails(tmp_path, failed, damaged):
    write_runs(tmp_path, failed=failed, damaged=damaged)
    assert records.records(tmp_path, count=SHORT) == 1
    document = json.loads((tmp_path / "records.json").read_text())
    corner = failed or damaged
    assert document["corners"][corner]["status"] == "failed"
    assert document["corners"][corner]["reason"]
    assert corner in (tmp_path / "tables.rst").read_text()
    assert "failed" in (tmp_path / "corners.csv").read_text()
    assert document["worst"]["corner"] == "ss_1v62_85c"
    if corner == "tt":
        assert document["sweeps"]["tt"]["status"] == "failed"


def test_records_step_without_a_run_record_fails(tmp_path):
    with pytest.raises(RecordError, match="runs.json"):
        records.records(tmp_path)
    (tmp_path / "runs.json").write_text("{")
    with pytest.raises(RecordError, match="runs.json"):
        records.records(tmp_path)


def test_document_tables_go_between_the_markers(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text(f"intro\n{records.BEGIN}\nold table\n{records.END}\ntail\n")
    records.write_document(path, "new table\n")
    assert path.read_text() == f"intro\n{records.BEGIN}\n\nnew table\n\n{records.END}\ntail\n"
    path.write_text("intro\ntail\n")
    with pytest.raises(records.RecordError):
        records.write_document(path, "new table\n")


def test_corner_fails_when_the_periodic_record_leaves_the_bench(tmp_path):
    write_runs(tmp_path)
    write_run(tmp_path, "ff_1v98_85c", figures=dict(FIGURES, thd_model_dbc=-79.0))
    assert records.records(tmp_path, count=SHORT) == 1
    result = json.loads((tmp_path / "records.json").read_text())["corners"]["ff_1v98_85c"]
    assert result["status"] == "failed" and "periodic THD" in result["reason"]
