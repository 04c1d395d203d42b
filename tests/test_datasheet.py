from pathlib import Path

import pytest

from rebcon import datasheet
from rebcon.spice import SimulationError


@pytest.mark.parametrize("entries", [
    [("tt", 68.9), ("ss_cold", 67.6), ("ff_hot", 69.5)],
    [("ff_hot", 69.5), ("ss_cold", 67.6), ("tt", 68.9)],
])
def test_spread_in_either_order(entries):
    assert datasheet.spread(entries) == (67.6, 68.9, 69.5)


def test_spread_without_tt_has_no_typical():
    assert datasheet.spread([("ss_cold", 1.0), ("ff_hot", 2.0)]) == (1.0, None, 2.0)


def test_values_are_read(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nbandwidth,tt,223.7,MHz,schematic\nbandwidth,ss_cold,180.1,MHz,schematic\n")
    assert datasheet.read_values(tmp_path) == {"bandwidth": [("tt", 223.7), ("ss_cold", 180.1)]}


def test_missing_values_fail(tmp_path):
    with pytest.raises(SimulationError):
        datasheet.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbandwidth,tt,22x,MHz,schematic\n")
    with pytest.raises(SimulationError):
        datasheet.read_values(tmp_path)


def test_table_is_written_between_its_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# sheet\n\n{datasheet.START}\nold\n{datasheet.END}\n\nafter\n")
    datasheet.rewrite(document, ["| a |", "| b |"])
    assert document.read_text() == f"# sheet\n\n{datasheet.START}\n| a |\n| b |\n{datasheet.END}\n\nafter\n"


def test_a_document_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# sheet\n")
    with pytest.raises(SimulationError):
        datasheet.rewrite(document, ["| a |"])
