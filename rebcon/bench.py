"""Command benches: trim the sample as a tester would, then run the plain deck at that code.

python3 -m rebcon.bench NAME, started by the sign-off run for one corner and sample.
REBCON_CODE=N skips the trim and runs code N (the 16-code sweep of `make codes`).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import figures, measure, netlist
from .deck import build, check_code, signoff_inputs
from .spice import ROOT, SimulationError, run, table
from .trim import chord, search

TRIM_CONDITIONS = (27.0, 1.2)


def trim(header, netlist_path, folder, provided=None):
    """The tester's search at 27 C and 1.2 V on the very netlist the corner run uses."""
    def measure(code):
        deck = build(ROOT / "benches" / "trim.sp", header, netlist_path, code=code,
                     conditions=TRIM_CONDITIONS, provided=provided)
        run(deck, folder, f"trim_code{code}")
        currents, v_in = figures.read(folder, "trim.txt", "v(in)")

        def read_voltage(_code, current):
            matches = [index for index, value in enumerate(currents) if abs(value - current) < 1e-9]
            if not matches:
                raise SimulationError(f"the trim deck did not force {current * 1e6:g} uA")
            return float(v_in[matches[0]])

        return chord(read_voltage, code)

    return search(measure)


def forced_code():
    """The code that REBCON_CODE forces, or None for the tester's search."""
    text = os.environ.get("REBCON_CODE", "")
    if not text:
        return None
    try:
        return check_code(int(text))
    except ValueError:
        raise ValueError(f"REBCON_CODE={text!r} is not a code from 0 to 15") from None


def tester_code(header, netlist_path, folder, provided=None):
    """The code that REBCON_CODE forces, else the tester's search; with the search's chord."""
    code = forced_code()
    if code is not None:
        return code, {"code": code}
    result = trim(header, netlist_path, folder, provided)
    return result.code, {"trim_rin_ohm": result.rin_ohm, "code": result.code}


# the core configuration hands over only the drawn cells; the deck takes the rest as schematics
CORE_CELLS = ("ccii", "rcomp")
DECKS = {"core": ("input",), "noise_contrib": ("ac", "noise_contrib")}


def run_trimmed(name, header, netlist_path, folder):
    if name not in figures.TRIMMED:
        raise SystemExit(f"unknown trimmed bench {name}; known: {', '.join(figures.TRIMMED)}")
    provided = CORE_CELLS if name == "core" else None
    code, values = tester_code(header, netlist_path, folder, provided)
    for deck_name in DECKS.get(name, (name,)):
        deck = build(ROOT / "benches" / f"{deck_name}.sp", header, netlist_path, code=code, provided=provided)
        run(deck, folder, deck_name)
    values.update(figures.TRIMMED[name](folder))
    return values


PHOTODIODE_CARD = "cj junction anode 10p"
PHOTODIODE_PF = (1, 2, 5, 10, 20, 30, 40, 50)


def photodiode_sweep(header, netlist_path, folder):
    """Bandwidth and transimpedance against the photodiode's capacitance, at the tester's code for 10 pF."""
    code, values = tester_code(header, netlist_path, folder)
    deck = build(ROOT / "benches" / "ac.sp", header, netlist_path, code=code)
    if deck.count(PHOTODIODE_CARD) != 1:
        raise SimulationError(f"the ac deck does not hold '{PHOTODIODE_CARD}' once")
    for picofarads in PHOTODIODE_PF:
        name = f"ac_{picofarads}pf"
        run(deck.replace(PHOTODIODE_CARD, f"cj junction anode {picofarads}p")
            .replace("wrdata ac.txt", f"wrdata {name}.txt"), folder, name)
        freq, out = figures.read(folder, f"{name}.txt", "v(out)")
        found = figures.ac_response(freq, out)
        values[f"bw_{picofarads}pf_mhz"] = found["bw_mhz"]
        values[f"zt_{picofarads}pf_dbohm"] = found["zt_dbohm"]
    return values


