import math

import klayout.db as db
import pytest

from rebcon import rules

ACTIV, PSD, CONT, NWELL = rules.ACTIV, rules.PSD, rules.CONT, rules.NWELL


def drawn(*shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def nplus(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def tie(x, y, contact=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contact:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def lub_count(*groups):
    layout, cell = drawn(*[shape for group in groups for shape in group])
    return len(rules.lub_violations(layout, cell))


# LU.b

# The distance runs from the far side of the 1 um N+ square to the near side of the tie.

@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_tie_beside_nplus(distance, expected):
    assert lub_count(nplus(0, 0), tie(distance, 0)) == expected
    assert lub_count(nplus(0, 0), tie(-distance, 0)) == expected


@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_tie_on_the_diagonal(distance, expected):
    # a square reach would pass 21 um on the diagonal, up to 28 um
    offset = distance / math.sqrt(2)
    assert lub_count(nplus(0, 0), tie(offset, offset)) == expected


def test_far_end_of_a_long_area_counts():
    assert lub_count(nplus(0, 0, width=30.0), tie(-2, 0)) == 1
    assert lub_count(nplus(0, 0, width=18.0), tie(-2, 0)) == 0


def test_tie_needs_a_contact():
    assert lub_count(nplus(0, 0), tie(3, 0, contact=False)) == 1


def test_tie_in_a_well_does_not_count():
    assert lub_count(nplus(0, 0), tie(3, 0), [(NWELL, (2, -1, 5, 2))]) == 1


def test_nplus_in_a_well_is_not_checked():
    assert lub_count(nplus(0, 0), [(NWELL, (-1, -1, 2, 2))]) == 0


def test_pplus_is_not_nplus():
    assert lub_count([(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]) == 0


def test_each_far_area_counts_once_in_either_order():
    assert lub_count(nplus(0, 0), nplus(60, 0), tie(3, 0)) == 1
    assert lub_count(nplus(60, 0), nplus(0, 0), tie(57, 0)) == 1
    assert lub_count(nplus(0, 0), nplus(60, 0), nplus(120, 0), tie(3, 0)) == 2


# wide-line spacing

def pair(layer, width, space, run, length=None, neighbour=0.2):
    """A line of the given width and, beside it, a narrow line over the given run."""
    length = length or run + 4
    line = (layer, (0, 0, length, width))
    beside = (layer, (2, width + space, 2 + run, width + space + neighbour))
    return drawn(line, beside)


def wide_count(*args, **keywords):
    layout, cell = pair(*args, **keywords)
    return len(rules.wide_space_violations(layout, cell))


METAL1 = rules.METALS["Metal1"]
TOP = rules.METALS["TopMetal2"]


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_space(space, expected):
    assert wide_count(METAL1, 0.5, space, 5.0) == expected


@pytest.mark.parametrize("width, expected", [(0.29, 0), (0.31, 1)])
def test_metal1_width(width, expected):
    assert wide_count(METAL1, width, 0.21, 5.0) == expected


@pytest.mark.parametrize("run, expected", [(0.99, 0), (1.01, 1)])
def test_metal1_run(run, expected):
    assert wide_count(METAL1, 0.5, 0.21, run, length=6.0) == expected


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_space(name, space, expected):
    assert wide_count(rules.METALS[name], 0.5, space, 5.0) == expected


@pytest.mark.parametrize("width, expected", [(0.38, 0), (0.40, 1)])
def test_upper_metal_width(width, expected):
    assert wide_count(rules.METALS["Metal2"], width, 0.23, 5.0) == expected


@pytest.mark.parametrize("run, expected", [(0.99, 0), (1.01, 1)])
def test_upper_metal_run(run, expected):
    assert wide_count(rules.METALS["Metal3"], 0.5, 0.23, run, length=6.0) == expected


@pytest.mark.parametrize("name", ["Metal1", "Metal4"])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.1, 1), (10.1, 0.61, 10.1, 0), (9.9, 0.59, 10.1, 0), (10.1, 0.59, 9.9, 0)])
def test_very_wide_line(name, width, space, run, expected):
    assert wide_count(rules.METALS[name], width, space, run, length=16.0) == expected


@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 50.1, 1), (5.1, 5.1, 50.1, 0), (4.9, 4.9, 50.1, 0), (5.1, 4.9, 49.9, 0)])
def test_top_metal2(width, space, run, expected):
    assert wide_count(TOP, width, space, run, length=56.0, neighbour=2.0) == expected


def test_narrow_part_of_a_wide_polygon_is_narrow():
    # the wide part ends before the neighbour's run, so only 0.18 um applies there
    layout, cell = drawn((METAL1, (0, 0, 3, 1)), (METAL1, (3, 0, 10, 0.2)), (METAL1, (4, 0.41, 9, 0.61)))
    assert rules.wide_space_violations(layout, cell) == []


def test_space_is_reported():
    layout, cell = pair(METAL1, 0.5, 0.21, 5.0)
    (layer, space, _, _), = rules.wide_space_violations(layout, cell)
    assert layer == "Metal1"
    assert space == pytest.approx(0.21)


# the command

def config(folder, layout, extra=""):
    path = folder / "core.toml"
    path.write_text(f'[library]\ncells = ["cell"]\nlayout = "{layout}"\n{extra}')
    return path


def test_command_prints_counts(tmp_path, capsys):
    layout, _ = drawn(*nplus(0, 0), *nplus(60, 0), *tie(3, 0), (METAL1, (0, 5, 10, 5.5)), (METAL1, (1, 5.71, 9, 5.91)))
    layout.write(str(tmp_path / "cell.gds"))
    assert rules.main([str(config(tmp_path, tmp_path / "{cell}.gds"))]) == 0
    out = capsys.readouterr().out
    assert "lub_violations = 1" in out
    assert "wide_space_violations = 1" in out


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(config(tmp_path, tmp_path / "absent.gds"))]) == 1
    assert "= 0" not in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path, capsys):
    (tmp_path / "cell.gds").write_bytes(b"not a layout\n")
    assert rules.main([str(config(tmp_path, tmp_path / "cell.gds"))]) == 1
    assert "= 0" not in capsys.readouterr().out


def test_gds_without_the_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "cell.gds"))
    assert rules.main([str(config(tmp_path, tmp_path / "cell.gds"))]) == 1
    assert "= 0" not in capsys.readouterr().out


def test_undrawn_cell_fails(tmp_path, capsys):
    layout, _ = drawn(*nplus(0, 0), *tie(3, 0))
    layout.write(str(tmp_path / "cell.gds"))
    extra = '[[cell]]\nname = "cell"\nlayout = ""\n'
    assert rules.main([str(config(tmp_path, tmp_path / "cell.gds", extra))]) == 1
    assert "= 0" not in capsys.readouterr().out


def test_cell_missing_from_the_run_netlist_fails(tmp_path, monkeypatch, capsys):
    layout, _ = drawn(*nplus(0, 0), *tie(3, 0))
    layout.write(str(tmp_path / "cell.gds"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert rules.main([str(config(tmp_path, tmp_path / "cell.gds"))]) == 1
    assert "= 0" not in capsys.readouterr().out

    netlist.write_text("* cell\n.subckt cell a b\n.ends cell\n")
    assert rules.main([str(config(tmp_path, tmp_path / "cell.gds"))]) == 0
    assert "lub_violations = 0" in capsys.readouterr().out
