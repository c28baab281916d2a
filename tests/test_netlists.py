import re
from pathlib import Path

import pytest

from sizing.netlist import FINGERS, RZ_WIDTH, drawn

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# cell and instance names of each sized device
PLACES = {
    "M1": ("gs_input_stage", "XM1"),
    "M2": ("gs_input_stage", "XM2"),
    "M3": ("gs_input_stage", "XM3"),
    "M4": ("gs_input_stage", "XM4"),
    "M5": ("gs_input_stage", "XM5"),
    "M6": ("gs_output_stage", "XM6"),
    "M7": ("gs_output_stage", "XM7"),
    "MB": ("gs_bias", "XMB"),
    "RZ": ("gs_compensation", "XRZ"),
    "CC": ("gs_compensation", "XCC"),
}


def instances(cell):
    """name -> (model, parameters) of every kit device in a cell."""
    found = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if not models:
            continue  # an instance of one of the project's own cells
        model = models[0]
        parameters = dict(re.findall(r"(\w+)=([^\s]+)", line))
        found[fields[0]] = (model, parameters)
    return found


@pytest.fixture(scope="module")
def target(tables, nominal):
    return drawn(nominal.sizes, tables.extras)


@pytest.mark.parametrize("device", sorted(PLACES))
def test_cells_carry_the_sizers_sizes(target, device):
    cell, prefix = PLACES[device]
    fingers = {name: value for name, value in instances(cell).items() if re.fullmatch(prefix + "[A-H]?", name)}
    count, width, length = target[device]
    assert len(fingers) == count, f"{device}: {sorted(fingers)}"
    for name, (_, parameters) in fingers.items():
        assert float(parameters["w"]) == pytest.approx(width, abs=1e-4), name
        assert float(parameters["l"]) == pytest.approx(length, abs=1e-4), name
        assert "m" not in parameters, name


def test_every_mos_is_on_the_grid_with_junctions():
    for path in CELLS.glob("*.spice"):
        for name, (model, parameters) in instances(path.stem).items():
            if "fet" not in model:
                continue
            for key in ("w", "l"):
                value = float(parameters[key]) * 1000
                assert value == pytest.approx(round(value / 5) * 5, abs=1e-6), f"{path.name} {name} {key}"
            assert {"ad", "as", "pd", "ps"} <= set(parameters), f"{path.name} {name}"


def test_review_device_types():
    load = instances("gs_input_stage")
    output = instances("gs_output_stage")
    mirror = {model for name, (model, _) in load.items() if name[:3] in ("XM3", "XM4")}
    assert mirror == {"sky130_fd_pr__pfet_01v8_lvt"}
    assert {model for name, (model, _) in output.items() if name.startswith("XM6")} == {"sky130_fd_pr__pfet_01v8_lvt"}
    feedback = instances("gs_feedback")
    logic = ("XMG", "XMA", "XMB")
    switches = {model for name, (model, _) in feedback.items() if "fet" in model and not name.startswith(logic)}
    assert switches == {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
    gates = {model for name, (model, _) in feedback.items() if name.startswith(logic)}
    assert gates == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}

    # the slaved sink: replica fingers of M6 and M7, its switches mid-rail
    assert {model for name, (model, _) in output.items() if name.startswith("XMR6")} == {"sky130_fd_pr__pfet_01v8_lvt"}
    assert {model for name, (model, _) in output.items() if name.startswith(("XMR7", "XM7"))} == {"sky130_fd_pr__nfet_01v8"}
    replica = {name: parameters for name, (_, parameters) in output.items() if name.startswith(("XM6", "XMR6"))}
    assert len({(parameters["w"], parameters["l"]) for parameters in replica.values()}) == 1
    sink = {name: parameters for name, (_, parameters) in output.items() if name.startswith(("XM7", "XMR7"))}
    assert len({(parameters["w"], parameters["l"]) for parameters in sink.values()}) == 1
    assert len(replica) == 12 and len(sink) == 6


def test_string_and_shunt_units_are_equal():
    feedback = instances("gs_feedback")
    units = {name: parameters for name, (model, parameters) in feedback.items() if model.endswith("res_high_po")}
    assert sorted(units) == [f"XU{number}" for number in range(1, 10)]
    assert len({(parameters["w"], parameters["l"]) for parameters in units.values()}) == 1


def test_fingers_match_the_netlist_plan():
    assert set(FINGERS) <= set(PLACES)


def test_own_cells_have_no_multiplier():
    for path in CELLS.glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("X") and not any(field.startswith("sky130_fd_pr__") for field in line.split()):
                assert not re.search(r"\bm=", line), f"{path.name}: {line}"


# res_high_po widths that the kit characterises (um)
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def test_resistors_use_characterised_widths():
    for path in CELLS.glob("*.spice"):
        for name, (model, parameters) in instances(path.stem).items():
            if model == "sky130_fd_pr__res_high_po":
                width = float(parameters["w"])
                assert any(abs(width - allowed) < 1e-6 for allowed in RESISTOR_WIDTHS), f"{path.name} {name} w={width}"


def test_nulling_resistor_width_is_characterised():
    assert RZ_WIDTH in RESISTOR_WIDTHS
