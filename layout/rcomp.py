"""Draws the Rcomp cell into build/gds/rcomp.gds: klayout -zz -r layout/rcomp.py (KLAYOUT_PATH at the kit)."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from draw import Drawing, Mos, um  # noqa: E402

spec = importlib.util.spec_from_file_location("rcomp_netlist", ROOT / "cells" / "rcomp.py")
shape = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shape)

OUTPUT = ROOT / "build" / "gds" / "rcomp.gds"

# string array: one column a code, one row a parallel unit
GAP = 4.0
BAR = 2.0
PITCH = shape.UNIT_W + GAP
ROW_PITCH = shape.UNIT_L + 3.0
ROWS = shape.SEGMENT_UNITS
COLUMNS = shape.SEGMENTS + 3
HEAD = 0.43
VIA_PITCH = 0.48

# selector tree
LEVEL_PITCH = 14.0
TOP_BAR_Y = -4.0
TRACK = 1.0
SPINE = 2.0

# gate lines and filters
BUS_PITCH = 2.0
LINE_PITCH = shape.STRIP_L + 4.5
STRIP_PITCH = 2.0
FILTER_X = 1.0
CAP_GAP = 2.5
RISER_STEP = 1.5

if shape.BASE_UNITS != shape.SEGMENT_UNITS:
    raise RuntimeError("the array puts one base unit in each row, so BASE_UNITS must equal SEGMENT_UNITS")

drawing = Drawing("rcomp")


def unit(x, y, width, length, rotation=0):
    return drawing.place("rppd", x, y, rotation, w=um(width), l=um(length), b="0")


def column_x(column):
    return column * PITCH


def gap_x(column):
    """Centre of the gap right of a column."""
    return column_x(column) + shape.UNIT_W + GAP / 2


def boundary_span(index):
    """Head metal below row index; the joined heads of two rows between them."""
    if index == 0:
        return -HEAD - 1.0, -0.13
    low = (index - 1) * ROW_PITCH + shape.UNIT_L + 0.13
    if index == ROWS:
        return low, low + HEAD + 1.0 - 0.13
    return low, index * ROW_PITCH - 0.13


def boundary_net(column, index):
    """Net of a column's head metal at a boundary; column 0 and the last are dummies."""
    if column in (0, COLUMNS - 1):
        return "vss"
    if column == 1:
        return "tap0" if index == 0 else shape.base_node(index)
    segment = column - 1
    low, high = segment - 1, segment
    return shape.tap(low) if index % 2 == low % 2 else shape.tap(high)


def gap_net(column):
    """Net of the bar in the gap right of a column."""
    if column in (0, COLUMNS - 1):
        return "vss"
    return shape.tap(column - 1)


# string
string_top = boundary_span(ROWS)[1]
string_bottom = boundary_span(0)[0]
for column in range(COLUMNS):
    x = column_x(column)
    for row in range(ROWS):
        unit(x, row * ROW_PITCH, shape.UNIT_W, shape.UNIT_L)
    for index in range(ROWS + 1):
        net = boundary_net(column, index)
        low, high = boundary_span(index)
        left, right = x, x + shape.UNIT_W
        if column > 0 and gap_net(column - 1) == net:
            left = gap_x(column - 1)
        if column == 0:
            left = -GAP / 2
        if gap_net(column) == net:
            right = gap_x(column)
        drawing.box("Metal1", left, low, right, high)

        # A unit's current runs along its head metal, so Metal2 is strapped over every head.
        if column not in (0, COLUMNS - 1):
            drawing.box("Metal2", x, low, x + shape.UNIT_W, high)
            vias = int((shape.UNIT_W - 1.0 + VIA_PITCH - 0.19) / VIA_PITCH)
            rows = 2 if high - low > 1.5 else 1
            drawing.via(x + shape.UNIT_W / 2, (low + high) / 2, "Metal1", "Metal2", columns=vias, rows=rows)

# tap bars, and the vss spines at both ends
for column in range(COLUMNS):
    x = gap_x(column)
    drawing.box("Metal1", x - BAR / 2, string_bottom, x + BAR / 2, string_top)
left_spine = -GAP / 2
drawing.box("Metal1", left_spine - SPINE / 2, string_bottom, left_spine + SPINE / 2, string_top)


# selector tree
def level_row(level):
    """Bottom of the active area of a tree level's switches."""
    finger = shape.SWITCH_W / shape.SWITCH_FINGERS
    return TOP_BAR_Y - Mos.BAR - 0.4 - finger - level * LEVEL_PITCH


