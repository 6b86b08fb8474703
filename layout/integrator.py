# Column integrator layout

import os
import sys

import klayout.db as db

# shared drawing primitives beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Device table: model, drain, gate, source, total W, L, fingers drawn
# Fingers are equal PCells in parallel, so W / fingers is the drawn finger width.
DEVICES = {
    # OTA bias, the reference's unit fingers of 2u kept for the sinks that track it
    "reference": ("n", "nbias", "nbias", "vssa", 10, 4, 5),
    "reference_top": ("n", "stack", "stack", "nbias", 10, 1, 5),
    "pbias_diode": ("p", "pbias", "pbias", "vdda", 4, 4, 1),
    "pbias_sink": ("n", "pbias_sink", "nbias", "vssa", 2, 4, 1),
    "pbias_cascode": ("n", "pbias", "stack", "pbias_sink", 2, 1, 1),
    "pcasc_diode": ("p", "pcasc", "pcasc", "pcasc_source", 16, 1, 1),  # one finger, near the cascodes' 20u
    "pcasc_sink": ("n", "pcasc_sink", "nbias", "vssa", 4, 4, 2),
    "pcasc_cascode": ("n", "pcasc", "stack", "pcasc_sink", 4, 1, 2),
    "tail": ("n", "tail", "nbias", "vssa", 84.15, 4, 5),  # matches nothing, so five wide fingers
    # standby, the IBIAS gate and the holds that stop every bias current in sleep
    "bias_gate_n": ("n", "ibias", "sleep_b", "stack", 2, 0.45, 2),  # 2u for a small drop at 5 uA, in 1u fingers
    "bias_gate_p": ("p", "ibias", "sleep", "stack", 2, 0.45, 1),  # 2u for a small drop at 5 uA
    "stack_off": ("n", "stack", "sleep", "vssa", 1, 0.45, 1),  # 1u, since a hold of a gate node carries no current
    "nbias_off": ("n", "nbias", "sleep", "vssa", 1, 0.45, 1),  # 1u, a hold like stack_off
    "pbias_off": ("p", "pbias", "sleep_b", "vdda", 1, 0.45, 1),  # 1u, a hold like stack_off
    "pcasc_off": ("p", "pcasc", "sleep_b", "vdda", 1, 0.45, 1),  # 1u, a hold like stack_off
    # OTA signal path
    "input_p": ("n", "fold_l", "p", "tail", 72, 1.2, 4),  # 18u fingers, two units of two
    "input_n": ("n", "fold_r", "inn", "tail", 72, 1.2, 4),
    "source_l": ("p", "fold_l", "pbias", "vdda", 130, 4, 8),
    "source_r": ("p", "fold_r", "pbias", "vdda", 130, 4, 8),
    "cascode_pl": ("p", "mirror_top", "pcasc", "fold_l", 80, 1, 4),
    "cascode_pr": ("p", "out", "pcasc", "fold_r", 80, 1, 4),
    "cascode_nl": ("n", "mirror_gate", "mirror_top", "mirror_l", 20, 1, 2),  # 10u fingers, one over each mirror finger
    "cascode_nr": ("n", "out", "mirror_top", "mirror_r", 20, 1, 2),
    "mirror_l": ("n", "mirror_l", "mirror_gate", "vssa", 20, 2, 2),  # 10u fingers sharing their sources
    "mirror_r": ("n", "mirror_r", "mirror_gate", "vssa", 20, 2, 2),
    # switches, NMOS and PMOS of each pair; fingers up to 6u NMOS and 8u PMOS, the switch band's rows
    "ref_n": ("n", "vref", "ref", "p", 1, 0.45, 1),
    "ref_p": ("p", "vref", "ref_b", "p", 2, 0.45, 1),
    "read_n": ("n", "mline", "read", "s", 2, 0.45, 1),
    "read_p": ("p", "mline", "read_b", "s", 8, 0.45, 1),
    "fb_s_n": ("n", "x", "fb", "s", 1, 0.45, 1),
    "fb_s_p": ("p", "x", "fb_b", "s", 2, 0.45, 1),
    "fb_out_n": ("n", "y", "fb", "out", 1, 0.45, 1),
    "fb_out_p": ("p", "y", "fb_b", "out", 2, 0.45, 1),
    "flip_p_n": ("n", "x", "flip", "p", 1, 0.45, 1),
    "flip_p_p": ("p", "x", "flip_b", "p", 2, 0.45, 1),
    "flip_vref_n": ("n", "y", "flip", "vref", 1, 0.45, 1),
    "flip_vref_p": ("p", "y", "flip_b", "vref", 2, 0.45, 1),
    "oclamp_n": ("n", "out_col", "oclamp", "vout0", 2, 0.45, 1),
    "oclamp_p": ("p", "out_col", "oclamp_b", "vout0", 4, 0.45, 1),
    "integ_n": ("n", "out_col", "integ", "out", 12, 0.45, 2),
    "integ_p": ("p", "out_col", "integ_b", "out", 32, 0.45, 4),
    "colsel_n": ("n", "bus", "colsel", "out_col", 12, 0.45, 2),
    "colsel_p": ("p", "bus", "colsel_b", "out_col", 32, 0.45, 4),
    "az_n": ("n", "out", "az", "s", 2, 0.45, 1),
    "az_p": ("p", "out", "az_b", "s", 6, 0.45, 1),
}

