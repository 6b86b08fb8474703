"""First frame bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import first_frame_stimulus  # noqa: E402
import measure  # noqa: E402

NAMES = ["bus", "signal"]
EVENTS = ["clock", "pixel_transfer_d", "row_valid_d"]
ROWS = len(first_frame_stimulus.TWELFTHS)

# Take BUS over the last quarter of each ROW_VALID, where the row has settled and still holds
HOLD_SHARE = 0.25


def figures(folder):
    """Pixel-model input and read value of each row, in the frame's row order."""
    time, columns = measure.load_table(folder / "first_frame.dat", NAMES)
    events = measure.load_vcd(folder / "first_frame.vcd", EVENTS)

    inputs = measure.pixel_inputs(time, columns["signal"], events["pixel_transfer_d"], ROWS)

    # Read value of each row, at the end of its valid window
    valid = measure.event_pulses(events["row_valid_d"])
    if len(valid) != ROWS:
        raise measure.MeasureError(f"expected {ROWS} rows read, found {len(valid)}")
    reads = [measure.mean_between(time, columns["bus"], end - HOLD_SHARE * (end - start), end) for start, end in valid]
    return inputs, reads


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading first_frame.dat and first_frame.vcd in {folder}")
    try:
        inputs, reads = figures(folder)
        slope, intercept = measure.line_fit(inputs, reads)
        inl = measure.inl_percent(inputs, reads)
    except measure.MeasureError as error:
        print(f"first_frame_post: {error}")
        return 1
    for row, (level, value) in enumerate(zip(inputs, reads)):
        residual = value - (slope * level + intercept)
        print(f"row {row:2d}: input {level:8.5f} V, read {value:8.5f} V, residual {residual * 1e3:+7.3f} mV")
    print(f"first_gain = {slope:.5f}")
    print(f"inl_pct = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
