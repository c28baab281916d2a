import json
import math

import numpy as np
import pytest
from numpy.polynomial import Chebyshev, Polynomial

from measure import thd
from model import bench, decks, fit
from model.amplifier import Amplifier, ModelError, Parameters, band_power, folded_density, folded_power

A0 = 1e4
CUBIC = 2e-4
DOMAIN = [-0.6, 0.6]


def parameters(**changes):
    curve = Polynomial([0, -1 / A0, 0, CUBIC]).convert(kind=Chebyshev, domain=DOMAIN)
    level = np.linspace(-0.6, 0.6, 25)
    values = dict(
        vcm=0.9, gain_in=2 / 3, beta=1 / 3, a0=A0, gbw_hz=20e6, p2_hz=30e6, zero_inverse_s=0.0,
        slew_rise=10e6, slew_fall=12e6, offset=0.0, nonlinear_coef=curve.coef.tolist(), nonlinear_domain=DOMAIN,
        gate_level=level.tolist(), gate_ohm=[100.0] * len(level), cs=2e-12,
        noise_hz=[10.0, 1e8], noise_density=[100e-9, 100e-9])
    values.update(changes)
    return Parameters(**values)


def pole_pair(frequency, t0=1000.0, p1=5e3, p2=15e6, zero=-500e6):
    s = 2j * math.pi * frequency
    return t0 * (1 + s / (2 * math.pi * zero)) / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


# fits on known answers
def test_nonlinearity_recovers_a_known_cubic():
    vout = np.linspace(-0.5, 0.5, 501)
    error = 30e-6 - vout / 2500 + 4e-5 * vout ** 2 + 1e-4 * vout ** 3
    result = fit.nonlinearity(vout, error)
    assert result["a0"] == pytest.approx(2500, rel=1e-6)
    assert result["offset"] == pytest.approx(30e-6, rel=1e-6)

    amplifier = Amplifier(parameters(a0=result["a0"], offset=result["offset"], nonlinear_coef=result["curve"].coef.tolist(),
                                     nonlinear_domain=result["curve"].domain.tolist()))
    y = np.array([-0.4, 0.25])
    assert amplifier.error(y) == pytest.approx(30e-6 + 4e-5 * y ** 2 + 1e-4 * y ** 3, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "noise", "folded", "rising", "short"])
def test_nonlinearity_refuses_a_garbled_sweep(damage):
    vout = np.linspace(-0.5, 0.5, 501)
    error = -vout / 2500 + 1e-4 * vout ** 3
    if damage == "nan":
        error[100] = math.nan
    elif damage == "noise":
        error = error + 1e-6 * np.random.default_rng(1).standard_normal(len(error))
    elif damage == "folded":
        vout[200:210] = vout[200:210][::-1]
    elif damage == "rising":
        error = -error
    elif damage == "short":
        vout, error = vout[:20], error[:20]
    with pytest.raises(ModelError):
        fit.nonlinearity(vout, error)


def test_loop_fit_recovers_a_known_pole_pair():
    frequency = np.logspace(1, 9, 321)
    result = fit.loop(frequency, pole_pair(frequency))
    assert result["t0"] == pytest.approx(1000, rel=1e-5)
    assert result["p1_hz"] == pytest.approx(5e3, rel=1e-5)
    assert result["p2_hz"] == pytest.approx(15e6, rel=1e-5)
    assert 1 / (2 * math.pi * result["zero_inverse_s"]) == pytest.approx(-500e6, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "falling", "short", "negative"])
def test_loop_fit_refuses_garbled_data(damage):
    frequency = np.logspace(1, 9, 321)
    loop_gain = pole_pair(frequency)
    if damage == "nan":
        loop_gain[50] = math.nan
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "short":
        frequency, loop_gain = frequency[:10], loop_gain[:10]
    elif damage == "negative":
        loop_gain = -loop_gain
    with pytest.raises(ModelError):
        fit.loop(frequency, loop_gain)