# the conveyor's two cells, by their instance path from the operating-point deck's top level
CONVEYOR = ((("xdut", "xcore", "xccii"), "ccii"), (("xdut", "xcore", "xccb"), "ccbias"))
STRUCTURE = ("benches/op.sp", "cells/rebcon.spice", "cells/ccii.spice", "cells/ccbias.spice")


def operating_point(header, netlist_path, folder):
    """X, Y, the dark current into the TIA and every conveyor device's saturation margin.

    The macro runs as the netlist gives it (a drawn cell extracted, with its devices
    renumbered and split), so the margins are not read from its devices. Each MOS of
    the schematic is replayed alone, at its schematic size, with the node voltages
    that the macro's run gave its drain, gate, source and bulk.
    """
    cells = netlist.subcircuits("\n".join((ROOT / path).read_text() for path in STRUCTURE))
    devices = [(chain, device) for chain, cell in CONVEYOR for device in netlist.mos_devices(cells, cell)]
    nodes = sorted({netlist.node_path(cells, list(chain), net) for chain, device in devices for net in device.nets}
                   - {"0"})
    deck = build(ROOT / "benches" / "op.sp", header, netlist_path)
    probe = "wrdata nodes.txt " + " ".join(f"v({node})" for node in nodes)
    run(deck.replace("\n.endc\n", f"\n{probe}\n.endc\n"), folder, "op")
    _, voltages = table(Path(folder) / "nodes.txt")
    volts = {"0": 0.0}
    for node in nodes:
        if f"v({node})" not in voltages:
            raise SimulationError(f"the operating point gave no voltage for {node}")
        volts[node] = float(voltages[f"v({node})"][0])

    lines = ["* conveyor devices replayed alone at the macro's node voltages", f".include {Path(header).resolve()}"]
    names = []
    for index, (chain, device) in enumerate(devices):
        terminals = []
        for role, net in zip("dgsb", device.nets):
            node = f"r{index}{role}"
            lines.append(f"v{node} {node} 0 dc {volts[netlist.node_path(cells, list(chain), net)]:.9g}")
            terminals.append(node)
        size = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"xr{index} {' '.join(terminals)} {device.model} {size}")
        names.append((f"sat_{chain[-1][1:]}_{device.name[1:]}", f"@n.xr{index}.n{device.model}[vsat]"))
    lines += [".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let {name} = {vector}" for name, vector in names]
    lines += ["wrdata margins.txt " + " ".join(name for name, _ in names), ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "replay")
    return figures.op(folder)


PATH_BLOCKS = ("bias", "ccbias", "ccii", "rcomp", "tia", "driver")
PATH_POINTS_MHZ = (1, 10, 100)


def split_supplies(text, rippled):
    """rebcon_core as rebcon_paths, each block on a supply pin of its own, and the line
    that places it in the fixture with the blocks in rippled on vdd and the rest on vq."""
    cells = netlist.subcircuits(text)
    top = cells.get("rebcon")
    if "rebcon_core" not in cells or top is None:
        raise SimulationError("cells/rebcon.spice has no rebcon_core or no rebcon")
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if words[:2] == [".subckt", "rebcon_core"]:
            inside = True
            lines.append(" ".join([".subckt", "rebcon_paths", *words[2:], *(f"vdd_{block}" for block in PATH_BLOCKS)]))
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            lines.append(".ends rebcon_paths")
            continue
        if inside and words and words[0][0].lower() == "x":
            block = words[-1].lower()
            if block not in PATH_BLOCKS or words.count("vdd") != 1:
                raise SimulationError(f"cannot give {words[0]} ({block}) a supply pin of its own")
            words[words.index("vdd")] = f"vdd_{block}"
            lines.append(" ".join(words))
            continue
        if inside:
            lines.append(raw)
    wiring = [instance for instance in top["instances"] if instance.model == "rebcon_core"]
    if len(wiring) != 1:
        raise SimulationError("rebcon does not place rebcon_core once")
    fixture = dict(zip(top["ports"], ["in", "out", "trim0", "trim1", "trim2", "trim3", "vq", "0"]))
    nets = [fixture.get(net, net) for net in wiring[0].nets]
    supplies = ["vdd" if block in rippled else "vq" for block in PATH_BLOCKS]
    lines.append(" ".join(["xdut", *nets, *supplies, "rebcon_paths"]))
    return "\n".join(lines)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def photodiode_admittance(freq, model=ROOT / "benches" / "photodiode.spice"):
    """Series admittance of the photodiode model (bond wire and junction), read from the
    decks' own model file, so that the split follows the model they use."""
    elements = {}
    for line in Path(model).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("cj", "rbond", "lbond"):
            elements[words[0].lower()] = spice_number(words[3])
    if len(elements) != 3:
        raise SimulationError(f"{model} does not hold cj, rbond and lbond")
    omega = 2j * np.pi * np.asarray(freq)
    return 1 / (elements["rbond"] + omega * elements["lbond"] + 1 / (omega * elements["cj"]))