def vss_track(level):
    return level_row(level) - 3.1


def output_track(level):
    return level_row(level) - 5.1


switch_x = {}
for k in range(shape.CODES):
    switch_x[(0, k)] = gap_x(k + 1)
for level in range(1, shape.BITS):
    for k in range(shape.CODES >> level):
        switch_x[(level, k)] = (switch_x[(level - 1, 2 * k)] + switch_x[(level - 1, 2 * k + 1)]) / 2

switch_params = dict(w=um(shape.SWITCH_W), l=um(shape.SWITCH_L), ng=str(shape.SWITCH_FINGERS))
strip_left, _, strip_right, _ = drawing.extent("nmos", "Metal1", **switch_params)
gate_verticals = []
for (level, k), centre in sorted(switch_x.items()):
    y = level_row(level)
    x = centre - (strip_left + strip_right) / 2
    device = Mos(drawing, "nmos", x, y, shape.SWITCH_W, shape.SWITCH_L, shape.SWITCH_FINGERS)
    high_y = (device.high[1] + device.high[3]) / 2
    low_y = (device.low[1] + device.low[3]) / 2

    # input from the tap bar or the track above
    if level == 0:
        drawing.box("Metal1", centre - BAR / 2, device.high[1], centre + BAR / 2, string_bottom)
    else:
        drawing.wire("Metal1", [(centre, high_y), (centre, output_track(level - 1))], 0.5)
        drawing.via(centre, output_track(level - 1), "Metal1", "Metal2", columns=2)

    # output to the track below
    drawing.wire("Metal1", [(centre, low_y), (centre, output_track(level))], 0.5)
    drawing.via(centre, output_track(level), "Metal1", "Metal2", columns=2)

    # substrate tie beside the switch
    tie_x = device.right + 0.8
    drawing.tie(tie_x, y + 1.0, 1.0, 2.0)
    drawing.wire("Metal1", [(tie_x + 0.5, y + 2.0), (tie_x + 0.5, vss_track(level))], 0.5)
    drawing.via(tie_x + 0.5, vss_track(level), "Metal1", "Metal2", columns=2)

    # gate contact up to Metal3
    drawing.via(*device.gate, "Metal1", "Metal3")
    gate_verticals.append((device.gate[0], device.gate[1], f"sel{level}" if k % 2 else f"sel{level}b"))

right_spine = gap_x(COLUMNS - 1)
tree_left = left_spine - SPINE / 2
tree_right = right_spine + SPINE / 2
for level in range(shape.BITS):
    drawing.box("Metal2", tree_left, vss_track(level) - TRACK / 2, tree_right, vss_track(level) + TRACK / 2)
    for k in range(shape.CODES >> (level + 1)):
        x1 = switch_x[(level, 2 * k)]
        x2 = switch_x[(level, 2 * k + 1)]
        drawing.box("Metal2", x1 - 0.5, output_track(level) - TRACK / 2, x2 + 0.5, output_track(level) + TRACK / 2)
    for spine in (left_spine, right_spine):
        drawing.via(spine, vss_track(level), "Metal1", "Metal2", columns=2)

# vss bar of the first gap and the right spine down to the tree
drawing.box("Metal1", gap_x(0) - BAR / 2, vss_track(0), gap_x(0) + BAR / 2, string_bottom)
drawing.via(gap_x(0), vss_track(0), "Metal1", "Metal2", columns=2)
drawing.box("Metal1", right_spine - SPINE / 2, vss_track(shape.BITS - 1), right_spine + SPINE / 2, string_bottom)


# gate line buses
lines = []
for bit in range(shape.BITS):
    lines += [f"sel{bit}", f"sel{bit}b"]
bus_top = output_track(shape.BITS - 1) - 3.0
bus_y = {line: bus_top - index * BUS_PITCH for index, line in enumerate(lines)}
for line, y in bus_y.items():
    drawing.box("Metal2", tree_left + SPINE + 1.0, y - TRACK / 2, tree_right, y + TRACK / 2)
for x, y, line in gate_verticals:
    drawing.wire("Metal3", [(x, y), (x, bus_y[line])], 0.5)
    drawing.via(x, bus_y[line], "Metal2", "Metal3", columns=2)


# complement inverters
bus_bottom = min(bus_y.values())
inverter_y = bus_bottom - 6.0
vss_rail = inverter_y - 3.0
vdd_rail = inverter_y - 5.0
filter_top = vdd_rail - 8.0
strips = 2 * shape.FILTER_STRIPS