@pytest.mark.parametrize("rise, fall", [(10e6, 14e6), (14e6, 10e6)])
def test_slew_reads_each_edge(rise, fall):
    time = np.linspace(0, 4e-6, 4001)
    vout = np.where(time < 1e-6, 0.4, np.minimum(0.4 + rise * (time - 1e-6), 1.4))
    falling = time >= 2e-6
    vout[falling] = np.maximum(1.4 - fall * (time[falling] - 2e-6), 0.4)
    assert fit.slew(time, vout, 0.6, 1.2, ((0.5e-6, 2e-6), (2e-6, 4e-6))) == pytest.approx((rise, fall), rel=1e-6)
    with pytest.raises(ModelError):
        fit.slew(time, vout, 0.6, 1.2, ((2e-6, 4e-6), (0.5e-6, 2e-6)))


def test_feedback_reads_a_known_divider():
    vin = np.array([0.9, 0.9, 0.7, 1.1])
    vout = np.array([0.5, 1.3, 1.0, 1.0])
    inn = 0.9 + (2 / 3) * (vin - 0.9) + (1 / 3) * (vout - 0.9)
    assert fit.feedback(vin, vout, inn, 0.9) == pytest.approx((2 / 3, 1 / 3), rel=1e-9)
    with pytest.raises(ModelError):
        fit.feedback(vin, -2 * (vin - 0.9) + 0.9, inn, 0.9)


# the model's equations
def test_dc_gain_and_loop():
    amplifier = Amplifier(parameters())
    assert amplifier.dc_gain() == pytest.approx(-(2 / 3) * A0 / (1 + A0 / 3), rel=1e-12)
    cross, margin = amplifier.crossover()
    assert abs(amplifier.loop_gain(cross)) == pytest.approx(1, rel=1e-3)
    assert 70 < margin < 80


def test_third_harmonic_of_a_known_cubic():
    amplifier = Amplifier(parameters())
    count, cycles = 4096, 7
    rate = count * 10e3 / cycles
    amplitude = 0.4 / abs(amplifier.signal_transfer(10e3) * amplifier.sampling_transfer(10e3))
    vin = 0.9 + amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count)
    _, vcap = amplifier.periodic(vin, rate)

    # the cubic's third harmonic, CUBIC A^3 / 4 at the input, reaches the output with the noise gain 1/beta
    distortion = thd.distortion(vcap, cycles)
    assert distortion.hd_dbc(3) == pytest.approx(20 * math.log10(3 * CUBIC * 0.4 ** 2 / 4), abs=0.05)
    assert distortion.hd_dbc(2) < -200


def test_time_domain_and_periodic_solutions_agree():
    amplifier = Amplifier(parameters())
    stop, step = 300e-6, 20e-9
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    vin = 0.9 + 0.2 * np.sin(2 * math.pi * 10e3 * time)
    _, vcap = amplifier.simulate(time, vin)
    transient = thd.measure(time, vcap, 10e3, 2)

    count = 4096
    vin = 0.9 + 0.2 * np.sin(2 * math.pi * 2 * np.arange(count) / count)
    _, vcap = amplifier.periodic(vin, count * 10e3 / 2)
    periodic = thd.distortion(vcap, 2)
    assert transient.thd_dbc == pytest.approx(periodic.thd_dbc, abs=0.1)
    assert transient.vpp == pytest.approx(periodic.vpp, rel=1e-4)


@pytest.mark.parametrize("rise, fall", [(5e6, 8e6), (8e6, 5e6)])
def test_large_steps_slew_at_the_limits(rise, fall):
    amplifier = Amplifier(parameters(slew_rise=rise, slew_fall=fall))
    time = np.arange(0, 4e-6, 1e-9)
    vin = np.where((time > 0.5e-6) & (time < 2.2e-6), 0.9 - 0.24, 0.9 + 0.24)
    vout, _ = amplifier.simulate(time, vin)
    rates = fit.slew(time, vout, 0.6, 1.2, ((0.5e-6, 2.2e-6), (2.2e-6, 4e-6)))
    assert rates == pytest.approx((rise, fall), rel=0.02)

    # the periodic solution refuses a record that slews
    with pytest.raises(ModelError):
        amplifier.periodic(vin[:4000], 1e9)


