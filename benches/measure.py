"""Column bench measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load_table(path, names):
    """Read an ngspice wrdata file whose columns are time, value pairs in the order of names."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found {raw.shape[1]} in {raw.shape[0]} rows")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(names)}


def load_vcd(path, names):
    """Read the value changes of one-bit signals from a VCD file, {name: [(seconds, level), ...]}.

    ngspice's eprvcd writes one such file of event nodes, each change at its event's own time."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    scale = None
    codes = {}
    changes = {}
    now = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$timescale":
            units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            if len(fields) < 4 or fields[2] not in units or not fields[1].isdigit():
                raise MeasureError(f"{path}:{number}: unparsed timescale: {line}")
            scale = int(fields[1]) * units[fields[2]]
        elif fields[0] == "$var":
            if len(fields) < 6 or fields[2] != "1":
                raise MeasureError(f"{path}:{number}: unparsed variable: {line}")
            codes[fields[3]] = fields[4]
            changes[fields[4]] = []
        elif fields[0].startswith("#"):
            if not fields[0][1:].isdigit():
                raise MeasureError(f"{path}:{number}: unparsed time: {line}")
            now = int(fields[0][1:])
        elif fields[0][0] in "01xXzZ" and fields[0][1:] in codes:
            if fields[0][0] not in "01":
                raise MeasureError(f"{path}:{number}: {codes[fields[0][1:]]} is unknown")
            changes[codes[fields[0][1:]]].append((0 if now is None else now, int(fields[0][0])))
        elif not fields[0].startswith("$"):
            raise MeasureError(f"{path}:{number}: unparsed line: {line}")
    if scale is None:
        raise MeasureError(f"{path}: no timescale")
    missing = [name for name in names if name not in changes]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")
    return {name: [(tick * scale, level) for tick, level in changes[name]] for name in names}


def event_pulses(changes, invert=False):
    """(start, end) of each high pulse of a one-bit signal's changes; a pulse still high at the end is dropped."""
    found = []
    start = None
    level = None
    for time, value in changes:
        value = 1 - value if invert else value
        if value == level:
            continue
        if value and start is None:
            start = time
        elif not value and start is not None:
            found.append((start, time))
            start = None
        level = value
    return found


def pixel_inputs(time, signal, transfer_changes, rows):
    """Pixel-model input of each row, the signal's mean while that row's transfer pulse is high."""
    transfers = event_pulses(transfer_changes)
    if len(transfers) != rows:
        raise MeasureError(f"expected {rows} transfer pulses, found {len(transfers)}")
    return [mean_between(time, signal, start, end) for start, end in transfers]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    above = value > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in where:
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(times)


def pulses(time, value, level):
    """(start, end) of each pulse above level; a pulse still high at the end is dropped."""
    starts = crossings(time, value, level, rising=True)
    ends = crossings(time, value, level, rising=False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            found.append((start, later[0]))
    return found


def sample(time, value, at):
    return float(np.interp(at, time, value))


def mean_between(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        return sample(time, value, 0.5 * (start + end))
    return float(np.mean(value[inside]))


def line_fit(x, y):
    """Least-squares line y = slope * x + intercept."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a line fit needs three or more pairs")
    if np.ptp(x) == 0:
        raise MeasureError("a line fit needs more than one input level")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def inl_percent(x, y):
    """Largest deviation from the least-squares line, in percent of the fitted full scale."""
    slope, intercept = line_fit(x, y)
    residual = np.asarray(y, float) - (slope * np.asarray(x, float) + intercept)
    full_scale = abs(slope) * np.ptp(np.asarray(x, float))
    if full_scale == 0:
        raise MeasureError("the output does not move with the input")
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


def endpoint_inl_percent(x, y):
    """Largest deviation from the line through the end points, in percent of their span."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if len(x) < 3 or y[-1] == y[0]:
        raise MeasureError("an end-point fit needs three or more pairs and a moving output")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return 100.0 * float(np.max(np.abs(y - line))) / abs(y[-1] - y[0])


def settle_time(time, value, start, end, tolerance):
    """Time from start until value stays within tolerance of its value at end.

    The last exit from the band is interpolated between the time points on either side of it, so
    that the figure does not jump by a whole step with the simulator's step placement."""
    if not start < end:
        raise MeasureError("a settling window must end after it starts")
    final = sample(time, value, end)
    inside = (time > start) & (time < end)
    error = np.abs(value - final)
    outside = inside & (error > tolerance)
    if not np.any(inside):
        raise MeasureError("no samples inside the settling window")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time) or time[last + 1] >= end:
        return float(end - start)
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def decode_errors(levels, outputs, saturated, gain_range=(0.5, 1.5)):
    """Rows read back wrong: each in-range row must decode to its own level, and the saturated row above the top level.

    levels, outputs: input level and read value of each in-range row; saturated: read value of the saturated row
    (None when the pattern has none). A row is wrong when it lies more than half a level step from the fitted line.
    A gain outside gain_range makes every row wrong.
    """
    levels = np.asarray(levels, float)
    outputs = np.asarray(outputs, float)
    rows = len(levels) + (saturated is not None)
    slope, intercept = line_fit(levels, outputs)
    if not gain_range[0] <= slope <= gain_range[1]:
        return rows, slope
    step = abs(slope) * float(np.min(np.diff(np.unique(levels))))
    wrong = int(np.sum(np.abs(outputs - (slope * levels + intercept)) > step / 2))
    if saturated is not None:
        top = slope * float(np.max(levels)) + intercept
        wrong += int(not saturated > top + step / 2)
    return wrong, slope


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
