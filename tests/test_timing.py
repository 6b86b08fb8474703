"""Column bench timing"""

import re
import shutil
import subprocess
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
            least = pattern.READ_MARGIN_TICKS * TICK + pattern.SLEEP_BEFORE_READ + idle
            assert start - pattern.frame_end() >= least - 1e-12
            wait = pattern.wake_ticks() + pattern.settle_ticks(idle)
            end = start + (1 + wait + pattern.read_ticks(binned)) * TICK
            assert pattern.stop_time(idle, binned) - end == pytest.approx(pattern.STOP_MARGIN_TICKS * TICK)


def test_signal_changes_inside_each_rows_reset():
    reset_end = pattern.TABLE["PIXEL_RESET_END"]
    for row in range(pattern.ROWS):
        change = pattern.row_start(row) + pattern.LEVEL_SETUP_TICKS * TICK
        assert pattern.row_start(row) + 2 * TICK < change < pattern.row_start(row) + (reset_end - 2) * TICK


def bench_events(frame_extra=None, read_extra=None, read_rows=None):
    """Sequencer output pulses of an ideal run, with extra ticks in one frame row or one read row."""
    table = pattern.TABLE
    frame_extra = frame_extra or {}
    read_extra = read_extra or {}
    start = pattern.preamble_start()
    transfers, now = [], start + table["PREAMBLE_TICKS"] * TICK
    for row in range(pattern.ROWS):
        transfers.append((now + table["TRANSFER_START"] * TICK, now + table["TRANSFER_END"] * TICK))
        now += (table["ROW_TICKS"] + frame_extra.get(row, 0)) * TICK
    select = [(start, now)]
    now = pattern.sampling_edge(pattern.read_start()) + (1 + pattern.settle_ticks() + pattern.suppress_ticks()) * TICK
    az_closing, valid = [now - pattern.suppress_ticks() * TICK], []
    for row in range(pattern.ROWS if read_rows is None else read_rows):
        length = pattern.read_row_ticks() + read_extra.get(row, 0)
        az_closing.append(now + table["RESET_AZ_START"] * TICK)
        valid.append((now + (length - table["HOLD_TICKS"]) * TICK, now + length * TICK))
        now += length * TICK
    return transfers, select, valid, az_closing


def count(transfers, select, valid, az_closing):
    frame = column_post.frame_rows(transfers, select)
    reads = column_post.read_rows(valid, az_closing)
    return column_post.timing_errors(frame, reads)


def test_rows_of_an_ideal_run_keep_the_table():
    assert count(*bench_events()) == 0


@pytest.mark.parametrize("row", [0, 7, 15])
def test_a_lost_clock_edge_breaks_one_frame_row(row):
    assert count(*bench_events(frame_extra={row: 1})) == 1


@pytest.mark.parametrize("row", [0, 9, 15])
def test_a_lost_clock_edge_breaks_one_read_row(row):
    assert count(*bench_events(read_extra={row: 1})) == 1


def test_a_row_missing_from_the_read_counts():
    assert count(*bench_events(read_rows=15)) == 1


def clock_file(path, stop, late=None, lost=None):
    """A d_source file of the bench's 50 MHz clock, with one rising edge lost, or one late by a tick.

    A late edge delays every edge after it too, as a clock that stalls for one period would."""
    lines = ["0.0 0s"]
    edge = 0
    rise = pattern.FIRST_EDGE
    while rise < stop:
        if edge == late:
            rise += TICK
        fall = rise - TICK / 2
        if fall > 0:
            lines.append(f"{fall:.4e} 0s")
        if edge != lost:
            lines.append(f"{rise:.4e} 1s")
        edge += 1
        rise += TICK
    Path(path).write_text("\n".join(lines) + "\n")


