"""Command benches: trim the sample as a tester would, then run the plain deck at that code.

python3 -m rebcon.bench NAME, started by the sign-off run for one corner and sample.
REBCON_CODE=N skips the trim and runs code N (the 16-code sweep of `make codes`).
"""

import os
import sys

from . import figures
from .deck import build, check_code, signoff_inputs
from .spice import ROOT, SimulationError, run
from .trim import chord, search

TRIM_CONDITIONS = (27.0, 1.2)


def trim(header, netlist, folder, provided=None):
    """The tester's search at 27 C and 1.2 V on the very netlist the corner run uses."""
    def measure(code):
        deck = build(ROOT / "benches" / "trim.sp", header, netlist, code=code,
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


# the core configuration hands over only the drawn cells; the deck takes the rest as schematics
CORE_CELLS = ("ccii", "rcomp")
DECKS = {"core": ("input",), "noise_contrib": ("ac", "noise_contrib")}


def run_trimmed(name, header, netlist, folder):
    if name not in figures.TRIMMED:
        raise SystemExit(f"unknown trimmed bench {name}; known: {', '.join(figures.TRIMMED)}")
    provided = CORE_CELLS if name == "core" else None
    values = {}
    code = forced_code()
    if code is None:
        result = trim(header, netlist, folder, provided)
        code = result.code
        values["trim_rin_ohm"] = result.rin_ohm
    values["code"] = code
    for deck_name in DECKS.get(name, (name,)):
        deck = build(ROOT / "benches" / f"{deck_name}.sp", header, netlist, code=code, provided=provided)
        run(deck, folder, deck_name)
    values.update(figures.TRIMMED[name](folder))
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m rebcon.bench " + "|".join(figures.TRIMMED))
    return figures.emit(f"rebcon.bench {argv[0]}", lambda: run_trimmed(argv[0], *signoff_inputs()))


if __name__ == "__main__":
    sys.exit(main())