# Resistors: ends, W, L, straight segments in series
RESISTORS = {
    "pcasc_res": ("vdda", "pcasc_source", 0.5, 270, 18),
    "mirror_res": ("mirror_top", "mirror_gate", 1, 96, 6),
}

# Capacitors: top plate, bottom plate, W, L, units in parallel
CAPACITORS = {
    "cint": ("s", "out_col", 36.5, 36.5, 2),
    "cf": ("x", "y", 36.5, 36.5, 2),
}

drawing = draw.Drawing("integrator")
layout, top, index = drawing.layout, drawing.top, drawing.index
rect, pcell, via, label = drawing.rect, drawing.pcell, drawing.via, drawing.label
snap, LAYERS, METALS, CUTS = draw.snap, draw.LAYERS, draw.METALS, draw.CUTS
placed = {name: 0 for name in DEVICES}


def wire(layer, x0, y0, x1, y1, width):
    """A straight wire from one point to another, widened to width across its run."""
    half = width / 2
    if abs(y1 - y0) < 1e-6:
        rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


# M2 segments, one per net and height in a row, drawn at the end so that lanes can stretch them
segments = {}
lanes = []


def segment(key, net, x0, x1, yc, height=0.26):
    found = segments.setdefault((key, net, snap(yc)), [x0, x1, yc, height, net])
    found[0], found[1] = min(found[0], x0), max(found[1], x1)


