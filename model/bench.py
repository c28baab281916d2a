import ast
import json
import math
import operator
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import printed, settle, thd, waveform
from measure.common import MeasureError, spice_number

from . import decks, fit
from .amplifier import Amplifier, ModelError, Parameters
from .decks import ROOT, SimulationError

CONFIGURATION = ROOT / "signoff" / "giant_swing.toml"
VCM = 0.9
THD_FREQUENCY = 10e3
THD_STOP = 300e-6
THD_STEP = 20e-9
HIGH_FREQUENCY = 100e3
WIDE_BAND = (100.0, 100e6)

# agreement of the linear part with the transistors, which the THD row cannot see
DC_LIMIT = 1e-6
MARGIN_LIMIT = 2.0
CROSSOVER_LIMIT = 0.05
SETTLE_LIMIT = 0.10
GAIN_LIMIT = 0.01

OPTIONS = """set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=14"""

# VIN follows VOUT on the closed-loop line, then 2 mV off it both ways. Off the line the shunt
# switch carries current at gain -1, and its resistance bends the network (250 uV at 0.2 V from
# the line, 0.44 uV at 20 mV) where the loop never takes it, because the loop holds T3 at VCM.
FEEDBACK = """giant_swing model: feedback network alone
.include {header}
.include {netlist}
XFEEDBACK vin inn out vcm gain park parkb hold holdb stop vdd vss gs_feedback
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCM vcm 0 {vcm}
VPARK park 0 0
VPARKB parkb 0 {{vdd}}
VHOLD hold 0 0
VHOLDB holdb 0 {{vdd}}
VSTOP stop 0 0
VGAIN gain 0 {{vdd * {select}}}
VOUT out 0 {vcm}
ELINE line vcm out vcm {follow}
VAWAY vin line 0

.control
{options}
option reltol=1e-9 vntol=1e-12 abstol=1e-15
dc VOUT 0.5 1.3 0.1
wrdata feedback_on.txt v(vin) v(out) v(inn)
alter VAWAY dc = 2m
dc VOUT 0.5 1.3 0.1
wrdata feedback_above.txt v(vin) v(out) v(inn)
alter VAWAY dc = -2m
dc VOUT 0.5 1.3 0.1
wrdata feedback_below.txt v(vin) v(out) v(inn)
quit
.endc
.end
"""
FEEDBACK_FILES = ("feedback_on.txt", "feedback_above.txt", "feedback_below.txt")

# a 1 mV drop held across the closed gate, and the sampler's AC current at 1 kHz
GATE = """giant_swing model: sampling gate and capacitor alone
.include {header}
.include {netlist}
.include {benches}/sar_input.spice
XSAR in track trackb cap vddb vss sar_input
VDDB vddb 0 {{vdd}}
VSS vss 0 0
VTRACK track 0 {{vdd}}
VTRACKB trackb 0 0
VLEVEL in 0 dc {vcm} ac 1
VDROP in cap dc 1m ac 0

.control
{options}
option reltol=1e-9 vntol=1e-12 abstol=1e-15
dc VLEVEL 0.3 1.5 0.01
let gate_current = -i(VDROP)
wrdata gate.txt gate_current
alter VDROP dc = 0
alter VLEVEL dc = {vcm}
ac lin 1 1k 1k
let sampler_re = real(-i(VLEVEL))
let sampler_im = imag(-i(VLEVEL))
print sampler_re sampler_im
quit
.endc
.end
"""

# the macro active at the deck's gain, the sampling gate tracking
SOURCES = """VPD pd_src 0 0
VGAIN gain_src 0 {vdd * (2 - gain)}
VTRACK track_src 0 {vdd}
VTRACKB trackb_src 0 0"""

# closed-loop DC sweep over 1.04 V of output, the real load on VOUT
# The macro's gates and timers leave nodes that carry only leakage. At reltol = 1e-9 the whole
# macro's operating point no longer converges, and at 1e-8 with a current tolerance of 1e-15 A
# many points fall back on gmin stepping. The sweep runs at 1e-8 (about 10 nV at the output
# against the model's 1 uV limit), 10 pV and 10 fA, with 1000 iterations a point; a point that
# still needs a homotopy step is accepted once a step completes (decks.trouble).
SWEEP = """
VIN vin_src 0 {vcm}
{sources}

.control
{options}
option reltol=1e-8 vntol=1e-11 abstol=1e-14 itl1=1000 itl2=1000
save v(vin) v(xdut.inn) v(vcm) v(vout)
dc VIN {low:.6g} {high:.6g} {step:.6g}
wrdata sweep.txt v(vin) v(xdut.inn) v(vcm) v(vout)
quit
.endc
.end
"""