# Each line lies on its side: the strips run along x, stacked downwards from strip 0, and the
# serpentine ends on the right, where the source comes in, the mid node and the line leave.
def line_x(index):
    """Left end of a line's strip bodies."""
    return FILTER_X + index * LINE_PITCH


def strip_y(strip):
    """Centre of a strip, strip 0 at the top."""
    return filter_top - shape.FILTER_R_W / 2 - strip * STRIP_PITCH


def head_x(index, right=True):
    return line_x(index) + shape.STRIP_L + 0.28 if right else line_x(index) - 0.28


def tap_x(index):
    """Column right of the heads where the source, mid node and line are taken."""
    return head_x(index) + 1.2


for bit in range(shape.BITS):
    true_line = 2 * bit
    complement_line = 2 * bit + 1
    x = tap_x(true_line) + 0.9
    nmos = Mos(drawing, "nmos", x, inverter_y, shape.INVERTER_NMOS_W, shape.INVERTER_L, 1)
    pmos = Mos(drawing, "pmos", x + 4.0, inverter_y, shape.INVERTER_PMOS_W, shape.INVERTER_L, 1)

    # shared gate, input down to the true line
    drawing.box("GatPoly", nmos.gate[0], nmos.gate[1] - 0.15, pmos.gate[0], nmos.gate[1] + 0.15)
    input_x = nmos.gate[0]
    drawing.wire("Metal1", [(input_x, nmos.gate[1]), (input_x, strip_y(0)), (head_x(true_line), strip_y(0))], 0.3)
    drawing.label("Metal1", f"trim{bit}", input_x, nmos.gate[1] - 1.0, size=0.2)

    # output across to the complement line
    out_y = pmos.high[3] + 1.5
    drawing.box("Metal1", nmos.high[0], nmos.high[1], nmos.high[2], pmos.high[3])
    drawing.box("Metal1", nmos.high[0], pmos.high[1], pmos.high[2], pmos.high[3])
    drawing.wire("Metal1", [(pmos.high[2] - 0.15, pmos.high[3]), (pmos.high[2] - 0.15, out_y)], 0.3)
    drawing.via(pmos.high[2] - 0.15, out_y, "Metal1", "Metal2")
    target = tap_x(complement_line)
    drawing.wire("Metal2", [(pmos.high[2] - 0.15, out_y), (target, out_y)], 0.5)
    drawing.via(target, out_y, "Metal1", "Metal2")
    drawing.wire("Metal1", [(target, out_y), (target, strip_y(0)), (head_x(complement_line), strip_y(0))], 0.3)

    # supplies and ties
    drawing.wire("Metal1", [(nmos.low[0] + 0.08, nmos.low[1]), (nmos.low[0] + 0.08, vss_rail)], 0.3)
    drawing.via(nmos.low[0] + 0.08, vss_rail, "Metal1", "Metal2")
    drawing.wire("Metal1", [(pmos.low[0] + 0.08, pmos.low[1]), (pmos.low[0] + 0.08, vdd_rail)], 0.3)
    drawing.via(pmos.low[0] + 0.08, vdd_rail, "Metal1", "Metal2")
    tie_x = x - 3.0
    drawing.tie(tie_x, inverter_y - 0.5, 1.0, 1.0)
    drawing.wire("Metal1", [(tie_x + 0.5, inverter_y), (tie_x + 0.5, vss_rail)], 0.3)
    drawing.via(tie_x + 0.5, vss_rail, "Metal1", "Metal2")
    well_x = pmos.right + 1.0
    drawing.well_tie(well_x, inverter_y - 0.2, 1.0, 1.0)
    drawing.box("NWell", pmos.centre - 0.8, inverter_y - 0.6, well_x + 1.4, inverter_y + 1.2)
    drawing.wire("Metal1", [(well_x + 0.5, inverter_y + 0.3), (well_x + 0.5, vdd_rail)], 0.3)
    drawing.via(well_x + 0.5, vdd_rail, "Metal1", "Metal2")

rail_right = max(tree_right, tap_x(2 * shape.BITS - 1) + RISER_STEP + 1.0)
drawing.box("Metal2", tree_left, vss_rail - TRACK / 2, rail_right, vss_rail + TRACK / 2)
drawing.box("Metal2", tree_left + SPINE + 1.0, vdd_rail - TRACK / 2, rail_right, vdd_rail + TRACK / 2)
drawing.via(left_spine, vss_rail, "Metal1", "Metal2", columns=2)
drawing.label("Metal2", "vdd", rail_right - 1.0, vdd_rail)


