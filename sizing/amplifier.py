import math
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .devices import FIT_SPAN, Fit
from .gp import Infeasible, Monomial, Problem, SolverFailed, Variables

BOLTZMANN = 1.380649e-23
TYPICAL = "tt"
# headroom and swing hold with each of these tables: the tail margin and the M6 swing are
# thinnest hot, the pair margin cold
HEADROOM = ("ss_1v62_m40c", "ss_1v62_85c", "fs_1v62_85c", "ff_1v62_85c")

DEVICES = {
    "M1": "nfet_01v8_lvt",
    "M3": "pfet_01v8_lvt",
    "M5": "nfet_01v8",
    "M6": "pfet_01v8_lvt",
    "M7": "nfet_01v8",
    "MB": "nfet_01v8",
}

# trust region, as the log of the factor that a variable may move in one pass
TRUST_START = math.log(4.0)
TRUST_LARGEST = math.log(4.0)
TRUST_SMALLEST = math.log(1.01)
# ratio of the change in merit that the tables show to the change that the fits predicted
RATIO_ACCEPT = 0.1
RATIO_SHRINK = 0.25
RATIO_GROW = 0.75
MERIT_WEIGHT = 10.0
# A violation of second order in the step is left out of the merit, at least 0.5% and at
# most 3%, because the next pass repairs it and counting it would reject the step.
MERIT_ALLOWANCE = 5e-3
ALLOWANCE_CAP = 0.03
# a rejected step is cut back to these fractions of itself before the region shrinks
BACKTRACK = (0.5, 0.25)
# secant mixing of the last two steps, once they are small, within a jump of three steps
MIXING_BELOW = 0.3
JUMP_LIMIT = 3.0
# converged when a refit at the result moves no size by more than 0.5%
MOVE_TOLERANCE = math.log(1.005)
# the last pass's fits are a little off at its own solution; 1% is well inside the margins
FINAL_TOLERANCE = 0.01
MAX_PASSES = 8
# an infeasible pass that cuts the worst violation by less than this fraction is stalled
STALL = 0.01


class PredictionError(RuntimeError):
    pass


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    gain_db: float = 70.0
    ugf: float = 10e6
    slew: float = 8e6
    phase_margin: float = 65.0
    beta: float = 1.0 / 3.0
    load_capacitance: float = 2.3e-12
    load_resistance: float = 60.1e3
    feedback_resistance: float = 40e3
    string_unit: float = 10e3
    inn_wire: float = 20e-15
    tap_wire: float = 5e-15
    # side of the square lead MIM across Rf, um
    lead_side: float = 7.0
    n1_wire: float = 15e-15
    vbn_wire: float = 20e-15
    vbn_charge: float = 50e-9
    second_pole_ratio: float = 2.5
    rz_gm6: float = 1.6
    noise_white: float = 20e-9
    flicker_corner: float = 30e3
    vdd: float = 1.8
    vdd_min: float = 1.62
    vcm: float = 0.9
    out_low: float = 0.5
    out_high: float = 1.3
    margin: float = 0.05
    bias_current: float = 10e-6
    tail_floor: float = 20e-6
    output_floor: float = 100e-6
    temperature: float = 300.15
    # 20 um2 of gate or capacitor area weigh as much as 1 uA; at 0.1 the output current
    # leaves its floor and the mirror length floats in a flat valley (see the design notes)
    area_weight: float = 0.05

    def check(self):
        """Every target must be a positive finite number."""
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SpecError(f"target {name} = {value} must be a positive finite number")
        if self.vdd_min - self.out_high <= self.margin:
            raise SpecError(f"out_high = {self.out_high} leaves no room under vdd_min = {self.vdd_min}")
        if self.out_low <= self.margin:
            raise SpecError(f"out_low = {self.out_low} leaves no room for the sink")
        if self.phase_margin >= 90:
            raise SpecError(f"target phase_margin = {self.phase_margin} must be under 90 degrees")
        return self


# variable, unit, lower, upper (units: um, pF, kohm, uA)
# The pair is held at 1 um or longer. Its gds/ID stays flat from 0.5 to 1 um (the halo
# implant), where a longer pair buys no gain, and a start that lands there finds a second
# optimum of a much larger output stage. The mirrors from the bias diode start at 2 um for the
# same reason.
VARIABLES = (
    ("W1", 1e-6, 0.42, 400.0),
    ("L1", 1e-6, 1.0, 4.0),
    ("W3", 1e-6, 0.42, 400.0),
    ("L3", 1e-6, 0.35, 4.0),
    ("W5", 1e-6, 0.42, 400.0),
    ("L5", 1e-6, 2.0, 4.0),
    ("W6", 1e-6, 0.42, 1000.0),
    ("L6", 1e-6, 0.35, 4.0),
    ("W7", 1e-6, 0.42, 1000.0),
    ("L7", 1e-6, 2.0, 4.0),
    ("WB", 1e-6, 0.42, 400.0),
    ("LB", 1e-6, 2.0, 4.0),
    ("Cc", 1e-12, 0.05, 50.0),
    ("Rz", 1e3, 0.05, 100.0),
    ("I5", 1e-6, 1.0, 2000.0),
    ("I7", 1e-6, 5.0, 5000.0),
)

