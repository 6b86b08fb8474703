"""Column bench timing"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import column_post  # noqa: E402
import pattern  # noqa: E402

TICK = pattern.TICK
STEP = 0.5e-9


def test_tick_table_is_the_sequencers():
    text = pattern.SEQUENCER.read_text()
    assert f"localparam int ROW_TICKS = {pattern.TABLE['ROW_TICKS']};" in text
    assert pattern.ROWS == 16
    assert pattern.ROW == pattern.TABLE["ROW_TICKS"] * TICK
    assert pattern.read_row_ticks(binned=True) - pattern.read_row_ticks() == pattern.TABLE["INTEGRATE_TICKS"]


def test_tick_table_needs_every_length(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text(re.sub(r"localparam int HOLD_TICKS = \d+;", "", pattern.SEQUENCER.read_text()))
    with pytest.raises(ValueError, match="HOLD_TICKS"):
        pattern.tick_table(path)


def test_inputs_change_in_the_grid_step_before_their_edge():
    # Rising edges sit at 15 ns past the 20 ns grid, so an input starting on the grid lands in the
    # sequencer's 10 ns step before the edge's own
    for start in (pattern.FRAME_START, pattern.read_start(), pattern.read_start(1e-6)):
        edge = pattern.sampling_edge(start)
        assert edge - start == pytest.approx(pattern.FIRST_EDGE)
        assert round(start / 10e-9) == pytest.approx(start / 10e-9, abs=1e-6)


def test_read_starts_after_the_frame_and_the_run_outlasts_it():
    for binned in (False, True):
        for idle in (0.0, 0.5e-6, 2e-6):
            start = pattern.sampling_edge(pattern.read_start(idle))
            assert start - pattern.frame_end() >= pattern.READ_MARGIN_TICKS * TICK + idle - 1e-12
            end = start + (1 + pattern.settle_ticks(idle) + pattern.read_ticks(binned)) * TICK
            assert pattern.stop_time(idle, binned) - end == pytest.approx(pattern.STOP_MARGIN_TICKS * TICK)


def test_signal_changes_inside_each_rows_reset():
    reset_end = pattern.TABLE["PIXEL_RESET_END"]
    for row in range(pattern.ROWS):
        change = pattern.row_start(row) + pattern.LEVEL_SETUP_TICKS * TICK
        assert pattern.row_start(row) + 2 * TICK < change < pattern.row_start(row) + (reset_end - 2) * TICK


def waveform(time, intervals):
    value = np.zeros_like(time)
    for start, end in intervals:
        value[(time >= start) & (time < end)] = 1.2
    return value


def bench_waves(frame_extra=None, read_extra=None, read_rows=None):
    """Sequencer outputs of an ideal run, with extra ticks in one frame row or one read row."""
    table = pattern.TABLE
    frame_extra = frame_extra or {}
    read_extra = read_extra or {}
    start = pattern.sampling_edge(pattern.FRAME_START) + TICK
    transfers, now = [], start + table["PREAMBLE_TICKS"] * TICK
    for row in range(pattern.ROWS):
        transfers.append((now + table["TRANSFER_START"] * TICK, now + table["TRANSFER_END"] * TICK))
        now += (table["ROW_TICKS"] + frame_extra.get(row, 0)) * TICK
    select = [(start, now)]
    now = pattern.sampling_edge(pattern.read_start()) + (1 + pattern.settle_ticks() + pattern.suppress_ticks()) * TICK
    az, valid = [(0, start), (now - pattern.suppress_ticks() * TICK, now - (table["S2_TICKS"] + table["S3_TICKS"]) * TICK)], []
    for row in range(pattern.ROWS if read_rows is None else read_rows):
        length = pattern.read_row_ticks() + read_extra.get(row, 0)
        az.append((now + table["RESET_AZ_START"] * TICK, now + table["RESET_TICKS"] * TICK))
        valid.append((now + (length - table["HOLD_TICKS"]) * TICK, now + length * TICK))
        now += length * TICK
    time = np.arange(0, now + 20 * TICK, STEP)
    columns = {"transfer": waveform(time, transfers), "pixel_select": waveform(time, select),
               "row_valid": waveform(time, valid), "az": waveform(time, az)}
    return time, columns


def count(time, columns):
    frame = column_post.frame_rows(time, columns, 0.6)
    reads = column_post.read_rows(time, columns, 0.6)
    return column_post.timing_errors(frame, reads)


def test_rows_of_an_ideal_run_keep_the_table():
    time, columns = bench_waves()
    assert count(time, columns) == 0


@pytest.mark.parametrize("row", [0, 7, 15])
def test_a_lost_clock_edge_breaks_one_frame_row(row):
    time, columns = bench_waves(frame_extra={row: 1})
    assert count(time, columns) == 1


@pytest.mark.parametrize("row", [0, 9, 15])
def test_a_lost_clock_edge_breaks_one_read_row(row):
    time, columns = bench_waves(read_extra={row: 1})
    assert count(time, columns) == 1


def test_a_row_missing_from_the_read_counts():
    time, columns = bench_waves(read_rows=15)
    assert count(time, columns) == 1
