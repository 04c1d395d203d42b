from pathlib import Path

import numpy as np
import pytest

from rebcon import bench, netlist, spice

CASES = Path(__file__).parent / "cases"


def cells():
    return netlist.subcircuits((CASES / "hierarchy.sp").read_text())


def test_ports_resolve_to_the_nets_above():
    found = cells()
    assert netlist.node_path(found, ["xdut", "xinner"], "p") == "in"
    assert netlist.node_path(found, ["xdut", "xinner"], "q") == "xdut.mid"
    assert netlist.node_path(found, ["xdut", "xinner"], "vss") == "0"
    assert netlist.node_path(found, ["xdut"], "b") == "out"


def test_inner_nets_are_named_by_the_instance_path():
    assert netlist.node_path(cells(), ["xdut", "xinner"], "n1") == "xdut.xinner.n1"
    assert netlist.node_path(cells(), ["xdut"], "mid") == "xdut.mid"


def test_mos_devices_keep_terminal_order_and_sizes():
    devices = netlist.mos_devices(cells(), "inner")
    assert [device.name for device in devices] == ["xm2", "xm3"]
    assert devices[0].nets == ["n1", "p", "vss", "vss"]
    assert devices[1].params == {"w": "8u", "l": "0.13u", "ng": "2"}


def test_unknown_instance_or_cell_fails():
    with pytest.raises(spice.SimulationError):
        netlist.node_path(cells(), ["xdut", "xmissing"], "p")
    with pytest.raises(spice.SimulationError):
        netlist.mos_devices(cells(), "missing_cell")


def test_mos_with_missing_terminal_fails():
    broken = netlist.subcircuits(".subckt bad a b\nxm1 a b sg13_lv_nmos w=1u l=1u\n.ends bad\n")
    with pytest.raises(spice.SimulationError):
        netlist.mos_devices(broken, "bad")


def split(rippled, text=None):
    from rebcon.bench import split_supplies
    return split_supplies(text or (CASES / "split_supplies.sp").read_text(), rippled)


def test_each_block_gets_its_own_supply_pin():
    lines = split(("tia",)).splitlines()
    assert lines[0].split()[-6:] == ["vdd_bias", "vdd_ccbias", "vdd_ccii", "vdd_rcomp", "vdd_tia", "vdd_driver"]
    assert "xbias nb vdd_bias vss bias" in lines
    assert "xtia gate z out nb vdd_tia vss tia" in lines
    assert any(line.startswith("cwz z vss") for line in lines)


def test_only_the_rippled_blocks_sit_on_vdd():
    placed = split(("tia",)).splitlines()[-1].split()
    assert placed[:9] == ["xdut", "in", "out", "trim0", "trim1", "trim2", "trim3", "vq", "0"]
    assert placed[11:17] == ["vq", "vq", "vq", "vq", "vdd", "vq"]
    assert split(("bias", "tia")).splitlines()[-1].split()[11:17] == ["vdd", "vq", "vq", "vq", "vdd", "vq"]


def test_a_block_without_one_supply_pin_fails():
    text = (CASES / "split_supplies.sp").read_text().replace("xbias nb vdd vss bias", "xbias nb vss vss bias")
    with pytest.raises(spice.SimulationError):
        split(("tia",), text)
    with pytest.raises(spice.SimulationError):
        split(("tia",), "* no top level\n")


# SPICE numbers and the photodiode model that the supply-path split reads

@pytest.mark.parametrize("text, value", [("10", 10.0), ("1n", 1e-9), ("10p", 1e-11), ("10meg", 1e7), ("2.5e-3", 2.5e-3)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_photodiode_admittance_from_a_model_file():
    expected = 1 / (20 + 2j * np.pi * 1e8 * 2e-9 + 1 / (2j * np.pi * 1e8 * 5e-12))
    assert bench.photodiode_admittance(1e8, CASES / "photodiode_model.spice") == pytest.approx(expected)


def test_photodiode_model_without_its_bond_wire_is_refused(tmp_path):
    model = tmp_path / "photodiode.spice"
    model.write_text(".subckt photodiode pad junction anode\ncj junction anode 5p\n.ends photodiode\n")
    with pytest.raises(spice.SimulationError):
        bench.photodiode_admittance(1e8, model)
