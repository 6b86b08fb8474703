# Column strip floorplan

import os
import klayout.db as db

# Blocks from the bottom of the strip, where COL enters from the pixel array, to the top, where BUS
# runs along the row of columns
BLOCKS = ["column_buffer", "memory_column", "integrator"]
GAP = 2.0  # um between blocks, for the wells' spacing; no wire is drawn here
LABEL_DATATYPE = 25
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}

# Nets that run between blocks and carry an estimated wire load in the column's netlist
SHARED = ["mline", "nbias", "pbias"]

# Nets that a block draws along its whole height, so that its neighbours meet them at its edges
THROUGH = {"memory_column": ["mline"]}
FARAD_PER_UM = 0.12e-15  # 0.5 um Metal2: 18.2 aF/um2 area and 2 x 34.8 aF/um edge, plus half again for neighbours

folder = os.environ.get("GDS_FOLDER", "build/gds")
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column_strip")


def pins(cell):
    """Port labels of a block's top cell: name to a list of (x, y) in um."""
    found = {}
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        if info.datatype != LABEL_DATATYPE or info.layer not in METALS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string.lower(), []).append((text.x, text.y))
    return found


# Stack the blocks, left edges aligned
y = 0.0
placed = {}
widths = []
for name in BLOCKS:
    source = db.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    cell = source.cell(name)
    if cell is None:
        raise SystemExit(f"no cell {name} in {folder}/{name}.gds")
    box = cell.dbbox()
    target = layout.create_cell(name)
    target.copy_tree(cell)
    shift = db.DVector(-box.left, y - box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(shift)))
    placed[name] = {net: [(x + shift.x, yy + shift.y) for x, yy in points] for net, points in pins(cell).items()}
    for net in THROUGH.get(name, []):
        x = placed[name][net][0][0]
        placed[name][net] = [(x, y), (x, y + box.height())]
    widths.append(box.width())
    print(f"{name:14s} {box.width():6.1f} x {box.height():6.1f} um at y = {y:6.1f} um, {len(placed[name])} labelled nets")
    y += box.height() + GAP

width = max(widths)
height = y - GAP
print(f"strip {width:.1f} x {height:.1f} um, {width * height:,.0f} um2")

# Wire of each shared net between the blocks, from the highest pin of one block to the lowest pin of
# the next block up that has the net; the wire inside a block is in its extracted netlist
print("shared nets between blocks:")
for net in SHARED:
    blocks = [name for name in BLOCKS if net in placed[name]]
    if len(blocks) < 2:
        print(f"  {net:6s} on {', '.join(blocks) or 'no block'} only")
        continue
    length = 0.0
    for lower, upper in zip(blocks, blocks[1:]):
        start = max(placed[lower][net], key=lambda point: point[1])
        end = min(placed[upper][net], key=lambda point: point[1])
        length += abs(end[1] - start[1]) + abs(end[0] - start[0])
    print(f"  {net:6s} {length:6.1f} um, {length * FARAD_PER_UM * 1e15:5.1f} fF, joins {', '.join(blocks)}")

os.makedirs(folder, exist_ok=True)
layout.write(os.path.join(folder, "column.gds"))
print(f"wrote {folder}/column.gds")
