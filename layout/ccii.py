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
BAR_TAP = 6.0

# columns
OVERHANG = 1.1
GAP = 0.45
TIE = 1.0
ISLAND_GAP = 2.5
MAX_PART = 24.0
TIE_EVERY = 5

# mirror and sink groups, each transistor with its own source resistor
MIRRORS = {"xmx": "xrmx", "xmz": "xrmz", "xmb": "xrmb"}
SINKS = {"xsx": "xrsx", "xsz": "xrsz"}

# tracks of each channel, bottom to top
# A channel lists the nets of the row below it first, then the nets both rows share, then those of
# the row above, so drops from the two sides can only cross where they carry a shared net.
MIRROR_TRACKS = ["smx", "smz", "smb", "plsf", "gl"]
COPY_TRACKS = ["n", "dmz", "dmb", "lsm", "vdd", "pzf", "pbf", "pl"]
OUTPUT_TRACKS = ["zb", "gld", "z", "g", "gf", "n", "ncx", "dx", "y"]
FOLLOWER_TRACKS = ["dx", "vss", "dz", "x", "nsf", "gld"]
SINK_TRACKS = ["sx", "ssz", "sig"]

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


def units(names):
    """Equal unit width for a matched group, and each device's count of units."""
    widths = {name: round(transistor(name)[0] * 100) for name in names}
    unit = math.gcd(*widths.values())
    if sum(width // unit % 2 for width in widths.values()) > 1:
        unit //= 2
    counts = {name: width // unit for name, width in widths.items()}
    if sum(counts.values()) > 100 or any(width % unit for width in widths.values()):
        raise RuntimeError(f"no reasonable unit for {names}: {widths}")
    return unit / 100, counts


def unit_resistors(group, counts):
    """Each transistor's source resistor split into as many units as the transistor, as (w, l)."""
    sizes = {}
    for name, res in group.items():
        width, length, _ = resistor(res)
        unit = snap(width / counts[name])
        if abs(unit * counts[name] - width) > 0.005 * width:
            raise RuntimeError(f"{res} does not split into {counts[name]} units on the 5 nm grid")
        sizes[name] = (unit, length)
    return sizes


def centroid(counts):
    """Symmetric row of unit names, outer to inner and back, so every group shares one centre."""
    keyed = []
    for order, (name, count) in enumerate(counts.items()):
        keyed += [((index + 0.5) / (count // 2), order, name) for index in range(count // 2)]
    half = [name for _, _, name in sorted(keyed)]
    middle = [name for name, count in counts.items() if count % 2]
    return half, middle


def with_ties(half, middle):
    """Dummies at both ends and tie columns spread symmetrically, counted from the centre."""
    side = []
    for index, item in enumerate(reversed(["dummy"] + half)):
        if (index + TIE_EVERY // 2 + len(middle)) % TIE_EVERY == 0 and index:
            side.append("tie")
        side.append(item)
    side = ["tie"] + side[::-1]
    return side + middle + side[::-1]


def finger(name):
    """A transistor's finger width in um, as the schematic gives it (w over ng)."""
    nets, model, params = instances[name]
    return size_um(params["w"]) / int(params.get("ng", "1"))


def group_fingers(names, unit):
    """Fingers of one unit of a matched group, at the group's one finger width."""
    widths = {round(finger(name), 3) for name in names}
    if len(widths) != 1:
        raise RuntimeError(f"the matched group {names} has fingers of {sorted(widths)} um")
    count = unit / widths.pop()
    if abs(count - round(count)) > 1e-6:
        raise RuntimeError(f"a {unit} um unit of {names} is no whole number of fingers")
    return round(count)


def parts(name):
    """Split a wide device into parts of at most MAX_PART um, as (part width, fingers each).

    Every part keeps the schematic's finger width, so the drawn device matches the
    simulated one in its narrow-width effect and junctions.
    """
    width, length, _ = transistor(name)
    total = int(instances[name][2].get("ng", "1"))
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
    """Drops from a source or drain bar, one every BAR_TAP um, each moved off other nets' wires."""
    x1, y1, x2, y2 = bar
    y = (y1 + y2) / 2
    track = channel.y[net]
    end = track if beyond is None else beyond
    count = max(1, round((x2 - x1) / BAR_TAP))
    for index in range(count):
        ideal = x1 + (x2 - x1) * (index + 0.5) / count
        low, high = x1 + WIRE / 2, x2 - WIRE / 2
        candidates = [snap(ideal)] if high < low else [snap(ideal + step * 0.1 * sign) for step in range(60) for sign in (1, -1)]
        for x in candidates:
            if (high < low or low <= x <= high) and clear("Metal1", x, y, end, WIRE, net):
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


def rppd(centre, bottom, width, length, shorted=False):
    """A resistor body from y = bottom, returning the centres of its lower and upper heads."""
    x = snap(centre - width / 2)
    drawing.place("rppd", x, bottom, w=um(width), l=um(length), b="0")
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
mirror_unit, mirror_counts = units(list(MIRRORS))
sink_unit, sink_counts = units(list(SINKS))
mirror_fingers = group_fingers(list(MIRRORS), mirror_unit)
sink_fingers = group_fingers(list(SINKS), sink_unit)
mirror_length = transistor("xmx")[1]
sink_length = transistor("xsx")[1]
if any(transistor(name)[1] != mirror_length for name in MIRRORS) or any(transistor(name)[1] != sink_length for name in SINKS):
    raise RuntimeError("every device of a matched group must have the same length")
mirror_resistor = unit_resistors(MIRRORS, mirror_counts)
sink_resistor = unit_resistors(SINKS, sink_counts)

# single devices, split into parts
level_source = parts("xlss")
cascode_parts = {name: parts(name) for name in ("xmzc", "xmbc", "xmcg", "xlsc")}
follower_parts = {name: parts(name) for name in ("xcz", "xcx", "xfx", "xls")}
mig_width, mig_length, _ = transistor("xmig")
mig_fingers = int(instances["xmig"][2].get("ng", "1"))

mirror_height = snap(max(mirror_unit / mirror_fingers, row_height(level_source)))
cascode_height = snap(row_height([size for sizes in cascode_parts.values() for size in sizes]))
follower_height = snap(row_height([size for sizes in follower_parts.values() for size in sizes]))
sink_height = snap(max(sink_unit / sink_fingers, mig_width / mig_fingers))
mirror_res_length = max(length for _, length in mirror_resistor.values())
sink_res_length = max([length for _, length in sink_resistor.values()] + [resistor("xrig")[1]])


# vertical stack, bottom to top
# vdd runs along the bottom and vss along the top, so the current climbs through the mirror, the
# cascodes, the followers and the sinks in turn. Every row has its gates and lower bars on the
# channel below it and its upper bars on the channel above.
def row_bottom(channel):
    return snap(channel.top + 1.7)


def row_top(y, height):
    return snap(y + height + 1.3)


vdd_rail = Channel(["vdd"], 0.0, RAIL)
mirror_res_y = snap(vdd_rail.top + 1.0)
mirror_tracks = Channel(MIRROR_TRACKS, mirror_res_y + mirror_res_length + 0.8)
mirror_y = row_bottom(mirror_tracks)
copy_tracks = Channel(COPY_TRACKS, row_top(mirror_y, mirror_height))
cascode_y = row_bottom(copy_tracks)
output_tracks = Channel(OUTPUT_TRACKS, row_top(cascode_y, cascode_height))
follower_y = row_bottom(output_tracks)
follower_tracks = Channel(FOLLOWER_TRACKS, row_top(follower_y, follower_height))
sink_y = row_bottom(follower_tracks)
sink_tracks = Channel(SINK_TRACKS, row_top(sink_y, sink_height))
sink_res_y = snap(sink_tracks.top + 1.0)
vss_rail = Channel(["vss"], sink_res_y + sink_res_length + 0.8, RAIL)
channels = [vdd_rail, mirror_tracks, copy_tracks, output_tracks, follower_tracks, sink_tracks, vss_rail]


def centroid_row(row, kind_, size, height, counts, tie, resistors, res_y, groups, tracks, source_side):
    """Common-centroid units with their ties and dummies, each unit over or under its rppd.

    tie is (y, net, rail, well) for the tie drops and res_y the resistors' bottom edge;
    tracks is (gate, drain, source) channels; source_side names the bar ("low" or "high")
    that faces the resistor.
    Returns the x of every tie.
    """
    unit, length, fingers = size
    tie_y, net, rail, well = tie
    gate_tracks, drain_tracks, source_tracks = tracks
    half, middle = centroid(counts)
    ties = []
    for item in with_ties(half, middle):
        if item == "tie":
            x = row.tie(height, well=well)
            drop(x, tie_y, net, rail)
            ties.append(x)
            continue
        device = row.mos(kind_, unit, length, fingers)
        source_bar = device.high if source_side == "high" else device.low
        centre = (source_bar[0] + source_bar[2]) / 2
        if item == "dummy":
            strap(device)
            rppd(centre, res_y, *resistors[list(groups)[0]], shorted=True)
            vertical("Metal1", centre, source_bar[1], rail.y[net], WIRE, net)
            drawing.via(centre, rail.y[net], "Metal1", "Metal2")
            continue
        drain, gate, source = transistor(item)[2]
        low_head, high_head = rppd(centre, res_y, *resistors[item])
        near, far = (low_head, high_head) if source_side == "high" else (high_head, low_head)
        drop(*device.gate, gate, gate_tracks)
        # the low bar first, as hook keeps clear of the wires already drawn
        for side, bar in (("low", device.low), ("high", device.high)):
            if side == source_side:
                hook(bar, source, source_tracks, beyond=near)
            else:
                hook(bar, drain, drain_tracks)
        drop(centre, far, far_end(groups[item], source), rail)
    return ties


# sink row: the common-centroid sinks, then xmig with its resistor
row = Row(0.0, sink_y)
centroid_row(row, "nmos", (sink_unit, sink_length, sink_fingers), sink_height, sink_counts,
             (sink_y + sink_height - 0.3, "vss", vss_rail, False), sink_resistor, sink_res_y, SINKS,
             (follower_tracks, follower_tracks, sink_tracks), "high")

drain, gate, source = transistor("xmig")[2]
device = row.mos("nmos", mig_width, mig_length, mig_fingers)
drop(*device.gate, gate, follower_tracks)
hook(device.low, drain, follower_tracks)
centre = (device.high[0] + device.high[2]) / 2
low_head, high_head = rppd(centre, sink_res_y, *resistor("xrig")[:2])
hook(device.high, source, sink_tracks, beyond=low_head)
drop(centre, high_head, far_end("xrig", source), vss_rail)
drop(row.tie(sink_height), sink_y + sink_height - 0.3, "vss", vss_rail)
mig_x = device.right + 0.5
sink_right = row.cursor


# mirror row: the level shifter's source, then the common-centroid mirror units
row = Row(0.0, mirror_y)
_, length, (drain, gate, source) = transistor("xlss")
for width, count in level_source:
    drop(row.tie(mirror_height, well=True), mirror_y + 0.3, "vdd", vdd_rail)
    device = row.mos("pmos", width, length, count)
    drop(*device.gate, gate, mirror_tracks)
    hook(device.low, source, vdd_rail)
    hook(device.high, drain, copy_tracks)

mirror_ties = centroid_row(row, "pmos", (mirror_unit, mirror_length, mirror_fingers), mirror_height,
                           mirror_counts, (mirror_y + 0.3, "vdd", vdd_rail, True), mirror_resistor, mirror_res_y,
                           MIRRORS, (mirror_tracks, copy_tracks, mirror_tracks), "low")
mirror_left = mirror_ties[0]
mirror_centre = (mirror_ties[0] + mirror_ties[-1]) / 2
pmos_right = row.cursor


def span(kind_, name, sizes):
    """Width that Row.mos takes for a device's parts, ties not counted."""
    length = transistor(name)[1]
    total = 0.0
    for width, count in sizes:
        right = drawing.extent(kind_, "Activ", w=um(width), l=um(length), ng=str(count))[2]
        total += OVERHANG + right + GAP
    return total


# follower row: the level shifter in its own well under its cascode, X follower and cascode, Z cascode
row = Row(mirror_left - TIE - GAP - span("pmos", "xls", follower_parts["xls"]) - 4.0, follower_y)
island_left = row.cursor
island_height = snap(row_height(follower_parts["xls"]))
_, length, (drain, gate, source) = transistor("xls")
drop(row.tie(island_height, well=True), follower_y + 0.3, bulk("xls"), output_tracks)
for width, count in follower_parts["xls"]:
    device = row.mos("pmos", width, length, count)
    drop(*device.gate, gate, output_tracks)
    hook(device.low, source, output_tracks)
    hook(device.high, drain, follower_tracks)
island_right = row.cursor - GAP
# The island's well is g's, so it is kept tight to hold down g's capacitance to the substrate.
drawing.box("NWell", island_left - 0.5, follower_y - 0.5, island_right + 0.5, follower_y + island_height + 0.5)
row.cursor += ISLAND_GAP


def follower_tie():
    drop(row.tie(follower_height), follower_y + follower_height - 0.3, "vss", follower_tracks)


follower = {}
for name in ("xfx", "xcx", "xcz"):
    _, length, (drain, gate, source) = transistor(name)
    follower[name] = []
    for width, count in follower_parts[name]:
        if name != "xcx":
            follower_tie()
        device = row.mos("nmos", width, length, count)
        follower[name].append(device)
        drop(*device.gate, gate, output_tracks)
        hook(device.low, drain, output_tracks)
        hook(device.high, source, follower_tracks)
follower_tie()
follower_right = row.cursor

# dx from the X cascode's source back down to the follower's drain, n up from the mirror
jump("dx", (follower["xfx"][-1].right + follower["xcx"][0].gate[0]) / 2, output_tracks, follower_tracks)
jump("n", follower["xcx"][0].gate[0], copy_tracks, output_tracks)


# cascode row: the level shifter's cascode over its well, copies' cascodes and the mirror loop under the mirror
def cascode_tie():
    x = row.tie(cascode_height, well=True)
    drop(x, cascode_y + 0.3, "vdd", copy_tracks)
    jump("vdd", x, vdd_rail, copy_tracks)


row = Row(island_left, cascode_y)
cascode_tie()
_, length, (drain, gate, source) = transistor("xlsc")
for width, count in cascode_parts["xlsc"]:
    device = row.mos("pmos", width, length, count)
    drop(*device.gate, gate, copy_tracks)
    hook(device.low, source, copy_tracks)
    hook(device.high, drain, output_tracks)
cascode_tie()

copies = ("xmzc", "xmbc", "xmcg")
row.cursor = mirror_centre - (sum(span("pmos", name, cascode_parts[name]) for name in copies) + 4 * (TIE + GAP)) / 2
cascode_tie()
for name in copies:
    _, length, (drain, gate, source) = transistor(name)
    for width, count in cascode_parts[name]:
        device = row.mos("pmos", width, length, count)
        drop(*device.gate, gate, copy_tracks)
        hook(device.low, source, copy_tracks)
        hook(device.high, drain, output_tracks)
    cascode_tie()
drawing.box("NWell", -1.0, mirror_y - 1.0, max(pmos_right, row.cursor), cascode_y + cascode_height + 1.0)

# gld from the mirror loop's drain to xmig at the row's end
jump("gld", mig_x, output_tracks, follower_tracks)

# vss from the follower row's track to the top rail at both ends
for x in follower_tracks.spans["vss"]:
    jump("vss", x, follower_tracks, vss_rail)

# rails across the cell
right = max(sink_right, pmos_right, follower_right)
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