# filter strips, caps and their vss rail
middle = shape.FILTER_STRIPS - 1
mid_y = (strip_y(middle) + strip_y(middle + 1)) / 2
line_y = strip_y(strips - 1)
cap_top = strip_y(strips - 1) - shape.FILTER_R_W / 2 - 1.0 - CAP_GAP
cap_rail = cap_top - max([shape.FILTER_C1, *shape.FILTER_C2]) - 3.0
sel_verticals = []
for line_index, line in enumerate(lines):
    bit = line_index // 2
    for strip in range(strips):
        unit(line_x(line_index) + shape.STRIP_L, strip_y(strip) - shape.FILTER_R_W / 2,
             shape.FILTER_R_W, shape.STRIP_L, rotation=1)

    # jumpers alternate between the left and right heads
    for strip in range(strips - 1):
        x = head_x(line_index, right=strip % 2 == 1)
        drawing.box("Metal1", x - 0.15, strip_y(strip + 1), x + 0.15, strip_y(strip))

    # mid node on the jumper between the two resistors, line at the last strip
    right = head_x(line_index)
    tap = tap_x(line_index)
    drawing.wire("Metal1", [(right, mid_y), (tap, mid_y)], 0.3)
    drawing.via(tap, mid_y, "Metal1", "TopMetal1", columns=2, rows=2)
    drawing.wire("Metal1", [(right, line_y), (tap, line_y)], 0.3)
    drawing.via(tap, line_y, "Metal1", "TopMetal1", columns=2, rows=2)
    sel_verticals.append((tap, line_y, line))

    # capacitors below, top plate first
    first_x = line_x(line_index)
    second_x = first_x + shape.FILTER_C1 + CAP_GAP
    c2 = shape.FILTER_C2[bit]
    drawing.place("cmim", first_x, cap_top - shape.FILTER_C1, w=um(shape.FILTER_C1), l=um(shape.FILTER_C1))
    drawing.place("cmim", second_x, cap_top - c2, w=um(c2), l=um(c2))
    first_centre = first_x + shape.FILTER_C1 / 2
    second_centre = second_x + c2 / 2
    drawing.wire("TopMetal1", [(tap, mid_y), (first_centre, mid_y), (first_centre, cap_top - 2.0)], 2.0)
    drawing.wire("TopMetal1", [(tap, line_y), (second_centre, line_y), (second_centre, cap_top - 2.0)], 2.0)
    for x, side in ((first_x, shape.FILTER_C1), (second_x, c2)):
        drawing.box("Metal5", x + side / 2 - 1.0, cap_top - side, x + side / 2 + 1.0, cap_rail)
        drawing.via(x + side / 2, cap_rail, "Metal2", "Metal5", columns=2, rows=2)

drawing.box("Metal2", tree_left, cap_rail - TRACK / 2, rail_right, cap_rail + TRACK / 2)
drawing.via(left_spine, cap_rail, "Metal1", "Metal2", columns=2)

# gate lines up to their buses
# A line's riser steps right of its tap, and further off any switch gate riser that comes down
# past its bus.
for x, y, line in sel_verticals:
    blocked = [gate_x for gate_x, _, gate_line in gate_verticals if bus_y[gate_line] < bus_y[line]]
    for step in range(1, 40):
        riser = x + step * RISER_STEP
        if all(abs(riser - gate_x) > 1.5 for gate_x in blocked):
            break
    else:
        raise RuntimeError(f"no room for the riser of {line}")
    drawing.wire("Metal3", [(x, y), (riser, y), (riser, bus_y[line])], 0.5)
    drawing.via(riser, bus_y[line], "Metal2", "Metal3", columns=2)
    if riser + 1.0 > tree_right:
        drawing.box("Metal2", tree_right - 1.0, bus_y[line] - TRACK / 2, riser + 1.0, bus_y[line] + TRACK / 2)

# left spine runs the whole height
drawing.box("Metal1", left_spine - SPINE / 2, cap_rail - TRACK / 2, left_spine + SPINE / 2, string_bottom)

# ports
drawing.label("Metal1", "zb", gap_x(COLUMNS - 2), string_top - 1.0)
y_x = (switch_x[(shape.BITS - 1, 0)] + switch_x[(shape.BITS - 1, 1)]) / 2
drawing.label("Metal2", "y", y_x, output_track(shape.BITS - 1))
drawing.label("Metal1", "vss", left_spine, string_top - 1.0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
drawing.save(OUTPUT)
