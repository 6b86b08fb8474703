"""Column bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import pattern  # noqa: E402

NAMES = ["bus", "row_valid", "transfer", "signal", "integ", "select", "pixel_select", "az"]
CELLS = [f"sel{cell}_d" for cell in range(pattern.ROWS)]
EVENTS = ["clock", "pixel_select_d", "pixel_transfer_d", "row_valid_d", "az_d", "integ_d"] + CELLS
ROWS = len(pattern.ORDER)
SETTLE_TOLERANCE = 1e-3

# A row may differ from its length in ticks by a quarter tick. Each edge is taken at the clock edge
# that registered it, so it does not move with the simulator's steps, while a lost or late clock
# edge costs a whole tick.
TIMING_TOLERANCE = pattern.TICK / 4


def registered_at(times, clock_edges):
    """The clock edge at or before each output event, the one whose register gave it.

    d_cosim posts an output at the first analog time point after Icarus has run the edge, up to one
    step (5 ns) late, so an event sits less than a period after its own edge."""
    edges = np.asarray(clock_edges, float)
    found = []
    for time in times:
        before = edges[edges <= time + 1e-12]
        if not len(before) or time - before[-1] >= pattern.TICK:
            raise measure.MeasureError(f"an output event at {time * 1e9:.3f} ns has no clock edge in the period before it")
        found.append(float(before[-1]))
    return found


def registered_pulses(pulses, clock_edges):
    starts = registered_at([start for start, _ in pulses], clock_edges)
    ends = registered_at([end for _, end in pulses], clock_edges)
    return list(zip(starts, ends))


def frame_rows(transfers, selects):
    """Length in seconds of the preamble and of each frame-transfer row.

    A row runs from its first tick to the next row's, found from pixel_transfer, which rises at
    TRANSFER_START of every row; the last row ends where pixel_select falls."""
    offset = pattern.TABLE["TRANSFER_START"] * pattern.TICK
    if len(selects) != 1 or not transfers:
        raise measure.MeasureError(f"expected one frame with transfers, found {len(selects)} selects and {len(transfers)} transfers")
    select_start, select_end = selects[0]
    starts = [start - offset for start, _ in transfers] + [select_end]
    return starts[0] - select_start, list(np.diff(starts))


def read_rows(valid, az_closing):
    """Length in seconds of each read row, from its row reset to the end of its hold.

    az closes RESET_AZ_START ticks into a row's reset and row_valid falls as its hold ends, so the
    first row starts that long before az closes and every other row where the row before it ends."""
    if not valid:
        return []
    before = [time for time in az_closing if time < valid[0][0]]
    if not before:
        raise measure.MeasureError("az never closed before the first row of the read")
    ends = [end for _, end in valid]
    starts = [before[-1] - pattern.TABLE["RESET_AZ_START"] * pattern.TICK] + ends[:-1]
    return [end - start for start, end in zip(starts, ends)]


def timing_errors(frame, reads, binned=False):
    """Print every row's length in ticks and count the rows that are not exactly the sequencer's."""
    errors = 0
    preamble, rows = frame
    expected = pattern.TABLE["PREAMBLE_TICKS"]
    if abs(preamble - expected * pattern.TICK) > TIMING_TOLERANCE:
        print(f"preamble: {preamble / pattern.TICK:.2f} ticks, expected {expected}")
        errors += 1
    checks = [("frame row", rows, pattern.TABLE["ROW_TICKS"], pattern.ROWS),
              ("read row", reads, pattern.read_row_ticks(binned), pattern.ROWS // 2 if binned else pattern.ROWS)]
    for name, lengths, ticks, count in checks:
        for row, length in enumerate(lengths):
            late = abs(length - ticks * pattern.TICK) > TIMING_TOLERANCE
            errors += late
            print(f"{name} {row:2d}: {length / pattern.TICK:7.2f} ticks{', expected ' + str(ticks) if late else ''}")
        if len(lengths) != count:
            print(f"{name}s: {len(lengths)} found, expected {count}")
            errors += abs(count - len(lengths))
    return errors


def settling_windows(events):
    """From each cell select's closing to its opening, for the selects that close while integ is closed."""
    integrating = measure.event_pulses(events["integ_d"], invert=True)
    windows = []
    for cell in CELLS:
        for start, end in measure.event_pulses(events[cell], invert=True):
            if any(on <= start and end <= off for on, off in integrating):
                windows.append((start, end))
    return sorted(windows)


def figures(folder, binned=False):
    time, columns = measure.load_table(folder / "column.dat", NAMES)
    events = measure.load_vcd(folder / "column.vcd", EVENTS)
    transfers = measure.event_pulses(events["pixel_transfer_d"])
    inputs = measure.pixel_inputs(time, columns["signal"], events["pixel_transfer_d"], ROWS)

    # Read value of each row, in the middle of its valid window
    valid = measure.event_pulses(events["row_valid_d"])
    reads = [measure.mean_between(time, columns["bus"], start + 0.25 * (end - start), end - 0.25 * (end - start))
             for start, end in valid]
    expected = ROWS // 2 if binned else ROWS
    missing = abs(expected - len(valid))
    print(f"rows read: {len(valid)} of {expected}")

    # Settling of each integration, from the select's closing to its opening
    windows = settling_windows(events)
    settles = [measure.settle_time(time, columns["bus"], start, end - 2e-9, SETTLE_TOLERANCE) for start, end in windows]
    if not settles:
        raise measure.MeasureError("no integration window was found")

    # Length of every row against the sequencer's tick table, at the clock edges that set them
    clock = [start for start, _ in measure.event_pulses(events["clock"])]
    az_closing = registered_at([end for _, end in measure.event_pulses(events["az_d"])], clock)
    selects = registered_pulses(measure.event_pulses(events["pixel_select_d"]), clock)
    frame = frame_rows(registered_pulses(transfers, clock), selects)
    timing = timing_errors(frame, read_rows(registered_pulses(valid, clock), az_closing), binned)
    return inputs, reads, missing, settles, timing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading column.dat and column.vcd in {folder}")
    try:
        inputs, reads, missing, settles, timing = figures(folder)
        saturated_row = pattern.ORDER.index(None)
        levels = [value for row, value in enumerate(inputs) if row != saturated_row]
        outputs = [value for row, value in enumerate(reads[:ROWS]) if row != saturated_row]
        if len(outputs) != len(levels):
            raise measure.MeasureError("too few rows were read to compare with the pattern")
        wrong, gain = measure.decode_errors(levels, outputs, reads[saturated_row])
        inl = measure.inl_percent(levels, outputs)
        inl_endpoint = measure.endpoint_inl_percent(levels, outputs)
    except measure.MeasureError as error:
        print(f"column_post: {error}")
        return 1
    for row, (level, value) in enumerate(zip(inputs, reads)):
        print(f"row {row:2d}: input {level:8.5f} V, read {value:8.5f} V, settled in {settles[row] * 1e9:6.1f} ns")
    print(f"errors = {wrong + missing}")
    print(f"chain_gain = {gain:.5f}")
    print(f"inl_pct = {inl:.4f}")
    print(f"inl_endpoint_pct = {inl_endpoint:.4f}")
    print(f"settle_ns = {max(settles) * 1e9:.1f}")
    print(f"saturated_read_v = {reads[saturated_row]:.4f}")
    print(f"timing_errors = {timing}")
    if timing:
        print(f"column_post: {timing} rows are not as long as the sequencer's tick table says")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
