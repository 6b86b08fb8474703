"""Column bench pattern"""

import math
import re
import sys
from pathlib import Path

SEQUENCER = Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv"

# Pixel signal of each row as a share of the 1 V full scale; None is the saturated row
ORDER = [7, 0, 12, 3, None, 9, 1, 14, 5, 10, 2, 13, 6, 11, 4, 8]
LEVELS = 15
SATURATED_SIGNAL = 2.5

# Bench clock and pulses in seconds
# The first rising edge sits a quarter period off the sequencer's 10 ns time grid, see column.sp
TICK = 20e-9
FIRST_EDGE = 15e-9
FRAME_START = 1.2e-6
PULSE_TICKS = 2
EDGE = 10e-9

# The registered outputs show a phase one tick after the edge that enters it
OUTPUT_LAG_TICKS = 1

# STANDBY stays high from the start, so the column sleeps whenever it is idle and each request wakes it
# The reset ends at 100 ns and the column is asleep three ticks later, so it sleeps about 1 us before the
# frame, and as long again between the frame's end and READ_START.
SLEEP_BEFORE_READ = 1.0e-6

# Margins in ticks
# READ_START comes this long after the frame has ended, so the sequencer is back in IDLE
READ_MARGIN_TICKS = 10
# The run goes on this long after the read has ended, so the last row's window is whole
STOP_MARGIN_TICKS = 10
# The pixel signal changes this long into a row's reset
LEVEL_SETUP_TICKS = 10
# The previous column's stand-in opens the bus this long before READ_START
PREVIOUS_RELEASE_TICKS = 1


def tick_table(path=SEQUENCER):
    """The sequencer's localparams, {name: value}."""
    text = Path(path).read_text()
    table = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    needed = ["PREAMBLE_TICKS", "ROW_TICKS", "OPEN_TICKS", "S1_TICKS", "S2_TICKS", "S3_TICKS", "RESET_TICKS",
              "INTEGRATE_TICKS", "HOLD_TICKS", "CLOSE_TICKS", "SETTLE_TICKS", "WAKE_TICKS", "DUMMY", "LAST_ROW",
              "TRANSFER_START", "TRANSFER_END", "PIXEL_RESET_END", "S2_DUMMY_START", "S3_FLIP_START",
              "RESET_AZ_START", "INTEG_START", "CELL_START", "SECOND_CELL_START", "CLOSE_REF_START", "PIXEL_RESET_END",
              "CLAMP_END", "PRECHARGE_START", "PRECHARGE_END", "DUMMY_START", "DUMMY_SELECT_END", "DUMMY_END",
              "WRITE_START", "SELECT_END", "WRITE_END"]
    missing = [name for name in needed if name not in table]
    if missing:
        raise ValueError(f"{path} has no localparam {', '.join(missing)}")
    return table


TABLE = tick_table()
ROWS = TABLE["LAST_ROW"] + 1
PREAMBLE = TABLE["PREAMBLE_TICKS"] * TICK
ROW = TABLE["ROW_TICKS"] * TICK


def frame_ticks():
    return TABLE["PREAMBLE_TICKS"] + ROWS * TABLE["ROW_TICKS"]


def read_row_ticks(binned=False):
    """One read row, or one binned pair: reset, one integration per cell, hold."""
    return TABLE["RESET_TICKS"] + (2 if binned else 1) * TABLE["INTEGRATE_TICKS"] + TABLE["HOLD_TICKS"]


def suppress_ticks():
    return TABLE["OPEN_TICKS"] + TABLE["S1_TICKS"] + TABLE["S2_TICKS"] + TABLE["S3_TICKS"]


def read_ticks(binned=False):
    rows = ROWS // 2 if binned else ROWS
    return suppress_ticks() + rows * read_row_ticks(binned) + TABLE["CLOSE_TICKS"]


def sampling_edge(time):
    """The first rising clock edge after time."""
    return FIRST_EDGE + math.ceil((time - FIRST_EDGE) / TICK + 1e-6) * TICK


def preamble_start():
    """When the preamble reaches the column, WAKE_TICKS after the edge that takes FRAME_START.

    Every column waits that long, asleep or awake, so the column bench's frame waits too."""
    return sampling_edge(FRAME_START) + (OUTPUT_LAG_TICKS + TABLE["WAKE_TICKS"]) * TICK


def row_start(row):
    """When the switch levels of a frame-transfer row's first tick reach the column."""
    return preamble_start() + (TABLE["PREAMBLE_TICKS"] + row * TABLE["ROW_TICKS"]) * TICK