def sequencer_events(folder, late=None, lost=None):
    """Run the sequencer alone in ngspice's d_cosim through a frame and a read, and read its output events."""
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the row timing cannot be checked through d_cosim")
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sequencer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(pattern.SEQUENCER)], check=True)
    stop = pattern.stop_time()
    clock_file(folder / "clock.txt", stop, late, lost)
    read = pattern.read_start()
    frame = pattern.FRAME_START
    width = pattern.PULSE_TICKS * TICK
    deck = f"""Sequencer timing through d_cosim
aclock [clock] clock_source
.model clock_source d_source input_file="{folder / 'clock.txt'}"
vreset_n reset_n_drive 0 pwl(0 0 100n 0 101n 1.2)
vframe frame_drive 0 pwl(0 0 {frame} 0 {frame + 1e-9} 1.2 {frame + width} 1.2 {frame + width + 1e-9} 0)
vread read_drive 0 pwl(0 0 {read} 0 {read + 1e-9} 1.2 {read + width} 1.2 {read + width + 1e-9} 0)
vlow low_drive 0 0
vhigh high_drive 0 1.2
ainputs [reset_n_drive low_drive high_drive frame_drive read_drive low_drive]
+ [reset_n bin suppress frame_start read_start standby] input_model
.model input_model adc_bridge in_low=0.6 in_high=0.6
.model sequencer_model d_cosim simulation="ivlng" sim_args=["{binary}"]
asequencer [clock reset_n bin suppress frame_start read_start standby] [ ~clamp_d ~write_d ~ref_d ~fb_d
+ ~flip_d ~az_d ~oclamp_d ~integ_d ~read_d ~colsel_d ~sel16_d ~sel15_d ~sel14_d ~sel13_d ~sel12_d ~sel11_d
+ ~sel10_d ~sel9_d ~sel8_d ~sel7_d ~sel6_d ~sel5_d ~sel4_d ~sel3_d ~sel2_d ~sel1_d ~sel0_d pixel_select_d
+ pixel_reset_d pixel_transfer_d row_valid_d read_done_d sleep_d park_d ] sequencer_model
rload low_drive 0 1k
.control
tran 2n {stop} 0 5n
eprvcd clock pixel_select_d pixel_transfer_d row_valid_d az_d > {folder / 'events.vcd'}
.endc
.end
"""
    (folder / "timing.sp").write_text(deck)
    print(f"running the sequencer in ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", str(folder / "timing.sp")], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed, see {folder / 'ngspice.log'}"
    events = column_post.measure.load_vcd(folder / "events.vcd", ["clock", "pixel_select_d", "pixel_transfer_d",
                                                                    "row_valid_d", "az_d"])
    pulses = column_post.measure.event_pulses
    clock = [start for start, _ in pulses(events["clock"])]
    late = [time - column_post.registered_at([time], clock)[0] for time, _ in events["row_valid_d"][1:]]
    print(f"row_valid events {1e9 * min(late):.2f} to {1e9 * max(late):.2f} ns after their clock edges")
    return (column_post.registered_pulses(pulses(events["pixel_transfer_d"]), clock),
            column_post.registered_pulses(pulses(events["pixel_select_d"]), clock),
            column_post.registered_pulses(pulses(events["row_valid_d"]), clock),
            column_post.registered_at([end for _, end in pulses(events["az_d"])], clock))


def edge_in_frame_row(row):
    """Index of a clock edge in the middle of a frame-transfer row."""
    start = pattern.sampling_edge(pattern.FRAME_START) + pattern.TABLE["WAKE_TICKS"] * TICK
    middle = start + (pattern.TABLE["PREAMBLE_TICKS"] + row * pattern.TABLE["ROW_TICKS"] + 50) * TICK
    return round((middle - pattern.FIRST_EDGE) / TICK)


def test_the_sequencer_in_d_cosim_keeps_the_table(tmp_path):
    transfers, select, valid, az_closing = sequencer_events(tmp_path)
    errors = count(transfers, select, valid, az_closing)
    print(f"{errors} rows off the table")
    assert errors == 0

    # Preamble WAKE_TICKS after the edge that takes FRAME_START
    wait = (select[0][0] - pattern.sampling_edge(pattern.FRAME_START)) / TICK - pattern.OUTPUT_LAG_TICKS
    print(f"preamble {wait:.2f} ticks after FRAME_START is taken, WAKE_TICKS is {pattern.TABLE['WAKE_TICKS']}")
    assert wait == pytest.approx(pattern.TABLE["WAKE_TICKS"], abs=0.25)


@pytest.mark.parametrize("kind", ["late", "lost"])
def test_a_planted_clock_fault_in_d_cosim_is_caught(tmp_path, kind):
    edge = edge_in_frame_row(7)
    print(f"clock edge {edge} {kind}")
    errors = count(*sequencer_events(tmp_path, **{kind: edge}))
    print(f"{errors} rows off the table")
    assert errors >= 1


def test_an_event_is_taken_at_the_clock_edge_before_it():
    edges = [15e-9, 35e-9, 55e-9]
    assert column_post.registered_at([15e-9, 19.5e-9, 54.9e-9], edges) == [15e-9, 15e-9, 35e-9]
    with pytest.raises(column_post.measure.MeasureError):
        column_post.registered_at([10e-9], edges)
    with pytest.raises(column_post.measure.MeasureError):
        column_post.registered_at([80e-9], edges)
