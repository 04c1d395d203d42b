"""Decks for a corner and sample: the bench text with the kit's header and our cells."""

import os
import re
from pathlib import Path

from .spice import ROOT, SimulationError

LEAF_CELLS = ("ccii", "ccbias", "rcomp", "tia", "driver", "bias")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
CODE = re.compile(r"^\s*\.param\s+code\s*=\s*\S+\s*$", re.IGNORECASE)


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 15:
        raise ValueError(f"trim code {code!r} is outside 0 to 15")
    return code


def _inline(path, seen, provided):
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"missing file {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1).strip("'\"")).resolve()
            if target.parent == (ROOT / "cells").resolve() and target.stem in provided:
                continue
            lines.extend(_inline(target, seen | {path}, provided))
        elif line.strip().lower() == ".end":
            continue
        else:
            lines.append(line)
    return lines


def build(bench, header, netlist, code=None, conditions=None, provided=None):
    """The text of a bench deck for one corner and sample.

    The leaf cells come from netlist (the file that the sign-off run hands a
    command bench) and the models from header. Other includes are copied in.
    conditions = (temp, vdd) moves the run away from its corner, as the trim
    at 27 C and 1.2 V must; the later cards win in ngspice. provided names the
    leaf cells that netlist holds (default all of them); the other cells are
    read from cells/ as schematics.
    """
    bench = Path(bench)
    body = _inline(bench, set(), LEAF_CELLS if provided is None else tuple(provided))
    title, body = body[0], body[1:]
    lines = [title, f".include {Path(header).resolve()}"]
    if conditions is not None:
        temp, vdd = conditions
        lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines.append(f".include {Path(netlist).resolve()}")
    for line in body:
        if CODE.match(line) and code is not None:
            line = f".param code={check_code(code)}"
        lines.append(line)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def signoff_inputs():
    """Header, netlist and run folder that the sign-off run hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off: " + ", ".join(missing) + " not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]))