# the hand first cut, and the centre of the small, large and random starts
NOMINAL = {
    "W1": 20e-6, "L1": 2.5e-6, "W3": 30e-6, "L3": 3.5e-6, "W5": 5e-6, "L5": 3e-6,
    "W6": 100e-6, "L6": 1.3e-6, "W7": 25e-6, "L7": 3e-6, "WB": 2.5e-6, "LB": 3e-6,
    "Cc": 1.2e-12, "Rz": 2e3, "I5": 20e-6, "I7": 100e-6,
}


@dataclass(frozen=True)
class Setting:
    """String units from VIN to the tap and from the tap to OUT, and shunt units to VCM."""

    name: str
    input_units: int
    feedback_units: int
    shunt_units: int = 0


SETTINGS = (Setting("gain2", 2, 4), Setting("gain1", 3, 3, 3))


@dataclass(frozen=True)
class InnNetwork:
    """What loads INN: the tap's Thevenin resistance, the tap switch, Rf and the capacitors."""

    source: float
    switch: float
    feedback: float
    tap: float
    inn: float
    lead: float

    def pole(self, pair):
        """Open-circuit time constant of the tap and INN with OUT grounded, pair gate added to INN."""
        inn = self.inn + pair + self.lead
        return self.source * (self.tap + inn) + self.switch * inn

    def zero(self):
        return self.feedback * self.lead * (1 + self.switch / self.source)

    def beta(self, s, pair):
        """V(INN) / V(OUT) of the two nodes, the tap and INN."""
        tap = 1 / self.source + 1 / self.switch + s * self.tap
        inn = 1 / self.switch + s * (self.inn + pair + self.lead)
        return (tap * s * self.lead + 1 / (self.switch * self.feedback)) / (tap * inn - 1 / self.switch**2)


def lead_capacitance(spec, extras):
    capacitor = extras["cap_mim_m3_1"]
    return (capacitor["area"] * spec.lead_side**2 + 4 * capacitor["perimeter"] * spec.lead_side) * 1e-15


def inn_network(spec, setting, extras):
    unit = spec.string_unit
    switch = extras["switch"]
    conductance = 1 / (setting.input_units * unit) + 1 / (setting.feedback_units * unit)
    tap = switch["tap"]["on"] + spec.tap_wire
    if setting.shunt_units:
        conductance += 1 / (setting.shunt_units * unit + switch["shunt"]["resistance"])
        tap += switch["shunt"]["on"]
    # the selected tap switch, and the other one and the input short, both open
    inn = spec.inn_wire + switch["tap"]["on"] + 2 * switch["tap"]["off"]
    return InnNetwork(
        source=1 / conductance,
        switch=switch["tap"]["resistance"],
        feedback=setting.feedback_units * unit,
        tap=tap,
        inn=inn,
        lead=lead_capacitance(spec, extras),
    )


def pair_gate(cgg):
    """INN's share of the pair's gate: INP is at AC ground and the tail follows half of INN,
    so cgs charges through half the swing."""
    return cgg / 2


def make_variables():
    variables = Variables()
    for name, unit, lower, upper in VARIABLES:
        variables.add(name, unit * 1.0, lower * unit, upper * unit)
    return variables


def fitted(fit, current, width, length, centre_current, centre_length):
    """A table fit as a monomial of the design variables."""
    density = current / width
    return (
        Monomial.constant(fit.value)
        * (density / centre_current) ** fit.current
        * (length / centre_length) ** fit.length
    )


@dataclass
class OperatingPoint:
    sizes: dict
    typical: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    fits: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)


def currents(sizes, spec):
    return {
        "M1": sizes["I5"] / 2,
        "M3": sizes["I5"] / 2,
        "M5": sizes["I5"],
        "M6": sizes["I7"],
        "M7": sizes["I7"],
        "MB": spec.bias_current,
    }


def swing_current(spec):
    """What the feedback network draws from OUT at the top of the swing, INN at VCM."""
    return (spec.out_high - spec.vcm) / spec.feedback_resistance


def widths(sizes):
    return {name: sizes["W" + name[1:]] for name in DEVICES}


def lengths(sizes):
    return {name: sizes["L" + name[1:]] for name in DEVICES}


def corner_supply(corner, spec):
    return spec.vdd if corner == TYPICAL else spec.vdd_min


