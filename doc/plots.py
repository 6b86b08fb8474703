"""Datasheet plots"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern  # noqa: E402
import stimulus  # noqa: E402

SIZE = (5.0, 3.2)
ROW = re.compile(r"^row\s+(\d+): input\s+(\S+) V, read\s+(\S+) V, settled in\s+(\S+) ns$", re.M)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def figure(run, bench, name):
    match = re.search(rf"^{name} = (\S+)$", (run / "spec" / bench / "run.log").read_text(), re.M)
    if not match:
        raise SystemExit(f"no {name} in {run / 'spec' / bench / 'run.log'}")
    return float(match.group(1))


def transfer(run, records, out):
    """Column bench rows at tt with their least-squares line, and the model's 64-level INL at ss."""
    text = (run / "spec/column/tt/post.log").read_text()
    rows = [(float(level), float(read)) for _, level, read, _ in ROW.findall(text)]
    saturated = pattern.ORDER.index(None)
    points = np.array([row for k, row in enumerate(rows[:16]) if k != saturated])
    order = np.argsort(points[:, 0])
    levels, reads = points[order, 0], points[order, 1]
    slope, intercept = np.polyfit(levels, reads, 1)
    inl = 100 * (reads - (slope * levels + intercept)) / (reads.max() - reads.min())
    model = np.loadtxt(records / "linearity_ss.csv", delimiter=",", skiprows=1)

    plot, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    upper.plot(levels, reads, "o", label="transistors, tt")
    upper.plot(levels, slope * levels + intercept, "-", linewidth=0.8, label="least-squares line")
    upper.set_ylabel("BUS (V)")
    upper.legend(fontsize=8)
    lower.plot(levels, inl, "o-", label="transistors, tt (15 levels)")
    lower.plot(model[:, 0], model[:, 2], "-", label="model, ss (64 levels)")
    lower.axhline(0.3, color="red", linewidth=0.8)
    lower.axhline(-0.3, color="red", linewidth=0.8)
    lower.set_xlabel("pixel-model input (V)")
    lower.set_ylabel("INL (% of full scale)")
    lower.legend(fontsize=8)
    save(plot, out / "transfer.png")


def settling(run, out, corner="fs_temp_85"):
    """Bus of the full-scale row during its integration, against the value it settles to."""
    folder = run / "spec/column" / corner
    if not folder.exists():
        corner = "fs"
        folder = run / "spec/column" / corner
    data = np.loadtxt(folder / "column.dat")
    # wrdata gives a time column before each vector: bus, row_valid, ..., select is the sixth
    time, bus, valid, selects = data[:, 0], data[:, 1], data[:, 3], data[:, 11]
    full_scale = pattern.ORDER.index(max(level for level in pattern.ORDER if level is not None))
    ends = time[1:][(valid[1:] < 0.6) & (valid[:-1] >= 0.6)]
    end = ends[full_scale]
    rising = time[1:][(selects[1:] >= 0.6) & (selects[:-1] < 0.6)]
    start = rising[rising < end][-1]
    # settle towards the level at the end of the integration, before the select opens
    stop = start + (pattern.TABLE["INTEGRATE_TICKS"] - pattern.TABLE["CELL_START"]) * pattern.TICK - 2e-9
    window = (time >= start - 20e-9) & (time <= stop)
    final = np.interp(stop, time, bus)
    plot, axis = plt.subplots(figsize=SIZE)
    axis.semilogy(1e9 * (time[window] - start), 1e3 * np.abs(bus[window] - final) + 1e-3)
    axis.axhline(1.0, color="red", linewidth=0.8)
    axis.axvline(400, color="red", linewidth=0.8)
    axis.set_xlabel("time from the cell's select (ns)")
    axis.set_ylabel("|BUS - final| (mV)")
    axis.set_title(f"full-scale row, {corner.replace('_temp_', ' at ')}", fontsize=9)
    save(plot, out / "settling.png")


def noise(run, out, corner="ff_temp_85"):
    record = json.loads((run / "spec/noise" / corner / "noise.json").read_text())
    names = list(record["events"])
    values = [1e6 * value / record["to_input"] for value, _ in record["events"].values()]
    kinds = [kind for _, kind in record["events"].values()]
    colours = {"cell": "tab:blue", "common": "tab:orange", "read": "tab:green"}
    plot, axis = plt.subplots(figsize=SIZE)
    axis.barh(names, values, color=[colours[kind] for kind in kinds])
    axis.invert_yaxis()
    axis.set_xlabel("rms at COL (uV)")
    axis.set_title(f"{corner.replace('_temp_', ', ')} C", fontsize=9)
    save(plot, out / "noise.png")


