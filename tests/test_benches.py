import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_bench(tmp_path, bench, macro):
    benches = tmp_path / "benches"
    cells = tmp_path / "cells"
    benches.mkdir()
    cells.mkdir()
    for path in (ROOT / "benches").glob("*.sp*"):
        shutil.copy(path, benches)
    shutil.copy(macro, cells / "giant_swing.spice")

    # corner header after the title line, as the sign-off tool places it
    lines = (benches / f"{bench}.sp").read_text().splitlines()
    header = [f".lib {KIT} tt", ".temp 27", ".param vdd=1.8"]
    deck = benches / f"{bench}_tt.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=benches, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert len(values) == 1, f"expected one {name} line:\n{output[-2000:]}"
    return float(values[0])


def all_figures(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)]


@pytest.mark.parametrize("bench, name, count", [("supply", "idd_ua", 1), ("pd_current", "idd_pd_ua", 3)])
def test_supply_bench_reads_known_load(tmp_path, bench, name, count):
    output = run_bench(tmp_path, bench, ROOT / "tests/cases/supply_resistor_load.spice")

    # 100 uA through 18 kOhm plus the mirror's 10 uA, drawn and so positive
    assert all_figures(output, name) == pytest.approx([110.0] * count, abs=1.0)


def test_pd_current_reads_the_vin_pin(tmp_path):
    output = run_bench(tmp_path, "pd_current", ROOT / "tests/cases/supply_resistor_load.spice")

    # 60 kOhm from VIN to VCM: 0.2 V either way at gain -2, nothing with VIN at VCM
    assert all_figures(output, "pd_vin_ua") == pytest.approx([0.2 / 60e3 * 1e6] * 2, rel=0.01)
    assert all_figures(output, "pd_vin_mid_ua") == pytest.approx([0.0], abs=1e-3)
