"""First frame bench stimulus and figures"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import first_frame_post  # noqa: E402
import first_frame_stimulus  # noqa: E402
import measure  # noqa: E402
from pattern import TABLE, TICK  # noqa: E402

VOUT0 = 0.7
GAIN = 0.7
ROWS = first_frame_post.ROWS

# Read windows of an ideal run, one a read row apart after the frame
VALID_START = first_frame_stimulus.read_start() + 100 * TICK
READ_ROW = (TABLE["RESET_TICKS"] + TABLE["INTEGRATE_TICKS"] + TABLE["HOLD_TICKS"]) * TICK
HOLD = TABLE["HOLD_TICKS"] * TICK


def transfers():
    return [(first_frame_stimulus.row_start(row) + TABLE["TRANSFER_START"] * TICK,
             first_frame_stimulus.row_start(row) + TABLE["TRANSFER_END"] * TICK) for row in range(ROWS)]


def windows():
    return [(VALID_START + row * READ_ROW, VALID_START + row * READ_ROW + HOLD) for row in range(ROWS)]


def vcd(pulses_of):
    """A VCD of the bench's event nodes, one code a signal, in ps."""
    codes = {name: chr(33 + index) for index, name in enumerate(first_frame_post.EVENTS)}
    changes = []
    for name, pulses in pulses_of.items():
        for start, end in pulses:
            changes += [(round(start * 1e12), f"1{codes[name]}"), (round(end * 1e12), f"0{codes[name]}")]
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    for tick, change in sorted(changes):
        lines += [f"#{tick}", change]
    return "\n".join(lines) + "\n"


def write_run(folder, reads, settle=0.0, rows_read=ROWS):
    """An ideal run: the signal of each row during its transfer, BUS at each read during ROW_VALID.

    settle is a time into each window in which BUS still sits 10 mV off its value."""
    time = np.arange(0.0, VALID_START + ROWS * READ_ROW + TICK, 2e-9)
    signal = np.zeros_like(time)
    for (start, end), level in zip(transfers(), first_frame_stimulus.signals()):
        signal[(time >= start - 50e-9) & (time <= end)] = level
    bus = np.full_like(time, VOUT0)
    for (start, end), value in zip(windows(), reads):
        inside = (time >= start) & (time <= end)
        bus[inside] = value
        bus[inside & (time < start + settle)] = value + 0.01
    np.savetxt(folder / "first_frame.dat", np.column_stack([time, bus, time, signal]))
    clock = [(edge, edge + TICK / 2) for edge in np.arange(15e-9, time[-1], TICK)][:10]
    (folder / "first_frame.vcd").write_text(vcd({"clock": clock, "pixel_transfer_d": transfers(),
                                                 "row_valid_d": windows()[:rows_read]}))
    return folder


def straight(bow=0.0):
    """Reads on a line of GAIN, with a bow of the given size at mid-scale."""
    levels = np.asarray(first_frame_stimulus.signals())
    return list(VOUT0 + GAIN * levels + bow * 4 * levels * (1 - levels))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "first_frame_post.py")], env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_the_stimulus_is_the_generators(tmp_path):
    written = tmp_path / "first_frame_stimulus.spice"
    first_frame_stimulus.write(written)
    committed = (ROOT / "benches" / "first_frame_stimulus.spice").read_text()
    assert written.read_text() == committed, \
        "benches/first_frame_stimulus.spice is stale: run python3 benches/first_frame_stimulus.py"


def test_each_signal_is_set_before_its_pixel_reset_ends():
    for row in range(ROWS):
        reset_end = first_frame_stimulus.row_start(row) + TABLE["PIXEL_RESET_END"] * TICK
        change = reset_end - first_frame_stimulus.SIGNAL_LEAD
        assert first_frame_stimulus.row_start(row) < change < reset_end
    assert first_frame_stimulus.row_start(0) > first_frame_stimulus.RESET_END + TABLE["WAKE_TICKS"] * TICK


def test_a_straight_read_has_no_nonlinearity(tmp_path):
    inputs, reads = first_frame_post.figures(write_run(tmp_path, straight()))
    assert inputs == pytest.approx(first_frame_stimulus.signals(), abs=1e-9)
    assert reads == pytest.approx(straight(), abs=1e-9)
    assert measure.inl_percent(inputs, reads) == pytest.approx(0.0, abs=1e-9)


def test_a_known_bow_gives_its_inl(tmp_path):
    # A bow of 2 mV on 0.7 V of swing, which the least-squares line splits about evenly
    done = run_post(write_run(tmp_path, straight(bow=2e-3)))
    assert done.returncode == 0
    figure = float(done.stdout.split("inl_pct = ")[1].split()[0])
    inputs = first_frame_stimulus.signals()
    assert figure == pytest.approx(measure.inl_percent(inputs, straight(bow=2e-3)), abs=1e-4)
    assert 0.1 < figure < 0.3


def test_one_row_lifted_is_its_residual(tmp_path):
    reads = straight()
    reads[15] += 2e-3
    inputs, found = first_frame_post.figures(write_run(tmp_path, reads))
    slope, intercept = measure.line_fit(inputs, found)
    residuals = np.asarray(found) - (slope * np.asarray(inputs) + intercept)
    assert int(np.argmax(np.abs(residuals))) == 15
    assert residuals[15] > 0


def test_bus_is_taken_at_the_end_of_row_valid(tmp_path):
    # BUS sits 10 mV off for the first half of each window, which the middle of the window would see
    _, reads = first_frame_post.figures(write_run(tmp_path, straight(), settle=HOLD / 2))
    assert reads == pytest.approx(straight(), abs=1e-9)


def test_a_missing_row_fails(tmp_path):
    done = run_post(write_run(tmp_path, straight(), rows_read=ROWS - 1))
    assert done.returncode != 0
    assert "inl_pct" not in done.stdout


def test_missing_waveforms_fail(tmp_path):
    write_run(tmp_path, straight())
    (tmp_path / "first_frame.dat").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "inl_pct" not in done.stdout
