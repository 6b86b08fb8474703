"""Reduced benches' schedules against the sequencer"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern  # noqa: E402
import stimulus  # noqa: E402

RUN = ROOT / "build" / "schedule"
TESTBENCH = ROOT / "tests" / "cases" / "schedule_tb.sv"
SIGNALS = stimulus.SWITCHES + stimulus.PIXEL + ["row_valid"]
READ_PHASES = ["OPEN", "S1", "S2", "S3", "ROW_RESET", "INTEGRATE_FIRST", "INTEGRATE_SECOND", "HOLD", "CLOSE"]

# Outputs in the testbench's order, sel split into its cells
PRINTED = ["clamp", "write", "ref", "fb", "flip", "az", "oclamp", "integ", "colsel", "read"] \
    + [f"sel{cell}" for cell in range(17)] + stimulus.PIXEL + ["row_valid"]

# Requests of the testbench, as (suppressed, binned)
READS = {"full": (False, False), "suppressed": (True, False), "binned": (True, True)}


def phase_names(sequencer):
    """Names of the sequencer's phases, in the order of its enum."""
    found = re.search(r"typedef\s+enum\s+logic\s*\[[^\]]*\]\s*\{([^}]*)\}\s*phase_t", Path(sequencer).read_text())
    if not found:
        raise ValueError(f"{sequencer} has no phase_t enum")
    return [name.strip() for name in found.group(1).split(",")]


