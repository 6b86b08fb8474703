"""Tile bench pulses"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stimulus  # noqa: E402
from pattern import TABLE  # noqa: E402
from stimulus import PIXEL, SWITCHES, TICK_NS, Schedule  # noqa: E402

TILES = ["a", "b"]

# Pixel signal of each frame row in volts, one pattern for each tile
# Order B's levels so that a B which read A's cells, or dark cells, gives no line of positive gain
LEVELS = {"a": [0.6, 0.0, 0.9, 0.3], "b": [0.15, 1.0, 0.45, 0.75]}
ROWS = len(LEVELS["a"])

# Short frame
# Use a 50-tick preamble and four rows rather than a whole frame, to keep two tiles within a few
# CPU-minutes. Each row is the sequencer's frame-transfer row.
PREAMBLE_TICKS = 50

# Ticks between A's CLOSE and B's OPEN
# A's READ_DONE, wired to B's READ_START, is high in the first tick after A's CLOSE, as A's colsel
# opens. B takes it at the end of that tick and enters OPEN, whose registered outputs show one tick
# later, so two idle ticks lie between the two reads. A controller that registers READ_DONE only
# widens the gap.
HANDOVER_TICKS = 2

# The run goes on this long after B's CLOSE
STOP_MARGIN_TICKS = 10

# B sleeps this long before the frame, so that the two columns enter it from different sleep states
# Both start awake, because a sleeping column's floating nodes leave the operating point unsolved
AWAKE_START_TICKS = 10
SLEEP_BEFORE_FRAME_TICKS = 50

# B stays awake this long after the frame before it sleeps
# MLINE falls back from the last row's level to VREF at the end of a frame, asleep or awake, and
# moves every held cell by its extracted coupling. B sleeps once MLINE has settled, a little after
# A's SETTLE wait, so that the held move through sleep holds only the sleep's own entry and exit.
AWAKE_AFTER_FRAME_TICKS = 60

# Standby controls of each tile, beside the switches
STANDBY = ["sleep", "park"]


def sleep(schedule, ticks):
    """Sleep as the sequencer enters it: write opens, park and sleep close a tick later.

    The idle switches stay as they are. The wake that follows is the caller's."""
    for name in STANDBY:
        schedule.high.setdefault(name, [])
    schedule.enter("SLEEP", ticks)
    for name in ("clamp", "oclamp", "ref", "az", "fb"):
        schedule.on(name, 0, ticks)
    for name in STANDBY:
        schedule.on(name, 1, ticks)
    schedule.advance(ticks)


def wake(schedule, ticks):
    """Sleep has fallen, and the column idles out its wake count.

    Park stays closed and write open until two ticks before the count ends, because the follower's
    bias is still coming up. Then park opens, and write closes a tick later."""
    schedule.mark("wake", 0)
    schedule.on("park", 0, ticks - 2)
    schedule.idle(ticks - 1, write=False)
    schedule.idle(1)


def frame(schedule, levels):
    schedule.on("pixel_select", 0, PREAMBLE_TICKS)
    schedule.on("pixel_reset", 0, PREAMBLE_TICKS)
    schedule.idle(PREAMBLE_TICKS)
    for row, level in enumerate(levels):
        schedule.transfer_row(row, dummy=row == 0, signal=level)


def read(schedule, tile):
    """A suppressed read of every frame row, with marks at the ends of the bus hand-over."""
    schedule.mark(f"{tile}_open", 0)
    schedule.open_write()
    schedule.suppress()
    for row in range(ROWS):
        schedule.read_row([row], suppressed=True, name=f"{tile}_row{row}")
    schedule.close()
    schedule.mark(f"{tile}_closed", 0)


def read_length():
    probe = Schedule()
    read(probe, "probe")
    return probe.now


