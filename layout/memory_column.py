# Memory column layout

import os
import sys

import klayout.db as db

# shared drawing primitives beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Select devices of every cell: PCell, W, L, gate net prefix
# One finger each keeps the extracted netlist at 34 MOS, which sets the CPU time of every column bench.
SELECTS = {
    "n": ("nmosHV", 2.0, 0.45, "sel"),  # the schematic's 2u, for the read near 1.9 V
    "p": ("pmosHV", 1.5, 0.45, "sel_b"),  # the schematic's 1.5u, narrow for little leakage at VHOLD
}

# Storage unit, the one Cint and Cf use; a cell is two of them in parallel
UNIT_W, UNIT_L = 18.25, 36.5
RING = 4.0  # narrow dummies round the array, as beside Cint and Cf
GAP_X = 2.0  # the integrator's gap between units
GAP_Y = 4.0  # a top-plate tab below each row, 1.64 um clear of the next row's TopMetal1

# Cells in each row's left and right slot, bottom up
# The dummy cell sits in the middle row, where row cells surround it as they surround each other,
# and the two spare units fill the last slot.
SLOTS = [(0, 1), (2, 3), (4, 5), (6, 7), (16, 8), (9, 10), (11, 12), (13, 14), (15, None)]

drawing = draw.Drawing("memory_column")
layout, top, index = drawing.layout, drawing.top, drawing.index
rect, pcell, via, label = drawing.rect, drawing.pcell, drawing.via, drawing.label
snap, LAYERS, METALS, CUTS = draw.snap, draw.LAYERS, draw.METALS, draw.CUTS
placed = {"n": 0, "p": 0, "unit": 0}


