# Column buffer layout

import os
import sys

import klayout.db as db

# shared drawing primitives beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Device table: model, drain, gate, source, total W, L, fingers drawn
# Fingers are equal PCells in parallel. A current-source unit is its own instance in the schematic,
# so each unit here is one finger.
DEVICES = {
    "clamp": ("n", "g", "clamp", "vclp", 1, 0.45, 1),
    "replica_a": ("p", "vclp", "vclp", "vref", 3, 1, 1),
    "replica_b": ("p", "vclp", "vclp", "vref", 3, 1, 1),
    "follower_a": ("p", "vssa", "g", "vbuf", 12, 1, 1),
    "follower_b": ("p", "vssa", "g", "vbuf", 12, 1, 1),
    "reference_follower": ("p", "vssa", "vclp", "reference", 2, 1, 1),
    "load": ("n", "col", "nbias", "vssa", 10, 4, 1),
    "clip_reference": ("p", "clip_gate", "clip_gate", "vdda", 0.7, 4, 1),
    "clip": ("n", "vdda", "clip_gate", "col", 40, 1, 4),
    "half_upper": ("p", "half", "half", "reference", 1, 10, 1),
    "half_lower": ("p", "vssa", "vssa", "half", 1, 10, 1),
    "compare_buffer": ("n", "vdda", "vbuf", "tail", 4, 2, 1),
    "compare_half": ("n", "sense", "half", "tail", 16, 2, 2),
    "compare_diode": ("p", "sense", "sense", "vdda", 1, 2, 1),
    "compare_mirror": ("p", "lift", "sense", "vdda", 6, 2, 1),
    "lift_off": ("n", "lift", "write", "vssa", 1, 0.45, 1),
    "lift": ("n", "lift", "lift", "g", 0.45, 0.45, 1),
    "write_n": ("n", "vbuf", "write", "mline", 2, 0.45, 1),
    "write_p": ("p", "vbuf", "write_b", "mline", 4, 0.45, 1),
    # park of MLINE on VREF in sleep
    "park_n": ("n", "mline", "park", "vref", 1, 0.45, 1),  # 1u, since it holds MLINE and carries no signal
    "park_p": ("p", "mline", "park_b", "vref", 1, 0.45, 1),  # 1u like the NMOS, since both only hold MLINE
    # nbias units, 2u/4u at 1 uA each
    "replica_sink1": ("n", "vclp", "nbias", "vssa", 2, 4, 1),
    "replica_sink2": ("n", "vclp", "nbias", "vssa", 2, 4, 1),
    "replica_sink3": ("n", "vclp", "nbias", "vssa", 2, 4, 1),
    "clip_reference_sink": ("n", "clip_gate", "nbias", "vssa", 2, 4, 1),
    "compare_tail": ("n", "tail", "nbias", "vssa", 2, 4, 1),
    "compare_sink": ("n", "lift", "nbias", "vssa", 2, 4, 1),
    # pbias units, 4u/4u at 1 uA each
    "reference_source": ("p", "reference", "pbias", "vdda", 4, 4, 1),
    **{f"follower_source{unit}": ("p", "vbuf", "pbias", "vdda", 4, 4, 1) for unit in range(1, 13)},
}

# Capacitors: top plate, bottom plate, W, L, units in parallel
CAPACITORS = {
    "cc": ("g", "col", 36.5, 36.5, 2),
    "clip_hold": ("clip_gate", "vdda", 10, 10, 1),
}

drawing = draw.Drawing("column_buffer")
layout, top, index = drawing.layout, drawing.top, drawing.index
rect, pcell, via, label = drawing.rect, drawing.pcell, drawing.via, drawing.label
snap, LAYERS, METALS, CUTS = draw.snap, draw.LAYERS, draw.METALS, draw.CUTS
placed = {name: 0 for name in DEVICES}


# M2 segments, one per net and height in a group, drawn at the end so that lanes can stretch them
segments = {}
lanes = []
lines = {}
reach = {}


def segment(key, net, x0, x1, yc, height=0.26):
    found = segments.setdefault((key, net, snap(yc)), [x0, x1, yc, height, net])
    found[0], found[1] = min(found[0], x0), max(found[1], x1)


