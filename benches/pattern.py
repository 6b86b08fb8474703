"""Column bench pattern"""

import sys
from pathlib import Path

# Pixel signal of each row as a share of the 1 V full scale; None is the saturated row
ORDER = [7, 0, 12, 3, None, 9, 1, 14, 5, 10, 2, 13, 6, 11, 4, 8]
LEVELS = 15
SATURATED_SIGNAL = 2.5

# Bench timing in seconds, from the sequencer's tick table
TICK = 20e-9
FRAME_START = 1.0e-6
PREAMBLE = 150 * TICK
ROW = 100 * TICK
LEVEL_SETUP = 10 * TICK
EDGE = 10e-9
READ_START = 36.5e-6


def share(level):
    return level / (LEVELS - 1)


def signals(full_scale):
    """The bench's signal voltage for each row."""
    return [SATURATED_SIGNAL if level is None else full_scale * share(level) for level in ORDER]


def row_start(row):
    return FRAME_START + TICK + PREAMBLE + row * ROW


def pwl(full_scale):
    points = [(0.0, 0.0)]
    for row, value in enumerate(signals(full_scale)):
        change = row_start(row) + LEVEL_SETUP
        points += [(change, points[-1][1]), (change + EDGE, value)]
    return " ".join(f"{time * 1e9:.3f}n {value:.6f}" for time, value in points)


def write(path, full_scale):
    text = ["* Column bench pattern, written by benches/pattern.py; do not edit",
            f".param signal_full_scale={full_scale}",
            f"vsignal signal_source 0 pwl({pwl(full_scale)})",
            ""]
    Path(path).write_text("\n".join(text))


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "benches/column_pattern.spice"
    scale = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
    print(f"writing {target} with a full-scale signal of {scale} V")
    write(target, scale)