def lane(net, x, keys, lines=(), width=0.3):
    """A vertical M3 wire at x joining the net's M2 segments of the rows named in keys, and its M4 lines at the heights given.

    A row given as (key, height) joins only the net's segment at that height.
    """
    ys = list(lines)
    for key in keys:
        key, only = key if isinstance(key, tuple) else (key, None)
        hits = [value for (row, name, height), value in segments.items()
                if row == key and name == net and (only is None or abs(height - only) < 1e-6)]
        if not hits:
            raise ValueError(f"no segment of {net} in {key}")
        for found in hits:
            found[0], found[1] = min(found[0], x - 0.2), max(found[1], x + 0.2)
            via(x, found[2], "m2", "m3", ends=False)
            ys.append(found[2])
    for height in lines:
        via(x, height, "m3", "m4", ends=False)
        reach.setdefault(net, []).append(x)
    rect("m3", x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
    lanes.append((x, min(ys), max(ys), net))
    return min(ys), max(ys)


# M4 lines, one height each, from the left edge where a port has its pin
lines = {}
reach = {}


def line(net, height, x0, x1):
    lines.setdefault(net, []).append((x0, x1, height))
    rect("m4", x0, height - 0.15, x1, height + 0.15)


def chain(key, x, y, kind, fingers, start, bars, tracks, rails=None, size=None):
    """A row of single-finger PCells that share diffusions, from x, activ bottom at y.

    fingers names a device or "dummy" (gate, drain and source on the diffusion beside it) for each gate;
    start is the net of the leftmost diffusion. bars gives each gate net its side, "top" or "bottom".
    tracks gives each diffusion net the height of its M2 track above y. rails gives nets whose
    strips run in Metal1 to the height given, a tap's rail. size gives the finger's W and L of a chain
    of dummies alone.
    """
    real = [name for name in fingers if name != "dummy"]
    width, length = [DEVICES[name][4] / DEVICES[name][6] for name in real], [DEVICES[name][5] for name in real]
    if not real:
        width, length = [size[0]], [size[1]]
    assert len(set(width)) == 1 and len(set(length)) == 1, f"{key}: one finger size a chain"
    width, length = width[0], length[0]
    pitch = length + 0.38
    nets, gates = [start], []
    for name in fingers:
        if name == "dummy":
            gates.append("dummy")
            nets.append(nets[-1])
            continue
        model, drain, gate, source, *_ = DEVICES[name]
        assert model == kind, f"{name} is not {kind}"
        assert nets[-1] in (drain, source), f"{key}: {name} can't share the diffusion {nets[-1]}"
        nets.append(source if nets[-1] == drain else drain)
        gates.append(gate)
        placed[name] += 1
    for at, gate in enumerate(gates):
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
    for net in dict.fromkeys(gate for gate in gates if gate != "dummy"):
        side = bars[net]
        sign, edge = (1, y + width) if side == "top" else (-1, y)
        spans = [(x + at * pitch + 0.34, x + at * pitch + 0.34 + length) for at, gate in enumerate(gates) if gate == net]
        left, right = spans[0][0], spans[-1][1]
        for x0, x1 in spans:
            rect("poly", x0, edge, x1, edge + sign * 0.8)
            via((x0 + x1) / 2, edge + sign * 0.6, "m1", "m2", ends=False)
        rect("poly", left, edge + sign * 0.4, right, edge + sign * 0.8)
        count = int((right - left - 0.14 + 0.18) / 0.34)
        first = (left + right) / 2 - (count * 0.34 - 0.18) / 2
        for at in range(count):
            rect("cont", first + at * 0.34, edge + sign * 0.52, first + at * 0.34 + 0.16, edge + sign * 0.68)
        rect("m1", left, edge + sign * 0.47, right, edge + sign * 0.73)
        segment(key, net, left, right, edge + sign * 0.6)

    # dummies, gate tied to the outer diffusion through a contact of their own above the activ
    for at, gate in enumerate(gates):
        if gate != "dummy":
            continue
        assert at in (0, len(gates) - 1), f"{key}: a dummy sits at an end"
        centre = x + at * pitch + 0.34 + length / 2
        outer = strips[0] if at == 0 else strips[-1]
        rect("poly", centre - length / 2, y + width, centre + length / 2, y + width + 0.8)
        rect("cont", centre - 0.08, y + width + 0.52, centre + 0.08, y + width + 0.68)
        rect("m1", min(outer - 0.08, centre - 0.13), y + width + 0.47, max(outer + 0.08, centre + 0.13), y + width + 0.73)
        if not (rails and nets[0 if at == 0 else -1] in rails and rails[nets[0 if at == 0 else -1]] > y):
            rect("m1", outer - 0.08, y + width - 0.2, outer + 0.08, y + width + 0.73)
    return {"left": x, "right": x + len(gates) * pitch + 0.3, "strips": strips, "nets": nets, "width": width}


def chain_width(fingers, length):
    return len(fingers) * (length + 0.38) + 0.3


def tap(key, net, x0, x1, y0):
    """A substrate or well tie strip 1 um tall, with an M2 rail on it."""
    pcell("ptap1" if net == "vssa" else "ntap1", x0, y0, w=x1 - x0, l=1)
    count = int((x1 - x0 - 0.8) / 0.6)
    for at in range(count + 1):
        via(x0 + 0.4 + at * (x1 - x0 - 0.8) / max(count, 1), y0 + 0.5, "m1", "m2", ends=False)
    segment(key, net, x0 + 0.15, x1 - 0.15, y0 + 0.5, 0.8)


def resistor(name, x, y):
    """Straight rppd segments side by side, joined end to end in Metal1, both ends at the bottom."""
    first, last, width, length, count = RESISTORS[name]
    piece, pitch = length / count, width + 0.32
    for at in range(count):
        pcell("rppd", x + at * pitch, y, w=width, l=piece, b="0")
    for at in range(count - 1):
        high = at % 2 == 0
        y0 = y + piece + 0.13 if high else y - 0.43
        rect("m1", x + at * pitch + 0.02, y0, x + (at + 1) * pitch + width - 0.02, y0 + 0.3)
    ends = {}
    for at, net in ((0, first), (count - 1, last)):
        centre = x + at * pitch + width / 2
        via(centre, y - 0.28, "m1", "m2", ends=False)
        segment(name, net, centre - 0.2, centre + 0.2, y - 0.28, 0.28)
        ends[net] = centre
    return ends


def checked(lanes):
    """Stop on M2 segments or M3 lanes of different nets that would touch or sit closer than the spacing."""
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


# Floorplan, bottom up: bias bank, middle band (tail, input pair, NMOS mirror and its cascodes,
# resistors), PMOS cascodes, folding sources, switches, capacitors. Rows are stacked at a pitch of
# their width plus 2.45 um, which leaves room for a gate bar on top and a 1 um tie strip between rows.
bank_x = 2.0
tail_x = 3.0
input_x = tail_x + chain_width(["tail"] * 5, 4) + 1.3
mirror_x = input_x + chain_width(["input_p"] * 10, 1.2) + 1.9
bank_right = bank_x + 44.4
tie_right = mirror_x + 2 * chain_width(["dummy"], 2) + chain_width(["mirror_l"] * 4, 2) + 1.1
riser_x = tie_right + 0.4

# NMOS bias bank, every gate on nbias, l = 4 um
# the reference's 2u fingers share a row with the two sinks that must track it
y = 0.5
tap("tap_0", "vssa", bank_x - 0.3, bank_right, y)
y += 1.5
bank_fingers = ["dummy", "pbias_sink", "pcasc_sink", "pcasc_sink"] + ["reference"] * 5 + ["dummy"]
bank = chain("bank_bias", bank_x, y, "n", bank_fingers, "pbias_sink", {"nbias": "top"},
             {"nbias": 0.74, "pbias_sink": 0.74, "pcasc_sink": 0.74}, rails={"vssa": y - 0.6})
y += bank["width"] + 0.95
tap("tap_bank_bias", "vssa", bank_x - 0.3, bank_right, y)

# stack row, l = 1 um: each cascode sits over the sink it cascodes, so that their joins run straight up
y += 1.5
row_e = y
sink_x = bank["strips"][1]
chain("row_e", sink_x - 0.15, y, "n", ["pbias_cascode"], "pbias_sink", {"stack": "top"}, {"pbias_sink": 0.74, "pbias": 1.22})
casc_sink_x = bank["strips"][3]
chain("row_e", casc_sink_x - 0.15, y, "n", ["pcasc_cascode"] * 2, "pcasc_sink", {"stack": "top"}, {"pcasc_sink": 0.74, "pcasc": 1.22})
nbias_x = bank["strips"][7]
reference_top = chain("row_e", nbias_x - 0.15 - 3 * 1.38, y, "n", ["reference_top"] * 5, "stack", {"stack": "top"},
                      {"stack": 1.22, "nbias": 0.74})

# Standby NMOS in the row's gap right of the pcasc cascodes, the IBIAS gate and the holds of stack and
# nbias in one row of 1u fingers sharing the stack diffusion and VSSA
# Draw the IBIAS gate as two 1u fingers, because a 2u finger's gate bar would meet the stack bar,
# which runs along the whole row.
standby_x = 19.0
standby_n = chain("standby_n", standby_x, y, "n", ["bias_gate_n", "bias_gate_n", "stack_off", "nbias_off"], "stack",
                  {"sleep_b": "top", "sleep": "top"}, {"stack": 0.26, "ibias": 0.74, "nbias": 0.74}, rails={"vssa": y - 0.6})

# standby lanes up to the cascodes' well, sleep_b left of the row and the others over its diffusions
standby_lanes = {"sleep_b": standby_x - 0.5, "ibias": standby_n["strips"][1], "stack": standby_n["strips"][2],
                 "sleep": standby_n["strips"][3]}
y += 2 + 0.95
tap("tap_e", "vssa", bank_x - 0.3, riser_x + 1.0, y)

# bias joins
lane("pbias_sink", sink_x, ["bank_bias", "row_e"])
lane("pcasc_sink", casc_sink_x, ["bank_bias", "row_e"])
lane("nbias", nbias_x, ["bank_bias", "row_e"])
lane("stack", reference_top["strips"][4], ["row_e"])

# Middle band: tail, input pair under the folding nodes, NMOS mirror with its cascodes, resistors
y += 1.5
middle = y

# tail, l = 4 um, five wide fingers; its drains share the input pair's M2 track of tail
chain("input", tail_x, y, "n", ["tail"] * 5, "vssa", {"nbias": "top"}, {"tail": 1.95}, rails={"vssa": y - 0.6})

# input pair, l = 1.2 um, units of two fingers about a shared drain in the order A BB A
# dummies at both ends, shorted to tail; raised so that its lower gate bar clears the tie
pair = ["input_p"] * 2 + ["input_n"] * 4 + ["input_p"] * 2
input_pair = chain("input", input_x, y + 0.45, "n", ["dummy"] + pair + ["dummy"], "tail", {"p": "top", "inn": "bottom"},
                   {"tail": 1.5, "fold_l": 4.0, "fold_r": 6.5})

# NMOS mirror, l = 2 um, one finger each in the order L RR L, the two sides sharing their sources,
# between dummies on vssa; sources down to the tie below
# give the dummies diffusions of their own: shorted to mirror_l, as a shared diffusion would make them,
# they cost 3 deg of phase margin in row reset
mirror_width = DEVICES["mirror_l"][4] / DEVICES["mirror_l"][6]
chain("mirror", mirror_x, y, "n", ["dummy"], "vssa", {}, {}, rails={"vssa": y - 0.6}, size=(mirror_width, 2))
mirror_core = mirror_x + chain_width(["dummy"], 2) + 0.3
mirror = chain("mirror", mirror_core, y, "n", ["mirror_l", "mirror_r", "mirror_r", "mirror_l"], "mirror_l",
               {"mirror_gate": "top"}, {"mirror_l": 1.0, "mirror_r": 2.0}, rails={"vssa": y - 0.6})
chain("mirror", mirror["right"] + 0.3, y, "n", ["dummy"], "vssa", {}, {}, rails={"vssa": y - 0.6}, size=(mirror_width, 2))

# NMOS cascodes, each finger over the mirror finger that it cascodes, gate bar facing the mirror's
y_cascode = y + mirror_width + 1.85


def centred(centre, fingers, length):
    """The x at which a chain starts so that its real fingers centre on centre."""
    pitch, first = length + 0.38, next(at for at, name in enumerate(fingers) if name != "dummy")
    real = sum(name != "dummy" for name in fingers)
    return centre - (first * pitch + 0.34 + (real * pitch - 0.38) / 2)


def span_centre(row, first, last, pitch, length):
    return row + (first * pitch + 0.34 + last * pitch + 0.34 + length) / 2


cascode_tracks = {"mirror_l": 1.0, "mirror_gate": 2.0, "mirror_r": 3.0, "out": 4.0}
cascode_units = [(["cascode_nl"], "mirror_l", 0, 0), (["cascode_nr"] * 2, "mirror_r", 1, 2),
                 (["cascode_nl"], "mirror_gate", 3, 3)]
for fingers, start, first, last in cascode_units:
    chain("cascode", centred(span_centre(mirror_core, first, last, 2.38, 2), fingers, 1), y_cascode, "n", fingers, start,
          {"mirror_top": "bottom"}, cascode_tracks)

# Substrate tie rising from tap_e beside the mirror to the cascodes' top
# The cascodes' upper ends sit over 20 um above tap_e, and no substrate tie lies above them (LU.b), so
# tie them from the side. Start the riser clear of tap_e and join the two in Metal1, since overlapping ties would
# draw their contacts too close.
riser_top = y_cascode + DEVICES["cascode_nl"][4] / DEVICES["cascode_nl"][6]
pcell("ptap1", riser_x, middle + 0.1, w=1.0, l=riser_top - middle - 0.1)
rect("m1", riser_x + 0.2, middle - 0.7, riser_x + 0.8, middle + 0.3)

# resistors beside the mirror, out of every well
pcasc_res = resistor("pcasc_res", 70.0, y)
mirror_res = resistor("mirror_res", 86.0, y)

# PMOS cascodes, l = 1 um, over the input pair, units of two fingers in the order A BB A,
# dummies shorted to fold_l
# the pcasc diode shares their gate bar, top-aligned with them, on their left beside the pbias diode
cascode_width = DEVICES["cascode_pl"][4] / DEVICES["cascode_pl"][6]
y = middle + 22.6
pmos_cascode = y
cascode_chains = [["dummy", "cascode_pl", "cascode_pl"], ["cascode_pr"] * 4, ["cascode_pl", "cascode_pl", "dummy"]]
x = input_x
cascodes = []
for fingers in cascode_chains:
    start = "fold_l" if "cascode_pl" in fingers else "fold_r"
    cascodes.append(chain("pcascode", x, y, "p", fingers, start, {"pcasc": "top"},
                          {"fold_l": 1.0, "fold_r": 2.5, "mirror_top": 4.0, "out": 5.5}))
    x = cascodes[-1]["right"] + 0.7
pcasc_x = input_x - 3.5
pcasc_diode = chain("pcascode", pcasc_x, y + cascode_width - 16, "p", ["pcasc_diode"], "pcasc_source", {"pcasc": "top"},
                    {"pcasc_source": 3.0, "pcasc": 5.0})

# pbias diode, left of the pcasc diode and top-aligned with it, its source rail up to the tie above
# and its gate bar below; its 4u finger is narrower than the sources', which their 130u total makes up
pbias_x = 9.0
pbias_diode = chain("pcascode", pbias_x, y + cascode_width - 4, "p", ["pbias_diode"], "pbias",
                    {"pbias": "bottom"}, {"pbias": 3.0}, rails={"vdda": y + cascode_width + 0.95 + 0.5})

# ties above and below, since the 20u cascodes would leave their middle over 20 um from one tie (LU.a)
tap("tap_pcascode_low", "vdda", pbias_x - 1.0, cascodes[-1]["right"], y - 2.5)
y += cascode_width + 0.95
tap("tap_pcascode", "vdda", 5.7, 89.6, y)
rect("nwell", pbias_x - 1.7, pmos_cascode - 3.2, cascodes[-1]["right"] + 0.7, y + 1.7)

# Standby PMOS in the free corner of this well, on the cascodes' row with their sources down to the
# lower tie. The holds of pbias and pcasc sit between those nets' lanes, and the IBIAS gate's PMOS is
# centred on the sleep lane with its bar below, so that the lanes from the stack row reach it straight.
standby_p = chain("standby_p", 8.6, pmos_cascode, "p", ["pbias_off", "pcasc_off"], "pbias", {"sleep_b": "top"},
                  {"pbias": 0.26, "pcasc": 0.74}, rails={"vdda": pmos_cascode - 2.0})
chain("standby_p", standby_lanes["sleep"] - 0.565, pmos_cascode, "p", ["bias_gate_p"], "ibias", {"sleep": "bottom"},
      {"ibias": 0.26, "stack": 0.74})

# folding sources, l = 4 um, one row of eight two-finger units in the order LRRL RLLR,
# so that each side's centroid is the row's
units = {"L": ["source_l"] * 2, "R": ["source_r"] * 2}
sources = {}
y += 1.5
fingers = ["dummy"] + [name for letter in "LRRLRLLR" for name in units[letter]] + ["dummy"]
sources["source_0"] = chain("source_0", 6.0, y, "p", fingers, "vdda", {"pbias": "top"}, {"fold_l": 1.0, "fold_r": 2.0},
                            rails={"vdda": y - 0.6})
y += sources["source_0"]["width"] + 0.95
tap("tap_source_0", "vdda", 5.7, 89.6, y)
rect("nwell", 5.0, pmos_cascode + cascode_width + 0.95 - 0.7, 90.6, y + 1.7)
ota_top = y + 1

# OTA joins, each a vertical M3 lane over the rows that it joins
strips = input_pair["strips"]
source_keys = list(sources)
for at in (2, 8):
    lane("fold_l", strips[at], ["input", "pcascode", *source_keys])
for at in (4, 6):
    lane("fold_r", strips[at], ["input", "pcascode", *source_keys])
lane("nbias", input_x - 0.9, ["bank_bias", "input", "standby_n"])
lane("pbias", 7.76, ["row_e", "pcascode", "standby_p", *source_keys])
lane("pcasc", casc_sink_x + 1.38, ["row_e", "pcascode", "standby_p"])
out_x = strips[5]
lane("mirror_top", input_x + chain_width(["input_p"] * 10, 1.2) + 0.9, ["cascode", "pcascode"])
lane("mirror_top", mirror_res["mirror_top"], ["cascode", "mirror_res"])
mirror_strips = mirror["strips"]
lane("mirror_l", mirror_strips[0], ["cascode", "mirror"])
lane("mirror_l", mirror_strips[4], ["cascode", "mirror"])
lane("mirror_r", mirror_strips[2], ["cascode", "mirror"])
lane("mirror_gate", (mirror_strips[0] + mirror_strips[2]) / 2, ["cascode", "mirror"])
lane("mirror_gate", mirror_res["mirror_gate"], ["mirror", "mirror_res"])
lane("pcasc_source", pcasc_res["pcasc_source"], ["pcascode", "pcasc_res"])
lane("vdda", pcasc_res["vdda"], ["tap_pcascode", "pcasc_res"])
lane("vdda", 6.3, ["tap_pcascode", *[f"tap_{key}" for key in source_keys]])
lane("vdda", pcasc_x - 0.7, ["tap_pcascode_low", "tap_pcascode"])
lane("vssa", 2.3, ["tap_0", "tap_bank_bias", "tap_e"])
lane("vssa", bank_right - 0.5, ["tap_0", "tap_bank_bias", "tap_e"])

# standby joins, the stack lane onto the stack bar as well
lane("sleep_b", standby_lanes["sleep_b"], ["standby_n", "standby_p"])
lane("ibias", standby_lanes["ibias"], ["standby_n", "standby_p"])
lane("stack", standby_lanes["stack"], ["standby_n", ("row_e", row_e + 2.6), "standby_p"])
lane("sleep", standby_lanes["sleep"], ["standby_n", "standby_p"])


# Switch band
# Each switch is a column, PMOS below in the OTA's well, top-aligned, NMOS above, bottom-aligned.
# Columns of the S side sit left of the centre line, their P-side twins right of it in mirrored
# diffusion order, and fb_s and flip_p share the lane of X on it. The gate of each device runs up or
# down its column's centre to an M4 line that leaves at the left edge.
# Fingers are up to 8 um (PMOS) and 6 um (NMOS) tall, so that integ and colsel need few of them.
P_TALL, N_TALL = 8.0, 6.0
p_top = y + 1.5 + P_TALL
n_bottom = p_top + 1.85
centre = 56.0
gate_height = {}
for at, net in enumerate(["ref_b", "read_b", "fb_b", "flip_b", "az_b", "oclamp_b", "integ_b", "colsel_b"]):
    gate_height[net] = p_top - 4.4 + 0.6 * at
for at, net in enumerate(["ref", "read", "fb", "flip", "az", "oclamp", "integ", "colsel"]):
    gate_height[net] = n_bottom + 0.3 + 0.6 * at
net_order = ["vout0", "mline", "vref", "y", "x", "p", "s", "inn", "out", "out_col", "bus"]
net_height = {net: n_bottom + 5.1 + 0.6 * at for at, net in enumerate(net_order)}


def switch_column(name, x, outer, inner, right):
    """One switch pair centred on x, its outer net on the far side of the centre line; returns its lanes' x."""
    columns = []
    for kind in "pn":
        device = f"{name}_{kind}"
        count, width = DEVICES[device][6], DEVICES[device][4] / DEVICES[device][6]
        size = chain_width([device] * count, 0.45)
        if kind == "p":
            assert width <= P_TALL, f"{device}: finger taller than the PMOS row"
            y0, tracks = p_top - width, {outer: width - 1.5, inner: width - 0.5}
        else:
            assert width <= N_TALL, f"{device}: finger taller than the NMOS row"
            y0, tracks = n_bottom, {outer: 0.26, inner: 0.74}
        gate = DEVICES[device][2]
        chain(f"{name}_{kind}", x - size / 2, y0, kind, [device] * count, inner if right else outer,
              {gate: "top" if kind == "p" else "bottom"}, tracks)
        columns.append(size)
        bar = p_top + 0.6 if kind == "p" else n_bottom - 0.6
        via(x, bar, "m2", "m3", ends=False)
        via(x, gate_height[gate], "m3", "m4", ends=False)
        rect("m3", x - 0.15, min(bar, gate_height[gate]) - 0.2, x + 0.15, max(bar, gate_height[gate]) + 0.2)
        lanes.append((x, min(bar, gate_height[gate]), max(bar, gate_height[gate]), gate))
        line(gate, gate_height[gate], 0.3, x + 0.3)
    half = max(columns) / 2 + 0.55
    sides = (x + half, x - half) if right else (x - half, x + half)
    for net, at in zip((outer, inner), sides):
        lane(net, at, [f"{name}_p", f"{name}_n"], lines=[net_height[net]])
    return sides


# pairs from the centre out: the left one on S or its side, the right one its P-side twin
# integ and colsel, both on out_col, close the row as a pair of equal size
pairs = [("fb_s", "s", "x", "flip_p", "p", "x"), ("read", "mline", "s", "ref", "vref", "p"),
         ("az", "out", "s", "oclamp", "vout0", "out_col"), ("fb_out", "out", "y", "flip_vref", "vref", "y"),
         ("integ", "out", "out_col", "colsel", "bus", "out_col")]
inner_lane = centre
span = {}
for left, left_outer, left_inner, right, right_outer, right_inner in pairs:
    widths = [chain_width([f"{name}_{kind}"] * DEVICES[f"{name}_{kind}"][6], 0.45) for name in (left, right) if name for kind in "pn"]
    offset = centre - inner_lane + max(widths) / 2 + 0.55
    outer_lane, _ = switch_column(left, centre - offset, left_outer, left_inner, False)
    if right:
        switch_column(right, centre + offset, right_outer, right_inner, True)
    inner_lane = outer_lane - 0.8
    span[left] = centre - offset
rect("nwell", 5.0, p_top - P_TALL - 1.5, 90.6, p_top + 0.7)
switch_tie = n_bottom + N_TALL + 0.5
tap("tap_switch", "vssa", 1.7, 92.2, switch_tie)
lane("vssa", 2.3, ["tap_e", "tap_switch"])

# OTA input and output up to their lines
lane("p", strips[7], ["input"], lines=[net_height["p"]])
lane("inn", strips[3], ["input"], lines=[net_height["inn"]])
lane("out", out_x, ["cascode", "pcascode"], lines=[net_height["out"]])

# Capacitors: Cint and Cf as two equal units each, in one row in the order A BB A, one orientation,
# between narrow dummies with both plates on vssa. Each unit drops its plates to the lines below,
# a top plate through TopMetal1 and TopVia1, a bottom plate straight down in Metal5.
cap_y = n_bottom + 13.0
gap = 2.0
order = ["dummy", "cint", "cf", "cf", "cint", "dummy"]
cap_x, x = {}, 2.5
for at, name in enumerate(order):
    if name == "dummy":
        size = 4.0
    else:
        first, second, width, length, count = CAPACITORS[name]
        size = width / count
    plate = pcell("cmim", x, cap_y, w=size, l=CAPACITORS["cint"][3]).dbbox_per_layer(index["tm1"])
    cap_x[at] = (x, x + size, x + plate.left, x + plate.right)
    x += size + gap
height = CAPACITORS["cint"][3]


def top_plate(x, net):
    """A TopMetal1 tab under a unit, down through TopVia1 to Metal5 at cap_y - 1.3."""
    rect("tm1", x - 0.82, cap_y - 1.95, x + 0.82, cap_y + 0.5)
    via(x, cap_y - 1.3, "m5", "tm1", ends=False)
    rect("m5", x - 0.31, cap_y - 1.61, x + 0.31, cap_y - 0.99)


def drop(x, net, low, width=0.62):
    """Metal5 from low up to the plates, with Via4 onto the net's M4 line."""
    rect("m5", x - width / 2, net_height[net] - 0.3, x + width / 2, low)
    for offset in (-0.25, 0.25) if width > 0.9 else (0,):
        via(x + offset, net_height[net], "m4", "m5", ends=False)
    reach.setdefault(net, []).append(x)


for at in (1, 4):
    left, right, *_ = cap_x[at]
    inward = 1 if at == 1 else -1
    middle = (left + right) / 2
    top_plate(middle + inward * 4, "s")
    drop(middle + inward * 4, "s", cap_y - 1.3)
    drop(middle - inward * 4, "out_col", cap_y - 0.3, 1.0)

# Cf's two units joined plate to plate across their gap
# the kit draws a large unit's TopMetal1 inside its MIM, so the strap starts on that plate
left, right = cap_x[2][1], cap_x[3][0]
rect("tm1", cap_x[2][3] - 0.5, cap_y - 1.95, cap_x[3][2] + 0.5, cap_y + height)
rect("m5", left + 0.6, cap_y - 0.6, right - 0.6, cap_y + height + 0.6)
middle = (left + right) / 2
top_plate(middle, "x")
drop(middle, "x", cap_y - 1.3)
for offset in (-4, 4):
    drop(middle + offset, "y", cap_y - 0.3, 1.0)

# dummies, both plates tied to vssa and down to the switch row's tie
for at, x in ((0, 4.5), (5, 91.5)):
    top_plate(x, "vssa")
    rect("m5", x - 0.31, cap_y - 1.3, x + 0.31, cap_y)
    via(x, cap_y - 1.3, "m3", "m5")
    via(x, switch_tie + 0.5, "m2", "m3", ends=False)
    rect("m3", x - 0.15, switch_tie + 0.3, x + 0.15, cap_y - 1.1)
    lanes.append((x, switch_tie + 0.5, cap_y - 1.3, "vssa"))

# M4 lines of the switch nets, ports from the left edge
ports = ["s", "inn", "p", "out", "out_col", "bus", "mline", "vref", "vout0"]
for net, found in reach.items():
    if net in net_height:
        line(net, net_height[net], 0.3 if net in ports else min(found) - 0.6, max(found) + 0.6)
for net in ports:
    label(net, "m4", 0.6, net_height[net])
for net, height in gate_height.items():
    label(net, "m4", 0.6, height)

# bias and supply ports on their lanes and rails, sleep and sleep_b on gate bars
label("ibias", "m3", standby_lanes["ibias"], row_e + 0.74)
label("sleep", "m2", standby_lanes["sleep"], row_e + 1.6)
label("sleep_b", "m2", standby_p["strips"][1], pmos_cascode + 1.6)
label("nbias", "m3", nbias_x, row_e + 0.74)
label("pbias", "m3", 7.76, row_e + 1.22)
label("vdda", "m2", 3.0 + 5.7, ota_top - 0.5)
label("vssa", "m2", 3.0, 1.0)


def finish():
    for found in segments.values():
        if found[1] - found[0] < 0.6:
            middle = (found[0] + found[1]) / 2
            found[0], found[1] = middle - 0.3, middle + 0.3
    checked(lanes)
    for x0, x1, yc, height, net in segments.values():
        rect("m2", x0, yc - height / 2, x1, yc + height / 2)
    active = db.Region(top.begin_shapes_rec(index["activ"]))
    rect("tgo", *[value * layout.dbu for value in (active.bbox().left - 600, active.bbox().bottom - 600,
                                                   active.bbox().right + 600, active.bbox().top + 600)])
    for name, count in placed.items():
        assert count in (0, DEVICES[name][6]), f"{name} has {count} fingers drawn, the table says {DEVICES[name][6]}"
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/integrator.gds")
    print("wrote build/gds/integrator.gds,", f"{top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


finish()