def operating_point(tables, sizes, spec, span=FIT_SPAN):
    """Node voltages and local fits of every device at the present sizes."""
    point = OperatingPoint(dict(sizes))
    current = currents(sizes, spec)
    width = {name: value * 1e6 for name, value in widths(sizes).items()}
    length = {name: value * 1e6 for name, value in lengths(sizes).items()}
    density = {name: current[name] / width[name] for name in DEVICES}

    def table(corner, name):
        return tables(corner, DEVICES[name])

    for corner in (TYPICAL,) + HEADROOM:
        supply = corner_supply(corner, spec)
        bias = table(corner, "MB").diode(density["MB"], length["MB"])
        mirror = table(corner, "M3").diode(density["M3"], length["M3"])
        n1 = supply - mirror["vgs"]
        tail = 0.3
        for _ in range(6):
            pair = table(corner, "M1").at_current(density["M1"], length["M1"], n1 - tail, tail)
            tail = max(spec.vcm - pair["vgs"], 0.0)
        # headroom corners take M6 at the top of the swing, with the feedback current, and M7
        # at the bottom
        densities = dict(density)
        if corner == TYPICAL:
            output, sink = supply - spec.vcm, spec.vcm
        else:
            # M6 carries the sink's current at VOUT = out_high, which the sink's own output
            # conductance raises above I7, and the feedback current
            output, sink = supply - spec.out_high, spec.out_low
            nfet = table(corner, "MB")
            unit = nfet.at_voltage(bias["vgs"], length["MB"], bias["vgs"])["id_w"]
            raised = nfet.at_voltage(bias["vgs"], length["MB"], spec.out_high)["id_w"] / unit
            densities["M6"] = (raised * spec.bias_current * width["M7"] / width["MB"] + swing_current(spec)) / width["M6"]
        drains = {
            "M1": (n1 - tail, tail),
            "M3": (mirror["vgs"], 0.0),
            "M5": (max(tail, 0.05), 0.0),
            "M6": (output, 0.0),
            "M7": (sink, 0.0),
            "MB": (bias["vgs"], 0.0),
        }
        fits = {}
        for name, (vds, vsb) in drains.items():
            fits[name] = table(corner, name).fit(densities[name], length[name], vds, vsb, span=span)
        nodes = {"vbn": bias["vgs"], "vsg3": mirror["vgs"], "n1": n1, "tail": tail, "drains": drains, "supply": supply}
        if corner != TYPICAL:
            nodes["sink_gain"] = raised
        if corner == TYPICAL:
            point.typical.update(nodes)
        else:
            point.headroom[corner] = nodes
        point.fits[corner] = fits

    # mirror factors of the tail and the sink, as monomials in the diode's density and length
    nfet = table(TYPICAL, "MB")

    def mirror_factors(diode_density, diode_length):
        vbn = nfet.diode(diode_density, diode_length)["vgs"]
        unit = nfet.at_voltage(vbn, diode_length, vbn)["id_w"]
        return [
            nfet.at_voltage(vbn, diode_length, point.typical["drains"][name][0])["id_w"] / unit for name in ("M5", "M7")
        ]

    step = math.exp(span)
    longest = min(length["MB"] * step, nfet.lengths[-1])
    shortest = max(length["MB"] / step, nfet.lengths[0])
    centre = mirror_factors(density["MB"], length["MB"])
    by_density = [mirror_factors(density["MB"] * factor, length["MB"]) for factor in (step, 1 / step)]
    by_length = [mirror_factors(density["MB"], bound) for bound in (longest, shortest)]
    for index, name in enumerate(("k5", "k7")):
        point.nodes[name] = Fit(
            centre[index],
            math.log(by_density[0][index] / by_density[1][index]) / (2 * span),
            math.log(by_length[0][index] / by_length[1][index]) / math.log(longest / shortest),
        )
    # M6's current at the top of the swing over I7, held for one pass
    for corner in HEADROOM:
        nodes = point.headroom[corner]
        nodes["swing"] = nodes["sink_gain"] / point.nodes["k7"].value + swing_current(spec) / current["M7"]
    return point


def device_monomials(variables, point, corner, spec):
    """gm, gds, Vdsat, VGS and Cgg of every device as monomials at one corner."""
    symbol = {name: variables.monomial(name) for name in variables.names}
    current = {
        "M1": symbol["I5"] / 2,
        "M3": symbol["I5"] / 2,
        "M5": symbol["I5"],
        "M6": symbol["I7"] if corner == TYPICAL else symbol["I7"] * point.headroom[corner]["swing"],
        "M7": symbol["I7"],
        "MB": Monomial.constant(spec.bias_current),
    }
    sizes = point.sizes
    result = {}
    for name in DEVICES:
        suffix = name[1:]
        width = symbol["W" + suffix] * 1e6
        length = symbol["L" + suffix] * 1e6
        centre, fits = point.fits[corner][name]
        centre_length = sizes["L" + suffix] * 1e6

        def monomial(quantity):
            return fitted(fits[quantity], current[name], width, length, centre["id_w"], centre_length)

        gm = monomial("gm_id") * current[name]
        result[name] = {
            "id": current[name],
            "gm": gm,
            "gds": monomial("gds_id") * current[name],
            "vdsat": monomial("vdsat"),
            "vgs": monomial("vgs"),
            "cgg": monomial("cgg_w") * width,
            "width": width,
            "length": length,
        }
    return result


@dataclass
class LoopTerms:
    """Crossover over each pole, and over each zero that leads, as monomials."""

    crossover: Monomial
    poles: dict
    leads: dict


def doublet_lag(ratio, centre):
    """tan of the net lag of a pole at ratio and its zero an octave above, atan(x) - atan(x/2)
    = atan(x/2 / (1 + x^2/2)), as a monomial in the ratio about the centre."""
    value = ratio.value(centre)
    lag = value / 2 / (1 + value * value / 2)
    slope = 1 - value * value / (1 + value * value / 2)
    return Monomial.constant(lag) * (ratio / value) ** slope