def test_output_outside_the_swept_range_is_refused():
    amplifier = Amplifier(parameters())
    with pytest.raises(ModelError):
        amplifier.error([0.7])


def test_band_power_of_known_densities():
    flat = band_power(np.array([10.0, 1e7]), np.array([1e-14, 1e-14]), 100, 1e6)
    assert flat == pytest.approx(1e-14 * (1e6 - 100), rel=1e-9)
    flicker = band_power(np.array([10.0, 1e7]), np.array([1e-12 / 10, 1e-12 / 1e7]), 100, 1e6)
    assert flicker == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


# 10 kohm on 2 pF at 300 K, 50 points a decade over 12 decades about the corner
BOLTZMANN = 1.380649e-23
KT = BOLTZMANN * 300.0
RC_OHM, RC_FARAD = 10e3, 2e-12
RC_CORNER = 1 / (2 * math.pi * RC_OHM * RC_FARAD)


def rc_parameters(points=601, **changes):
    frequency = np.geomspace(RC_CORNER * 1e-6, RC_CORNER * 1e6, points)
    density = np.sqrt(4 * KT * RC_OHM / (1 + (frequency / RC_CORNER) ** 2))
    return parameters(noise_hz=frequency.tolist(), noise_density=density.tolist(), **changes)


def test_resistor_on_a_capacitor_integrates_to_kt_over_c():
    amplifier = Amplifier(rc_parameters())
    whole = amplifier.integrated_noise(RC_CORNER * 1e-6, RC_CORNER * 1e6)
    assert whole == pytest.approx(45.5e-6, rel=1e-3)
    assert whole == pytest.approx(math.sqrt(KT / RC_FARAD), rel=1e-4)

    for low, high in ((RC_CORNER / 3, RC_CORNER * 3), (100.0, 1e6), (RC_CORNER * 10, RC_CORNER * 1e3)):
        band = 4 * KT * RC_OHM * RC_CORNER * (math.atan(high / RC_CORNER) - math.atan(low / RC_CORNER))
        assert amplifier.integrated_noise(low, high) == pytest.approx(math.sqrt(band), rel=2e-4)


def test_garbled_or_short_rc_density_fails():
    with pytest.raises(ModelError, match="does not cover the band"):
        Amplifier(rc_parameters()).integrated_noise(100.0, RC_CORNER * 1e7)
    with pytest.raises(ModelError, match="does not cover the band"):
        Amplifier(rc_parameters()).integrated_noise(RC_CORNER * 1e-7, 1e6)

    # a point at 8 kHz, inside the default band
    frequency, density = rc_parameters().noise_hz, rc_parameters().noise_density
    for value in (math.nan, 0.0):
        with pytest.raises(ModelError):
            Amplifier(parameters(noise_hz=frequency, noise_density=density[:150] + [value] + density[151:])).integrated_noise()


def test_noise_record_holds_the_folded_density():
    amplifier = Amplifier(parameters())
    count, rate = 65536, 4e6
    record = amplifier.noise_record(count, rate, seed=1)
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / count ** 2
    frequency = np.fft.rfftfreq(count, 1 / rate)
    band = (frequency >= 100) & (frequency <= rate / 2)
    assert math.sqrt(power[band].sum()) == pytest.approx(amplifier.folded_noise(rate), rel=0.03)
    assert amplifier.integrated_noise() == pytest.approx(100e-9 * math.sqrt(1e6 - 100), rel=1e-9)


# folding the density into a record's band
FLAT = 1e-14


