"""Column bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402


def test_inl_of_a_known_bow():
    # a bow of 10 mV peak over a 1 V ramp lies 6.7 mV from its least-squares line, at the ends
    x = np.linspace(0.0, 1.0, 101)
    y = 0.8 * x + 0.040 * x * (1 - x)
    assert measure.inl_percent(x, y) == pytest.approx(0.04 / 6 / 0.8 * 100, rel=0.02)
    assert measure.endpoint_inl_percent(x, y) == pytest.approx(1.0 / 0.8, rel=0.01)


def test_inl_ignores_gain_and_offset_sign():
    x = np.linspace(0.0, 1.0, 16)
    bow = 0.002 * np.sin(np.pi * x)
    rising = measure.inl_percent(x, 0.9 * x + 0.3 + bow)
    falling = measure.inl_percent(x, -0.9 * x + 2.0 - bow)
    assert rising == pytest.approx(falling)
    assert 0.05 < rising < 0.2


def test_inl_of_a_straight_line_is_zero():
    x = np.linspace(0, 1, 8)
    assert measure.inl_percent(x, 2 * x + 1) == pytest.approx(0, abs=1e-9)


def test_line_fit_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])


def test_settle_time_of_an_exponential():
    # 35 ns time constant, 1 V step: within 1 mV after 35 ns * ln(1000) = 242 ns
    time = np.arange(0, 600e-9, 0.5e-9)
    value = 1.0 - np.exp(-time / 35e-9)
    found = measure.settle_time(time, value, 0.0, 599e-9, 1e-3)
    assert found == pytest.approx(242e-9, rel=0.02)


def test_settle_time_follows_the_late_start():
    time = np.arange(0, 1e-6, 1e-9)
    value = np.where(time < 200e-9, 0.0, 1.0 - np.exp(-(time - 200e-9) / 20e-9))
    late = measure.settle_time(time, value, 200e-9, 999e-9, 1e-3)
    early = measure.settle_time(time, value, 100e-9, 999e-9, 1e-3)
    assert early - late == pytest.approx(100e-9, rel=0.02)
    assert late == pytest.approx(20e-9 * np.log(1000), rel=0.05)


def test_settle_time_of_a_falling_step():
    time = np.arange(0, 600e-9, 0.5e-9)
    value = 0.5 + np.exp(-time / 35e-9)
    assert measure.settle_time(time, value, 0.0, 599e-9, 1e-3) == pytest.approx(242e-9, rel=0.02)


def test_settle_time_does_not_follow_the_step_placement():
    # The same exponential on two 5 ns grids offset by half a step, as two solvers might place them
    found = []
    for offset in (0.0, 2.5e-9):
        time = np.concatenate(([0.0], np.arange(offset + 5e-9, 600e-9, 5e-9)))
        value = 1.0 - np.exp(-time / 35e-9)
        found.append(measure.settle_time(time, value, 0.0, 595e-9, 1e-3))
    print(f"settled in {found[0] * 1e9:.2f} and {found[1] * 1e9:.2f} ns")
    assert abs(found[0] - found[1]) < 0.3e-9
    assert found[0] == pytest.approx(35e-9 * np.log(1000), abs=0.3e-9)


def test_settle_window_must_be_ordered():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 5e-7, 4e-7, 1e-3)


def test_decode_finds_a_row_read_as_its_neighbour():
    levels = np.linspace(0, 1, 15)
    good = 0.85 * levels + 0.7
    for index in (0, 9):
        bad = good.copy()
        bad[index] += 0.85 / 14
        wrong, slope = measure.decode_errors(levels, bad, saturated=2.0)
        assert wrong == 1
        assert slope == pytest.approx(0.85, rel=0.05)
    assert measure.decode_errors(levels, good, saturated=2.0)[0] == 0


def test_decode_counts_a_saturated_row_that_reads_in_range():
    levels = np.linspace(0, 1, 15)
    good = 0.85 * levels + 0.7
    assert measure.decode_errors(levels, good, saturated=0.85 + 0.7)[0] == 1
    assert measure.decode_errors(levels, good, saturated=None)[0] == 0


def test_decode_counts_every_row_when_the_gain_is_wrong():
    levels = np.linspace(0, 1, 15)
    assert measure.decode_errors(levels, 0.3 * levels + 0.7, saturated=2.0)[0] == 16
    assert measure.decode_errors(levels, -0.85 * levels + 1.5, saturated=2.0)[0] == 16


def test_pulses_and_crossings():
    time = np.linspace(0, 10, 1001)
    value = ((time > 2) & (time < 3)) | ((time > 6) & (time < 8))
    found = measure.pulses(time, value.astype(float), 0.5)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(2.0, abs=0.02)
    assert found[1][1] == pytest.approx(8.0, abs=0.02)


def test_load_table_reads_pairs(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, columns = measure.load_table(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert columns["b"][1] == 2.5


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 2\n1 nan 1 2\n", "0 1 0 2\nx y z w\n", "1 1 1 1\n0 1 0 1\n"])
def test_load_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_table(path, ["a", "b"])


def test_load_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "absent.dat", ["a"])


VCD = """$timescale 1 ps $end
$var wire 1 ! row_valid_d $end
$var wire 1 " az_d $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1000
1!
#3500
0!
0"
#9000
1!
"""


def test_vcd_events_at_their_own_times(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    events = measure.load_vcd(path, ["row_valid_d", "az_d"])
    assert measure.event_pulses(events["row_valid_d"]) == [(pytest.approx(1e-9), pytest.approx(3.5e-9))]
    assert measure.event_pulses(events["az_d"], invert=True) == []
    assert measure.event_pulses(events["az_d"]) == [(0.0, pytest.approx(3.5e-9))]


@pytest.mark.parametrize("text", [VCD.replace("#3500", "#3.5e3"), VCD.replace("$timescale 1 ps $end", ""),
                                  VCD.replace("0!\n0\"", "x!\n0\""), VCD + "garbage\n"])
def test_vcd_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "events.vcd"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_vcd(path, ["row_valid_d", "az_d"])


def test_vcd_needs_every_signal_and_the_file(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    with pytest.raises(measure.MeasureError, match="integ_d"):
        measure.load_vcd(path, ["row_valid_d", "integ_d"])
    with pytest.raises(measure.MeasureError):
        measure.load_vcd(tmp_path / "absent.vcd", ["row_valid_d"])


def test_pixel_inputs_take_each_transfer_window():
    time = np.linspace(0.0, 100e-9, 1001)
    signal = np.where(time < 50e-9, 0.25, 0.75)
    changes = [(10e-9, 1), (20e-9, 0), (60e-9, 1), (70e-9, 0)]
    assert measure.pixel_inputs(time, signal, changes, 2) == [pytest.approx(0.25), pytest.approx(0.75)]
    with pytest.raises(measure.MeasureError, match="expected 3 transfer pulses, found 2"):
        measure.pixel_inputs(time, signal, changes, 3)
