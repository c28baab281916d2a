import math
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .devices import FIT_STEP, Fit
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
# violations under 0.5% are left out of the merit: the true violation after a step is of
# second order in the step, and counting it would reject steps that the next pass repairs
MERIT_ALLOWANCE = 5e-3
# extrapolation of the last two steps, once they are small
EXTRAPOLATE_BELOW = 0.3
RATE_RANGE = (-0.9, -0.1)
# converged when a refit at the result moves no size by more than 0.5%
MOVE_TOLERANCE = math.log(1.005)
# the last pass's fits are a little off at its own solution; 1% is well inside the margins
FINAL_TOLERANCE = 0.01
MAX_PASSES = 8


class PredictionError(RuntimeError):
    pass


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    gain_db: float = 70.0
    ugf: float = 10e6
    slew: float = 8e6
    phase_margin: float = 70.0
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
VARIABLES = (
    ("W1", 1e-6, 0.42, 400.0),
    ("L1", 1e-6, 0.35, 4.0),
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


def operating_point(tables, sizes, spec, span=FIT_STEP):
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
    centre = mirror_factors(density["MB"], length["MB"])
    by_density = [mirror_factors(density["MB"] * factor, length["MB"]) for factor in (step, 1 / step)]
    by_length = [mirror_factors(density["MB"], length["MB"] * factor) for factor in (step, 1 / step)]
    for index, name in enumerate(("k5", "k7")):
        point.nodes[name] = Fit(
            centre[index],
            math.log(by_density[0][index] / by_density[1][index]) / (2 * span),
            math.log(by_length[0][index] / by_length[1][index]) / (2 * span),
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


def loop_terms(devices, symbol, spec, network):
    """Crossover over each pole as posynomials, and over the lead zero as a monomial."""
    gm1, gm6 = devices["M1"]["gm"], devices["M6"]["gm"]
    cc, rz = symbol["Cc"], symbol["Rz"]
    crossover = spec.beta * gm1 / cc
    c1 = devices["M6"]["cgg"] + spec.n1_wire
    c2 = spec.load_capacitance
    second = crossover * (c1 * c2 / cc + c1 + c2) / gm6
    nulling = crossover * rz * c1
    inn = crossover * network.pole(devices["M1"]["cgg"])
    lead = crossover * network.zero()
    return crossover, second, nulling, inn, lead


MAXIMUM_MARGIN_ANGLE = math.radians(80.0)


def margin_tangent(spec, crossover, lead, centre):
    """tan(90 - PM + the lead's phase) as a monomial in the crossover about the centre.

    The lead zero's phase cannot enter a posynomial, so it widens the target angle; its slope
    in the crossover is kept, so a pass sees the lead fall as the crossover falls."""
    ratio = lead.value(centre)
    angle = math.radians(90.0 - spec.phase_margin) + math.atan(ratio)

    # a start far above the lead zero would take the angle past 90 degrees, where the tangent
    # turns negative and its log undefined, so the angle is held below that and the bound only
    # tightens; the optimum lies far under the cap
    if angle > MAXIMUM_MARGIN_ANGLE:
        return Monomial.constant(math.tan(MAXIMUM_MARGIN_ANGLE))
    slope = ratio / (1 + ratio * ratio) / (math.sin(angle) * math.cos(angle))
    return Monomial.constant(math.tan(angle)) * (crossover / crossover.value(centre)) ** slope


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

    # phase margin in each gain setting, three poles and the lead zero; dropping the cubic
    # term and the nulling resistor's zero keeps it conservative
    for setting in SETTINGS:
        network = inn_network(spec, setting, tables.extras)
        crossover, second_pole, nulling, inn, lead = loop_terms(typical, symbol, spec, network)
        tangent = margin_tangent(spec, crossover, lead, centre)
        problem.at_most_one(
            f"phase_margin {setting.name}",
            (second_pole + nulling + inn) / tangent + second_pole * nulling + nulling * inn + inn * second_pole,
        )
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

        # a least violation that the trust region does not limit is the tables' own
        edge = (np.abs(steps - trust) < 1e-9) & (solution.y > lower_bound + 1e-9) & (solution.y < upper_bound - 1e-9)
        if not solution.feasible and not edge.any():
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
        new_point, new_problem = refit(solution.y)
        merit = problem.merit(y, weight, MERIT_ALLOWANCE)
        predicted = merit - problem.merit(solution.y, weight, MERIT_ALLOWANCE)
        actual = merit - new_problem.merit(solution.y, weight, MERIT_ALLOWANCE)
        ratio = actual / predicted if predicted > 1e-9 else 1.0
        record.update({"predicted": predicted, "actual": actual, "ratio": ratio})

        if ratio < RATIO_SHRINK:
            trust = max(min(trust, move) / 2, TRUST_SMALLEST)
        elif ratio > RATIO_GROW and move > 0.9 * trust:
            trust = min(2 * trust, TRUST_LARGEST)
        record["accepted"] = ratio > RATIO_ACCEPT
        if not record["accepted"]:
            continue

        # Near the result the passes close in geometrically, often alternating, because a
        # monomial has none of the tables' curvature. The rate r of two accepted steps in a
        # row puts the fixed point at step / (1 - r) from y, so the pass goes there.
        step = solution.y - y
        target = solution.y
        if previous is not None and move < EXTRAPOLATE_BELOW:
            rate = float(step @ previous / (previous @ previous))
            if RATE_RANGE[0] < rate < RATE_RANGE[1]:
                target = np.clip(y + step / (1 - rate), lower_bound, upper_bound)
                record["extrapolated"] = 1 / (1 - rate)
                new_point, new_problem = refit(target)
        previous = step
        y, point, problem = target, new_point, new_problem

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


def predict(tables, point, spec):
    """Figures from the table values at the final sizes."""
    sizes = point.sizes
    current = currents(sizes, spec)
    centre = {name: point.fits[TYPICAL][name][0] for name in DEVICES}
    gm = {name: centre[name]["gm_id"] * current[name] for name in DEVICES}
    gds = {name: centre[name]["gds_id"] * current[name] for name in DEVICES}
    cgg = {name: centre[name]["cgg_w"] * widths(sizes)[name] * 1e6 for name in DEVICES}

    first = gm["M1"] / (gds["M1"] + gds["M3"])
    second = gm["M6"] / (gds["M6"] + gds["M7"] + 1 / spec.load_resistance)
    cc, rz = sizes["Cc"], sizes["Rz"]
    crossover = spec.beta * gm["M1"] / cc
    c1 = cgg["M6"] + spec.n1_wire
    c2 = spec.load_capacitance
    poles = {
        "dominant": 1 / (cc * gm["M6"] / (gds["M1"] + gds["M3"]) / (gds["M6"] + gds["M7"] + 1 / spec.load_resistance)),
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

    margins = {}
    for setting in SETTINGS:
        network = inn_network(spec, setting, tables.extras)
        frequency = np.logspace(4, 9, 2001)
        below = np.abs(loop_gain(frequency, network)) < 1
        if below[0] or not below.any():
            raise PredictionError(f"{setting.name}: the predicted loop gain does not fall through 1 between 10 kHz and 1 GHz")
        index = int(np.argmax(below))
        found = brentq(lambda logf: abs(loop_gain(math.exp(logf), network)) - 1, math.log(frequency[index - 1]), math.log(frequency[index]))
        phase = np.unwrap(np.angle(loop_gain(np.append(frequency[:index], math.exp(found)), network)))
        margins[setting.name] = (math.exp(found), 180 + math.degrees(phase[-1]), 1 / network.pole(pair), 1 / network.zero())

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
        "phase_margin_deg": margins["gain2"][1],
        "phase_margin_gain1_deg": margins["gain1"][1],
        "loop_crossover_hz": margins["gain2"][0],
        "loop_crossover_gain1_hz": margins["gain1"][0],
        "second_pole_hz": poles["second"] / (2 * math.pi),
        "nulling_pole_hz": poles["nulling"] / (2 * math.pi),
        "mirror_pole_hz": poles["mirror"] / (2 * math.pi),
        "inn_pole_hz": margins["gain2"][2] / (2 * math.pi),
        "inn_pole_gain1_hz": margins["gain1"][2] / (2 * math.pi),
        "lead_zero_hz": margins["gain2"][3] / (2 * math.pi),
        "lead_zero_gain1_hz": margins["gain1"][3] / (2 * math.pi),
        "zero_hz": zero / (2 * math.pi),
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
