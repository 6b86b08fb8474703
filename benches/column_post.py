"""Column bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import pattern  # noqa: E402

NAMES = ["bus", "row_valid", "transfer", "signal", "integ", "select"]
ROWS = len(pattern.ORDER)
SETTLE_TOLERANCE = 1e-3


def figures(path, vddd, binned=False):
    time, columns = measure.load_table(path, NAMES)
    half = vddd / 2
    transfers = measure.pulses(time, columns["transfer"], half)
    if len(transfers) != ROWS:
        raise measure.MeasureError(f"expected {ROWS} transfer pulses, found {len(transfers)}")
    inputs = [measure.mean_between(time, columns["signal"], start, end) for start, end in transfers]

    # Read value of each row, in the middle of its valid window
    valid = measure.pulses(time, columns["row_valid"], half)
    reads = [measure.mean_between(time, columns["bus"], start + 0.25 * (end - start), end - 0.25 * (end - start))
             for start, end in valid]
    expected = ROWS // 2 if binned else ROWS
    missing = abs(expected - len(valid))
    print(f"rows read: {len(valid)} of {expected}")

    # Settling of each integration, from the select's closing to its opening
    integrating = measure.pulses(time, columns["integ"], half)
    selects = measure.pulses(time, columns["select"], half)
    windows = [(start, end) for start, end in selects
               if any(on <= start and end <= off + 1e-9 for on, off in integrating)]
    settles = [measure.settle_time(time, columns["bus"], start, end - 2e-9, SETTLE_TOLERANCE) for start, end in windows]
    if not settles:
        raise measure.MeasureError("no integration window was found")
    return inputs, reads, missing, settles


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    path = folder / "column.dat"
    print(f"reading {path}")
    try:
        inputs, reads, missing, settles = figures(path, vddd)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
