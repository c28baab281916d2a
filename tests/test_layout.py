import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gs_core.py"


def draw(tmp_path, *arguments):
    command = [sys.executable, str(SCRIPT), "--out", str(tmp_path / "gs_core.gds"), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def cells_copy(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    return folder


def test_draws_within_the_budget(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "within the 4000 um2 budget" in result.stdout
    assert (tmp_path / "gs_core.gds").stat().st_size > 0


def test_over_the_budget_fails(tmp_path):
    result = draw(tmp_path, "--budget", "1000")
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    assert "over the 1000 um2 budget" in result.stderr


def remove_device(folder):
    path = folder / "gs_input_stage.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("XM1A")) + "\n")


def remove_enable(folder):
    path = folder / "gs_output_stage.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("XMRE")) + "\n")


def lengthen_replica(folder):
    path = folder / "gs_output_stage.spice"
    path.write_text(path.read_text().replace("XMR7B R7 R7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.64",
                                             "XMR7B R7 R7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.27 l=2.7"))


def strip_width(folder):
    path = folder / "gs_output_stage.spice"
    lines = path.read_text().splitlines()
    index = next(n for n, line in enumerate(lines) if line.startswith("XM6A"))
    lines[index] = lines[index].replace(" w=", " width=")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: shutil.rmtree(folder), "no folder"),
    (lambda folder: (folder / "gs_compensation.spice").unlink(), "cannot read"),
    (remove_device, "no device XM1A"),
    (strip_width, "XM6A has no numeric w and l"),
    (remove_enable, "no device XMRE"),
    (lengthen_replica, "differ in size"),
])
def test_bad_cells_fail_in_one_line(tmp_path, damage, message):
    folder = cells_copy(tmp_path)
    damage(folder)
    result = draw(tmp_path, "--cells", str(folder))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