def test_flat_density_folds_whole_into_the_first_zone():
    # 25 zones of 4 MHz to 100 MHz; only the images within 100 Hz of each multiple of fs fall below the band
    frequency, power = np.array([100.0, 1e8]), np.array([FLAT, FLAT])
    assert folded_power(frequency, power, 4e6, 100.0) == pytest.approx(FLAT * (1e8 - 50 * 100.0), rel=1e-9)
    assert folded_power(frequency, power, 4e6, 100.0, 1e6) == pytest.approx(FLAT * 50 * (1e6 - 100.0), rel=1e-9)
    assert folded_density(frequency, power, 4e6, [1e3, 1.5e6]) == pytest.approx([50 * FLAT, 50 * FLAT], rel=1e-9)
    amplifier = Amplifier(parameters(noise_hz=[100.0, 1e8], noise_density=[1e-7, 1e-7]))
    assert amplifier.folded_noise(4e6) == pytest.approx(1e-7 * math.sqrt(1e8 - 5000.0), rel=1e-9)


def test_a_band_above_the_sample_rate_lands_on_its_alias():
    # 5.0 to 5.5 MHz sampled at 4 MHz lands on 1.0 to 1.5 MHz
    frequency = np.array([100.0, 4.999e6, 5.0e6, 5.5e6, 5.501e6, 1e8])
    power = np.array([1e-30, 1e-30, FLAT, FLAT, 1e-30, 1e-30])
    assert folded_power(frequency, power, 4e6, 1.0e6, 1.5e6) == pytest.approx(FLAT * 0.5e6, rel=1e-3)
    assert folded_power(frequency, power, 4e6, 100.0, 0.99e6) < 1e-6 * FLAT * 0.5e6
    assert folded_power(frequency, power, 4e6, 1.51e6) < 1e-6 * FLAT * 0.5e6


@pytest.mark.parametrize("frequency, power, message", [
    ([100.0, 1e6], [FLAT, FLAT], "short of"),
    ([100.0, 1e8], [FLAT, math.nan], "positive and finite"),
    ([100.0, 1e8], [FLAT, -FLAT], "positive and finite"),
    ([1e8, 100.0], [FLAT, FLAT], "rising"),
    ([100.0, 1e4, 1e8], [FLAT, FLAT], "pair"),
    ([1e3, 1e8], [FLAT, FLAT], "starts at"),
])
def test_garbled_or_short_density_is_refused(frequency, power, message):
    with pytest.raises(ModelError, match=message):
        folded_power(np.array(frequency), np.array(power), 4e6, 100.0)


def test_band_outside_the_first_zone_is_refused():
    frequency, power = np.array([100.0, 1e8]), np.array([FLAT, FLAT])
    for low, high in ((100.0, 2.5e6), (1e6, 1e3), (0.0, 1e6)):
        with pytest.raises(ModelError):
            folded_power(frequency, power, 4e6, low, high)
    amplifier = Amplifier(parameters(noise_hz=[10.0, 1e6], noise_density=[1e-7, 1e-7]))
    with pytest.raises(ModelError, match="short of"):
        amplifier.noise_record(4096, 4e6, seed=1)


# files and runs
def test_parameters_round_trip_and_refuse_garbage(tmp_path):
    path = tmp_path / "model.json"
    parameters().save(path)
    assert Parameters.load(path) == parameters()
    data = json.loads(path.read_text())
    path.write_text(json.dumps(dict(data, beta=math.nan)))
    with pytest.raises(ModelError, match="beta"):
        Parameters.load(path)
    path.write_text(json.dumps(dict(data, gate_ohm="high")))
    with pytest.raises(ModelError, match="gate_ohm"):
        Parameters.load(path)
    path.write_text(json.dumps({"vcm": 0.9}))
    with pytest.raises(ModelError):
        Parameters.load(path)
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        Parameters.load(path)
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "missing.json")


def test_assembled_deck_takes_blocks_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} A B\n.ends\n" for name in ("gs_bias", "gs_core", "gs_feedback")))
    deck = decks.assemble("thd.sp", "/header.spice", netlist)
    assert deck.splitlines()[1:3] == [".include /header.spice", f".include {netlist}"]
    assert ".subckt giant_swing" in deck and ".subckt sar_input" in deck
    assert ".subckt gs_core" not in deck and "cells/" not in deck