def schedules():
    """{tile: Schedule}: both tiles write at once, A reads after SETTLE, B reads on A's READ_DONE.

    B sleeps before the frame, while A is awake, and both wait WAKE_TICKS after FRAME_START. B sleeps
    again from the end of the frame and is woken at A's first ROW_VALID, as an array's controller
    does, so B's OPEN waits for the later of A's READ_DONE and the end of its own wake."""
    tiles = {tile: Schedule() for tile in TILES}
    first, second = tiles["a"], tiles["b"]

    # Hold the pixels in reset until the preamble
    # With select and reset both open, the pixel's diffusion floats, and the operating point is
    # found only by ngspice's transient fallback, which drops the cells' initial levels.
    before_frame = AWAKE_START_TICKS + SLEEP_BEFORE_FRAME_TICKS + TABLE["WAKE_TICKS"]
    for tile in TILES:
        tiles[tile].on("pixel_reset", 0, before_frame)
        tiles[tile].idle(AWAKE_START_TICKS)
    first.idle(SLEEP_BEFORE_FRAME_TICKS)
    sleep(second, SLEEP_BEFORE_FRAME_TICKS)
    first.idle(TABLE["WAKE_TICKS"])
    wake(second, TABLE["WAKE_TICKS"])
    for tile in TILES:
        frame(tiles[tile], LEVELS[tile])

    # A reads, B sleeps from a little after the end of the frame until A's first ROW_VALID
    first.idle(TABLE["SETTLE_TICKS"])
    read(first, "a")
    second.idle(AWAKE_AFTER_FRAME_TICKS)
    second.mark("b_sleep", 0)
    first_row_valid = min(start for start, _ in first.high["row_valid"])
    sleep(second, first_row_valid - second.now)
    wake(second, TABLE["WAKE_TICKS"])
    second.marks["b_wake"] = second.marks.pop("wake")
    ready = max(first.now + HANDOVER_TICKS, second.now)
    second.idle(ready - second.now)

    # B reads, A idles
    first.idle(ready - first.now)
    read(second, "b")
    first.idle(read_length())
    for tile in TILES:
        tiles[tile].idle(STOP_MARGIN_TICKS)
    if first.now != second.now:
        raise ValueError(f"the tiles' schedules end at ticks {first.now} and {second.now}")
    return tiles


def row_windows(schedule):
    """(start, end) in seconds of each ROW_VALID window, in the order of the rows read."""
    return [(start * TICK_NS * 1e-9, end * TICK_NS * 1e-9) for start, end in sorted(schedule.high["row_valid"])]


def mark(schedule, name):
    return schedule.marks[name] * TICK_NS * 1e-9


def stop_time(tiles):
    return tiles["a"].now * TICK_NS * 1e-9


def signal_pwl(schedule):
    """PWL text of the pixel signal, changing 10 ns after each level's tick."""
    points = [(0, 0.0)]
    for tick, level in schedule.signal:
        time = tick * TICK_NS
        points += [(time, points[-1][1]), (time + 10, level)]
    return " ".join(f"{time}n {level}" for time, level in points)


def deck_lines(tiles):
    lines = ["* Tile bench pulses, written by benches/tile_stimulus.py; do not edit"]
    for tile, schedule in tiles.items():
        lines += ["", f"* Tile {tile.upper()}: switch pulses into kit inverters at VDDD"]
        for name in SWITCHES:
            text = stimulus.pwl(schedule.high[name], "{vddd}", invert=True)
            lines.append(f"vpulse_{tile}_{name} {tile}_{name}_n 0 pwl({text})")
        for name in SWITCHES:
            lines.append(f"xinv_{tile}_{name} {tile}_{name} {tile}_{name}_n vddd 0 sg13g2_inv_1")
        for name in STANDBY:
            text = stimulus.pwl(schedule.high.get(name, []), "{vddd}", invert=True)
            lines.append(f"vpulse_{tile}_{name} {tile}_{name}_n 0 pwl({text})")
            lines.append(f"xinv_{tile}_{name} {tile}_{name} {tile}_{name}_n vddd 0 sg13g2_inv_1")

        lines += ["", f"* Tile {tile.upper()}: pixel row drive at VDDA, reset above it, and the pixel signal"]
        for name in PIXEL:
            level = "{vdd+1.2}" if name == "pixel_reset" else "{vdd}"
            text = stimulus.pwl(schedule.high[name], level, invert=False)
            lines.append(f"v{tile}_{name} {tile}_{name}_drive 0 pwl({text})")
        lines.append(f"v{tile}_signal {tile}_signal 0 pwl({signal_pwl(schedule)})")

    lines += ["", "* Times for the measures, in seconds"]
    for schedule in tiles.values():
        for name, tick in schedule.marks.items():
            if name.endswith(("_open", "_closed", "_sleep", "_wake")):
                lines.append(f".csparam t_{name}={tick * TICK_NS}e-9")
    lines.append(f".csparam t_stop={tiles['a'].now * TICK_NS}e-9")
    return lines


def write(path, tiles):
    Path(path).write_text("\n".join(deck_lines(tiles)) + "\n")


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/tile_stimulus.spice")
    tiles = schedules()
    print(f"writing {target}")
    write(target, tiles)
    print(f"A reads from {mark(tiles['a'], 'a_open') * 1e6:.2f} to {mark(tiles['a'], 'a_closed') * 1e6:.2f} us, "
          f"B from {mark(tiles['b'], 'b_open') * 1e6:.2f} to {mark(tiles['b'], 'b_closed') * 1e6:.2f} us, "
          f"stop at {stop_time(tiles) * 1e6:.2f} us")