# steps far past the range, so the pair switches fully and the output slews both ways
SLEW = """
VIN vin_src 0 PWL(0 {high:.6g} 1u {high:.6g} 1.01u {low:.6g} 3u {low:.6g} 3.01u {high:.6g})
{sources}

.control
{options}
option reltol=1e-4
save v(vout)
tran 1n 5u
wrdata slew.txt v(vout)
quit
.endc
.end
"""
SLEW_LEVELS = (0.6, 1.2)

# output about VCM, taken back to VIN by the gain of the run
SWEEP_SPAN = 0.52
SWEEP_STEP = 2e-3
SLEW_SPAN = 0.8
GAINS = (2.0, 1.0)
FIXTURE = ROOT / "benches" / "fixture.spice"
SLEW_EDGES = ((1e-6, 3e-6), (3e-6, 5e-6))

def replace(text, old, new):
    if old not in text:
        raise ModelError(f"deck no longer holds {old!r}")
    return text.replace(old, new)


def gain_setting(header, fixture=FIXTURE):
    """Gain magnitude of the run: the header's .param gain where a row sets it, else the fixture's."""
    for path in (header, fixture):
        try:
            value = decks.parameters(Path(path).read_text()).get("gain")
        except OSError as error:
            raise ModelError(f"{path}: {error.strerror}") from None
        if value is None:
            continue
        try:
            gain = spice_number(value)
        except (MeasureError, ValueError):
            raise ModelError(f"{path}: gain {value!r} is not a number") from None
        if gain not in GAINS:
            raise ModelError(f"{path}: gain {value} is neither of the settings {', '.join(f'{g:g}' for g in GAINS)}")
        return gain
    raise ModelError(f"neither {header} nor {fixture} sets .param gain")


def bench_entry(name):
    configuration = tomllib.loads(CONFIGURATION.read_text())
    for bench in configuration.get("bench", []):
        if bench["name"] == name:
            return bench
    raise ModelError(f"{CONFIGURATION.name} has no bench {name}")