def loop_terms(devices, symbol, spec, network, centre, scale=(1.0, 1.0)):
    """The loop's poles and leading zeros against its own crossover.

    scale holds the loop's crossover over beta * gm1 / Cc at the centre, which the poles' and
    the INN network's magnitudes pull under 1, and the slope of the crossover in beta * gm1 /
    Cc, under 1 for the same reason. The nulling zero sits at 1 / (Cc (Rz - 1/gm6)), which
    the nulling_resistor equality makes Cc Rz (1 - 1/rz_gm6), a monomial. The mirror's pole
    and its zero an octave above enter as their net lag."""
    gm1, gm3, gm6 = devices["M1"]["gm"], devices["M3"]["gm"], devices["M6"]["gm"]
    cc, rz = symbol["Cc"], symbol["Rz"]
    ratio, slope = scale
    nominal = spec.beta * gm1 / cc
    value = nominal.value(centre)
    crossover = Monomial.constant(ratio * value) * (nominal / value) ** slope
    c1 = devices["M6"]["cgg"] + spec.n1_wire
    c2 = spec.load_capacitance
    poles = {
        "second": crossover * (c1 * c2 / cc + c1 + c2) / gm6,
        "nulling": crossover * rz * c1,
        "inn": crossover * network.pole(pair_gate(devices["M1"]["cgg"])),
        "mirror": doublet_lag(crossover * 2 * devices["M3"]["cgg"] / gm3, centre),
    }
    leads = {
        "lead": crossover * network.zero(),
        "zero": crossover * cc * rz * (1 - 1 / spec.rz_gm6),
    }
    return LoopTerms(crossover, poles, leads)


MAXIMUM_MARGIN_ANGLE = math.radians(80.0)


def margin_tangent(spec, leads, centre):
    """tan(90 - PM + the zeros' phase) as a monomial in the zeros' ratios about the centre.

    A zero's phase cannot enter a posynomial, so it widens the target angle; its slope in each
    ratio is kept, so a pass sees the lead fall as the crossover falls."""
    ratios = [lead.value(centre) for lead in leads]
    angle = math.radians(90.0 - spec.phase_margin) + sum(math.atan(ratio) for ratio in ratios)

    # a start far above the zeros would take the angle past 90 degrees, where the tangent
    # turns negative and its log undefined, so the angle is held below that and the bound only
    # tightens; the optimum lies far under the cap
    if angle > MAXIMUM_MARGIN_ANGLE:
        return Monomial.constant(math.tan(MAXIMUM_MARGIN_ANGLE))
    tangent = Monomial.constant(math.tan(angle))
    for lead, ratio in zip(leads, ratios):
        slope = ratio / (1 + ratio * ratio) / (math.sin(angle) * math.cos(angle))
        tangent = tangent * (lead / ratio) ** slope
    return tangent


def pole_sums(terms, centre):
    """S1 and S2, the sum of the poles' terms and of their products in pairs, at the centre."""
    poles = [pole.value(centre) for pole in terms.poles.values()]
    pairs = sum(first * other for index, first in enumerate(poles) for other in poles[index + 1 :])
    return poles, sum(poles), pairs


def margin_posynomial(terms, tangent, centre):
    """S1 / tan + S2 <= 1 holds S1 / (1 - S2), the tangent of the poles' summed phase without
    its cubic and quartic terms, under the tangent. Those terms only make it tighter, by a
    ratio that is held for the pass, so the bound is exact at the centre."""
    poles, first, pairs = pole_sums(terms, centre)
    exact = math.tan(sum(math.atan(pole) for pole in poles))
    tighter = first / (1 - pairs) / exact if 0 < exact and pairs < 1 else 1.0
    terms = list(terms.poles.values())
    result = sum(terms[1:], terms[0]) / (tangent * tighter)
    for index, one in enumerate(terms):
        for other in terms[index + 1 :]:
            result = result + one * other
    return result


def posynomial_margin(terms, centre):
    """The phase margin, in degrees, at which the margin posynomial binds at the centre."""
    poles, _, _ = pole_sums(terms, centre)
    leads = sum(math.atan(lead.value(centre)) for lead in terms.leads.values())
    return 90.0 + math.degrees(leads - sum(math.atan(pole) for pole in poles))


def crossover_scale(point, spec, extras, devices, symbol, centre, step=0.05):
    """For each setting, the loop's own crossover over beta * gm1 / Cc at the centre, and its
    slope in gm1 with every pole held."""
    nominal = (spec.beta * devices["M1"]["gm"] / symbol["Cc"]).value(centre)
    try:
        loops, _ = loop_figures(point, spec, extras)
        up, _ = loop_figures(point, spec, extras, math.exp(step))
        down, _ = loop_figures(point, spec, extras, math.exp(-step))
    except PredictionError:
        # far from the result the loop may not fall through 1 in the span; the next pass refits
        return {setting.name: (1.0, 1.0) for setting in SETTINGS}
    return {
        name: (
            2 * math.pi * loop["crossover_hz"] / nominal,
            math.log(up[name]["crossover_hz"] / down[name]["crossover_hz"]) / (2 * step),
        )
        for name, loop in loops.items()
    }


