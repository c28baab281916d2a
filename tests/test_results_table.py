import json

import pytest

from reports import results_table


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
        write_run(tmp_path / name, [("thd", "tt", -93.2)])
    with pytest.raises(results_table.TableError, match="no values for row"):
        results_table.table(tmp_path)


def test_splice_needs_both_markers():
    text = "a\nBEGIN\nold\nEND\nb\n"
    assert results_table.splice(text, "BEGIN", "END", ["BEGIN", "new", "END"]) == "a\nBEGIN\nnew\nEND\nb\n"
    with pytest.raises(results_table.TableError):
        results_table.splice("a\nb\n", "BEGIN", "END", [])


def write_run(folder, rows, verdict="PASS", extracted=True):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{name},{where},{value},u,schematic\n" for name, where, value in rows))
    items = [{"name": name, "status": "pass"} for name, _, _ in rows]
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))
    (folder / "netlists" / "gs_core.spice").write_text("* gs_core, extracted by Magic\n" if extracted else "* gs_core\n")


def test_report_gives_verdict_status_and_netlist(tmp_path):
    write_run(tmp_path / "giant_swing", [("thd", "tt", -93.0)], verdict="FAIL", extracted=False)
    verdict, status, extracted, when = results_table.report(tmp_path, "giant_swing")
    assert (verdict, status, extracted) == ("FAIL", {"thd": "pass"}, False)
    assert results_table.source("thd", True) == "gs_core extracted, others schematic"
    assert results_table.source("thd", False) == "schematic"
    assert results_table.source("model_thd", True).startswith("model against")
    (tmp_path / "giant_swing" / "report.json").write_text("{}")
    with pytest.raises(results_table.TableError):
        results_table.report(tmp_path, "giant_swing")


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("tt gain=1", "tt"), ("ff_1v62_m40c gain=1.0", "ff_1v62_m40c"), ("tt, sample 3", "tt")])
def test_corner_of_a_place(where, corner):
    assert results_table.corner(where) == corner
