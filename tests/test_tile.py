"""Tile bench schedules and figures"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import test_schedule as record  # noqa: E402
import tile_post  # noqa: E402
from pattern import TABLE  # noqa: E402
import tile_stimulus  # noqa: E402

TICK = tile_stimulus.TICK_NS * 1e-9
VDD = 3.3
VOUT0 = 0.7
GAIN = 0.85


@pytest.fixture(scope="module")
def tiles():
    return tile_stimulus.schedules()


def record_of(tiles, changes=None):
    """Columns of an ideal run: each row read at VOUT0 plus GAIN times its level, colsel closed from OPEN
    through CLOSE, B's cells still. changes maps a column's name to a function of time that replaces it."""
    time = np.arange(0.0, tile_stimulus.stop_time(tiles) + TICK, 1e-9)
    bus = np.full_like(time, VOUT0)
    for tile, schedule in tiles.items():
        for (start, end), level in zip(tile_stimulus.row_windows(schedule), tile_stimulus.LEVELS[tile]):
            bus[(time >= start) & (time <= end)] = VOUT0 + GAIN * level
    columns = {name: np.zeros_like(time) for name in tile_post.NAMES}
    columns["bus"] = bus
    columns["vdda"] = np.full_like(time, VDD)
    columns["vout0"] = np.full_like(time, VOUT0)
    columns["a_out_col"] = bus
    columns["b_out_col"] = np.full_like(time, VOUT0)
    for tile in tiles:
        schedule = tiles[tile]
        on = (time >= tile_stimulus.mark(schedule, f"{tile}_open")) & (time < tile_stimulus.mark(schedule, f"{tile}_closed"))
        columns[f"{tile}_colsel_on"] = np.where(on, VDD, 0.0)
        columns[f"{tile}_colsel_off"] = np.where(on, 0.0, VDD)
    for name in tile_post.HELD + ["b_dummy"]:
        columns[name] = np.full_like(time, 1.5)
    for name, change in (changes or {}).items():
        columns[name] = change(time)
    return time, columns


def write(path, time, columns):
    table = np.column_stack([item for name in tile_post.NAMES for item in (time, columns[name])])
    np.savetxt(path, table)
    return path


def test_an_ideal_run_reads_every_row_and_one_select_at_a_time(tmp_path, tiles):
    found, rows, _ = tile_post.figures(write(tmp_path / "tile.dat", *record_of(tiles)), tiles)
    print({name: round(float(value), 4) for name, value in found.items()})
    assert found["errors"] == 0
    assert found["gain_a"] == pytest.approx(GAIN) and found["gain_b"] == pytest.approx(GAIN)
    assert found["colsel_overlap_ns"] == pytest.approx(0.0, abs=1e-6)
    gap = tile_stimulus.mark(tiles["b"], "b_open") - tile_stimulus.mark(tiles["a"], "a_closed")
    assert found["handover_gap_ns"] == pytest.approx(gap * 1e9, abs=1.0)
    assert found["held_move_uv"] == pytest.approx(0.0, abs=1e-6)
    assert found["held_move_sleep_uv"] == pytest.approx(0.0, abs=1e-6)
    assert found["a_colsel_drop_mv"] == pytest.approx(0.0, abs=1e-9)
    assert len(rows) == tile_stimulus.ROWS


def test_a_column_that_reads_the_other_pattern_is_wrong(tmp_path, tiles):
    time, columns = record_of(tiles)
    for (start, end), level in zip(tile_stimulus.row_windows(tiles["b"]), tile_stimulus.LEVELS["a"]):
        columns["bus"][(time >= start) & (time <= end)] = VOUT0 + GAIN * level
    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", time, columns), tiles)
    print(f"errors_a = {found['errors_a']}, errors_b = {found['errors_b']}, gain_b = {found['gain_b']:.3f}")
    assert found["errors_a"] == 0
    assert found["errors_b"] == tile_stimulus.ROWS


def test_one_row_a_step_off_is_wrong(tmp_path, tiles):
    # Move A's row 3 (0.3 V) by one level step. With four rows the line takes 0.3 of the move, because
    # the row's leverage is 0.3, so the row lies 0.7 of a step off it and the others 0.4 at most.
    time, columns = record_of(tiles)
    start, end = tile_stimulus.row_windows(tiles["a"])[3]
    step = 0.3 * GAIN
    columns["bus"][(time >= start) & (time <= end)] += step
    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", time, columns), tiles)
    print(f"errors_a = {found['errors_a']}")
    assert found["errors_a"] == 1
    assert found["errors_b"] == 0


@pytest.mark.parametrize("early", [30e-9, 100e-9])
def test_overlap_is_the_time_both_selects_are_closed(tmp_path, tiles, early):
    open_b = tile_stimulus.mark(tiles["a"], "a_closed") - early
    end_b = tile_stimulus.mark(tiles["b"], "b_closed")

    def gate(time):
        return np.where((time >= open_b) & (time < end_b), VDD, 0.0)

    changes = {"b_colsel_on": gate, "b_colsel_off": lambda time: VDD - gate(time)}
    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", *record_of(tiles, changes)), tiles)
    print(f"B closes {early * 1e9:.0f} ns before A opens: overlap {found['colsel_overlap_ns']:.2f} ns")
    assert found["colsel_overlap_ns"] == pytest.approx(early * 1e9, abs=2.0)
    assert found["handover_gap_ns"] == pytest.approx(-early * 1e9, abs=2.0)


def test_either_side_of_a_gate_closes_it(tiles):
    time = np.linspace(0.0, 100e-9, 101)
    on = np.zeros_like(time)
    off = np.where((time > 20.5e-9) & (time < 59.5e-9), 0.0, VDD)
    assert tile_post.closed(time, on, off, np.full_like(time, VDD)) == [pytest.approx((20.5e-9, 59.5e-9))]
    assert tile_post.closed(time, VDD - off, np.full_like(time, VDD), np.full_like(time, VDD)) \
        == [pytest.approx((20.5e-9, 59.5e-9))]


def test_overlap_in_both_orders():
    first = [(0.0, 10.0), (20.0, 30.0)]
    second = [(8.0, 21.0)]
    assert tile_post.overlap(first, second) == pytest.approx(3.0)
    assert tile_post.overlap(second, first) == pytest.approx(3.0)
    assert tile_post.overlap([(0.0, 1.0)], [(1.0, 2.0)]) == 0.0


@pytest.mark.parametrize("moved", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_held_move_is_the_largest_net_move(tmp_path, tiles, moved):
    start = tile_stimulus.mark(tiles["a"], "a_open")
    end = tile_stimulus.mark(tiles["a"], "a_closed")

    def ramp(size):
        return lambda time: 1.5 + size * np.clip((time - start) / (end - start), 0.0, 1.0)

    changes = {tile_post.HELD[0]: ramp(moved[0]), tile_post.HELD[-1]: ramp(moved[1])}
    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", *record_of(tiles, changes)), tiles)
    print(f"moves {moved}: held_move_uv = {found['held_move_uv']:.1f}")
    assert found["held_move_uv"] == pytest.approx(3000.0, rel=1e-3)


@pytest.mark.parametrize("moved", [(1e-3, 2e-3), (-2e-3, -1e-3)])
def test_held_move_through_sleep_is_the_net_move_from_entry_to_wake(tmp_path, tiles, moved):
    asleep = tile_stimulus.mark(tiles["b"], "b_sleep")
    awake = tile_stimulus.mark(tiles["b"], "b_wake") + TABLE["WAKE_TICKS"] * TICK

    def steps(entry, exit):
        # a step at the entry and one late in the wake, and steps before and after them that
        # held_move_sleep must not see
        return lambda time: (1.5 + 5e-3 * (time > asleep - 10 * TICK) + entry * (time > asleep + 2 * TICK)
                             + exit * (time > awake - 10 * TICK) - 4e-3 * (time > awake + 4 * TICK))

    changes = {tile_post.HELD[0]: steps(*moved), tile_post.HELD[-1]: steps(moved[0] / 2, 0.0)}
    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", *record_of(tiles, changes)), tiles)
    print(f"moves {moved}: held_move_sleep_uv = {found['held_move_sleep_uv']:.1f}")
    assert found["held_move_sleep_uv"] == pytest.approx(3000.0, rel=1e-3)


def test_b_sleeps_after_the_frame_has_settled_and_wakes_inside_as_read(tiles):
    asleep = tiles["b"].marks["b_sleep"]
    transfers = [end for _, end in tiles["b"].high["pixel_transfer"]]
    assert asleep - max(transfers) > TABLE["SETTLE_TICKS"]
    assert tiles["a"].marks["a_open"] < tiles["b"].marks["b_wake"] < tiles["a"].marks["a_closed"]


def test_a_kick_that_recovers_is_a_peak_and_no_move(tmp_path, tiles):
    start = tile_stimulus.mark(tiles["a"], "a_open")

    def kick(time):
        return 1.5 + 2e-3 * ((time > start + 100e-9) & (time < start + 200e-9))

    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", *record_of(tiles, {tile_post.HELD[1]: kick})), tiles)
    assert found["held_move_uv"] == pytest.approx(0.0, abs=1e-6)
    assert found["held_peak_uv"] == pytest.approx(2000.0, rel=1e-3)


def test_a_load_on_the_bus_shows_across_a_closed_select(tmp_path, tiles):
    time, columns = record_of(tiles)
    columns["a_out_col"] = columns["bus"] + 0.5e-3
    found, _, _ = tile_post.figures(write(tmp_path / "tile.dat", time, columns), tiles)
    assert found["a_colsel_drop_mv"] == pytest.approx(0.5, rel=1e-3)


def test_a_missing_file_fails(tmp_path, tiles, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError):
        tile_post.figures(tmp_path / "tile.dat", tiles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tile_post.main() != 0
    assert "tile_post:" in capsys.readouterr().out


def test_a_garbled_or_short_file_fails(tmp_path, tiles):
    time, columns = record_of(tiles)
    path = write(tmp_path / "tile.dat", time, columns)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + ["1e-9 nan " + " ".join(["0"] * (2 * len(tile_post.NAMES) - 2))] + lines[10:]))
    with pytest.raises(measure.MeasureError):
        tile_post.figures(path, tiles)
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="record ends"):
        tile_post.figures(path, tiles)
    path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        tile_post.figures(path, tiles)


def test_the_committed_stimulus_is_the_generator_output(tiles):
    committed = (ROOT / "benches" / "tile_stimulus.spice").read_text()
    assert committed == "\n".join(tile_stimulus.deck_lines(tiles)) + "\n", \
        "benches/tile_stimulus.spice is stale: run python3 benches/tile_stimulus.py"


def test_the_tiles_share_one_timeline_and_only_one_reads(tiles):
    colsel = {tile: schedule.high["colsel"] for tile, schedule in tiles.items()}
    for tile, schedule in tiles.items():
        now = 0
        for phase in schedule.phases:
            assert phase["start"] == now
            now += phase["ticks"]
    assert tile_post.overlap(colsel["a"], colsel["b"]) == 0
    last_a = max(end for _, end in colsel["a"])
    first_b = min(start for start, _ in colsel["b"])
    woken = tiles["b"].marks["b_wake"] + TABLE["WAKE_TICKS"]
    print(f"A's colsel opens at tick {last_a}, B's wake ends at tick {woken}, B's colsel closes at tick {first_b}")
    assert first_b == max(last_a + tile_stimulus.HANDOVER_TICKS, woken)


def test_b_sleeps_and_is_woken_at_the_first_row_valid(tiles):
    first_row_valid = min(start for start, _ in tiles["a"].high["row_valid"])
    sleep = tiles["b"].high["sleep"]
    assert tiles["b"].marks["b_wake"] == first_row_valid
    assert "sleep" not in tiles["a"].high or not tiles["a"].high["sleep"]
    # write opens a tick before sleep and park close, park stays closed through the wake count but for
    # its last two ticks, and write closes a tick after park opens
    park = tiles["b"].high["park"]
    for start, end in sleep:
        park_end = end + TABLE["WAKE_TICKS"] - 2
        assert (start, end) in park and (end, park_end) in park
        assert not any(begin < park_end + 1 and start - 1 < stop for begin, stop in tiles["b"].high["write"])
    # both columns start their frame in the same tick, one from sleep and one awake
    assert tiles["a"].marks["transfer0"] == tiles["b"].marks["transfer0"]


@pytest.fixture(scope="module")
def recorded():
    return record.simulate(ROOT / "rtl" / "sequencer.sv", record.RUN / "tile")


@pytest.mark.parametrize("tile", tile_stimulus.TILES)
def test_tile_schedules_follow_the_sequencer(recorded, tiles, tile):
    schedule = tiles[tile]
    checked = [phase for phase in schedule.phases if phase["name"] in record.READ_PHASES + ["TRANSFER_ROW"]]
    found = []
    for planned in checked:
        found += record.differences(record.counterpart(recorded, planned), schedule, planned)
    print(f"tile {tile.upper()}: {len(checked)} phases checked, {len(found)} differences")
    assert not found, "\n".join(found)


def test_the_handover_gap_is_the_sequencers(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the hand-over cannot be checked against the sequencer")
    binary = tmp_path / "handover_tb.vvp"
    print("running two sequencers, the first one's READ_DONE into the second's READ_START")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests" / "cases" / "handover_tb.sv"),
                    str(ROOT / "rtl" / "sequencer.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout.splitlines()
    assert "done" in lines, "the hand-over testbench did not finish"
    ticks = []
    for line in lines:
        if line.startswith("tick "):
            fields = line.split()
            if len(fields) != 6 or any(bit not in "01" for bit in fields[2:]):
                raise ValueError(f"unparsed testbench line: {line}")
            ticks.append([int(field) for field in fields[1:]])
    first = [tick for tick, colsel, _, _, _ in ticks if colsel]
    second = [tick for tick, _, colsel, _, _ in ticks if colsel]
    done = [tick for tick, _, _, ready, _ in ticks if ready]
    assert first and second and done
    print(f"first column's colsel ticks {first[0]} to {first[-1]}, READ_DONE at {done}, second's from {second[0]}")
    assert not set(first) & set(second)
    assert done == [first[-1] + 1]
    assert second[0] - first[-1] - 1 == tile_stimulus.HANDOVER_TICKS