def build_problem(variables, point, spec, tables):
    symbol = {name: variables.monomial(name) for name in variables.names}
    typical = device_monomials(variables, point, TYPICAL, spec)
    problem = Problem(variables)
    kt = BOLTZMANN * spec.temperature
    noise = tables.extras["noise"]

    # objective: microamps plus weighted gate and capacitor area in um2
    area = 2 * typical["M1"]["width"] * typical["M1"]["length"] + 2 * typical["M3"]["width"] * typical["M3"]["length"]
    for name in ("M5", "M6", "M7", "MB"):
        area = area + typical[name]["width"] * typical[name]["length"]
    mim = tables.extras["cap_mim_m3_1"]["area"]
    area = area + symbol["Cc"] * (1e15 / mim)
    supply = (symbol["I5"] + symbol["I7"] + spec.bias_current) * 1e6
    problem.minimize(supply + area * spec.area_weight)

    # gain with the feedback network on OUT
    gm1, gm6 = typical["M1"]["gm"], typical["M6"]["gm"]
    first = typical["M1"]["gds"] + typical["M3"]["gds"]
    second = typical["M6"]["gds"] + typical["M7"]["gds"] + 1.0 / spec.load_resistance
    gain = 10 ** (spec.gain_db / 20)
    problem.at_most_one("gain", first * second * gain / (gm1 * gm6))

    problem.at_most_one("ugf", 2 * math.pi * spec.ugf * symbol["Cc"] / gm1)
    problem.at_most_one("slew", spec.slew * symbol["Cc"] / symbol["I5"])

    # swing and saturation margins at every headroom corner
    centre = variables.to_log(point.sizes)
    for corner in HEADROOM:
        headroom = device_monomials(variables, point, corner, spec)
        problem.at_most_one(f"swing_m6 {corner}", (headroom["M6"]["vdsat"] + spec.margin) / (spec.vdd_min - spec.out_high))
        problem.at_most_one(f"swing_m7 {corner}", (headroom["M7"]["vdsat"] + spec.margin) / spec.out_low)
        # N1 - tail = (VDD - VSG3) - (VCM - VGS1); the right side is condensed to a monomial
        room = (headroom["M1"]["vgs"] + (spec.vdd_min - spec.vcm)).condensed(centre)
        problem.at_most_one(
            f"pair_saturation {corner}", (headroom["M1"]["vdsat"] + headroom["M3"]["vgs"] + spec.margin) / room
        )
        problem.at_most_one(
            f"tail_saturation {corner}", (headroom["M5"]["vdsat"] + headroom["M1"]["vgs"] + spec.margin) / spec.vcm
        )

    # wake-up budget: IBIAS charges the gates on VBN to the diode voltage within 50 ns
    vbn_load = typical["MB"]["cgg"] + typical["M5"]["cgg"] + typical["M7"]["cgg"] + spec.vbn_wire
    problem.at_most_one("vbn_charge", vbn_load * typical["MB"]["vgs"] / (spec.bias_current * spec.vbn_charge))

    problem.at_most_one("output_current", spec.output_floor / symbol["I7"])
    problem.at_most_one("tail_current", spec.tail_floor / symbol["I5"])

    # phase margin in each gain setting at the loop's own crossover
    scales = crossover_scale(point, spec, tables.extras, typical, symbol, centre)
    for setting in SETTINGS:
        network = inn_network(spec, setting, tables.extras)
        terms = loop_terms(typical, symbol, spec, network, centre, scales[setting.name])
        tangent = margin_tangent(spec, list(terms.leads.values()), centre)
        problem.at_most_one(f"phase_margin {setting.name}", margin_posynomial(terms, tangent, centre))
    crossover = spec.beta * gm1 / symbol["Cc"]
    problem.at_most_one("second_pole", spec.second_pole_ratio * crossover * spec.load_capacitance / gm6)

    # white noise of the pair and the mirror, flicker against the pair alone
    gamma1 = noise["nfet_01v8_lvt"]["gamma"]
    gamma3 = noise["pfet_01v8_lvt"]["gamma"]
    gm3 = typical["M3"]["gm"]
    white = 8 * kt * gamma1 / gm1 + 8 * kt * gamma3 * gm3 / (gm1 * gm1)
    problem.at_most_one("noise_white", white / spec.noise_white**2)
    flicker1, flicker3 = noise["nfet_01v8_lvt"], noise["pfet_01v8_lvt"]
    pair_area = typical["M1"]["width"] * typical["M1"]["length"]
    mirror_area = typical["M3"]["width"] * typical["M3"]["length"]
    flicker = (
        flicker1["flicker"] / spec.flicker_corner ** flicker1["exponent"] / pair_area
        + flicker3["flicker"] / spec.flicker_corner ** flicker3["exponent"] / mirror_area * gm3 * gm3 / (gm1 * gm1)
    )
    problem.at_most_one("flicker_corner", flicker * gm1 / (4 * kt * gamma1))

    # mirrors from the bias diode share its length
    problem.equal_one("tail_length", symbol["L5"] / symbol["LB"])
    problem.equal_one("sink_length", symbol["L7"] / symbol["LB"])
    diode_density, diode_length = point.fits[TYPICAL]["MB"][0]["id_w"], point.sizes["LB"] * 1e6
    for name, current, width in (("tail_mirror", "I5", "W5"), ("sink_mirror", "I7", "W7")):
        factor = fitted(
            point.nodes["k" + width[1]], spec.bias_current, typical["MB"]["width"], typical["MB"]["length"],
            diode_density, diode_length,
        )
        problem.equal_one(name, symbol[current] / (symbol[width] / symbol["WB"] * spec.bias_current * factor))

    # balance: VSG6 equals VSG3 when M6 carries I7, both as fitted monomials, so the pass
    # sees how the balance moves with each density and length
    problem.equal_one("balance", typical["M6"]["vgs"] / typical["M3"]["vgs"])
    problem.equal_one("nulling_resistor", symbol["Rz"] * gm6 / spec.rz_gm6)
    return problem