def simulate(sequencer, folder):
    """Run the testbench on one sequencer source and return its record, one sample a tick."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the schedules cannot be checked against the sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "schedule_tb.vvp"
    print(f"compiling {sequencer} into {binary}")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(sequencer)], check=True)
    print(f"running {binary}")
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    if "done" not in lines:
        raise RuntimeError(f"the testbench did not finish its runs:\n{done.stdout[-2000:]}")

    # Parse each tick
    names = phase_names(sequencer)
    samples = []
    for line in lines:
        if not line.startswith("sample "):
            continue
        fields = line.split()
        if len(fields) != 20:
            raise ValueError(f"unparsed testbench line: {line}")
        label, phase, row, tick = fields[1], names[int(fields[2])], int(fields[3]), int(fields[4])
        bits = fields[5:15] + [fields[15][16 - cell] for cell in range(17)] + fields[16:20]
        if any(bit not in "01" for bit in bits):
            raise ValueError(f"unknown level in the testbench line: {line}")
        samples.append({"label": label, "phase": phase, "row": row, "tick": tick,
                        "levels": {name: int(bit) for name, bit in zip(PRINTED, bits)}})
    print(f"{len(samples)} ticks recorded")
    return cut(samples)


def cut(samples):
    """Split the record into phases, where the phase, the request or the row changes, or the tick restarts."""
    phases = []
    for sample in samples:
        key = (sample["label"], sample["phase"], sample["row"])
        last = phases[-1] if phases else None
        if last is None or key != last["key"] or (sample["tick"] == 0 and last["tick"] != 0):
            last = {"key": key, "label": sample["label"], "name": sample["phase"], "row": sample["row"],
                    "ticks": 0, "levels": {name: [] for name in SIGNALS}}
            phases.append(last)
        last["ticks"] += 1
        last["tick"] = sample["tick"]
        for name in SIGNALS:
            last["levels"][name].append(sample["levels"][name])
    return phases


def read_of(phases, label):
    """The phases of one read, from OPEN to CLOSE."""
    mine = [phase for phase in phases if phase["label"] == label]
    names = [phase["name"] for phase in mine]
    if "OPEN" not in names or "CLOSE" not in names:
        raise ValueError(f"the {label} read never opened or closed: {names}")
    return mine[names.index("OPEN"):names.index("CLOSE") + 1]


def planned_levels(schedule, phase):
    """Each control's level at every tick of one of the schedule's phases."""
    ticks = range(phase["start"], phase["start"] + phase["ticks"])
    return {name: [int(any(start <= tick < end for start, end in schedule.high[name])) for tick in ticks]
            for name in SIGNALS}


def edges(levels):
    events = [f"{'closed' if levels[0] else 'open'} at 0"] if levels else []
    for tick in range(1, len(levels)):
        if levels[tick] != levels[tick - 1]:
            events.append(f"{'closes' if levels[tick] else 'opens'} at {tick}")
    return ", ".join(events)


def differences(actual, schedule, planned):
    """What differs between a phase of the sequencer's run and the schedule's, tick by tick."""
    where = f"{planned['name']} at schedule tick {planned['start']}"
    if actual is None:
        return [f"{where}: the sequencer's run has no such phase"]
    if actual["name"] != planned["name"]:
        return [f"{where}: the sequencer is in {actual['name']}"]
    found = []
    if actual["ticks"] != planned["ticks"]:
        found.append(f"{where}: {actual['ticks']} ticks in the sequencer, {planned['ticks']} in the schedule")
    levels = planned_levels(schedule, planned)
    for name in SIGNALS:
        if edges(actual["levels"][name]) != edges(levels[name]):
            found.append(f"{where}: {name} {edges(actual['levels'][name])} in the sequencer, "
                         f"{edges(levels[name])} in the schedule")
    return found


def read_schedule(suppressed, binned):
    """The schedule of a whole read, built from Schedule's phases in the sequencer's order."""
    schedule = stimulus.Schedule()
    schedule.open_write()
    if suppressed:
        schedule.suppress()
    step = 2 if binned else 1
    for row in range(0, pattern.ROWS, step):
        schedule.read_row(list(range(row, row + step)), suppressed, name=f"row{row}")
    schedule.close()
    return schedule


def compare_read(phases, label):
    """Differences between one read of the sequencer and the schedule of the same read."""
    suppressed, binned = READS[label]
    actual = read_of(phases, label)
    schedule = read_schedule(suppressed, binned)
    found = []
    if len(actual) != len(schedule.phases):
        found.append(f"{label}: {len(actual)} phases in the sequencer, {len(schedule.phases)} in the schedule")
    for index, planned in enumerate(schedule.phases):
        found += differences(actual[index] if index < len(actual) else None, schedule, planned)
    return schedule, found


def counterpart(phases, planned):
    """The phase of the sequencer's run that a bench schedule's phase stands for."""
    rows = planned.get("rows")
    if rows is not None:
        suppressed, binned = planned["suppressed"], len(rows) == 2
        label = next(label for label, kind in READS.items() if kind == (suppressed, binned))
    elif planned["name"] in ("S1", "S2", "S3"):
        label = "suppressed"
    elif planned["name"] == "TRANSFER_ROW":
        label = "frame"
    else:
        label = None
    for phase in phases:
        if phase["name"] != planned["name"] or label is not None and phase["label"] != label:
            continue
        if rows is not None and phase["row"] != rows[0]:
            continue
        if "row" in planned and phase["row"] != planned["row"]:
            continue
        return phase
    return None


@pytest.fixture(scope="module")
def recorded():
    return simulate(ROOT / "rtl" / "sequencer.sv", RUN / "rtl")


@pytest.mark.parametrize("label", list(READS))
def test_each_read_follows_the_sequencer_phase_by_phase(recorded, label):
    schedule, found = compare_read(recorded, label)
    print(f"{label} read: {len(schedule.phases)} phases over {schedule.now} ticks, {len(found)} differences")
    assert not found, "\n".join(found)


@pytest.mark.parametrize("bench", ["offset", "binning"])
def test_bench_schedules_follow_the_sequencer(recorded, bench):
    schedule = getattr(stimulus, f"{bench}_schedule")()
    checked = [phase for phase in schedule.phases if phase["name"] in READ_PHASES + ["TRANSFER_ROW"]]
    found = []
    for planned in checked:
        found += differences(counterpart(recorded, planned), schedule, planned)
    names = {phase["name"] for phase in checked}
    print(f"{bench} bench: {len(checked)} phases checked ({', '.join(sorted(names))}), {len(found)} differences")
    expected = set(READ_PHASES + ["TRANSFER_ROW"]) - ({"INTEGRATE_SECOND"} if bench == "offset" else set())
    assert expected <= names, f"the {bench} schedule lacks {sorted(expected - names)}"
    assert not found, "\n".join(found)


@pytest.mark.parametrize("bench", ["offset", "binning"])
def test_bench_phases_cover_every_tick(bench):
    schedule = getattr(stimulus, f"{bench}_schedule")()
    now = 0
    for phase in schedule.phases:
        assert phase["start"] == now, f"{phase['name']} starts at {phase['start']}, the phase before ends at {now}"
        now += phase["ticks"]
    assert now == schedule.now


@pytest.mark.parametrize("label, name, rows, signal", [
    ("suppressed", "S2", None, "sel16"),
    ("suppressed", "ROW_RESET", (5,), "az"),
    ("binned", "INTEGRATE_SECOND", (2, 3), "sel3"),
])
def test_a_shifted_edge_is_caught(recorded, label, name, rows, signal):
    suppressed, binned = READS[label]
    schedule = read_schedule(suppressed, binned)
    phase = next(phase for phase in schedule.phases
                 if phase["name"] == name and (rows is None or phase.get("rows") == rows))
    end = phase["start"] + phase["ticks"]

    # Close the signal one tick later inside that phase only
    intervals = schedule.high[signal]
    index = next(index for index, (start, _) in enumerate(intervals) if phase["start"] <= start < end)
    start, stop = intervals[index]
    intervals[index] = (start + 1, stop)
    print(f"{signal} in {name} moved from tick {start - phase['start']} to {start + 1 - phase['start']}")

    actual = read_of(recorded, label)
    found = [line for planned, phase_found in zip(schedule.phases, actual)
             for line in differences(phase_found, schedule, planned)]
    print("\n".join(found))
    assert len(found) == 1
    assert found[0].startswith(f"{name} at schedule tick {phase['start']}: {signal} ")


def test_a_drifted_table_is_caught():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    drifted = re.sub(r"localparam int S2_TICKS = (\d+);",
                     lambda found: f"localparam int S2_TICKS = {int(found.group(1)) + 1};", text)
    assert drifted != text
    folder = RUN / "drifted"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequencer.sv").write_text(drifted)
    print("S2 one tick longer in a copy of the sequencer only")

    _, found = compare_read(simulate(folder / "sequencer.sv", folder), "suppressed")
    print("\n".join(found[:4]))
    assert any(line.startswith("S2 at schedule tick") and "ticks in the sequencer" in line for line in found)


@pytest.mark.parametrize("bench", ["offset", "binning"])
def test_a_dummy_select_that_opens_with_write_is_caught(recorded, bench):
    # The race of an earlier sequencer: sel16 and write opened in the same tick of the first row
    schedule = getattr(stimulus, f"{bench}_schedule")()
    first = next(phase for phase in schedule.phases if phase["name"] == "TRANSFER_ROW" and phase["row"] == 0)
    dummy = f"sel{pattern.TABLE['DUMMY']}"
    intervals = schedule.high[dummy]
    late = first["start"] + pattern.TABLE["DUMMY_SELECT_END"]
    index = intervals.index(next(interval for interval in intervals if interval[1] == late))
    intervals[index] = (intervals[index][0], first["start"] + pattern.TABLE["DUMMY_END"])
    print(f"{dummy} of the {bench} bench now opens with write, at tick {pattern.TABLE['DUMMY_END']} of row 0")
    found = differences(counterpart(recorded, first), schedule, first)
    print("\n".join(found))
    assert len(found) == 1 and f": {dummy} " in found[0]