def run_post(command, folder):
    """A bench's post command on the record written in folder, as the sign-off tool runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(shlex.split(command), cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{command}: {result.stderr.strip()}")
    return printed.Printed(result.stdout, command)


def measure_feedback(folder, header, netlist, gain):
    deck = FEEDBACK.format(header=header, netlist=netlist, vcm=VCM, options=OPTIONS, select=f"{2 - gain:g}", follow=f"{-1 / gain:.12g}")
    decks.run(folder, "feedback", deck)
    columns = [waveform.read(folder / name, minimum_points=3) for name in FEEDBACK_FILES]
    vin, vout, inn = (np.concatenate([record.column(name) for record in columns]) for name in ("v(vin)", "v(out)", "v(inn)"))
    return fit.feedback(vin, vout, inn, VCM)


def measure_gate(folder, header, netlist):
    deck = GATE.format(header=header, netlist=netlist, vcm=VCM, options=OPTIONS, benches=ROOT / "benches")
    log = printed.Printed(decks.run(folder, "gate", deck), folder / "gate.log")
    record = waveform.read(folder / "gate.txt", minimum_points=50)
    level, resistance = fit.gate(record.time - VCM, record.column("gate_current"), 1e-3)
    real = log.value("sampler_re")
    imaginary = log.value("sampler_im")
    return level, resistance, fit.capacitance(1e3, complex(real, imaginary))


def measure_sweep(folder, header, netlist, gain):
    half = SWEEP_SPAN / gain
    body = SWEEP.format(vcm=VCM, options=OPTIONS, sources=SOURCES, low=VCM - half, high=VCM + half, step=SWEEP_STEP / gain)
    decks.run(folder, "sweep", decks.assemble("thd.sp", header, netlist, body))
    record = waveform.read(folder / "sweep.txt", minimum_points=100)
    vout = record.column("v(vout)") - record.column("v(vcm)")
    error = record.column("v(xdut.inn)") - record.column("v(vcm)")

    # the fit wants the output rising
    result = fit.nonlinearity(vout[::-1], error[::-1])
    result["vin"] = record.column("v(vin)") - record.column("v(vcm)")
    result["vout"] = vout
    return result


def measure_loop(folder, header, netlist):
    log = printed.Printed(decks.run(folder, "loop", decks.assemble("loop.sp", header, netlist)), folder / "loop.log")

    # the levels run 1.1, 0.9 and 0.7 V, so VOUT = VCM is the second of three
    margin = log.value("pm_deg", index=1, count=3)
    cross = log.value("crossover_mhz", index=1, count=3) * 1e6
    record = waveform.read(folder / "loop_0.9.txt", minimum_points=50)
    loop_gain = record.column("loop_re") + 1j * record.column("loop_im")
    return fit.loop(record.time, loop_gain), cross, margin


def measure_noise(folder, header, netlist):
    log = printed.Printed(decks.run(folder, "noise", decks.assemble("noise.sp", header, netlist)), folder / "noise.log")
    totals = log.values("noise_uv", 3)
    wide = log.values("noise_wideband_uv", 3)
    record = waveform.read(folder / "noise_0.9.txt", minimum_points=20)
    if record.time[-1] < WIDE_BAND[1] * (1 - 1e-9):
        raise ModelError(f"noise_0.9.txt stops at {record.time[-1]:g} Hz, short of {WIDE_BAND[1]:g} Hz")
    return record.time, record.column("onoise_spectrum"), totals[1], wide[1]


def measure_slew(folder, header, netlist, gain):
    half = SLEW_SPAN / gain
    body = SLEW.format(options=OPTIONS, sources=SOURCES, low=VCM - half, high=VCM + half)
    decks.run(folder, "slew", decks.assemble("thd.sp", header, netlist, body))
    record = waveform.read(folder / "slew.txt", minimum_points=100, stop=5e-6)
    return fit.slew(record.time, record.column("v(vout)"), *SLEW_LEVELS, SLEW_EDGES)


def measure_thd(folder, header, netlist, frequency=THD_FREQUENCY):
    """The thd bench's deck and post on this netlist, at 10 kHz or retimed to another tone.

    The deck keeps its amplitude and its three periods with 50 steps a period or more.
    """
    entry = bench_entry("thd")
    deck = decks.assemble(Path(entry["deck"]).name, header, netlist)
    post = entry["post"]
    name = "thd"
    if frequency != THD_FREQUENCY:
        scale = THD_FREQUENCY / frequency
        stop, step = THD_STOP * scale, min(THD_STEP, THD_STEP * scale)
        deck = replace(deck, "SIN(0.9 {0.4 / gain} 10k)", f"SIN(0.9 {{0.4 / gain}} {frequency:g})")
        deck = replace(deck, "tran 20n 300u 0 20n", f"tran {step:g} {stop:g} 0 {step:g}")
        name = f"thd_{frequency / 1e3:g}k"
        deck = replace(deck, "wrdata thd.txt", f"wrdata {name}.txt")
        post = replace(replace(replace(post, "thd.txt", f"{name}.txt"), "--frequency 10e3", f"--frequency {frequency:g}"),
                       "--stop 300u", f"--stop {stop:g}")
    decks.run(folder, name, deck)
    output = run_post(post, folder)
    return output.value("thd_dbc"), output.value("vout_vpp")


def measure_settle(folder, header, netlist):
    entry = bench_entry("settle")
    deck = decks.assemble(Path(entry["deck"]).name, header, netlist)
    decks.run(folder, "settle", deck)
    output = run_post(entry["post"], folder)
    return output.value("settle_us"), deck


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, names):
    """A SPICE number, or a braced expression of numbers and names under + - * / and parentheses."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ModelError(f"cannot evaluate {text} in the deck")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot evaluate {text} in the deck") from None
    return value(tree.body)