def lane(net, x, keys, heights=(), width=0.3):
    """A vertical M3 wire at x joining the net's M2 segments in the groups named, and its M4 lines at the heights given.

    A group given as (key, height) joins only the net's segment at that height.
    """
    ys = list(heights)
    for key in keys:
        key, only = key if isinstance(key, tuple) else (key, None)
        hits = [value for (group, name, height), value in segments.items()
                if group == key and name == net and (only is None or abs(height - only) < 1e-6)]
        if not hits:
            raise ValueError(f"no segment of {net} in {key}")
        for found in hits:
            found[0], found[1] = min(found[0], x - 0.2), max(found[1], x + 0.2)
            via(x, found[2], "m2", "m3", ends=False)
            ys.append(found[2])
    for height in heights:
        via(x, height, "m3", "m4", ends=False)
        reach.setdefault((net, height), []).append(x)
    rect("m3", x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
    lanes.append((x, min(ys), max(ys), net))


def line(net, height, x0, x1):
    """A horizontal M4 wire, one net a height."""
    lines.setdefault(net, []).append((x0, x1, height))
    rect("m4", x0, height - 0.15, x1, height + 0.15)


def chain(key, x, y, kind, fingers, start, bar, tracks, rails=None):
    """A row of single-finger PCells that share diffusions, from x, activ bottom at y.

    start is the net of the leftmost diffusion, bar the side of the gate bar, "top" or "bottom".
    tracks gives each diffusion net the height of its M2 track above y. rails gives nets whose
    strips run in Metal1 to the height given, a tap's centre.
    """
    width, length = [DEVICES[name][4] / DEVICES[name][6] for name in fingers], [DEVICES[name][5] for name in fingers]
    assert len(set(width)) == 1 and len(set(length)) == 1, f"{key}: one finger size a chain"
    width, length = width[0], length[0]
    pitch = length + 0.38
    nets, gates = [start], []
    for name in fingers:
        model, drain, gate, source, *_ = DEVICES[name]
        assert model == kind, f"{name} is not {kind}"
        assert nets[-1] in (drain, source), f"{key}: {name} can't share the diffusion {nets[-1]}"
        nets.append(source if nets[-1] == drain else drain)
        gates.append(gate)
        placed[name] += 1
    for at in range(len(fingers)):
        pcell("nmosHV" if kind == "n" else "pmosHV", x + at * pitch, y, w=width, l=length, ng=1)
    strips = [x + at * pitch + 0.15 for at in range(len(nets))]

    # diffusion tracks
    for at, net in enumerate(nets):
        if rails and net in rails:
            reach = rails[net]
            rect("m1", strips[at] - 0.08, min(y + 0.1, reach), strips[at] + 0.08, max(y + width - 0.1, reach))
            continue
        height = tracks[net]
        assert 0.145 <= height <= width - 0.145, f"{key}: track of {net} outside the activ"
        rect("m1", strips[at] - 0.145, y + height - 0.145, strips[at] + 0.145, y + height + 0.145)
        via(strips[at], y + height, "m1", "m2", ends=False)
        segment(key, net, strips[at] - 0.2, strips[at] + 0.2, y + height)

    # gate bars, poly stubs to a bar above or below the activ, contacted along its length
    for net in dict.fromkeys(gates):
        sign, edge = (1, y + width) if bar == "top" else (-1, y)
        spans = [(x + at * pitch + 0.34, x + at * pitch + 0.34 + length) for at, gate in enumerate(gates) if gate == net]
        left, right = spans[0][0], spans[-1][1]
        for x0, x1 in spans:
            rect("poly", x0, edge, x1, edge + sign * 0.8)
            via((x0 + x1) / 2, edge + sign * 0.6, "m1", "m2", ends=False)
        rect("poly", left, edge + sign * 0.4, right, edge + sign * 0.8)
        count = max(1, int((right - left - 0.14 + 0.18) / 0.34))
        first = (left + right) / 2 - (count * 0.34 - 0.18) / 2
        for at in range(count):
            rect("cont", first + at * 0.34, edge + sign * 0.52, first + at * 0.34 + 0.16, edge + sign * 0.68)
        rect("m1", min(left, first - 0.05), edge + sign * 0.47, max(right, first + count * 0.34 - 0.13), edge + sign * 0.73)
        segment(key, net, left, right, edge + sign * 0.6)
    return {"left": x, "right": x + len(fingers) * pitch + 0.3, "strips": strips, "nets": nets, "width": width,
            "bar": (y + width if bar == "top" else y) + (0.6 if bar == "top" else -0.6)}


def chain_width(count, length):
    return count * (length + 0.38) + 0.3


def tap(key, net, x0, x1, y0):
    """A substrate or well tie strip 1 um tall, with an M2 rail on it."""
    pcell("ptap1" if net == "vssa" else "ntap1", x0, y0, w=x1 - x0, l=1)
    count = max(1, int((x1 - x0 - 0.8) / 0.6))
    for at in range(count + 1):
        via(x0 + 0.4 + at * (x1 - x0 - 0.8) / count, y0 + 0.5, "m1", "m2", ends=False)
    segment(key, net, x0 + 0.15, x1 - 0.15, y0 + 0.5, 0.8)


def checked():
    """Stop on M2 segments, M3 lanes or M4 lines of different nets that would touch or sit closer than the spacing."""
    items = list(segments.values())
    for at, (x0, x1, yc, height, net) in enumerate(items):
        for u0, u1, vc, other_height, other in items[at + 1:]:
            if net != other and x0 < u1 + 0.21 and u0 < x1 + 0.21 and abs(yc - vc) < (height + other_height) / 2 + 0.21 - 1e-6:
                raise ValueError(f"M2 of {net} ({x0:.2f}..{x1:.2f} at {yc:.2f}) meets {other} ({u0:.2f}..{u1:.2f} at {vc:.2f})")
    flat = [(x0, x1, height, net) for net, found in lines.items() for x0, x1, height in found]
    for at, (x0, x1, height, net) in enumerate(flat):
        for u0, u1, other_height, other in flat[at + 1:]:
            if net != other and x0 < u1 + 0.21 and u0 < x1 + 0.21 and abs(height - other_height) < 0.51 - 1e-6:
                raise ValueError(f"M4 line of {net} at {height:.2f} meets {other} at {other_height:.2f}")
    for at, (x, y0, y1, net) in enumerate(lanes):
        for u, v0, v1, other in lanes[at + 1:]:
            if net != other and abs(x - u) < 0.55 and y0 < v1 + 0.3 and v0 < y1 + 0.3:
                raise ValueError(f"M3 lane of {net} at {x:.2f} meets {other} at {u:.2f}")


# Floorplan, bottom up: substrate tie, NMOS band, VDDA well with the pbias row, then Cc on the left
# beside the separate wells of the follower group, the half-VREF divider and the clip's hold capacitor.
left = 1.5
y_tie = 0.5
y_nmos = 2.0
y_ntap = 13.6
y_pmos = 15.1
cap_y = 27.0

tap("tie", "vssa", 1.0, 92.8, y_tie)

# NMOS band, gate bars on top, sources railed down to the tie
rail = {"vssa": y_tie + 0.5}

# COL devices under Cc: the load in one finger and the clip in four 10u fingers, which match nothing
load = chain("nmos", left, y_nmos, "n", ["load"], "col", "top", {"col": 2.0}, rails=rail)
clip = chain("nmos", load["right"] + 0.8, y_nmos, "n", ["clip"] * 4, "vdda", "top", {"vdda": 1.0, "col": 2.0})

# comparator input pair, joined to its tail unit beside it on one M2 track
compare_buffer = chain("nmos", clip["right"] + 1.7, y_nmos, "n", ["compare_buffer"], "vdda", "top", {"vdda": 1.0, "tail": 1.5})
compare_half = chain("nmos", compare_buffer["right"] + 0.6, y_nmos, "n", ["compare_half"] * 2, "sense", "top",
                     {"sense": 2.5, "tail": 1.5})

# nbias units interdigitated, replica sink R, comparator tail T, clip reference sink C and comparator
# sink S in the order T R R C | R S, so that a gradient along the row moves them alike; units of
# different drains share only a vssa diffusion
units_left = chain("nmos", compare_half["right"] + 0.6, y_nmos, "n",
                   ["compare_tail", "replica_sink1", "replica_sink2", "clip_reference_sink"], "tail", "top",
                   {"tail": 1.5, "vclp": 0.5, "clip_gate": 1.0}, rails=rail)
units_right = chain("nmos", units_left["right"] + 0.6, y_nmos, "n", ["replica_sink3", "compare_sink"], "vclp", "top",
                    {"vclp": 0.5, "lift": 1.0}, rails=rail)

# VDDA well: pbias units, gate bars on top, sources railed down to the well tie
rail = {"vdda": y_ntap + 0.5}

# follower source F and reference source Q interdigitated, FFFFFF Q FFFFFF, so both centroids are the row's
sources_left = chain("pmos", left, y_pmos, "p", [f"follower_source{unit}" for unit in range(1, 7)] + ["reference_source"],
                     "vdda", "top", {"vbuf": 1.0, "reference": 2.0}, rails=rail)
sources_right = chain("pmos", sources_left["right"] + 0.8, y_pmos, "p", [f"follower_source{unit}" for unit in range(7, 13)],
                      "vdda", "top", {"vbuf": 1.0}, rails=rail)

# clip reference diode, the comparator's mirror and the write gate's PMOS, each alone, since they match nothing
clip_reference = chain("clip_reference", sources_right["right"] + 1.0, y_pmos, "p", ["clip_reference"], "clip_gate", "top",
                       {"clip_gate": 0.35}, rails=rail)
compare_diode = chain("compare_diode", clip_reference["right"] + 0.8, y_pmos, "p", ["compare_diode"], "sense", "top",
                      {"sense": 0.5}, rails=rail)
compare_mirror = chain("compare_mirror", compare_diode["right"] + 0.8, y_pmos, "p", ["compare_mirror"], "vdda", "top",
                       {"lift": 1.0}, rails=rail)
write_p = chain("write_p", compare_mirror["right"] + 2.0, y_pmos, "p", ["write_p"], "vbuf", "top", {"vbuf": 1.0, "mline": 2.0})

# park PMOS beside the write gate, on MLINE's lane
park_p = chain("park_p", write_p["right"] + 0.8, y_pmos, "p", ["park_p"], "mline", "top", {"mline": 0.26, "vref": 0.74})
well_right = park_p["right"] + 1.6
tap("well", "vdda", 1.0, well_right, y_ntap)
rect("nwell", 1.0 - 0.62, y_ntap - 0.62, well_right + 0.62, y_pmos + 6.0 + 0.62)

# Switches, one small finger each as in the schematic, because their channel charge lands on G and
# MLINE; at the NMOS band's free right end, where their lanes rise past the VDDA well
switch_x = well_right + 1.0
switches = {}
for at, (name, start, tracks) in enumerate([("clamp", "g", {"g": 0.3, "vclp": 0.7}), ("lift", "g", {"g": 0.225, "lift": 0.225}),
                                            ("lift_off", "vssa", {"lift": 0.5}), ("write_n", "vbuf", {"vbuf": 0.5, "mline": 1.5})]):
    switches[name] = chain(name, switch_x + 0.5 + at * 3.33, y_nmos, "n", [name], start, "top", tracks, rails={"vssa": y_tie + 0.5})


# park NMOS under its PMOS twin, left of the switches, so that one lane takes both up to VREF
park_n = chain("park_n", park_p["left"], y_nmos, "n", ["park_n"], "mline", "top", {"mline": 0.26, "vref": 0.74})


def beside(name):
    """Lane positions of a one-finger switch: its left diffusion, its gate and its right diffusion."""
    found = switches[name]
    return found["left"] - 0.5, found["left"] + 0.565, found["left"] + 1.6


# Follower group, common-centroid by well: the follower, the replica and the reference follower
# sit in wells on VBUF, VREF and REFERENCE, so they cannot share one well. They take five slots in
# the order follower, replica, reference follower, replica, follower about one centre, each finger
# centred on its slot and on one height, with its well tie above it
SLOT, WELL_GAP = 2.0, 1.8
group_x = 44.0
group_y = 31.0


def well(key, name, x, centre, net):
    """One device in a well of its own on net, its finger centred at (x, centre), its tie above."""
    _, drain, _, source, width, length, _ = DEVICES[name]
    y0 = centre - width / 2
    found = chain(key, x - chain_width(1, length) / 2, y0, "p", [name], source, "bottom",
                  {drain: min(1.0, width / 2)}, rails={source: y0 + width + 1.45})
    tap(key, net, x - SLOT / 2, x + SLOT / 2, y0 + width + 0.95)
    rect("nwell", min(found["left"], x - SLOT / 2) - 0.62, y0 - 0.62, max(found["right"], x + SLOT / 2) + 0.62,
         y0 + width + 1.95 + 0.62)
    return found


pitch = SLOT + 2 * 0.62 + WELL_GAP
group = {}
for at, (key, name, net) in enumerate([("follower_a", "follower_a", "vbuf"), ("replica_a", "replica_a", "vref"),
                                       ("reference", "reference_follower", "reference"), ("replica_b", "replica_b", "vref"),
                                       ("follower_b", "follower_b", "vbuf")]):
    group[key] = well(key, name, group_x + SLOT / 2 + at * pitch, group_y, net)

# Half-VREF divider, two equal long diodes in wells on REFERENCE and HALF, one above the other in
# one orientation, since their ratio sets the comparator's trip
divider_x = 69.5


def divider(key, name, y0, net):
    """One long diode on the left diffusion half, in a well of its own on net, its tie above."""
    other = [value for value in DEVICES[name][1:4] if value not in ("half", net)]
    found = chain(key, divider_x, y0, "p", [name], "half", "bottom", {"half": 0.5, **{value: 0.5 for value in other}},
                  rails={net: y0 + 2.45})
    tap(key, net, divider_x, found["right"], y0 + 1.95)
    rect("nwell", divider_x - 0.62, y0 - 0.62, found["right"] + 0.62, y0 + 2.95 + 0.62)
    return found


half_upper = divider("half_upper", "half_upper", 27.0, "reference")
half_lower = divider("half_lower", "half_lower", 33.5, "half")

# Capacitors in one orientation, bottom plate on Metal5, top plate on TopMetal1
# Cc is two storage units, the size of a memory cell's, side by side with its bottom plate on COL,
# which keeps the substrate capacitance off G
cap_x = {"cc_a": left, "cc_b": left + CAPACITORS["cc"][2] / CAPACITORS["cc"][4] + 2.0, "clip_hold": 82.0}
for name, x in cap_x.items():
    first, second, width, length, count = CAPACITORS[name[:2] if name.startswith("cc") else name]
    pcell("cmim", x, cap_y, w=width / count, l=length)


def top_plate(x):
    """A TopMetal1 tab under a unit, down through TopVia1 to Metal5 at cap_y - 1.3."""
    rect("tm1", x - 0.82, cap_y - 1.95, x + 0.82, cap_y + 0.5)
    via(x, cap_y - 1.3, "m5", "tm1", ends=False)
    rect("m5", x - 0.31, cap_y - 1.61, x + 0.31, cap_y - 0.99)


def drop(net, x, height, low, width=0.62):
    """Metal5 from low down to the net's M4 line at height, with Via4 onto it."""
    rect("m5", x - width / 2, height - 0.3, x + width / 2, low)
    for offset in (-0.25, 0.25) if width > 0.9 else (0,):
        via(x + offset, height, "m4", "m5", ends=False)
        reach.setdefault((net, height), []).append(x + offset)


# Channel under the capacitors, M4 lines at 0.6 um pitch
CHANNEL = {"reference": 22.4, "vssa": 23.0, "vdda": 23.6, "col": 24.2, "g": 24.8, "vclp": 25.4}
# Low M4 lines over the NMOS band and the VDDA well
LOW = {"write": 5.5, "lift": 7.0, "nbias": 8.0, "vbuf": 9.0, "clip_gate": 10.0, "sense": 11.0, "half": 12.0, "mline": 13.0}

# Cc: both units' top plates down to the g line, bottom plates down to the col line
for name in ("cc_a", "cc_b"):
    middle = cap_x[name] + CAPACITORS["cc"][2] / CAPACITORS["cc"][4] / 2
    top_plate(middle)
    drop("g", middle, CHANNEL["g"], cap_y - 1.3)
    drop("col", middle - 6.0, CHANNEL["col"], cap_y - 0.3, 1.0)

# clip hold capacitor: top plate down to the clip_gate line, bottom plate to the vdda line
hold = cap_x["clip_hold"] + 2.0
top_plate(hold)
drop("clip_gate", hold, LOW["clip_gate"], cap_y - 1.3)
drop("vdda", hold + 6.0, CHANNEL["vdda"], cap_y - 0.3, 1.0)


def gate_centre(found, first=0, last=0):
    """The middle of a chain's gate bar over its fingers first to last."""
    pitch = (found["right"] - found["left"] - 0.3) / (len(found["nets"]) - 1)
    return found["left"] + 0.34 + (first * pitch + last * pitch + pitch - 0.38) / 2


# NMOS band joins
lane("col", load["strips"][0], ["nmos"], heights=[CHANNEL["col"]])
lane("nbias", gate_centre(load), [("nmos", load["bar"])], heights=[LOW["nbias"]])
lane("nbias", units_left["left"] + 1.0, [("nmos", units_left["bar"])], heights=[LOW["nbias"]])
lane("vdda", compare_buffer["strips"][0], ["nmos", "well"])
lane("vbuf", gate_centre(compare_buffer), [("nmos", compare_buffer["bar"]), "pmos"])
lane("clip_gate", gate_centre(clip, 0, 3), [("nmos", clip["bar"])], heights=[LOW["clip_gate"]])
lane("clip_gate", units_left["strips"][4], [("nmos", y_nmos + 1.0)], heights=[LOW["clip_gate"]])
lane("half", gate_centre(compare_half, 0, 1), [("nmos", compare_half["bar"])], heights=[LOW["half"]])
lane("sense", compare_half["strips"][2], [("nmos", y_nmos + 2.5)], heights=[LOW["sense"]])
lane("lift", units_right["strips"][2], [("nmos", y_nmos + 1.0)], heights=[LOW["lift"]])
lane("vclp", units_right["strips"][0], [("nmos", y_nmos + 0.5)], heights=[CHANNEL["vclp"]])
lane("vssa", group_x + 3.0, ["tie"], heights=[CHANNEL["vssa"]])  # between the follower's and the replica's wells

# switches
left_side, gate, right_side = beside("clamp")
lane("g", left_side, ["clamp"], heights=[CHANNEL["g"]])
lane("vclp", right_side, ["clamp"], heights=[CHANNEL["vclp"]])
clamp_gate = gate
left_side, gate, right_side = beside("lift")
lane("g", left_side, ["lift"], heights=[CHANNEL["g"]])
lane("lift", right_side, ["lift"], heights=[LOW["lift"]])
left_side, gate, right_side = beside("lift_off")
lane("write", gate, ["lift_off"], heights=[LOW["write"]])
lane("lift", right_side, ["lift_off"], heights=[LOW["lift"]])
left_side, gate, right_side = beside("write_n")
lane("vbuf", left_side, ["write_n"], heights=[LOW["vbuf"]])
lane("write", gate, ["write_n"], heights=[LOW["write"]])
lane("mline", right_side, ["write_n"], heights=[LOW["mline"]])

# VDDA well joins
lane("vbuf", sources_right["strips"][5], ["pmos"], heights=[LOW["vbuf"]])
lane("reference", sources_left["strips"][7], [("pmos", y_pmos + 2.0)], heights=[CHANNEL["reference"]])
lane("clip_gate", clip_reference["strips"][0], ["clip_reference"], heights=[LOW["clip_gate"]])
lane("sense", compare_diode["strips"][0], ["compare_diode"], heights=[LOW["sense"]])
lane("sense", gate_centre(compare_mirror), ["compare_mirror"], heights=[LOW["sense"]])
lane("lift", compare_mirror["strips"][1], ["compare_mirror"], heights=[LOW["lift"]])
lane("vbuf", write_p["left"] - 0.5, ["write_p"], heights=[LOW["vbuf"]])
lane("mline", write_p["left"] + 1.6, ["write_p", "park_p", "park_n"], heights=[LOW["mline"]])
lane("vdda", well_right - 0.4, ["well"], heights=[CHANNEL["vdda"]])

# Follower group joins: the gates to the g line, drains to the vssa line, ties up to lines above the wells
UPPER = {"vssa": 31.5, "vbuf": 40.0, "vref": 41.0}
for key in ("follower_a", "follower_b"):
    found = group[key]
    lane("g", gate_centre(found), [key], heights=[CHANNEL["g"]])
    lane("vssa", found["strips"][1], [key], heights=[CHANNEL["vssa"]])
    down = ["pmos"] if key == "follower_a" else []
    lane("vbuf", found["strips"][0] + 0.1, [key] + down, heights=[UPPER["vbuf"]])
for key in ("replica_a", "replica_b"):
    found = group[key]
    lane("vclp", found["strips"][1], [key], heights=[CHANNEL["vclp"]])
    lane("vref", found["strips"][0] + 0.05, [key], heights=[UPPER["vref"]])
found = group["reference"]
lane("vclp", gate_centre(found), ["reference"], heights=[CHANNEL["vclp"]])
lane("vssa", found["strips"][1], ["reference"], heights=[CHANNEL["vssa"], UPPER["vssa"]])
lane("reference", found["strips"][0] + 0.1, ["reference"], heights=[CHANNEL["reference"]])

# divider joins
lane("half", half_upper["strips"][0], ["half_upper", "half_lower"], heights=[LOW["half"]])
lane("reference", (half_upper["left"] + half_upper["right"]) / 2, ["half_upper"], heights=[CHANNEL["reference"]])
lane("vssa", half_lower["strips"][1], ["half_lower"], heights=[UPPER["vssa"]])

# park join, VREF up past the divider to the replicas' line
lane("vref", park_p["strips"][1], ["park_p", "park_n"], heights=[UPPER["vref"]])

# M4 lines, each from its first to its last join
for (net, height), found in reach.items():
    line(net, height, min(found) - 0.3, max(found) + 0.3)

# Ports and probed nets
label("col", "m4", 1.6, CHANNEL["col"])
label("g", "m4", min(reach[("g", CHANNEL["g"])]), CHANNEL["g"])
label("vclp", "m4", min(reach[("vclp", CHANNEL["vclp"])]), CHANNEL["vclp"])
label("vbuf", "m4", min(reach[("vbuf", UPPER["vbuf"])]), UPPER["vbuf"])
label("vref", "m4", min(reach[("vref", UPPER["vref"])]), UPPER["vref"])
for net in ("write", "lift", "nbias", "clip_gate", "mline"):
    label(net, "m4", min(reach[(net, LOW[net])]), LOW[net])
label("clamp", "m2", clamp_gate, switches["clamp"]["bar"])
label("write_b", "m2", gate_centre(write_p), write_p["bar"])
label("park", "m2", gate_centre(park_n), park_n["bar"])
label("park_b", "m2", gate_centre(park_p), park_p["bar"])
label("pbias", "m2", gate_centre(sources_left), sources_left["bar"])
label("vdda", "m2", 2.0, y_ntap + 0.5)
label("vssa", "m2", 2.0, y_tie + 0.5)

# clamp_b has no device, because G sits where the clamp's NMOS alone conducts; its pin is a stub
line("clamp_b", LOW["write"], 3.0, 5.0)
label("clamp_b", "m4", 4.0, LOW["write"])


def finish():
    for found in segments.values():
        if found[1] - found[0] < 0.6:
            middle = (found[0] + found[1]) / 2
            found[0], found[1] = middle - 0.3, middle + 0.3
    checked()
    for x0, x1, yc, height, net in segments.values():
        rect("m2", x0, yc - height / 2, x1, yc + height / 2)
    active = db.Region(top.begin_shapes_rec(index["activ"]))
    rect("tgo", *[value * layout.dbu for value in (active.bbox().left - 600, active.bbox().bottom - 600,
                                                   active.bbox().right + 600, active.bbox().top + 600)])
    for name, count in placed.items():
        assert count == DEVICES[name][6], f"{name} has {count} fingers drawn, the table says {DEVICES[name][6]}"
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/column_buffer.gds")
    print("wrote build/gds/column_buffer.gds,", f"{top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


finish()
