"""Writes cells/rcomp.spice, the Rcomp string and its tap selector. layout/rcomp.py reads the same constants."""

from pathlib import Path

# string
UNIT_W = 29.5
UNIT_L = 2.4
UNIT_OHM = 23.5
BASE_UNITS = 4
SEGMENT_UNITS = 4
CODES = 16

# selector
SWITCH_W = 48.0
SWITCH_L = 0.13
SWITCH_FINGERS = 8
INVERTER_NMOS_W = 0.3
INVERTER_PMOS_W = 0.6
INVERTER_L = 0.13

# gate line filters, capacitor sides by bit
FILTER_R_W = 0.5
FILTER_R_L = 292.0
FILTER_STRIPS = 4
FILTER_C1 = 21.5
FILTER_C2 = (6.8, 16.0, 19.0, 20.3)

BITS = CODES.bit_length() - 1
SEGMENTS = CODES - 1
STRIP_L = FILTER_R_L / FILTER_STRIPS
GROUP_NAMES = {2: "pair", 4: "quad", 8: "oct", 16: "hex"}

OUTPUT = Path(__file__).with_suffix(".spice")


def um(value):
    return f"{value:g}u"


def rppd(w, l):
    return f"rppd w={um(w)} l={um(l)} b=0"


def tap(index):
    return "zb" if index == SEGMENTS else f"tap{index}"


def base_node(index):
    return "vss" if index == BASE_UNITS else f"base{index}"


def unit_name(index):
    return chr(ord("a") + index)


def selector_node(level, index):
    """Output of switch pair index at tree level (0 at the taps)."""
    if level == BITS - 1:
        return "y"
    size = 2 ** (level + 1)
    name = "half" if size == CODES // 2 else GROUP_NAMES[size]
    return f"{name}{index}"


def selector_input(level, index):
    return tap(index) if level == 0 else selector_node(level - 1, index)


def filter_resistor(name, start, end):
    """One filter resistor as FILTER_STRIPS strips in series, named as the layout draws them."""
    if FILTER_STRIPS == 1:
        return [f"x{name} {start} {end} vss {rppd(FILTER_R_W, STRIP_L)}"]
    nodes = [start] + [f"{name}_{k}" for k in range(1, FILTER_STRIPS)] + [end]
    return [f"x{name}{unit_name(k)} {nodes[k]} {nodes[k + 1]} vss {rppd(FILTER_R_W, STRIP_L)}"
            for k in range(FILTER_STRIPS)]


def string_lines():
    unit = rppd(UNIT_W, UNIT_L)
    lines = [f"* base segment, {BASE_UNITS * UNIT_OHM:g} Ohm",
             f"* Every strip in the string is the same {um(UNIT_W)} x {um(UNIT_L)} unit ({UNIT_OHM} Ohm at tt), so base and",
             "* segments track. At 2.4 um the contact heads are about 10% of a strip."]
    for k in range(BASE_UNITS):
        start = "tap0" if k == 0 else base_node(k)
        lines.append(f"xrbase{k + 1} {start} {base_node(k + 1)} vss {unit}")

    count = {1: "one unit", 2: "two units", 3: "three units", 4: "four units", 5: "five units"}
    words = count.get(SEGMENT_UNITS, f"{SEGMENT_UNITS} units")
    lines += ["", f"* segments, {words} in parallel for {UNIT_OHM / SEGMENT_UNITS:.3g} Ohm a code"]
    for segment in range(1, SEGMENTS + 1):
        for k in range(SEGMENT_UNITS):
            lines.append(f"xrseg{segment}{unit_name(k)} {tap(segment)} {tap(segment - 1)} vss {unit}")
    return lines


def selector_lines():
    switch = f"sg13_lv_nmos w={um(SWITCH_W)} l={um(SWITCH_L)} ng={SWITCH_FINGERS}"
    lines = ["* selector tree, trim0 at the taps",
             f"* Every switch is {um(SWITCH_W)}/{um(SWITCH_L)}, 21 Ohm at ss_hot and 1.02 V of gate drive, so the four in",
             "* a path stay near 82 Ohm. One on switch puts about 80 fF of gate on its line."]
    for level in range(BITS):
        if level:
            lines.append("")
        for k in range(CODES >> level):
            gate = f"sel{level}" if k % 2 else f"sel{level}b"
            lines.append(f"xm{level}_{k} {selector_node(level, k // 2)} {gate} {selector_input(level, k)} vss {switch}")
    return lines


def inverter_lines():
    lines = ["* complement inverters", "* Minimum size, since they only charge their filter at power-up."]
    for bit in range(BITS):
        lines.append(f"xmn{bit} trim{bit}b trim{bit} vss vss sg13_lv_nmos w={um(INVERTER_NMOS_W)} l={um(INVERTER_L)}")
        lines.append(f"xmp{bit} trim{bit}b trim{bit} vdd vdd sg13_lv_pmos w={um(INVERTER_PMOS_W)} l={um(INVERTER_L)}")
    return lines


def filter_lines():
    lines = ["* gate line filters",
             "* A high gate line carries the supply ripple, and its switches' gate capacitance couples",
             "* it into the taps. Each line gets two RC sections of about 105 ns (150 kOhm, 0.7 pF),",
             "* which take 31 dB off at 10 MHz and still settle to 1% in 1.7 us at ss_hot. The second",
             "* capacitor makes up 0.7 pF with the line's own gate load, so it shrinks towards trim0.",
             "* Gate leakage of the eight trim0 switches holds their line up to 2% below vdd at ff_hot,",
             "* which costs under 1 Ohm of path."]
    if FILTER_STRIPS > 1:
        lines += [f"* Each {um(FILTER_R_L)} resistor is drawn as {FILTER_STRIPS} strips of {um(STRIP_L)} in series, and is written",
                  "* here strip by strip to match."]
    for bit in range(BITS):
        for side, suffix in (("t", ""), ("c", "b")):
            source = f"trim{bit}{suffix}"
            mid = f"mid{bit}{suffix}"
            line = f"sel{bit}{suffix}"
            lines += filter_resistor(f"rf{bit}{side}1", source, mid)
            lines.append(f"xcf{bit}{side}1 {mid} vss cap_cmim w={um(FILTER_C1)} l={um(FILTER_C1)}")
            lines += filter_resistor(f"rf{bit}{side}2", mid, line)
            lines.append(f"xcf{bit}{side}2 {line} vss cap_cmim w={um(FILTER_C2[bit])} l={um(FILTER_C2[bit])}")
        if bit < BITS - 1:
            lines.append("")
    return lines


def netlist():
    ports = " ".join(["zb", "y"] + [f"trim{bit}" for bit in range(BITS)] + ["vdd", "vss"])
    lines = ["* rcomp: trimmed compensation string with its tap selector, generated by cells/rcomp.py",
             "",
             f".subckt rcomp {ports}",
             ""]
    for group in (string_lines(), selector_lines(), inverter_lines(), filter_lines()):
        lines += group + [""]
    lines.append(".ends rcomp")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
