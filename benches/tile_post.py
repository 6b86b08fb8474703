"""Tile bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import tile_stimulus  # noqa: E402

HELD = [f"b_cell{row}" for row in range(tile_stimulus.ROWS)]
NAMES = ["bus", "vdda", "vout0", "a_colsel_on", "a_colsel_off", "b_colsel_on", "b_colsel_off", "a_out_col",
         "b_out_col"] + HELD + ["b_dummy"]
TICK = tile_stimulus.TICK_NS * 1e-9


def intervals(time, value, level):
    """(start, end) of every stretch above level; a stretch open at either end of the record runs to it."""
    starts = list(measure.crossings(time, value, level, rising=True))
    ends = list(measure.crossings(time, value, level, rising=False))
    if value[0] > level:
        starts.insert(0, float(time[0]))
    if value[-1] > level:
        ends.append(float(time[-1]))
    return list(zip(starts, ends))


def closed(time, on, off, supply):
    """Intervals in which either device of a transmission gate has its gate past mid-supply toward on."""
    drive = np.maximum(on, supply - off)
    return intervals(time, drive - 0.5 * supply, 0.0)


def overlap(first, second):
    """Total time in which an interval of first and one of second are both open."""
    return sum(max(0.0, min(end, stop) - max(start, begin)) for start, end in first for begin, stop in second)


def gap(first, second):
    """Time from the last end of first to the first start of second, negative when second starts earlier."""
    return min(begin for begin, _ in second) - max(end for _, end in first)


def moves(time, cells, start, end):
    """Net move from start to end, and largest move inside the window, of each cell."""
    net, peak = [], []
    for value in cells:
        before = measure.sample(time, value, start)
        inside = (time > start) & (time < end)
        points = np.concatenate(([before, measure.sample(time, value, end)], value[inside]))
        net.append(measure.sample(time, value, end) - before)
        peak.append(float(np.max(np.abs(points - before))))
    return net, peak


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    index = int(np.argmax(np.abs(values)))
    return values[index], index


def row_reads(time, bus, windows):
    """Bus level over the middle half of each ROW_VALID window, as the column bench reads it."""
    return [measure.mean_between(time, bus, start + 0.25 * (end - start), end - 0.25 * (end - start))
            for start, end in windows]


def column_errors(levels, reads):
    """Rows read back wrong against the least-squares line through the pattern, and that line's gain."""
    if len(reads) != len(levels):
        raise measure.MeasureError(f"{len(reads)} rows read, expected {len(levels)}")
    return measure.decode_errors(levels, reads, None)


def figures(path, tiles):
    """Every figure of the tile bench, {name: value}, and the rows of A for printing."""
    time, data = measure.load_table(path, NAMES)
    stop = tile_stimulus.stop_time(tiles)
    if time[-1] < stop - TICK:
        raise measure.MeasureError(f"{path}: the record ends at {time[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
    found = {}

    # Rows of each column against its own pattern
    reads = {}
    for tile, schedule in tiles.items():
        windows = tile_stimulus.row_windows(schedule)
        reads[tile] = row_reads(time, data["bus"], windows)
        wrong, gain = column_errors(tile_stimulus.LEVELS[tile], reads[tile])
        found[f"errors_{tile}"] = wrong
        found[f"gain_{tile}"] = gain
    found["errors"] = found["errors_a"] + found["errors_b"]

    # Both column selects closed
    supply = data["vdda"]
    gates = {tile: closed(time, data[f"{tile}_colsel_on"], data[f"{tile}_colsel_off"], supply) for tile in tiles}
    for tile in tiles:
        if not gates[tile]:
            raise measure.MeasureError(f"the column select of {tile.upper()} never closed")
    found["colsel_overlap_ns"] = 1e9 * overlap(gates["a"], gates["b"])
    found["handover_gap_ns"] = 1e9 * gap(gates["a"], gates["b"])

    # B's held cells over A's read, from a tick before A's OPEN to the end of A's CLOSE
    start = tile_stimulus.mark(tiles["a"], "a_open") - TICK
    end = tile_stimulus.mark(tiles["a"], "a_closed")
    net, peak = moves(time, [data[name] for name in HELD], start, end)
    found["held_move_uv"] = 1e6 * abs(worst(net)[0])
    found["held_peak_uv"] = 1e6 * max(peak)
    dummy_net, _ = moves(time, [data["b_dummy"]], start, end)
    found["held_dummy_move_uv"] = 1e6 * abs(dummy_net[0])

    # B's held cells through B's own sleep entry and exit
    # From a tick before sleep closes until B's wake count runs out, inside A's read
    asleep = tile_stimulus.mark(tiles["b"], "b_sleep") - TICK
    awake = tile_stimulus.mark(tiles["b"], "b_wake") + tile_stimulus.TABLE["WAKE_TICKS"] * TICK
    net, _ = moves(time, [data[name] for name in HELD], asleep, awake)
    found["held_move_sleep_uv"] = 1e6 * abs(worst(net)[0])

    # B's side of its open select, and the drop across A's closed one, in A's rows
    windows = tile_stimulus.row_windows(tiles["a"])
    a_out = row_reads(time, data["a_out_col"], windows)
    b_out = row_reads(time, data["b_out_col"], windows)
    vout0 = row_reads(time, data["vout0"], windows)
    drops = [bus - out for bus, out in zip(reads["a"], a_out)]
    found["a_colsel_drop_mv"] = 1e3 * max(abs(drop) for drop in drops)
    found["b_out_col_mv"] = 1e3 * max(abs(out - ref) for out, ref in zip(b_out, vout0))
    rows = list(zip(tile_stimulus.LEVELS["a"], reads["a"], drops, b_out))
    return found, rows, reads


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "tile.dat"
    print(f"reading {path}")
    tiles = tile_stimulus.schedules()
    try:
        found, rows, reads = figures(path, tiles)
    except measure.MeasureError as error:
        print(f"tile_post: {error}")
        return 1

    # Rows of both columns
    for tile in tiles:
        gain = found[f"gain_{tile}"]
        levels = tile_stimulus.LEVELS[tile]
        offset = np.mean(reads[tile]) - gain * np.mean(levels)
        for row, (level, value) in enumerate(zip(levels, reads[tile])):
            print(f"{tile.upper()} row {row}: input {level:5.3f} V, read {value:8.5f} V, "
                  f"{1e3 * (value - gain * level - offset):+7.2f} mV off the line")

    # A's rows beside B's side of the bus
    for row, (level, value, drop, b_out) in enumerate(rows):
        print(f"A row {row} on the bus: {value:8.5f} V, {1e6 * drop:+8.1f} uV across A's closed colsel, "
              f"B's out_col {b_out:8.5f} V behind its own colsel")

    # Print a held cell's move in microvolts, because it moves by far less than a millivolt in a read
    for name, digits in [("errors", 0), ("errors_a", 0), ("errors_b", 0), ("gain_a", 4), ("gain_b", 4),
                         ("colsel_overlap_ns", 2), ("handover_gap_ns", 2), ("held_move_uv", 3), ("held_peak_uv", 3),
                         ("held_dummy_move_uv", 3), ("held_move_sleep_uv", 3), ("a_colsel_drop_mv", 6), ("b_out_col_mv", 6)]:
        print(f"{name} = {found[name]:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