def start_point(kind, seed=None):
    if kind == "nominal":
        return dict(NOMINAL)
    if kind == "small":
        return {name: value / 4 for name, value in NOMINAL.items()}
    if kind == "large":
        return {name: value * 4 for name, value in NOMINAL.items()}
    if kind == "random":
        generator = np.random.default_rng(seed)
        return {name: value * float(np.exp(generator.uniform(-np.log(4), np.log(4)))) for name, value in NOMINAL.items()}
    raise ValueError(f"unknown start {kind}")


@dataclass
class Result:
    sizes: dict
    passes: int
    converged: bool
    history: list
    point: OperatingPoint
    predicted: dict
    margins: dict
    seconds: float


def size(tables, spec=Spec(), start=None, max_passes=MAX_PASSES):
    """Sequential passes of the convex program in a trust region, each refit at its result."""
    began = time.monotonic()
    spec.check()
    variables = make_variables()
    lower_bound = np.array(variables.lower)
    upper_bound = np.array(variables.upper)
    y = np.clip(variables.to_log(dict(start or NOMINAL)), lower_bound, upper_bound)

    def refit(logs):
        point = operating_point(tables, variables.to_values(logs), spec)
        return point, build_problem(variables, point, spec, tables)

    point, problem = refit(y)
    trust = TRUST_START
    weight = MERIT_WEIGHT
    history = []
    converged = False
    previous = None
    stalls = 0
    for count in range(1, max_passes + 1):
        lower = np.maximum(lower_bound, y - trust)
        upper = np.minimum(upper_bound, y + trust)
        record = {"pass": count, "trust": trust}
        history.append(record)
        try:
            solution = problem.solve(y, lower, upper)
        except SolverFailed as error:
            # a failed solve is a rejected pass: the region shrinks and the pass is recorded
            record.update({"failed": str(error), "accepted": False})
            trust = max(trust / 4, TRUST_SMALLEST)
            continue
        steps = np.abs(solution.y - y)
        move = float(steps.max())
        record.update(
            {
                "move": move,
                "moved": variables.names[int(np.argmax(steps))],
                "violation": solution.worst,
                "iterations": solution.iterations,
            }
        )

        # A least violation is the tables' own once two passes in a row, each refit at its start,
        # no longer cut it. One such pass alone is not enough, because far from the result the
        # fits can miss a way out that the next refit finds.
        if solution.feasible:
            stalls = 0
        elif solution.worst > problem.evaluate_worst(y) * (1 - STALL):
            stalls += 1
        else:
            stalls = 0
        if stalls >= 2:
            name = max(solution.violations, key=solution.violations.get)
            worst = solution.violations[name]
            raise Infeasible(
                name,
                worst,
                f"specification is infeasible: constraint '{name}' binds, "
                f"violated by {100 * (math.exp(worst) - 1):.3g}% at the best point",
            )

        # the fits at y already put the optimum within 0.5% of y
        if move < MOVE_TOLERANCE and solution.feasible:
            record["accepted"] = True
            y = solution.y
            converged = True
            break

        # the merit weight must outbid what the pass paid in objective to cut its violation
        before, after = problem.evaluate_worst(y), solution.worst
        spent = math.log(problem.objective.value(solution.y) / problem.objective.value(y))
        if before - after > 1e-9 and spent > 0:
            weight = max(weight, 2 * spent / (before - after))
        predicted, actual, ratio = merit_cut(problem, refit, y, solution.y, move, weight)
        record.update({"predicted": predicted, "actual": actual, "ratio": ratio})
        reached = solution.y

        # a rejected step is cut back along its own direction before the region shrinks
        if ratio <= RATIO_ACCEPT:
            for fraction in BACKTRACK:
                trial = y + fraction * (solution.y - y)
                cut = merit_cut(problem, refit, y, trial, fraction * move, weight)[2]
                if cut > RATIO_ACCEPT:
                    reached, ratio, move = trial, cut, fraction * move
                    record["backtracked"] = fraction
                    trust = max(move, TRUST_SMALLEST)
                    break
            else:
                trust = max(min(trust, move) / 2, TRUST_SMALLEST)
        elif ratio < RATIO_SHRINK:
            trust = max(min(trust, move) / 2, TRUST_SMALLEST)
        elif ratio > RATIO_GROW and move > 0.9 * trust:
            trust = min(2 * trust, TRUST_LARGEST)
        record["accepted"] = ratio > RATIO_ACCEPT
        if not record["accepted"]:
            continue

        # Near the result the passes close in geometrically, because a monomial has none of
        # the tables' curvature. A secant through the residuals of the last two steps (mixing
        # of depth one) puts the fixed point nearer, so the pass goes there.
        step = reached - y
        target = reached
        if previous is not None and move < MIXING_BELOW:
            earlier, residual = previous
            change, turn = y - earlier, step - residual
            if turn @ turn > 0:
                mix = float(step @ turn / (turn @ turn))
                candidate = y + step - mix * (change + turn)
                jump = float(np.abs(candidate - reached).max())
                if jump <= JUMP_LIMIT * move:
                    target = np.clip(candidate, lower_bound, upper_bound)
                    record["mixed"] = mix
        previous = (y, step)
        y = target
        point, problem = refit(y)

    # judge the constraints with the tables at the final sizes, not with the last pass's fits
    sizes = variables.to_values(y)
    point, final = refit(y)
    inequalities, equalities = final.evaluate(y)
    violations = {name: max(value, 0.0) for name, value in inequalities.items()}
    violations.update({name: abs(value) for name, value in equalities.items()})
    if converged:
        final.check_feasible(violations, FINAL_TOLERANCE)
    return Result(
        sizes=sizes,
        passes=count,
        converged=converged,
        history=history,
        point=point,
        predicted=predict(tables, point, spec),
        margins=margins(point, spec),
        seconds=time.monotonic() - began,
    )