def droop(run, records, out):
    model = np.loadtxt(records / "droop_ff.csv", delimiter=",", skiprows=1)
    bench = figure(run, "droop/ff_temp_85", "droop_mv") if (run / "spec/droop/ff_temp_85").exists() else \
        figure(run, "droop/ff", "droop_mv")
    plot, axis = plt.subplots(figsize=SIZE)
    axis.loglog(model[:, 0], model[:, 1], "o-", label="model, ff 85 C, I t / C")
    axis.loglog([33], [bench], "s", label="droop bench, schematic, ff 85 C")
    axis.axhline(15, color="red", linewidth=0.8)
    axis.set_xlabel("hold time (ms)")
    axis.set_ylabel("droop (mV)")
    axis.legend(fontsize=8)
    save(plot, out / "droop.png")


def offsets(run, out):
    before, after = [], []
    for folder in sorted((run / "spec/offset").glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1])):
        text = (folder / "run.log").read_text()
        before.append(float(re.search(r"^before_mv = (\S+)$", text, re.M).group(1)))
        after.append(float(re.search(r"^residual_mv = (\S+)$", text, re.M).group(1)))
    if len(before) != 20:
        raise SystemExit(f"expected 20 offset samples at tt, found {len(before)}")
    columns = np.arange(1, 21)
    plot, axis = plt.subplots(figsize=SIZE)
    axis.plot(columns, np.array(before) - np.mean(before), "o-", label=f"before, sigma {np.std(before, ddof=1):.2f} mV")
    axis.plot(columns, np.array(after) - np.mean(after), "s-", label=f"after, sigma {np.std(after, ddof=1):.2f} mV")
    axis.set_xlabel("column (mismatch sample)")
    axis.set_ylabel("offset about the mean (mV)")
    axis.set_xticks(columns[::2])
    axis.legend(fontsize=8)
    save(plot, out / "offset.png")


def timing(out):
    """Switch timing of a frame's first row and of a suppressed read of two rows, from the reduced
    benches' schedules, which tests/test_schedule.py holds equal to the sequencer's."""
    frame = stimulus.Schedule()
    frame.transfer_row(0, dummy=True)
    read = stimulus.Schedule()
    read.open_write()
    read.suppress()
    read.read_row([0], suppressed=True, name="first")
    read.read_row([1, 2], suppressed=True, name="pair")
    names = ["pixel_reset", "clamp", "pixel_transfer", "write", "sel0", "sel16", "read", "az", "fb", "ref", "flip",
             "oclamp", "integ", "colsel", "sel1", "sel2"]
    plot, axes = plt.subplots(1, 2, figsize=(8.0, 4.2), gridspec_kw={"width_ratios": [1, 2.4]}, sharey=True)
    for axis, schedule, title in ((axes[0], frame, "first frame row"), (axes[1], read, "suppression, a row and a binned pair")):
        for index, name in enumerate(names):
            base = len(names) - index
            for start, end in schedule.high.get(name, []):
                axis.fill_between([start, end], base - 0.35, base + 0.35, step="pre", color="tab:blue")
        axis.set_xlim(0, schedule.now)
        axis.set_xlabel("ticks of 20 ns")
        axis.set_title(title, fontsize=9)
    axes[0].set_yticks(range(len(names), 0, -1))
    axes[0].set_yticklabels(names, fontsize=8)
    save(plot, out / "timing.png")


def table(runs, out):
    """Every row of the sign-off runs' spec/table.md as one reStructuredText list-table."""
    lines = [".. Generated by doc/plots.py from the sign-off runs' spec/table.md; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = None
    for run in runs:
        rows = [line for line in (run / "spec/table.md").read_text().splitlines() if line.startswith("|")]
        if not rows:
            raise SystemExit(f"no rows in {run / 'spec/table.md'}")
        cells = [[cell.strip() for cell in row.strip("|").split("|")] for row in rows]
        if header is None:
            header = cells[0]
            lines += ["   * - " + "\n     - ".join(header)]
        for row in cells[2:]:
            lines += ["   * - " + "\n     - ".join(cell or " " for cell in row)]
    (out / "rows.rst").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'rows.rst'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/column")
    parser.add_argument("--core", type=Path, default=ROOT / "build/signoff/core")
    parser.add_argument("--records", type=Path, default=ROOT / "build/records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    transfer(args.run, args.records, args.out)
    settling(args.run, args.out)
    noise(args.run, args.out)
    droop(args.run, args.records, args.out)
    offsets(args.run, args.out)
    timing(args.out)
    table([args.core, args.run], args.out)


if __name__ == "__main__":
    main()