def lane(x, y0, y1, width=0.3):
    """A vertical Metal3 wire at x."""
    rect("m3", x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def track(x0, x1, y, height=0.26, ends=0.0):
    """A horizontal Metal2 wire, at least 0.6 um long; ends stretches it past both ends."""
    x0, x1 = min(x0, x1) - ends, max(x0, x1) + ends
    if x1 - x0 < 0.6:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.3, middle + 0.3
    rect("m2", x0, y - height / 2, x1, y + height / 2)


def strip_via(x, y):
    """A diffusion strip's Metal1 pad and Via1 at height y."""
    rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    via(x, y, "m1", "m2", ends=False)


def select(kind, x, y, bar):
    """One single-finger select with its activ's corner at (x, y) and a contacted gate stub to a
    Metal2 pad above or below the activ; returns the gate pad's centre."""
    name, width, length, _ = SELECTS[kind]
    pcell(name, x, y, w=width, l=length, ng=1)
    placed[kind] += 1
    sign, edge = (1, y + width) if bar == "top" else (-1, y)
    left, right = x + 0.34, x + 0.34 + length
    centre = (left + right) / 2
    rect("poly", left, edge, right, edge + sign * 0.8)
    rect("cont", centre - 0.08, edge + sign * 0.52, centre + 0.08, edge + sign * 0.68)
    rect("m1", left, edge + sign * 0.47, right, edge + sign * 0.73)
    via(centre, edge + sign * 0.6, "m1", "m2", ends=False)
    track(left, right, edge + sign * 0.6)
    return centre, edge + sign * 0.6


def tap(net, x0, x1, y0):
    """A substrate or well tie strip 1 um tall, with a Metal2 rail on it."""
    pcell("ptap1" if net == "vssa" else "ntap1", x0, y0, w=x1 - x0, l=1)
    count = int((x1 - x0 - 0.8) / 0.6)
    for at in range(count + 1):
        via(x0 + 0.4 + at * (x1 - x0 - 0.8) / max(count, 1), y0 + 0.5, "m1", "m2", ends=False)
    track(x0 + 0.15, x1 - 0.15, y0 + 0.5, 0.8)


def unit(x, y, width, height):
    """One cap_cmim with its MIM's corner at (x, y); returns its TopMetal1 span in x."""
    plate = pcell("cmim", x, y, w=width, l=height).dbbox_per_layer(index["tm1"])
    placed["unit"] += 1
    return x + plate.left, x + plate.right


def tab(x, y):
    """A TopMetal1 tab from a unit's bottom edge at y down into the gap, with TopVia1 onto Metal5."""
    rect("tm1", x - 0.82, y - 2.25, x + 0.82, y + 0.5)
    rect("m5", x - 0.31, y - 1.91, x + 0.31, y - 1.29)
    via(x, y - 1.6, "m5", "tm1", ends=False)


# Floorplan, bottom up: a ring row of dummies, nine rows of units, a ring row of dummies. The x
# of the units' columns is the integrator's, so the capacitor columns of the strip line up.
ring_left, ring_right = 2.5, 89.5
columns = [ring_left + RING + GAP_X + at * (UNIT_W + GAP_X) for at in range(4)]
centre = (columns[1] + UNIT_W + columns[2]) / 2
pitch = UNIT_L + GAP_Y
bottom = 3.0  # room under the bottom ring for its tabs
rows = [bottom + RING + GAP_Y + at * pitch for at in range(len(SLOTS))]
top_ring = rows[-1] + UNIT_L + GAP_Y
holes = []

# Ring dummies round the array, so that every unit has a MIM edge 2 um away on its sides and 4 um
# away above and below; both plates sit on the vssa plane, where they hold no charge and LVS drops
# them as shorted
for y, height in ((bottom, RING), *((row, UNIT_L) for row in rows), (top_ring, RING)):
    for x, width in ((ring_left, RING), (ring_right, RING)):
        unit(x, y, width, height)
        tab(x + width / 2, y)
for y in (bottom, top_ring):
    for x in columns:
        unit(x, y, UNIT_W, RING)
        tab(x + UNIT_W / 2, y)

# Lanes of the select band, from the centre line out: MLINE on it, the gates at 2.57 um, the cell
# nodes' drops at 4.5 um, vssa's stack left at 6.5 um and vdda's lane right at 6.5 um
gate_x = 2.565
drop_x = 4.5
supply_x = 6.5
cell_lanes = {}

for row, (left_cell, right_cell) in zip(rows, SLOTS):

    # Two units a cell side by side, top plates strapped across their gap in TopMetal1, so that
    # the row's two cells share only one long edge; each cell's tab hangs at its inner end, near MLINE
    for side, cell, first in ((-1, left_cell, 0), (1, right_cell, 2)):
        spans = [unit(columns[at], row, UNIT_W, UNIT_L) for at in (first, first + 1)]
        rect("tm1", spans[0][1] - 0.5, row, spans[1][0] + 0.5, row + UNIT_L)
        x = centre + side * drop_x
        tab(x, row)
        if cell is None:
            continue

        # cell node down from the tab to Metal3, through a hole in the vssa plane
        via(x, row - 1.6, "m3", "m5")
        holes.append((x, row - 1.6))

    # Select band under the inner units: ptap, NMOS row, PMOS row in a well, ntap
    # the band and its gate lines sit under the units, where the vssa bottom plates shield the cells
    band = row + 0.4
    n_bottom = band + 3.6
    p_bottom = n_bottom + SELECTS["n"][1] + 1.3  # NWell 0.62 from the NMOS and round the PMOS, in thick oxide
    p_width = SELECTS["p"][1]
    tap("vssa", centre - 7.0, centre + 3.5, band + 1.5)
    via(centre - supply_x, band + 2.0, "m2", "m5")
    tap("vdda", centre - 3.5, centre + 3.5, p_bottom + p_width + 1.2)
    ntap_y = p_bottom + p_width + 1.7
    track(centre + 3.35, centre + supply_x + 0.2, ntap_y, 0.8)
    via(centre + supply_x, ntap_y, "m2", "m3", ends=False)
    well = max(4.12, gate_x + SELECTS["p"][2] / 2 + 0.34 + 0.62 + 0.05)
    rect("nwell", centre - well, p_bottom - 0.65, centre + well, ntap_y + 0.5 + 0.62)

    # One transmission gate a cell, NMOS under PMOS in one column
    # each side's cell strip faces outward and its mline strip faces the centre line
    mline_y = n_bottom + 1.5
    for side, cell in ((-1, left_cell), (1, right_cell)):
        if cell is None:
            continue
        # gates on the lanes at +-gate_x, so a longer gate grows the device both ways from its lane
        length = SELECTS["n"][2]
        x = centre + side * gate_x - 0.34 - length / 2
        near, far = x + 0.18, x + 0.5 + length
        inner, outer = (far, near) if side < 0 else (near, far)
        gate_n = select("n", x, n_bottom, "bottom")
        gate_p = select("p", x, p_bottom, "top")

        # strips of NMOS and PMOS joined in Metal1, then one Via1 each onto the cell and mline tracks
        for strip in (inner, outer):
            rect("m1", strip - 0.11, n_bottom, strip + 0.11, p_bottom + p_width)
        strip_via(outer, n_bottom + 0.5)
        track(outer, centre + side * drop_x, n_bottom + 0.5, ends=0.2)
        strip_via(inner, mline_y)
        lane(centre + side * drop_x, row - 1.6, n_bottom + 0.5)
        via(centre + side * drop_x, n_bottom + 0.5, "m2", "m3", ends=False)
        cell_lanes[cell] = (centre + side * drop_x, row + 1.0)

        # gate lines on Metal4 from the left edge; the right side's lines sit higher, so that
        # they pass over the left side's gate lanes
        for kind, (gate_x_at, gate_y), height in (("n", gate_n, band + (0.9 if side > 0 else 0.3)),
                                                  ("p", gate_p, band + (12.2 if side > 0 else 11.6))):
            assert abs(gate_x_at - (centre + side * gate_x)) < 1e-6
            prefix = SELECTS[kind][3]
            via(gate_x_at, gate_y, "m2", "m3", ends=False)
            lane(gate_x_at, gate_y, height)
            via(gate_x_at, height, "m3", "m4", ends=False)
            rect("m4", 0.3, height - 0.15, gate_x_at + 0.3, height + 0.15)
            label(f"{prefix}{cell}", "m4", 0.6, height)

    # mline track across both gates, onto MLINE at the centre
    track(centre - 2.18, centre + 2.18, mline_y, ends=0.2)
    via(centre, mline_y, "m2", "m3", ends=False)

# vssa plane on Metal5: every bottom plate and the gaps between them, cut round each cell node's drop
low, high = bottom - 2.1, top_ring + RING + 0.6
plane = db.Region(db.Box(*[round(value / layout.dbu) for value in (ring_left - 0.6, low, ring_right + RING + 0.6, high)]))
for x, y in holes:
    plane -= db.Region(db.Box(*[round(value / layout.dbu) for value in (x - 0.76, y - 0.76, x + 0.76, y + 0.76)]))
top.shapes(index["m5"]).insert(plane)

# MLINE and vdda along the whole column on Metal3
lane(centre, low, high, 0.5)
lane(centre + supply_x, low, high, 0.5)

# Ports and the probed cell nodes
label("mline", "m3", centre, low + 0.5)
label("vdda", "m3", centre + supply_x, low + 0.5)
label("vssa", "m2", centre - supply_x, rows[0] + 2.4)
for cell, (x, y) in sorted(cell_lanes.items()):
    label(f"cell{cell}", "m3", x, y)


def finish():
    active = db.Region(top.begin_shapes_rec(index["activ"]))
    rect("tgo", *[value * layout.dbu for value in (active.bbox().left - 600, active.bbox().bottom - 600,
                                                   active.bbox().right + 600, active.bbox().top + 600)])
    assert placed["n"] == placed["p"] == 17, f"{placed['n']} NMOS and {placed['p']} PMOS selects drawn, the schematic has 17 each"
    assert sorted(cell_lanes) == list(range(17)), "every cell has its select and drop"
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/memory_column.gds")
    box = top.dbbox()
    print("wrote build/gds/memory_column.gds,", f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2,",
          f"{placed['unit']} capacitor units")


finish()