def merit_cut(problem, refit, start, trial, move, weight):
    """Cut of the merit from start to trial that the pass's fits predicted and that a refit at
    trial shows, and their ratio."""
    allowance = min(max(MERIT_ALLOWANCE, move * move), ALLOWANCE_CAP)
    merit = problem.merit(start, weight, allowance)
    predicted = merit - problem.merit(trial, weight, allowance)
    actual = merit - refit(trial)[1].merit(trial, weight, allowance)
    return predicted, actual, actual / predicted if predicted > 1e-9 else 1.0


def margins(point, spec):
    """vds - vdsat in volts of the tail, the pair, M6 and M7 at each corner, from the tables."""
    result = {}
    for corner in (TYPICAL,) + HEADROOM:
        nodes = point.typical if corner == TYPICAL else point.headroom[corner]
        centre = {name: fit[0] for name, fit in point.fits[corner].items()}
        drains = nodes["drains"]
        result[corner] = {
            "M5": drains["M5"][0] - centre["M5"]["vdsat"],
            "M1": drains["M1"][0] - centre["M1"]["vdsat"],
            "M6": drains["M6"][0] - centre["M6"]["vdsat"],
            "M7": drains["M7"][0] - centre["M7"]["vdsat"],
        }
    return result


def small_signal(point, spec):
    """gm, gds and Cgg of every device from the table values at the point's sizes."""
    sizes = point.sizes
    current = currents(sizes, spec)
    centre = {name: point.fits[TYPICAL][name][0] for name in DEVICES}
    gm = {name: centre[name]["gm_id"] * current[name] for name in DEVICES}
    gds = {name: centre[name]["gds_id"] * current[name] for name in DEVICES}
    cgg = {name: centre[name]["cgg_w"] * widths(sizes)[name] * 1e6 for name in DEVICES}
    return gm, gds, cgg


def loop_figures(point, spec, extras, transconductance=1.0):
    """Crossover and phase margin of each setting from the table values, and the stages'
    gains, poles and zero; transconductance scales gm1 alone."""
    sizes = point.sizes
    gm, gds, cgg = small_signal(point, spec)
    output = gds["M6"] + gds["M7"] + 1 / spec.load_resistance
    first = transconductance * gm["M1"] / (gds["M1"] + gds["M3"])
    second = gm["M6"] / output
    cc, rz = sizes["Cc"], sizes["Rz"]
    c1 = cgg["M6"] + spec.n1_wire
    c2 = spec.load_capacitance
    poles = {
        "dominant": 1 / (cc * gm["M6"] / (gds["M1"] + gds["M3"]) / output),
        "second": gm["M6"] * cc / (c1 * c2 + cc * (c1 + c2)),
        "nulling": 1 / (rz * c1),
        # the mirror's diode node, with the gates of both mirror devices; its zero sits an
        # octave above, where the half of the signal that skips the mirror arrives
        "mirror": gm["M3"] / (2 * cgg["M3"]),
    }
    zero = 1 / (cc * (rz - 1 / gm["M6"]))
    pair = pair_gate(cgg["M1"])

    def loop_gain(frequency, network):
        s = 2j * math.pi * frequency
        amplifier = first * second * (1 + s / zero) * (1 + s / (2 * poles["mirror"]))
        for pole in poles.values():
            amplifier = amplifier / (1 + s / pole)
        return amplifier * network.beta(s, pair)

    figures = {}
    for setting in SETTINGS:
        network = inn_network(spec, setting, extras)
        frequency = np.logspace(4, 9, 2001)
        below = np.abs(loop_gain(frequency, network)) < 1
        if below[0] or not below.any():
            raise PredictionError(f"{setting.name}: the predicted loop gain does not fall through 1 between 10 kHz and 1 GHz")
        index = int(np.argmax(below))
        found = brentq(lambda logf: abs(loop_gain(math.exp(logf), network)) - 1, math.log(frequency[index - 1]), math.log(frequency[index]))
        phase = np.unwrap(np.angle(loop_gain(np.append(frequency[:index], math.exp(found)), network)))
        figures[setting.name] = {
            "crossover_hz": math.exp(found),
            "margin_deg": 180 + math.degrees(phase[-1]),
            "inn_pole_hz": 1 / network.pole(pair) / (2 * math.pi),
            "lead_zero_hz": 1 / network.zero() / (2 * math.pi),
        }
    stages = {
        "first": first,
        "second": second,
        "poles_hz": {name: pole / (2 * math.pi) for name, pole in poles.items()},
        "zero_hz": zero / (2 * math.pi),
    }
    return figures, stages