RECOVERED_STEP = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""
UNRECOVERED_STEP = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
"""


def test_a_recovered_homotopy_step_is_no_trouble():
    assert decks.trouble("Circuit: sweep\n" + RECOVERED_STEP + RECOVERED_STEP + "ngspice-45 done\n") is None
    assert decks.trouble(UNRECOVERED_STEP) == "Error: Transient op failed, timestep too small"
    assert decks.trouble(RECOVERED_STEP + "Warning: Dynamic gmin stepping failed\n") == "Warning: Dynamic gmin stepping failed"
    assert decks.trouble(RECOVERED_STEP + "Error: no such vector v(vin)\n") == "Error: no such vector v(vin)"
    assert decks.trouble("doAnalyses: DC:  Timestep too small;  vin = 0.64\n").startswith("doAnalyses")
    assert decks.trouble("Warning: Dynamic gmin stepping failed\nsingular matrix: check node x\n") == "singular matrix: check node x"


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(decks.SimulationError):
        decks.run(tmp_path, "broken", "broken deck\nR1 a\n.end\n")


def test_bench_fails_when_a_run_leaves_no_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.param gain=1.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(decks, "run", lambda folder, name, deck: "")
    assert bench.main() == 1
    assert "feedback_on.txt" in capsys.readouterr().err


def test_bench_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


def test_settle_steps_are_read_from_the_deck():
    corners, levels = bench.steps("x\nVIN vin_src 0 PWL(0 0.775 3u 0.775 3.01u 1.025)\n", 2.0)
    assert corners == pytest.approx([0, 3e-6, 3.01e-6])
    assert levels == pytest.approx([0.775, 0.775, 1.025])
    for deck in ("VIN vin_src 0 SIN(0.9 0.2 10k)\n", "VIN vin_src 0 PWL(0 0.775 3u)\n",
                 "VIN vin_src 0 PWL(0 {0.9 - width} 3u 0.8)\n", "VIN vin_src 0 PWL(0 {__import__('os')} 3u 0.8)\n"):
        with pytest.raises(ModelError):
            bench.steps(deck, 2.0)


# per-gain settings of the bench
SETTLE = """x
.param gain=2
.param half = {0.125 / gain}
VIN vin_src 0 PWL(0 {0.9 - half} 3u {0.9 - half} 3.01u {0.9 + half})
"""


@pytest.mark.parametrize("gain, low, high", [(2.0, 0.8375, 0.9625), (1.0, 0.775, 1.025)])
def test_settle_steps_follow_the_gain(gain, low, high):
    corners, levels = bench.steps(SETTLE, gain)
    assert corners == pytest.approx([0, 3e-6, 3.01e-6])
    assert levels == pytest.approx([low, low, high], abs=1e-12)


def test_gain_comes_from_the_header_before_the_fixture(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* fixture\n.param gain=2\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param gain=1.0\n")
    assert bench.gain_setting(header, fixture) == 1.0
    header.write_text(".param vdd=1.8\n")
    assert bench.gain_setting(header, fixture) == 2.0
    assert bench.gain_setting(header) == 2.0
    for text in (".param gain=3\n", ".param gain=high\n"):
        header.write_text(text)
        with pytest.raises(ModelError):
            bench.gain_setting(header, fixture)
    fixture.write_text("* fixture\n")
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(ModelError, match="sets .param gain"):
        bench.gain_setting(header, fixture)
    with pytest.raises(ModelError):
        bench.gain_setting(tmp_path / "missing.spice", fixture)


def test_assembled_deck_takes_the_gain_of_the_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} A B\n.ends\n" for name in ("gs_bias", "gs_core", "gs_feedback")))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param gain=1.0\n")
    deck = decks.assemble("thd.sp", header, netlist)
    assert decks.parameters(deck).get("gain") is None
    header.write_text(".param vdd=1.8\n")
    assert decks.parameters(decks.assemble("thd.sp", header, netlist))["gain"] == "2"


# a plain divider in place of gs_feedback: INN = VIN / 3 + 2 VOUT / 3 about VCM
DIVIDER = """.subckt gs_feedback VIN INN OUT VCM GAIN PARK PARKB HOLD HOLDB STOP VDD VSS
RIN VIN INN 20k
RF INN OUT 10k
RGAIN GAIN VSS 1meg
.ends
"""


@pytest.mark.parametrize("gain", [2.0, 1.0])
def test_feedback_deck_recovers_a_divider_at_each_gain(tmp_path, gain):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    assert bench.measure_feedback(tmp_path, header, netlist, gain) == pytest.approx((1 / 3, 2 / 3), rel=1e-7)
    deck = (tmp_path / "feedback.sp").read_text()
    assert f"VGAIN gain 0 {{vdd * {2 - gain:g}}}" in deck
    assert f"ELINE line vcm out vcm {-1 / gain:g}" in deck


def test_non_finite_parameters_are_refused():
    for change in ({"beta": math.nan}, {"noise_density": [100e-9, math.nan]}, {"gate_ohm": [100.0] * 24 + [math.inf]}):
        with pytest.raises(ModelError):
            Amplifier(parameters(**change))


def test_harmonics_folding_over_nyquist_are_refused():
    amplifier = Amplifier(parameters())
    count = 64
    vin = 0.9 + 0.1 * np.sin(2 * math.pi * 11 * np.arange(count) / count)
    with pytest.raises(ModelError, match="folds"):
        amplifier.periodic(vin, 1e6)


def sloped_gate(slope=0.5, r0=1e3):
    level = np.linspace(-0.6, 0.6, 25)
    return {"gate_level": level.tolist(), "gate_ohm": (r0 * (1 + slope * level)).tolist()}


def test_second_harmonic_of_a_known_gate():
    amplifier = Amplifier(parameters(**sloped_gate()))
    count, cycles = 4096, 7
    frequency = 100e3
    amplitude = 0.4 / abs(amplifier.signal_transfer(frequency) * amplifier.sampling_transfer(frequency))
    vin = 0.9 + amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count)
    _, vcap = amplifier.periodic(vin, count * frequency / cycles)

    # r0 (1 + k v) carrying C dv/dt drops r0 k C A^2 omega / 2 at twice the tone
    expected = 1e3 * 0.5 * 2e-12 * 0.4 * 2 * math.pi * frequency / 2
    assert thd.distortion(vcap, cycles).hd_dbc(2) == pytest.approx(20 * math.log10(expected), abs=0.1)


def test_both_solutions_agree_with_a_sloped_gate():
    amplifier = Amplifier(parameters(**sloped_gate()))
    frequency, stop, step = 100e3, 30e-6, 2e-9
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    vin = 0.9 + 0.2 * np.sin(2 * math.pi * frequency * time)
    _, vcap = amplifier.simulate(time, vin)
    transient = thd.measure(time, vcap, frequency, 2)

    count = 4096
    vin = 0.9 + 0.2 * np.sin(2 * math.pi * 2 * np.arange(count) / count)
    _, vcap = amplifier.periodic(vin, count * frequency / 2)
    periodic = thd.distortion(vcap, 2)
    assert transient.hd_dbc(2) == pytest.approx(periodic.hd_dbc(2), abs=0.1)
    assert transient.hd_dbc(3) == pytest.approx(periodic.hd_dbc(3), abs=0.1)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_steady_state_follows_the_offset_and_the_curve(offset):
    amplifier = Amplifier(parameters(offset=offset))

    # INN - VCM = offset - y / a0 + CUBIC y^3 = gain_in x + beta y, solved for x at chosen outputs
    for y in (-0.4, 0.0, 0.3):
        x = (offset - y / A0 + CUBIC * y ** 3 - y / 3) / (2 / 3)
        assert amplifier.steady(x) == pytest.approx(y, abs=1e-9)
        vout, _ = amplifier.simulate(np.linspace(0, 1e-6, 101), np.full(101, 0.9 + x))
        assert vout[-1] - 0.9 == pytest.approx(y, abs=1e-9)
