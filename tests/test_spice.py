import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rebcon import deck, figures, spice

CASES = Path(__file__).parent / "cases"
HAVE_NGSPICE = shutil.which("ngspice") is not None


def test_figures_are_read():
    text = "noise\nzt_dbohm = 69.1\n  bw_mhz = 2.5e2 \nNote: done\n"
    assert spice.figures(text) == {"zt_dbohm": 69.1, "bw_mhz": 250.0}


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures("bw_mhz = 25O\n")


def test_complex_table_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(out) v(out) v(in)\n 1e6 3 4 0.5\n 2e6 1 -1 0.25\n")
    scale, vectors = spice.table(path)
    assert list(scale) == [1e6, 2e6]
    assert vectors["v(out)"][0] == 3 + 4j
    assert vectors["v(in)"][1] == 0.25


@pytest.mark.parametrize("name", ["garbled_ac.txt", "short_row_ac.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures.ac(tmp_path)


def test_missing_vector_fails(tmp_path):
    (tmp_path / "ac.txt").write_text(" frequency v(in) v(in)\n 1e6 1 0\n 1e7 1 0\n")
    with pytest.raises(spice.SimulationError):
        figures.ac(tmp_path)


def test_missing_pdk_root_stops_the_run(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.kit_root()


def test_missing_model_files_stop_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="model"):
        spice.kit_root()


@pytest.mark.skipif(not HAVE_NGSPICE, reason="ngspice is not installed")
def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run((CASES / "bad_deck.sp").read_text(), tmp_path, "bad")


def test_deck_takes_cells_from_the_netlist_and_sets_the_code(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    text = deck.build(spice.ROOT / "benches" / "ac.sp", header, netlist, code=11)
    assert f".include {header}" in text
    assert f".include {netlist}" in text
    assert "cells/ccii.spice" not in text
    assert ".subckt rebcon" in text
    assert ".subckt photodiode" in text
    codes = [line for line in text.splitlines() if line.startswith(".param code")]
    assert codes and all(line == ".param code=11" for line in codes)
    assert text.count("\n.end\n") == 1


def test_trim_conditions_follow_the_header(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 105\n.param vdd=1.08\n")
    netlist.write_text("* cells\n")
    lines = deck.build(spice.ROOT / "benches" / "trim.sp", header, netlist, code=8,
                       conditions=(27.0, 1.2)).splitlines()
    assert lines.index(".temp 27") > lines.index(f".include {header}")
    assert lines.index(".param vdd=1.2") > lines.index(f".include {header}")


@pytest.mark.parametrize("code", [16, -1])
def test_deck_refuses_a_code_outside_the_range(tmp_path, code):
    (tmp_path / "h").write_text("")
    with pytest.raises(ValueError):
        deck.build(spice.ROOT / "benches" / "ac.sp", tmp_path / "h", tmp_path / "h", code=code)


def test_bench_without_signoff_inputs_fails(monkeypatch, capsys):
    from rebcon import bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["ac"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_startup_refuses_a_dead_bias(tmp_path):
    time = np.linspace(0, 31e-6, 3101)
    (tmp_path / "startup_op.txt").write_text(" a v(out) i(vsupply)\n 1 0.5 -4e-3\n")
    for name in ("startup_fast.txt", "startup_slow.txt"):
        rows = "\n".join(f" {t:.6e} 0.9 -1e-6" for t in time)
        (tmp_path / name).write_text(" time v(out) i(vsupply)\n" + rows + "\n")
    with pytest.raises(spice.SimulationError, match="ramp"):
        figures.startup(tmp_path)


def test_startup_of_a_live_bias(tmp_path):
    (tmp_path / "startup_op.txt").write_text(" a v(out) i(vsupply)\n 1 0.5 -4e-3\n")
    for name, ramp, stop in (("startup_fast.txt", 1e-6, 31e-6), ("startup_slow.txt", 100e-6, 130e-6)):
        time = np.linspace(0, stop, 6001)
        out = np.where(time < ramp, 0.0, 0.5 * (1 - np.exp(-(time - ramp) / 1e-6)))
        rows = "\n".join(f" {t:.9e} {v:.9e} -4e-3" for t, v in zip(time, out))
        (tmp_path / name).write_text(" time v(out) i(vsupply)\n" + rows + "\n")
    values = figures.startup(tmp_path)
    assert values["settle_us"] == pytest.approx(np.log(50), rel=0.03)


def test_startup_refuses_a_dead_operating_point(tmp_path):
    (tmp_path / "startup_op.txt").write_text(" a v(out) i(vsupply)\n 1 0.02 -3e-6\n")
    with pytest.raises(spice.SimulationError, match="live"):
        figures.startup(tmp_path)


@pytest.mark.parametrize("margins", [(0.05, -0.02, 0.03), (0.03, -0.02, 0.05)])
def test_operating_point_takes_the_smallest_margin_in_either_order(tmp_path, margins):
    names = " ".join(f"sat_d{index}" for index in range(len(margins)))
    values = " ".join(str(value) for value in margins)
    (tmp_path / "op.txt").write_text(" a v(in) v(xdut.xcore.y) i(v.xdut.vdark)\n 1 0.21 0.04 -1.5e-5\n")
    (tmp_path / "margins.txt").write_text(f" a {names}\n 1 {values}\n")
    result = figures.op(tmp_path)
    assert result["sat_margin_v"] == pytest.approx(-0.02)
    assert result["level_shift_v"] == pytest.approx(0.17)
    assert result["dark_ua"] == pytest.approx(-15)


def test_operating_point_without_the_dark_probe_fails(tmp_path):
    (tmp_path / "op.txt").write_text(" a v(in) v(xdut.xcore.y)\n 1 0.21 0.04\n")
    (tmp_path / "margins.txt").write_text(" a sat_d0\n 1 0.05\n")
    with pytest.raises(spice.SimulationError, match="vdark"):
        figures.op(tmp_path)


def test_operating_point_without_margins_fails(tmp_path):
    (tmp_path / "op.txt").write_text(" a v(in) v(xdut.xcore.y) i(v.xdut.vdark)\n 1 0.21 0.04 2e-6\n")
    with pytest.raises(spice.SimulationError):
        figures.op(tmp_path)
    (tmp_path / "margins.txt").write_text(" a v(in)\n 1 0.2\n")
    with pytest.raises(spice.SimulationError):
        figures.op(tmp_path)


def test_a_deck_that_fails_under_klu_is_run_again_without_it(tmp_path, monkeypatch):
    calls = []

    def fake(deck, folder, name):
        calls.append(deck)
        if ".option klu" in deck:
            raise spice.SimulationError("operating point failed")
        return "done"

    monkeypatch.setattr(spice, "_run_once", fake)
    assert spice.run("* t\n.option klu\n.end\n", tmp_path, "t") == "done"
    assert len(calls) == 2 and ".option klu" not in calls[1]


def test_a_failing_deck_without_klu_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake(deck, folder, name):
        calls.append(deck)
        raise spice.SimulationError("operating point failed")

    monkeypatch.setattr(spice, "_run_once", fake)
    with pytest.raises(spice.SimulationError):
        spice.run("* t\n.end\n", tmp_path, "t")
    assert len(calls) == 1


def fake_ngspice(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "prepare", lambda folder: tmp_path)
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout=log, stderr=""))


def test_a_failed_operating_point_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "Note: Starting source stepping\nWarning: source stepping failed\nv = 1\n")
    with pytest.raises(spice.SimulationError, match="source stepping failed"):
        spice._run_once("* t\n.end\n", tmp_path, "t")


def test_source_stepping_that_converges_passes(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "Note: Starting source stepping\nSupplies reduced to   0.0000%\nv = 1\n")
    assert "v = 1" in spice._run_once("* t\n.end\n", tmp_path, "t")
