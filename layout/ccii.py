"""Draws the conveyor cell into build/gds/ccii.gds: klayout -zz -r layout/ccii.py (KLAYOUT_PATH at the kit)."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from draw import Drawing, Mos, read_subckt, size_um, um  # noqa: E402

NETLIST = ROOT / "cells" / "ccii.spice"
OUTPUT = ROOT / "build" / "gds" / "ccii.gds"

# wiring
TRACK = 0.6
TRACK_PITCH = 1.1
RAIL = 2.0
WIRE = 0.3
JUMPER = 0.5
SPACE = 0.4
SLIDE = 0.6
BAR_TAP = 6.0

# columns
OVERHANG = 1.1
GAP = 0.45
TIE = 1.0
# The kit's deck wants 3.2 um of p-well between wells on different nets (NBL.c), which this
# gap leaves between the islands.
ISLAND_GAP = 4.0
MAX_PART = 24.0
TIE_EVERY = 5
RPPD_MIN = 0.5
# from an rppd body to another or to a tie, for the blocks around it (Sal.b, EXTB.c)
RPPD_SPACE = 0.85
MIN_FINGER = 0.15

# matched groups, each transistor with its own source resistor
SOURCES = {"xpt": "xrpt", "xpz": "xrpz", "xpb": "xrpb"}
MIRRORS = {"xmd": "xrmd", "xmz": "xrmz", "xmb": "xrmb"}
SHUNTS = {"xsx": "xrsx", "xmzs": "xrmzs", "xmbs": "xrmbs"}

# tracks of each channel, bottom to top
# A channel lists the nets of the row below it first, then the nets both rows share, then those of
# the row above, so drops from the two sides can only cross where they carry a shared net.
SOURCE_TRACKS = ["spt", "spz", "spb", "sls", "plsf", "pf"]
DRAIN_TRACKS = ["g", "d", "z", "w", "vss", "y", "gf"]
# The middle row's outputs and the NMOS row's drains meet on separate tracks joined by jumpers,
# because the NMOS row's units drop a wire every few um and leave no room to step around a drop
# from below.
OUTPUT_TRACKS = ["zb", "vss", "gl", "x", "dzs"]
COPY_TRACKS = ["x", "dzs", "z", "w", "gl", "gls"]
MIRROR_TRACKS = ["smd", "smz", "smb"]
SHUNT_TRACKS = ["ssx", "smzs", "smbs"]

ports, instances = read_subckt(NETLIST, "ccii")
drawing = Drawing("ccii")


def snap(value):
    """Nearest point of the kit's 5 nm drawing grid."""
    return round(value * 200) / 200


def transistor(name):
    """Width and length in um, and the drain, gate and source nets."""
    nets, model, params = instances[name]
    if not model.startswith("sg13_lv_"):
        raise RuntimeError(f"{name} is a {model}, not a transistor")
    return size_um(params["w"]), size_um(params["l"]), nets[:3]


def resistor(name):
    nets, model, params = instances[name]
    if model != "rppd":
        raise RuntimeError(f"{name} is a {model}, not an rppd")
    return size_um(params["w"]), size_um(params["l"]), nets[:2]


def far_end(name, near):
    ends = resistor(name)[2]
    if near not in ends:
        raise RuntimeError(f"{name} does not reach {near}")
    return ends[1] if ends[0] == near else ends[0]


def kind(name):
    return "pmos" if instances[name][1].endswith("pmos") else "nmos"


def bulk(name):
    return instances[name][0][3]


def fingers_of(name):
    return int(instances[name][2].get("ng", "1"))


def finger(name):
    """A transistor's finger width in um, as the schematic gives it (w over ng)."""
    return transistor(name)[0] / fingers_of(name)


def split_resistor(name, device, width):
    """The share of a device's source resistor that a piece of the given width carries, as (w, l).

    A share under the kit's narrowest rppd is drawn at that width. It keeps the unit's length,
    because LVS merges parallel resistors only at one length.
    """
    res_width, res_length, _ = resistor(name)
    share = res_width * width / transistor(device)[0]
    return max(snap(share), RPPD_MIN), res_length