def supply_paths(header, netlist_path, folder):
    """Supply to output at 1, 10 and 100 MHz with the ripple on each block's own pin alone, and on all.

    The run with every block rippled is split into the X path, X times the photodiode's
    admittance times the transimpedance (from the ac deck at the same code), and the rest,
    the complex difference.
    """
    code, values = tester_code(header, netlist_path, folder)
    deck = build(ROOT / "benches" / "psr_paths.sp", header, netlist_path, code=code)
    if deck.count("* PATHS\n") != 1:
        raise SimulationError("benches/psr_paths.sp does not hold its '* PATHS' line once")
    wiring = (ROOT / "cells" / "rebcon.spice").read_text()
    runs = {}
    for name, rippled in [*((block, (block,)) for block in PATH_BLOCKS), ("all", PATH_BLOCKS)]:
        text = deck.replace("* PATHS\n", split_supplies(wiring, rippled) + "\n")
        run(text.replace("wrdata paths.txt", f"wrdata paths_{name}.txt"), folder, f"paths_{name}")
        freq, out, supply, x = figures.read(folder, f"paths_{name}.txt", "v(out)", "v(vdd)", "v(in)")
        runs[name] = (freq, out / supply, x / supply)
        for point in PATH_POINTS_MHZ:
            values[f"{name}_{point}mhz_db"] = measure.db(abs(measure.at(freq, out / supply, point * 1e6)))

    run(build(ROOT / "benches" / "ac.sp", header, netlist_path, code=code), folder, "ac")
    ac_freq, transimpedance = figures.read(folder, "ac.txt", "v(out)")
    freq, total_gain, x_gain = runs["all"]
    for point in PATH_POINTS_MHZ:
        hertz = point * 1e6
        total = measure.at(freq, total_gain, hertz)
        x_ripple = measure.at(freq, x_gain, hertz)
        x_path = x_ripple * photodiode_admittance(hertz) * measure.at(ac_freq, transimpedance, hertz)
        values[f"x_{point}mhz_db"] = measure.db(x_ripple)
        values[f"xpath_{point}mhz_db"] = measure.db(x_path)
        values[f"rest_{point}mhz_db"] = measure.db(total - x_path)
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m rebcon.bench " + "|".join([*figures.TRIMMED, "op", "photodiode", "psr_paths"]))
    if argv[0] == "op":
        return figures.emit("rebcon.bench op", lambda: operating_point(*signoff_inputs()))
    if argv[0] == "photodiode":
        return figures.emit("rebcon.bench photodiode", lambda: photodiode_sweep(*signoff_inputs()))
    if argv[0] == "psr_paths":
        return figures.emit("rebcon.bench psr_paths", lambda: supply_paths(*signoff_inputs()))
    return figures.emit(f"rebcon.bench {argv[0]}", lambda: run_trimmed(argv[0], *signoff_inputs()))


if __name__ == "__main__":
    sys.exit(main())
