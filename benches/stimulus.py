"""Switch pulses for the reduced benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pattern  # noqa: E402
from pattern import TABLE  # noqa: E402

TICK_NS = 20
EDGE_NS = 1
SWITCHES = ["clamp", "write", "ref", "fb", "flip", "az", "oclamp", "integ", "colsel", "read"] + [f"sel{k}" for k in range(17)]
PIXEL = ["pixel_select", "pixel_reset", "pixel_transfer"]


class Schedule:
    """High intervals of every control, in ticks, built phase by phase as the sequencer runs them.

    Read-side phases take their lengths and inner edges from the sequencer's localparams, and each
    phase goes into phases under the sequencer's own name, so tests can set it beside the RTL's."""

    def __init__(self):
        self.now = 0
        self.high = {name: [] for name in SWITCHES + PIXEL + ["row_valid"]}
        self.marks = {}
        self.signal = []
        self.phases = []

    def on(self, name, start, end):
        self.high[name].append((self.now + start, self.now + end))

    def mark(self, name, tick):
        self.marks[name] = self.now + tick

    def advance(self, ticks):
        self.now += ticks

    def enter(self, name, ticks, **context):
        """Record a phase that starts now and lasts ticks; its caller fills it and advances."""
        self.phases.append({"name": name, "start": self.now, "ticks": ticks, **context})

    def idle(self, ticks, write=True, clamp=True):
        self.enter("IDLE", ticks)
        if clamp:
            self.on("clamp", 0, ticks)
        if write:
            self.on("write", 0, ticks)
        self.on("oclamp", 0, ticks)
        self.on("ref", 0, ticks)
        self.on("az", 0, ticks)
        self.on("fb", 0, ticks)
        self.advance(ticks)

    def transfer_row(self, row, dummy=False, signal=None):
        """One frame-transfer row with the sequencer's edges; the first row also writes the dummy."""
        ticks = TABLE["ROW_TICKS"]
        dummy_cell = f"sel{TABLE['DUMMY']}"
        self.enter("TRANSFER_ROW", ticks, row=row)
        if signal is not None:
            self.signal.append((self.now + 10, signal))

        # Pixel reset, clamp and precharge of the cell
        self.on("pixel_select", 0, ticks)
        self.on("pixel_reset", 0, TABLE["PIXEL_RESET_END"])
        self.on("clamp", 0, TABLE["CLAMP_END"])
        self.on("write", TABLE["PRECHARGE_START"], TABLE["PRECHARGE_END"])
        self.on(f"sel{row}", TABLE["PRECHARGE_START"], TABLE["PRECHARGE_END"])
        for name in ("oclamp", "ref", "az", "fb"):
            self.on(name, 0, ticks)

        # Dummy, its select opened a tick before write
        if dummy:
            self.on(dummy_cell, TABLE["PRECHARGE_START"], TABLE["PRECHARGE_END"])
            self.on("write", TABLE["DUMMY_START"], TABLE["DUMMY_END"])
            self.on(dummy_cell, TABLE["DUMMY_START"], TABLE["DUMMY_SELECT_END"])

        # Transfer and write, the select opened a tick before write
        self.on("pixel_transfer", TABLE["TRANSFER_START"], TABLE["TRANSFER_END"])
        self.mark(f"transfer{row}", (TABLE["TRANSFER_START"] + TABLE["TRANSFER_END"]) // 2)
        self.on("write", TABLE["WRITE_START"], TABLE["WRITE_END"])
        self.on(f"sel{row}", TABLE["WRITE_START"], TABLE["SELECT_END"])
        self.advance(ticks)

    def open_write(self):
        ticks = TABLE["OPEN_TICKS"]
        self.enter("OPEN", ticks)
        for name in ("oclamp", "ref", "clamp", "az", "fb", "colsel"):
            self.on(name, 0, ticks)
        self.advance(ticks)

    def suppress(self):
        dummy = f"sel{TABLE['DUMMY']}"

        # S1, OTA in unity gain with Cf shorted
        ticks = TABLE["S1_TICKS"]
        self.enter("S1", ticks)
        for name in ("clamp", "oclamp", "ref", "fb", "az", "read", "colsel"):
            self.on(name, 0, ticks)
        self.advance(ticks)

        # S2, dummy charge onto Cf
        ticks = TABLE["S2_TICKS"]
        self.enter("S2", ticks)
        for name in ("clamp", "oclamp", "ref", "fb", "read", "colsel"):
            self.on(name, 0, ticks)
        self.on(dummy, TABLE["S2_DUMMY_START"], ticks)
        self.advance(ticks)

        # S3, flip Cf into the loop
        ticks = TABLE["S3_TICKS"]
        self.enter("S3", ticks)
        for name in ("clamp", "oclamp", "read", "colsel"):
            self.on(name, 0, ticks)
        self.on("flip", TABLE["S3_FLIP_START"], ticks)
        self.on(dummy, 0, ticks - 1)
        self.advance(ticks)

    def read_row(self, rows, suppressed, name):
        flip_or_ref = "flip" if suppressed else "ref"
        steady = (flip_or_ref, "read", "clamp", "colsel")
        context = {"rows": tuple(rows), "suppressed": suppressed}

        # Row reset
        ticks = TABLE["RESET_TICKS"]
        self.enter("ROW_RESET", ticks, **context)
        for signal in steady:
            self.on(signal, 0, ticks)
        self.on("az", TABLE["RESET_AZ_START"], ticks)
        self.on("oclamp", TABLE["RESET_AZ_START"], ticks)
        self.advance(ticks)

        # First cell
        ticks = TABLE["INTEGRATE_TICKS"]
        self.enter("INTEGRATE_FIRST", ticks, **context)
        for signal in steady:
            self.on(signal, 0, ticks)
        self.on("integ", TABLE["INTEG_START"], ticks)
        self.on(f"sel{rows[0]}", TABLE["CELL_START"], ticks)
        self.mark(f"{name}_select{rows[0]}", TABLE["CELL_START"])
        self.mark(f"{name}_release{rows[0]}", ticks)
        self.advance(ticks)

        # Second cell of a binned pair, closed after the first has opened
        if len(rows) == 2:
            self.enter("INTEGRATE_SECOND", ticks, **context)
            for signal in steady + ("integ",):
                self.on(signal, 0, ticks)
            self.on(f"sel{rows[1]}", TABLE["SECOND_CELL_START"], ticks)
            self.mark(f"{name}_select{rows[1]}", TABLE["SECOND_CELL_START"])
            self.mark(f"{name}_release{rows[1]}", ticks)
            self.advance(ticks)

        # Hold, measured over its second half
        ticks = TABLE["HOLD_TICKS"]
        self.enter("HOLD", ticks, **context)
        for signal in steady + ("integ", "row_valid"):
            self.on(signal, 0, ticks)
        self.mark(f"{name}_valid", ticks // 2)
        self.mark(f"{name}_end", ticks - 1)
        self.advance(ticks)

    def rest(self, ticks, suppressed):
        """The integrator waits in row reset, as it does between the rows of a long frame."""
        self.enter("REST", ticks, suppressed=suppressed)
        flip_or_ref = "flip" if suppressed else "ref"
        for name in (flip_or_ref, "read", "clamp", "az", "oclamp", "colsel"):
            self.on(name, 0, ticks)
        self.advance(ticks)

    def close(self):
        ticks = TABLE["CLOSE_TICKS"]
        self.enter("CLOSE", ticks)
        self.on("clamp", 0, ticks)
        self.on("colsel", 0, ticks)
        self.on("ref", TABLE["CLOSE_REF_START"], ticks)
        self.advance(ticks)


def pwl(intervals, level, invert):
    """PWL text of a pulse train in ticks; with invert the source drives a kit inverter's input."""
    low, high = (level, 0) if invert else (0, level)
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    points = [(0, low)]
    for start, end in merged:
        for time, value in ((start * TICK_NS, high), (end * TICK_NS, low)):
            if time == 0:
                points = [(0, value)]
                continue
            points += [(time, points[-1][1]), (time + EDGE_NS, value)]
    return " ".join(f"{time}n {value}" for time, value in points)


def deck_lines(schedule, title):
    lines = [f"* {title}, written by benches/stimulus.py; do not edit", ""]
    lines.append("* Switch pulses into the kit inverters at VDDD")
    for name in SWITCHES:
        text = pwl(schedule.high[name], "{vddd}", invert=True)
        lines.append(f"vpulse_{name} {name}_n 0 pwl({text})")
    lines.append("")
    lines.append("* Pixel row drive at VDDA, reset above it")
    for name in PIXEL:
        level = "{vdd+1.2}" if name == "pixel_reset" else "{vdd}"
        lines.append(f"v{name} {name}_drive 0 pwl({pwl(schedule.high[name], level, invert=False)})")
    if schedule.signal:
        points = ["0n 0"]
        for tick, value in schedule.signal:
            points.append(f"{tick * TICK_NS}n {{{previous}}}" if len(points) > 1 else f"{tick * TICK_NS}n 0")
            points.append(f"{tick * TICK_NS + 10}n {{{value}}}")
            previous = value
        lines.append("")
        lines.append("* Pixel signal of each row")
        lines.append(f"vsignal signal 0 pwl({' '.join(points)})")
    lines.append("")
    lines.append("* Times for the measures, in seconds")
    for name, tick in schedule.marks.items():
        lines.append(f".csparam t_{name}={tick * TICK_NS}e-9")
    lines.append(f".csparam t_stop={schedule.now * TICK_NS}e-9")
    return lines


def offset_schedule():
    """Dummy and three dark rows written, row 0 read without suppression, then rows 1 and 2 with it.

    Row 2 is read after the integrator has waited as long as the rest of a 16-row frame would take."""
    schedule = Schedule()

    # Short frame
    # Write the dummy and three dark rows after a 50-tick preamble rather than a whole frame, on
    # purpose. The bench runs 100 times a sign-off, and 16 rows would make it several times longer.
    # Each row is the sequencer's frame-transfer row, with its transfer pulse.
    schedule.on("pixel_select", 0, 50)
    schedule.on("pixel_reset", 0, 50)
    schedule.idle(50, write=True)
    for row in range(3):
        schedule.transfer_row(row, dummy=row == 0)

    # Reads, with the sequencer's read-side timing
    # Suppress straight after the first row's hold, without the close and open of a second read
    schedule.idle(TABLE["SETTLE_TICKS"])
    schedule.open_write()
    schedule.read_row([0], suppressed=False, name="before")
    schedule.suppress()
    schedule.read_row([1], suppressed=True, name="residual")
    schedule.rest((pattern.ROWS - 2) * pattern.read_row_ticks(), suppressed=True)
    schedule.read_row([2], suppressed=True, name="last")
    schedule.close()
    return schedule


def binning_schedule():
    """Four rows at two pixel steps, read as two binned pairs after suppression."""
    schedule = Schedule()

    # Short frame
    # Write four rows after a 50-tick preamble rather than a whole frame, on purpose, to keep the
    # bench short. Each row is the sequencer's frame-transfer row.
    schedule.on("pixel_select", 0, 50)
    schedule.on("pixel_reset", 0, 50)
    schedule.idle(50, write=True)
    for row in range(4):
        schedule.transfer_row(row, dummy=row == 0, signal="signal_low" if row < 2 else "signal_high")

    # Binned reads, with the sequencer's read-side timing
    schedule.idle(TABLE["SETTLE_TICKS"])
    schedule.open_write()
    schedule.suppress()
    schedule.read_row([0, 1], suppressed=True, name="low")
    schedule.read_row([2, 3], suppressed=True, name="high")
    schedule.close()
    return schedule


def write(path, schedule, title):
    Path(path).write_text("\n".join(deck_lines(schedule, title)) + "\n")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    print(f"writing {folder / 'offset_stimulus.spice'}")
    write(folder / "offset_stimulus.spice", offset_schedule(), "Offset bench pulses")
    print(f"writing {folder / 'binning_stimulus.spice'}")
    write(folder / "binning_stimulus.spice", binning_schedule(), "Binning bench pulses")
