"""Reading our own hand-written subcircuits: instances, their nets and the hierarchy above them."""

import re
from dataclasses import dataclass

from .spice import SimulationError

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
SIZE = re.compile(r"^(\w+)=(\S+)$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


TOP = ""


def subcircuits(text):
    """Ports and instances of every subcircuit in a SPICE text, by name (lower case).

    The instances outside any subcircuit go under the name TOP, with no ports.
    """
    found, current = {TOP: {"ports": [], "instances": []}}, TOP
    for raw in text.splitlines():
        line = raw.strip()
        match = SUBCKT.match(line)
        if match:
            current = match.group(1).lower()
            found[current] = {"ports": match.group(2).split(), "instances": []}
            continue
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".ends"):
            current = TOP
            continue
        if line[0].lower() != "x":
            continue
        words = line.split()
        params = {}
        while words and SIZE.match(words[-1]):
            key, value = SIZE.match(words.pop()).groups()
            params[key.lower()] = value
        if len(words) < 3:
            raise SimulationError(f"unreadable instance line '{line}'")
        found[current]["instances"].append(Instance(words[0], words[1:-1], words[-1].lower(), params))
    return found


def mos_devices(cells, cell):
    """The MOS instances of one subcircuit, with drain, gate, source and bulk nets."""
    if cell not in cells:
        raise SimulationError(f"no subcircuit {cell}")
    devices = [instance for instance in cells[cell]["instances"] if instance.model in MOS_MODELS]
    for device in devices:
        if len(device.nets) != 4:
            raise SimulationError(f"{device.name} has {len(device.nets)} terminals, not 4")
    return devices


def node_path(cells, chain, net):
    """The ngspice name of a net of the innermost subcircuit of chain.

    chain lists the instance names from the top level inwards, as
    ["xdut", "xcore", "xccii"]. A port of a subcircuit is the net that it is wired
    to one level up; any other net is named by the instance path, as
    xdut.xcore.xccii.n, and a net of the top level by itself.
    """
    parents = [TOP]
    for name in chain:
        instance = find(cells, parents[-1], name)
        parents.append(instance.model)
    return _resolve(cells, chain, parents, net)


def find(cells, cell, name):
    if cell not in cells:
        raise SimulationError(f"no subcircuit {cell}")
    for instance in cells[cell]["instances"]:
        if instance.name == name:
            return instance
    raise SimulationError(f"no instance {name} in {cell or 'the top level'}")


def _resolve(cells, chain, parents, net):
    if not chain:
        return net
    cell = parents[-1]
    if cell not in cells:
        raise SimulationError(f"no subcircuit {cell}")
    ports = cells[cell]["ports"]
    if net in ports:
        wiring = find(cells, parents[-2], chain[-1])
        if len(wiring.nets) != len(ports):
            raise SimulationError(f"{chain[-1]} has {len(wiring.nets)} nets for the {len(ports)} ports of {cell}")
        return _resolve(cells, chain[:-1], parents[:-1], wiring.nets[ports.index(net)])
    return ".".join(chain) + "." + net