def steps(deck, gain):
    """Corners of the settle deck's VIN source, its PWL list, with the deck's parameters at this gain."""
    match = re.search(r"^VIN vin_src 0 PWL\(((?:[^()]|\([^()]*\))*)\)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError("settle deck has no PWL source on vin_src")
    names = {"gain": gain}
    for name, text in decks.parameters(deck).items():
        if name == "gain":
            continue

        # a parameter that the PWL list does not use may rest on names set elsewhere
        try:
            names[name] = evaluate(text, names)
        except (ModelError, MeasureError):
            pass
    try:
        values = [evaluate(token, names) for token in re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))]
    except MeasureError as error:
        raise ModelError(f"settle deck's PWL list: {error}") from None
    if len(values) < 4 or len(values) % 2:
        raise ModelError("settle deck's PWL list is not pairs of time and level")
    return np.array(values[0::2]), np.array(values[1::2])


def model_settle(amplifier, deck, gain, stop=9e-6, step=1e-9):
    """Worse settling to 1 mV of the model on the settle deck's steps, as the settle bench reads it."""
    corners, levels = steps(deck, gain)
    time = np.arange(0, stop + step / 2, step)
    _, vcap = amplifier.simulate(time, np.interp(time, corners, levels))
    edges = [corner for corner, before, after in zip(corners[:-1], levels[:-1], levels[1:]) if after != before]
    ends = edges[1:] + [stop]
    return max(settle.settling(time, vcap, edge, end).seconds for edge, end in zip(edges, ends))


def model_thd(amplifier, vpp, frequency=THD_FREQUENCY):
    """THD of the model on the thd bench's record and window, at the transistors' amplitude on the capacitor."""
    transfer = abs(amplifier.signal_transfer(frequency) * amplifier.sampling_transfer(frequency))
    amplitude = vpp / 2 / transfer
    scale = THD_FREQUENCY / frequency
    stop, step = THD_STOP * scale, min(THD_STEP, THD_STEP * scale)
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    vin = VCM + amplitude * np.sin(2 * math.pi * frequency * time)
    _, vcap = amplifier.simulate(time, vin)
    return thd.measure(time, vcap, frequency, 2)


def dc_error(amplifier, vin, vout, points=27):
    """Largest gap between the model's DC transfer and the sweep's, both about VCM, over points inside the sweep.

    The sweep is taken about the VCM pin, which the shunt's current moves by up to 0.8 uV through the
    bench's 50 ohm at gain -1, so the fixed 0.9 V would read as a gain error.
    """
    picks = np.linspace(0.05 * (len(vin) - 1), 0.95 * (len(vin) - 1), points).astype(int)
    gaps = [abs(amplifier.steady(vin[index]) - vout[index]) for index in picks]
    return float(max(gaps))


def check(name, value, limit):
    if not value <= limit:
        raise ModelError(f"{name} is {value:.4g}, over {limit:g}: the fit does not reproduce the transistors")