def frame_end():
    return preamble_start() + frame_ticks() * TICK


def read_start(idle=0.0):
    """READ_START rises on the tick grid like FRAME_START, idle seconds after the column's sleep.

    That is 15 ns before the edge that samples it, inside the sequencer's previous 10 ns time step."""
    edge = sampling_edge(frame_end() + READ_MARGIN_TICKS * TICK + SLEEP_BEFORE_READ + idle)
    return edge - FIRST_EDGE


def wake_ticks():
    """Ticks that a read of the sleeping column waits for its wake count."""
    return TABLE["WAKE_TICKS"]


def settle_ticks(idle=0.0):
    """Ticks that a read waits in SETTLE after its wake, until the column has been quiet since the frame."""
    quiet = round((sampling_edge(read_start(idle)) - frame_end()) / TICK) + wake_ticks()
    return max(0, TABLE["SETTLE_TICKS"] - quiet)


def read_open(idle=0.0):
    """When the read's OPEN phase reaches the column, after its wake and any wait in SETTLE."""
    return sampling_edge(read_start(idle)) + (OUTPUT_LAG_TICKS + wake_ticks() + settle_ticks(idle)) * TICK


def bright_reset(idle=0.0):
    """Start of the row reset after the full-scale row of a suppressed read, which returns the most charge."""
    row = ORDER.index(LEVELS - 1) + 1
    return read_open(idle) + (suppress_ticks() + row * read_row_ticks()) * TICK


def stop_time(idle=0.0, binned=False):
    return read_open(idle) + (read_ticks(binned) + STOP_MARGIN_TICKS) * TICK


def share(level):
    return level / (LEVELS - 1)


def signals(full_scale):
    """The bench's signal voltage for each row."""
    return [SATURATED_SIGNAL if level is None else full_scale * share(level) for level in ORDER]


def pwl(full_scale):
    points = [(0.0, 0.0)]
    for row, value in enumerate(signals(full_scale)):
        change = row_start(row) + LEVEL_SETUP_TICKS * TICK
        points += [(change, points[-1][1]), (change + EDGE, value)]
    return " ".join(f"{time * 1e9:.3f}n {value:.6f}" for time, value in points)


def pulse(start):
    end = start + PULSE_TICKS * TICK
    return f"pwl(0 0 {start * 1e9:.3f}n 0 {start * 1e9 + 1:.3f}n {{vddd}} {end * 1e9:.3f}n {{vddd}} {end * 1e9 + 1:.3f}n 0)"


def write(path, full_scale, idle=0.0, binned=False):
    start = read_start(idle)
    text = ["* Column bench pattern, written by benches/pattern.py; do not edit",
            f".param signal_full_scale={full_scale}",
            f"vsignal signal_source 0 pwl({pwl(full_scale)})",
            "",
            "* Frame and read starts, from the sequencer's tick table",
            f"vframe_start frame_start_drive 0 {pulse(FRAME_START)}",
            f"vread_start read_start_drive 0 {pulse(start)}",
            f"vbin bin_drive 0 {'{vddd}' if binned else 0}",
            "vstandby standby_drive 0 {vddd}",
            "",
            "* The previous column releases the bus a tick before READ_START",
            f".param t_previous_release={start - PREVIOUS_RELEASE_TICKS * TICK:.6e}",
            "",
            "* Times for the measures, in seconds",
            f".csparam t_frame_start={FRAME_START:.6e}",
            f".csparam t_frame_rows={row_start(0):.6e}",
            f".csparam t_frame_end={frame_end():.6e}",
            f".csparam t_read_start={start:.6e}",
            f".csparam t_read_open={read_open(idle):.6e}",
            f".csparam t_suppress_end={read_open(idle) + suppress_ticks() * TICK:.6e}",
            f".csparam t_bright_reset={bright_reset(idle):.6e}",
            f".csparam t_bright_reset_end={bright_reset(idle) + TABLE['RESET_TICKS'] * TICK:.6e}",
            f".csparam t_stop={stop_time(idle, binned):.6e}",
            ""]
    Path(path).write_text("\n".join(text))


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "benches/column_pattern.spice"
    scale = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
    print(f"writing {target} with a full-scale signal of {scale} V")
    write(target, scale)
    print(f"frame ends at {frame_end() * 1e6:.3f} us, READ_START at {read_start() * 1e6:.3f} us, "
          f"stop at {stop_time() * 1e6:.3f} us")
