import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


@pytest.mark.parametrize("values", [[("tt", 62.0), ("ff", 58.4)], [("ff", 58.4), ("tt", 62.0)]])
def test_worst_of_a_minimum_row_in_either_order(values):
    assert results_table.worst(values, {"name": "pm", "min": 55}) == ("ff", 58.4)


@pytest.mark.parametrize("values", [[("tt", -0.7), ("ss", 0.9)], [("ss", 0.9), ("tt", -0.7)]])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(values):
    assert results_table.worst(values, {"name": "function", "min": -5, "max": 5}) == ("ss", 0.9)


@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_of_a_reported_row_is_its_largest(values):
    assert results_table.worst(values, {"name": "offset"}) == ("b", 2.0)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt,-93.2,dBc,schematic\nthd,ss,nan,dBc,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)
    path.write_text("row,where,value,unit,netlist\nthd,tt,-9x,dBc,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "missing.csv")


def test_a_row_without_values_fails(tmp_path):
    for name in results_table.CONFIGURATIONS:
        folder = tmp_path / name / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\nthd,tt,-93.2,dBc,schematic\n")
    with pytest.raises(results_table.TableError, match="no values for row"):
        results_table.table(tmp_path)


def test_splice_needs_both_markers():
    text = "a\nBEGIN\nold\nEND\nb\n"
    assert results_table.splice(text, "BEGIN", "END", ["BEGIN", "new", "END"]) == "a\nBEGIN\nnew\nEND\nb\n"
    with pytest.raises(results_table.TableError):
        results_table.splice("a\nb\n", "BEGIN", "END", [])