def build(folder, header, netlist):
    """Every block run at the run's gain, then the fits, then the model's figures beside the transistors'."""
    folder = Path(folder)
    gain_magnitude = gain_setting(header)
    gain_in, beta = measure_feedback(folder, header, netlist, gain_magnitude)
    gate_level, gate_ohm, cs = measure_gate(folder, header, netlist)
    sweep = measure_sweep(folder, header, netlist, gain_magnitude)
    loop, cross_measured, margin_measured = measure_loop(folder, header, netlist)
    noise_hz, noise_density, noise_total, noise_wideband = measure_noise(folder, header, netlist)
    slew_rise, slew_fall = measure_slew(folder, header, netlist, gain_magnitude)
    thd_transistor, vpp = measure_thd(folder, header, netlist)
    thd_transistor_high, vpp_high = measure_thd(folder, header, netlist, HIGH_FREQUENCY)
    settle_transistor, settle_deck = measure_settle(folder, header, netlist)

    # DC gain from the sweep, the rest of the amplifier from the loop; w1 follows as gbw/a0
    gbw = loop["t0"] / beta * loop["p1_hz"]
    curve = sweep["curve"]
    parameters = Parameters(
        vcm=VCM, gain_in=gain_in, beta=beta, a0=sweep["a0"], gbw_hz=gbw, p2_hz=loop["p2_hz"],
        zero_inverse_s=loop["zero_inverse_s"], slew_rise=slew_rise, slew_fall=slew_fall,
        offset=sweep["offset"], nonlinear_coef=curve.coef.tolist(), nonlinear_domain=curve.domain.tolist(),
        gate_level=gate_level.tolist(), gate_ohm=gate_ohm.tolist(), cs=cs,
        noise_hz=noise_hz.tolist(), noise_density=noise_density.tolist())
    amplifier = Amplifier(parameters)

    # the wrong tap or a stale fixture shows here before it shows in THD
    if abs(amplifier.dc_gain() + gain_magnitude) > GAIN_LIMIT * gain_magnitude:
        raise ModelError(f"closed-loop gain {amplifier.dc_gain():.4f} at the setting for -{gain_magnitude:g}")

    noise = amplifier.integrated_noise()
    noise_wide = amplifier.integrated_noise(*WIDE_BAND)
    for name, model_value, ngspice_value in (("noise", noise, noise_total), ("wide-band noise", noise_wide, noise_wideband)):
        if abs(model_value * 1e6 / ngspice_value - 1) > 0.02:
            raise ModelError(f"integrated {name} {model_value * 1e6:.4g} uV against ngspice's {ngspice_value:.4g} uV")
    cross, margin = amplifier.crossover()
    distortion = model_thd(amplifier, vpp)
    distortion_high = model_thd(amplifier, vpp_high, HIGH_FREQUENCY)
    settle_model = model_settle(amplifier, settle_deck, gain_magnitude)

    # the THD row sees the static part only, so the linear part is held to the transistors here
    dc_gap = dc_error(amplifier, sweep["vin"], sweep["vout"])
    check("DC transfer against the sweep (V)", dc_gap, DC_LIMIT)
    check("phase margin against the loop bench (deg)", abs(margin - margin_measured), MARGIN_LIMIT)
    check("crossover against the loop bench (share)", abs(cross / cross_measured - 1), CROSSOVER_LIMIT)
    check("settling against the settle bench (share)", abs(settle_model * 1e6 / settle_transistor - 1), SETTLE_LIMIT)

    figures = {
        "gain_setting": gain_magnitude,
        "gain": amplifier.dc_gain(),
        "gain_in": gain_in,
        "beta": beta,
        "a0_db": 20 * math.log10(parameters.a0),
        "t0_db": 20 * math.log10(loop["t0"]),
        "gbw_mhz": gbw / 1e6,
        "p1_khz": gbw / parameters.a0 / 1e3,
        "p2_mhz": loop["p2_hz"] / 1e6,
        "zero_mhz": 1 / (2 * math.pi * loop["zero_inverse_s"]) / 1e6 if loop["zero_inverse_s"] else math.inf,
        "crossover_mhz": cross / 1e6,
        "pm_deg": margin,
        "loop_crossover_mhz": cross_measured / 1e6,
        "loop_pm_deg": margin_measured,
        "slew_rise_v_per_us": slew_rise / 1e6,
        "slew_fall_v_per_us": slew_fall / 1e6,
        "gate_ohm": amplifier.r0,
        "cs_pf": cs * 1e12,
        "sweep_residual_uv": sweep["residual"] * 1e6,
        "noise_uv": noise * 1e6,
        "noise_wideband_uv": noise_wide * 1e6,
        "thd_transistor_dbc": thd_transistor,
        "thd_model_dbc": distortion.thd_dbc,
        "hd2_model_dbc": distortion.hd_dbc(2),
        "hd3_model_dbc": distortion.hd_dbc(3),
        "thd_error_db": abs(distortion.thd_dbc - thd_transistor),
        "settle_transistor_us": settle_transistor,
        "settle_model_us": settle_model * 1e6,
        "dc_error_uv": dc_gap * 1e6,
        "thd_100k_transistor_dbc": thd_transistor_high,
        "thd_100k_model_dbc": distortion_high.thd_dbc,
        "thd_100k_error_db": abs(distortion_high.thd_dbc - thd_transistor_high),
    }
    parameters.save(folder / "model.json")
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return parameters, figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set, run the bench through signoff", file=sys.stderr)
        return 2
    try:
        _, figures = build(folder, header, netlist)
    except (ModelError, SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