def predict(tables, point, spec):
    """Figures from the table values at the final sizes."""
    sizes = point.sizes
    current = currents(sizes, spec)
    gm, gds, cgg = small_signal(point, spec)
    cc = sizes["Cc"]
    crossover = spec.beta * gm["M1"] / cc
    loops, stages = loop_figures(point, spec, tables.extras)
    gain2, gain1 = loops["gain2"], loops["gain1"]
    first, second = stages["first"], stages["second"]

    # the margin posynomial's own figure at the result
    variables = make_variables()
    centre = variables.to_log(sizes)
    typical = device_monomials(variables, point, TYPICAL, spec)
    symbol = {name: variables.monomial(name) for name in variables.names}
    scales = crossover_scale(point, spec, tables.extras, typical, symbol, centre)
    posynomial = {
        setting.name: posynomial_margin(
            loop_terms(typical, symbol, spec, inn_network(spec, setting, tables.extras), centre, scales[setting.name]), centre
        )
        for setting in SETTINGS
    }

    kt = BOLTZMANN * spec.temperature
    noise = tables.extras["noise"]
    gamma1, gamma3 = noise["nfet_01v8_lvt"]["gamma"], noise["pfet_01v8_lvt"]["gamma"]
    white = 8 * kt * gamma1 / gm["M1"] * (1 + gamma3 / gamma1 * gm["M3"] / gm["M1"])
    area1 = sizes["W1"] * sizes["L1"] * 1e12
    area3 = sizes["W3"] * sizes["L3"] * 1e12

    def flicker(frequency):
        pair = noise["nfet_01v8_lvt"]
        mirror = noise["pfet_01v8_lvt"]
        return 2 * (
            pair["flicker"] / frequency ** pair["exponent"] / area1
            + mirror["flicker"] / frequency ** mirror["exponent"] / area3 * (gm["M3"] / gm["M1"]) ** 2
        )

    corner = math.exp(brentq(lambda logf: math.log(flicker(math.exp(logf)) / white), 0.0, math.log(1e9)))
    return {
        "gain_db": 20 * math.log10(first * second),
        "first_stage_db": 20 * math.log10(first),
        "second_stage_db": 20 * math.log10(second),
        "ugf_hz": gm["M1"] / (2 * math.pi * cc),
        "crossover_hz": crossover / (2 * math.pi),
        "phase_margin_deg": gain2["margin_deg"],
        "phase_margin_gain1_deg": gain1["margin_deg"],
        "posynomial_margin_deg": posynomial["gain2"],
        "posynomial_margin_gain1_deg": posynomial["gain1"],
        "loop_crossover_hz": gain2["crossover_hz"],
        "loop_crossover_gain1_hz": gain1["crossover_hz"],
        "second_pole_hz": stages["poles_hz"]["second"],
        "nulling_pole_hz": stages["poles_hz"]["nulling"],
        "mirror_pole_hz": stages["poles_hz"]["mirror"],
        "inn_pole_hz": gain2["inn_pole_hz"],
        "inn_pole_gain1_hz": gain1["inn_pole_hz"],
        "lead_zero_hz": gain2["lead_zero_hz"],
        "lead_zero_gain1_hz": gain1["lead_zero_hz"],
        "zero_hz": stages["zero_hz"],
        "slew_v_per_us": sizes["I5"] / cc * 1e-6,
        "noise_white_nv": math.sqrt(white) * 1e9,
        "flicker_corner_hz": corner,
        "gm1_us": gm["M1"] * 1e6,
        "gm6_us": gm["M6"] * 1e6,
        "supply_ua": (sizes["I5"] + sizes["I7"] + spec.bias_current) * 1e6,
        "vbn_v": point.typical["vbn"],
        "n1_v": point.typical["n1"],
        "tail_v": point.typical["tail"],
    }
