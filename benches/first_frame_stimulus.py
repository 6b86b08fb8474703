"""First frame bench stimulus"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pattern  # noqa: E402
from pattern import TABLE, TICK  # noqa: E402

# Pixel signal of each row in twelfths of the 1 V full scale
# Rows 14 and 15 are mid-scale and have no neighbour written after them, so a coupling that lifts
# every cell written earlier shows as their residual
TWELFTHS = [6, 12, 0, 9, 3, 11, 0, 1, 0, 0, 8, 4, 10, 2, 7, 5]
STEPS = 12

# Supplies ramp from 0 over 1 us, RST_N rises at 1.2 us and FRAME_START at 1.5 us
RAMP = 1.0e-6
RESET_END = 1.2e-6
FRAME_START = 1.5e-6

# Each row's signal is set this long before its pixel reset ends
SIGNAL_LEAD = 350e-9

READ_MARGIN_TICKS = 10
STOP_MARGIN_TICKS = 10


def preamble_start():
    """The column is awake, so the frame waits WAKE_TICKS after the edge that takes FRAME_START."""
    return pattern.sampling_edge(FRAME_START) + (pattern.OUTPUT_LAG_TICKS + TABLE["WAKE_TICKS"]) * TICK


def row_start(row):
    return preamble_start() + (TABLE["PREAMBLE_TICKS"] + row * TABLE["ROW_TICKS"]) * TICK


def frame_end():
    return preamble_start() + pattern.frame_ticks() * TICK


def written(row):
    """When a row's cell holds its level: the start of the next row, or the end of the frame."""
    return row_start(row + 1) if row < pattern.ROWS - 1 else frame_end()


def read_start():
    """READ_START 15 ns before a clock edge, as in the column bench."""
    return pattern.sampling_edge(frame_end() + READ_MARGIN_TICKS * TICK) - pattern.FIRST_EDGE


def stop_time():
    """The awake column waits at most SETTLE_TICKS before its read."""
    ticks = TABLE["SETTLE_TICKS"] + pattern.OUTPUT_LAG_TICKS + 1 + pattern.read_ticks() + STOP_MARGIN_TICKS
    return read_start() + ticks * TICK


def signals():
    return [share / STEPS for share in TWELFTHS]


def signal_pwl():
    points = [(0.0, 0.0)]
    for row, value in enumerate(signals()):
        change = row_start(row) + TABLE["PIXEL_RESET_END"] * TICK - SIGNAL_LEAD
        points += [(change, points[-1][1]), (change + pattern.EDGE, value)]
    return " ".join(f"{time * 1e9:.3f}n {value:.6f}" for time, value in points)


def lines():
    text = ["* First frame bench stimulus, written by benches/first_frame_stimulus.py; do not edit",
            f"vsignal signal_source 0 pwl({signal_pwl()})",
            "",
            "* Reset, frame and read, from the sequencer's tick table",
            f"vreset_n reset_n_drive 0 pwl(0 0 {RESET_END * 1e9:.3f}n 0 {RESET_END * 1e9 + 1:.3f}n {{vddd}})",
            f"vframe_start frame_start_drive 0 {pattern.pulse(FRAME_START)}",
            f"vread_start read_start_drive 0 {pattern.pulse(read_start())}",
            "",
            "* Supply ramp",
            f".param ramp={RAMP:.6e}",
            "",
            "* Times for the measures, in seconds",
            f".csparam t_ramp={RAMP:.6e}",
            f".csparam t_preamble={preamble_start():.6e}",
            f".csparam t_rows={row_start(0):.6e}",
            f".csparam t_read_start={read_start():.6e}",
            f".csparam t_stop={stop_time():.6e}"]
    lines_of_rows = [f".csparam t_written{row}={written(row):.6e}" for row in range(pattern.ROWS)]
    lines_of_rows.append(f".csparam t_written{TABLE['DUMMY']}={written(0):.6e}")
    return text + lines_of_rows + [""]


def write(path):
    Path(path).write_text("\n".join(lines()))


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "benches/first_frame_stimulus.spice"
    print(f"writing {target}")
    write(target)
    print(f"frame from {preamble_start() * 1e6:.3f} to {frame_end() * 1e6:.3f} us, READ_START at "
          f"{read_start() * 1e6:.3f} us, stop at {stop_time() * 1e6:.3f} us")
