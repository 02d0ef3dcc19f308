"""Tests of the common-centroid check of the core layout."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "check_centroid.py"
spec = importlib.util.spec_from_file_location("check_centroid", SCRIPT)
check_centroid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_centroid)


def write_row(path, names, width=2.0):
    """Write a top cell with one named 1 x width um instance for each name, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, 1))
    top = layout.create_cell("core")
    for index, name in enumerate(names):
        properties = layout.properties_id([[check_centroid.NAME_PROPERTY, name]])
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(index * (width + 0.5), 0)), properties)
    layout.write(str(path))
    return check_centroid.instances(str(path))


def test_abba_between_dummies_passes(tmp_path):
    found = write_row(tmp_path / "abba.gds", ["A_dummy_1", "A_1", "B_1", "B_2", "A_2", "A_dummy_2"])
    assert check_centroid.check_pair(found, "A", "B") == []


def test_abab_is_off_centroid_by_one_pitch(tmp_path):
    found = write_row(tmp_path / "abab.gds", ["A_dummy_1", "A_1", "B_1", "A_2", "B_2", "A_dummy_2"])
    problems = check_centroid.check_pair(found, "A", "B")
    assert len(problems) == 1 and "off centroid by 2.500 um" in problems[0]


def test_the_check_is_the_same_with_the_pair_named_in_either_order(tmp_path):
    found = write_row(tmp_path / "baab.gds", ["A_dummy_1", "B_1", "A_1", "B_2", "A_2", "A_dummy_2"])
    forward = check_centroid.check_pair(found, "A", "B")
    backward = check_centroid.check_pair(found, "B", "A")
    assert forward and backward
    assert "off centroid by 2.500 um" in forward[0] and "off centroid by 2.500 um" in backward[0]


def test_a_missing_end_dummy_fails(tmp_path):
    found = write_row(tmp_path / "nodummy.gds", ["A_dummy_1", "A_1", "B_1", "B_2", "A_2"])
    assert check_centroid.check_pair(found, "A", "B") == ["A/B: no dummy at one end"]


def test_unequal_unit_counts_fail(tmp_path):
    found = write_row(tmp_path / "count.gds", ["A_dummy_1", "A_1", "B_1", "B_2", "A_dummy_2"])
    assert check_centroid.check_pair(found, "A", "B") == ["A/B: 1 and 2 units"]


def test_a_pair_that_is_not_drawn_fails(tmp_path):
    found = write_row(tmp_path / "empty.gds", ["C_1", "C_2"])
    assert check_centroid.check_pair(found, "A", "B") == ["A/B: 0 and 0 units"]


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        check_centroid.main(str(tmp_path / "absent.gds"))


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        check_centroid.main(str(path))