def units(group):
    """Unit counts of a matched group, and its pieces as {item: (device, width, fingers, resistor w, l)}.

    Every device is drawn as whole units at the group's narrowest finger. A device that the
    netlist sizes off the grid of units gets one narrower piece for the rest (item "DEVICE/rest"),
    which goes to the middle of the row.
    """
    names = list(group)
    per_unit = math.gcd(*(fingers_of(name) for name in names))
    if per_unit % 2 == 0 and sum(fingers_of(name) // per_unit % 2 for name in names) > 1:
        per_unit //= 2
    unit = min(finger(name) for name in names) * per_unit
    counts = {}
    pieces = {}
    for name, res in group.items():
        width = transistor(name)[0]
        counts[name] = int(width / unit + 1e-6)
        pieces[name] = (name, unit, per_unit, *split_resistor(res, name, unit))
        # The rest is drawn even where LVS would pass without it, because a size off the grid of
        # units is a deliberate trim of the current.
        rest = round((width - counts[name] * unit) / per_unit, 2) * per_unit
        if rest > 0.005:
            if rest / per_unit < MIN_FINGER:
                raise RuntimeError(f"{name} leaves {rest:g} um over {counts[name]} units, too narrow to draw")
            pieces[f"{name}/rest"] = (name, rest, per_unit, *split_resistor(res, name, rest))
    if sum(counts.values()) > 120:
        raise RuntimeError(f"no reasonable unit for {names}: {counts}")
    return counts, pieces


def centroid(counts, rests=()):
    """Symmetric row of unit names, outer to inner and back, so every group shares one centre."""
    keyed = []
    for order, (name, count) in enumerate(counts.items()):
        keyed += [((index + 0.5) / (count // 2), order, name) for index in range(count // 2)]
    half = [name for _, _, name in sorted(keyed)]
    middle = [name for name, count in counts.items() if count % 2]
    return half, middle + list(rests)


def with_ties(half, middle):
    """Dummies at both ends and tie columns spread symmetrically, counted from the centre."""
    side = []
    for index, item in enumerate(reversed(["dummy"] + half)):
        if (index + TIE_EVERY // 2 + len(middle)) % TIE_EVERY == 0 and index:
            side.append("tie")
        side.append(item)
    side = ["tie"] + side[::-1]
    return side + middle + side[::-1]


def parts(name):
    """Split a wide device into parts of at most MAX_PART um, as (part width, fingers each).

    Every part keeps the schematic's finger width, so the drawn device matches the
    simulated one in its narrow-width effect and junctions.
    """
    width, length, _ = transistor(name)
    total = fingers_of(name)
    left, _, right, _ = drawing.extent(kind(name), "Activ", w=um(width), l=um(length), ng=str(total))
    count = min(total, max(1, math.ceil((right - left) / MAX_PART)))
    split = [total // count + (1 if index < total % count else 0) for index in range(count)]
    return [(width * share / total, share) for share in split]


class Channel:
    """Metal2 tracks, one a net, between two rows."""

    def __init__(self, nets, bottom, width=TRACK):
        pitch = max(TRACK_PITCH, width + 0.6)
        bottom = snap(bottom)
        self.y = {net: snap(bottom + pitch * (index + 0.5)) for index, net in enumerate(nets)}
        self.top = bottom + pitch * len(nets)
        self.width = width
        self.spans = {}

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.spans.items():
            y = self.y[net]
            drawing.box("Metal2", low - 0.6, y - self.width / 2, high + 0.6, y + self.width / 2)


# checked verticals
runs = []


def clear(layer, x, y1, y2, width, net):
    low, high = sorted((y1, y2))
    for other_layer, other_x, other_low, other_high, other_width, other_net in runs:
        if other_layer != layer or high + SPACE < other_low or other_high + SPACE < low:
            continue
        # Wires of one net either line up or keep the full space, so that no notch or via pair is too close.
        gap = abs(x - other_x) - (width + other_width) / 2
        if gap < SPACE and (other_net != net or abs(x - other_x) > 0.001):
            return False
    return True


def vertical(layer, x, y1, y2, width, net):
    if not clear(layer, x, y1, y2, width, net):
        raise RuntimeError(f"{net} on {layer} at x = {x:.2f} from y = {y1:.2f} to {y2:.2f} runs into another net")
    low, high = sorted((y1, y2))
    runs.append((layer, x, low, high, width, net))
    drawing.box(layer, x - width / 2, low - width / 2, x + width / 2, high + width / 2)


def drop(x, y, net, channel, beyond=None):
    """Metal1 from a terminal at (x, y) to the net's track, and on to y = beyond if given."""
    track = channel.y[net]
    vertical("Metal1", x, y, track if beyond is None else beyond, WIRE, net)
    drawing.via(x, track, "Metal1", "Metal2")
    channel.reach(net, x)


def hook(bar, net, channel, beyond=None):
    """Drops from a source or drain bar, one every BAR_TAP um, each moved off other nets' wires.

    A bar narrower than a wire may be lengthened by up to SLIDE either way, to line its drop
    up with one of the same net.
    """
    x1, y1, x2, y2 = bar
    y = (y1 + y2) / 2
    track = channel.y[net]
    end = track if beyond is None else beyond
    count = max(1, round((x2 - x1) / BAR_TAP))
    low, high = x1 + WIRE / 2, x2 - WIRE / 2
    if high < low:
        low, high = snap((x1 + x2) / 2 - SLIDE), snap((x1 + x2) / 2 + SLIDE)
    for index in range(count):
        ideal = snap(x1 + (x2 - x1) * (index + 0.5) / count)
        candidates = [snap(ideal + step * 0.05 * sign) for step in range(120) for sign in (1, -1)]
        candidates += [run[1] for run in runs if run[0] == "Metal1" and run[5] == net]
        for x in candidates:
            if low <= x <= high and clear("Metal1", x, y, end, WIRE, net):
                if not x1 + WIRE / 2 <= x <= x2 - WIRE / 2:
                    drawing.box("Metal1", min(x1, x - WIRE / 2), y1, max(x2, x + WIRE / 2), y2)
                drop(x, y, net, channel, beyond)
                break
        else:
            raise RuntimeError(f"no free place to drop {net} from the bar at x = {x1:.2f}")


def jump(net, x, lower, upper):
    """Metal3 between the net's tracks in two channels, as near to x as another jumper allows."""
    for step in range(40):
        place = snap(x + (step + 1) // 2 * 1.0 * (1 if step % 2 else -1))
        if clear("Metal3", place, lower.y[net], upper.y[net], JUMPER, net):
            break
    else:
        raise RuntimeError(f"no room for a jumper of {net} near x = {x:.2f}")
    vertical("Metal3", place, lower.y[net], upper.y[net], JUMPER, net)
    for channel in (lower, upper):
        drawing.via(place, channel.y[net], "Metal2", "Metal3")
        channel.reach(net, place)


def strap(device):
    """Gate, source and drain of a dummy joined on its left."""
    x = device.gate[0]
    drawing.box("Metal1", x - WIRE / 2, device.low[1], x + WIRE / 2, device.high[3])
    drawing.box("Metal1", x, device.low[1], device.low[0] + WIRE, device.low[3])
    drawing.box("Metal1", x, device.high[1], device.high[0] + WIRE, device.high[3])


def rppd(centre, bottom, width, length, shorted=None):
    """A resistor body from y = bottom, returning the centres of its lower and upper heads.

    shorted names the net of a dummy, whose heads are joined over the body.
    """
    x = snap(centre - width / 2)
    drawing.place("rppd", x, bottom, w=um(width), l=um(length), b="0")
    # The body is booked as a Metal1 run, so that no other drop passes over its heads.
    runs.append(("Metal1", x + width / 2, bottom + 0.5, bottom + length - 0.5, width, shorted or "rppd"))
    if shorted:
        drawing.box("Metal1", x + 0.02, bottom - 0.43, x + width - 0.02, bottom + length + 0.43)
    return bottom - 0.28, bottom + length + 0.28


class Row:
    """Devices placed left to right from a cursor, all with their active areas starting at y."""

    def __init__(self, x, y):
        self.cursor = x
        self.y = snap(y)

    def mos(self, kind_, width, length, count):
        x = snap(self.cursor + OVERHANG)
        device = Mos(drawing, kind_, x, self.y, width, length, count)
        self.cursor = device.right + GAP
        return device

    def tie(self, height, well=False):
        x = snap(self.cursor)
        if well:
            drawing.well_tie(x, self.y, TIE, height)
        else:
            drawing.tie(x, self.y, TIE, height)
        self.cursor = x + TIE + GAP
        return x + TIE / 2


def row_height(sizes):
    return max(width / count for width, count in sizes)


# unit groups
source_counts, source_pieces = units(SOURCES)
mirror_counts, mirror_pieces = units(MIRRORS)
shunt_counts, shunt_pieces = units(SHUNTS)
for group in (SOURCES, MIRRORS, SHUNTS):
    if len({transistor(name)[1] for name in group}) != 1:
        raise RuntimeError(f"every device of {list(group)} must have the same length")

# single devices, split into parts
single = {name: parts(name) for name in ("xlss", "xls", "xfb", "xfx", "xczs")}


def band_height(names, *groups):
    fingers = [width / count for name in names for width, count in single[name]]
    fingers += [piece[1] / piece[2] for pieces in groups for piece in pieces.values()]
    return snap(max(fingers))


def res_length(*groups):
    return max(piece[4] for pieces in groups for piece in pieces.values())


source_height = band_height(["xlss"], source_pieces)
middle_height = band_height(["xls", "xfb", "xfx", "xczs"])
mirror_height = band_height([], mirror_pieces)
shunt_height = band_height([], shunt_pieces)
source_res_length = max(res_length(source_pieces), resistor("xrls")[1])
mirror_res_length = res_length(mirror_pieces)
shunt_res_length = res_length(shunt_pieces)


# vertical stack, bottom to top
# vdd runs along the bottom and vss along the top. The PMOS sources and the level shifter's source
# sit over their resistors, the level shifter, the follower and the Z cascode in the middle, and the
# NMOS mirror and shunt copies under theirs. The mirror's units are short, so its resistors start
# beside the shunt row.
def row_bottom(channel):
    return snap(channel.top + 1.7)


def row_top(y, height):
    return snap(y + height + 1.3)


vdd_rail = Channel(["vdd"], 0.0, RAIL)
source_res_y = snap(vdd_rail.top + 1.0)
source_tracks = Channel(SOURCE_TRACKS, source_res_y + source_res_length + 0.8)
source_y = row_bottom(source_tracks)
drain_tracks = Channel(DRAIN_TRACKS, row_top(source_y, source_height))
middle_y = row_bottom(drain_tracks)
output_bottom = row_top(middle_y, middle_height)
output_tracks = Channel(OUTPUT_TRACKS, output_bottom)
copy_tracks = Channel(COPY_TRACKS, output_tracks.top)
nmos_y = row_bottom(copy_tracks)
mirror_tracks = Channel(MIRROR_TRACKS, row_top(nmos_y, mirror_height))
mirror_res_y = snap(mirror_tracks.top + 1.0)
shunt_tracks = Channel(SHUNT_TRACKS, row_top(nmos_y, shunt_height))
shunt_res_y = snap(shunt_tracks.top + 1.0)
vss_rail = Channel(["vss"], max(mirror_res_y + mirror_res_length, shunt_res_y + shunt_res_length) + 0.8, RAIL)
channels = [vdd_rail, vss_rail, source_tracks, drain_tracks, output_tracks, copy_tracks, mirror_tracks, shunt_tracks]


def centroid_row(row, kind_, height, counts, pieces, tie, res_y, groups, tracks, source_side):
    """Common-centroid units with their ties and dummies, each unit over or under its rppd.

    tie is (y, net, rail, well) for the tie drops and res_y the resistors' bottom edge. tracks
    is (gate, drain, source) channels, and source_side names the bar ("low" or "high") that
    faces the resistor.
    """
    tie_y, net, rail, well = tie
    gate_tracks, drain_side, source_side_tracks = tracks
    half, middle = centroid(counts, [item for item in pieces if item not in counts])
    reach = row.cursor

    # Units step further apart where their resistors are wider than the row's pitch.
    spread = 0.0
    for name, width, fingers, res_width, _ in pieces.values():
        left, _, right, _ = drawing.extent(kind_, "Activ", w=um(width), l=um(transistor(name)[1]), ng=str(fingers))
        spread = max(spread, snap(res_width + RPPD_SPACE - (right - left + GAP + OVERHANG) + 0.005))
    for item in with_ties(half, middle):
        if item == "tie":
            # A resistor can be wider than its unit, so the tie steps right to keep its drop clear.
            row.cursor = max(row.cursor, snap(reach + SPACE + (WIRE - TIE) / 2 + 0.005))
            drop(row.tie(height, well=well), tie_y, net, rail)
            continue
        name, width, fingers, res_width, res_length_ = pieces[list(groups)[0] if item == "dummy" else item]
        device = row.mos(kind_, width, transistor(name)[1], fingers)
        row.cursor += spread
        source_bar = device.high if source_side == "high" else device.low
        centre = (source_bar[0] + source_bar[2]) / 2
        reach = centre + res_width / 2
        if item == "dummy":
            strap(device)
            rppd(centre, res_y, res_width, res_length_, shorted=net)
            vertical("Metal1", centre, source_bar[1], rail.y[net], WIRE, net)
            drawing.via(centre, rail.y[net], "Metal1", "Metal2")
            continue
        drain, gate, source = transistor(name)[2]
        low_head, high_head = rppd(centre, res_y, res_width, res_length_)
        near, far = (low_head, high_head) if source_side == "high" else (high_head, low_head)
        drop(*device.gate, gate, gate_tracks)
        # the low bar first, as hook keeps clear of the wires already drawn
        for side, bar in (("low", device.low), ("high", device.high)):
            if side == source_side:
                hook(bar, source, source_side_tracks, beyond=near)
            else:
                hook(bar, drain, drain_side)
        drop(centre, far, far_end(groups[name], source), rail)


def single_device(name, kind_, row, low, gate_tracks, low_tracks, high_tracks, tie=None):
    """A device's parts left to right, the net low on the low bars and the other on the high bars."""
    drain, gate, source = transistor(name)[2]
    if low not in (drain, source):
        raise RuntimeError(f"{name} has no terminal on {low}")
    high = source if low == drain else drain
    _, length, _ = transistor(name)
    devices = []
    for width, count in single[name]:
        if tie:
            tie()
        # The part steps right until its gate drop misses the wires coming up from the row below.
        for _ in range(4000):
            if clear("Metal1", snap(row.cursor + OVERHANG) - 0.9, row.y, gate_tracks.y[gate], WIRE, gate):
                break
            row.cursor += 0.05
        else:
            raise RuntimeError(f"no room for {name}'s gate drop in its row")
        device = row.mos(kind_, width, length, count)
        devices.append(device)
        drop(*device.gate, gate, gate_tracks)
        hook(device.low, low, low_tracks)
        hook(device.high, high, high_tracks)
    return devices


def upright(name, centre, bottom, low, low_tracks, high_tracks, width=None):
    """A resistor standing from y = bottom, each head strapped at its full width to its net's track.

    width draws a parallel piece of the resistor at the same length.
    """
    full_width, length, _ = resistor(name)
    width = width or full_width
    high = far_end(name, low)
    heads = rppd(centre, bottom, width, length)
    left, right = centre - width / 2 + 0.02, centre + width / 2 - 0.02
    for net, head, channel in ((low, heads[0], low_tracks), (high, heads[1], high_tracks)):
        track = channel.y[net]
        reach = track + (TRACK if track > head else -TRACK) / 2
        drawing.box("Metal1", left, head, right, reach)
        runs.append(("Metal1", centre, min(head, track), max(head, track), width, net))
        count = max(1, int((right - left - WIRE) / 1.0) + 1)
        for index in range(count):
            x = snap(left + WIRE / 2 + (right - left - WIRE) * (index + 0.5) / count)
            drawing.via(x, track, "Metal1", "Metal2")
            channel.reach(net, x)
    return centre + width / 2


# PMOS row: the level shifter's source, then the matched sources on pf
row = Row(0.0, source_y)


def source_tie():
    drop(row.tie(source_height, well=True), source_y + 0.3, "vdd", vdd_rail)


shifter_source = single_device("xlss", "pmos", row, "sls", source_tracks, source_tracks, drain_tracks, source_tie)
centroid_row(row, "pmos", source_height, source_counts, source_pieces, (source_y + 0.3, "vdd", vdd_rail, True),
             source_res_y, SOURCES, (source_tracks, drain_tracks, source_tracks), "low")
source_right = row.cursor
drawing.box("NWell", -1.0, source_y - 1.0, source_right, source_y + source_height + 1.0)

# The level shifter's source resistor is split with the device, a piece under each part, so that
# it stays clear of the tie drops between them. The pieces sit high, so that the long straps are
# on vdd and sls carries little wiring capacitance.
for device, (part_width, _) in zip(shifter_source, single["xlss"]):
    piece_width, length = split_resistor("xrls", "xlss", part_width)
    upright("xrls", snap(device.centre), snap(source_res_y + source_res_length - length), "vdd", vdd_rail,
            source_tracks, piece_width)


# middle row: the level shifter and the common-gate fold in their own wells, then the follower and
# the Z cascode
row = Row(0.0, middle_y)


def island(name, low):
    """A PMOS in an n-well of its own at its bulk, tied at both ends."""
    height = snap(row_height(single[name]))
    left = row.cursor
    drop(row.tie(height, well=True), middle_y + 0.3, bulk(name), drain_tracks)
    devices = single_device(name, "pmos", row, low, drain_tracks, drain_tracks, output_tracks)
    drop(row.tie(height, well=True), middle_y + 0.3, bulk(name), drain_tracks)
    # Each well carries a signal node, so it is kept tight to hold down its capacitance to the substrate.
    drawing.box("NWell", left - 0.5, middle_y - 0.5, row.cursor - GAP + 0.5, middle_y + height + 0.5)
    row.cursor += ISLAND_GAP
    return devices


def middle_tie():
    drop(row.tie(middle_height), middle_y + middle_height - 0.3, "vss", output_tracks)


island("xls", "g")
fold = island("xfb", "w")

# level shift to the diode, upright between the wells and the follower with d below and gl above
# It moves right until its straps miss the drops coming up from the PMOS row.
width, length, _ = resistor("xrsh")
bottom = snap((drain_tracks.top + output_bottom - length) / 2)
for step in range(4000):
    centre = snap(row.cursor + width / 2 + step * 0.05)
    if (clear("Metal1", centre, bottom - 0.28, drain_tracks.y["d"], width, "d")
            and clear("Metal1", centre, bottom + length + 0.28, output_tracks.y["gl"], width, "gl")):
        break
else:
    raise RuntimeError("no room for xrsh in the middle row")
row.cursor = upright("xrsh", centre, bottom, "d", drain_tracks, output_tracks) + RPPD_SPACE

follower = single_device("xfx", "nmos", row, "d", drain_tracks, drain_tracks, output_tracks, middle_tie)
cascode = single_device("xczs", "nmos", row, "z", drain_tracks, drain_tracks, output_tracks, middle_tie)
middle_tie()
middle_right = row.cursor

# shared nets between the PMOS drains and the lower channels
jump("w", fold[0].gate[0], drain_tracks, copy_tracks)
jump("vss", fold[0].gate[0], drain_tracks, output_tracks)
jump("z", cascode[0].gate[0], drain_tracks, copy_tracks)


# NMOS row: the mirror on gl, then the shunt and its copies
row = Row(0.0, nmos_y)
centroid_row(row, "nmos", mirror_height, mirror_counts, mirror_pieces,
             (nmos_y + mirror_height - 0.3, "vss", vss_rail, False), mirror_res_y, MIRRORS,
             (copy_tracks, copy_tracks, mirror_tracks), "high")
centroid_row(row, "nmos", shunt_height, shunt_counts, shunt_pieces,
             (nmos_y + shunt_height - 0.3, "vss", vss_rail, False), shunt_res_y, SHUNTS,
             (copy_tracks, copy_tracks, shunt_tracks), "high")
nmos_right = row.cursor

# output tracks joined to the copies' tracks
for net in ("gl", "x", "dzs"):
    lower, upper = output_tracks.spans[net], copy_tracks.spans[net]
    jump(net, (max(lower[0], upper[0]) + min(lower[1], upper[1])) / 2, output_tracks, copy_tracks)

# vss from the output channel to the top rail at both ends
for x in output_tracks.spans["vss"]:
    jump("vss", x, output_tracks, vss_rail)


# rails across the cell
right = max(source_right, middle_right, nmos_right)
for rail, net in ((vdd_rail, "vdd"), (vss_rail, "vss")):
    rail.reach(net, 0.0)
    rail.reach(net, right)
for channel in channels:
    channel.draw()

# ports
for port in ports:
    for channel in channels:
        if port in channel.spans:
            low, _ = channel.spans[port]
            drawing.label("Metal2", port, low, channel.y[port])
            break
    else:
        raise RuntimeError(f"port {port} is not on any track")

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
drawing.save(OUTPUT)
