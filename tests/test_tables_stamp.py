import json

import numpy as np
import pytest

from sizing import tables

CORNERS = ["tt", "ss_1v62_m40c"]


@pytest.fixture
def built(tmp_path):
    for path in tables.expected_files(CORNERS, tmp_path):
        if path.suffix == ".npz":
            np.savez(path, vgs=np.arange(4.0))
        else:
            path.write_text(json.dumps({"res_high_po": {}}))
    tables.write_stamp(CORNERS, tmp_path)
    return tmp_path


def test_stamp_matches_the_tables(built):
    assert tables.stale(CORNERS, built) is None
    assert tables.stale(["tt"], built) is None


@pytest.mark.parametrize("damage, message", [
    (lambda folder: tables.table_path(folder, "tt", "pfet_01v8").unlink(), "tt_pfet_01v8.npz is missing"),
    (lambda folder: tables.extras_path(folder).write_text("{"), "extras.json differs"),
    (lambda folder: tables.table_path(folder, "ss_1v62_m40c", "nfet_01v8_lvt").write_bytes(b"PK"), "differs"),
    (lambda folder: tables.stamp_path(folder).unlink(), "stamp.json is missing"),
    (lambda folder: tables.stamp_path(folder).write_text("garbled"), "unreadable"),
])
def test_deleted_or_damaged_table_is_stale(built, damage, message):
    damage(built)
    reason = tables.stale(CORNERS, built)
    assert reason is not None and message in reason


def test_a_corner_not_built_is_stale(built):
    assert "fs_1v62_85c" in tables.stale(CORNERS + ["fs_1v62_85c"], built)


def test_a_changed_script_is_stale(built):
    stamp = json.loads(tables.stamp_path(built).read_text())
    stamp["script"] = "0" * 64
    tables.stamp_path(built).write_text(json.dumps(stamp))
    assert "sizing/tables.py changed" in tables.stale(CORNERS, built)
