"""Column model known answers"""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import column, parameters  # noqa: E402


def test_sampled_noise_of_2_pf_at_85_c():
    # sqrt(kT/C) = sqrt(1.380649e-23 * 358.15 / 2e-12) = 49.72 uV
    rms = math.sqrt(column.sampled_variance(2e-12, 85.0))
    assert rms == pytest.approx(49.72e-6, rel=0.01)


def test_sampled_noise_scales_with_excess_and_capacitance():
    base = column.sampled_variance(1e-12, 27.0)
    assert column.sampled_variance(2e-12, 27.0) == pytest.approx(base / 2)
    assert column.sampled_variance(1e-12, 27.0, excess=3.0) == pytest.approx(3 * base)


def test_noise_sum_of_known_terms():
    assert column.noise_sum([3e-6, 4e-6]) == pytest.approx(5e-6)
    assert column.noise_sum([1.0, 2.0, 2.0]) == pytest.approx(3.0)


def test_binned_pair_adds_common_terms_coherently():
    events = [(3.0, "cell"), (1.0, "common"), (2.0, "read")]
    assert column.read_noise(events) == pytest.approx(math.sqrt(9 + 1 + 4))
    assert column.read_noise(events, binned=True) == pytest.approx(math.sqrt(2 * 9 + 4 * 1 + 4))
    # only independent cell terms: binning gains 3 dB
    assert column.snr_gain_db([(1.0, "cell")]) == pytest.approx(10 * math.log10(2), abs=1e-9)
    # only common terms: binning gains nothing
    assert column.snr_gain_db([(1.0, "common")]) == pytest.approx(0.0, abs=1e-9)


def test_unknown_noise_kind_fails():
    with pytest.raises(ValueError, match="kind"):
        column.read_noise([(1.0, "both")])
    with pytest.raises(ValueError, match="kind"):
        column.noise_parts([(1.0, "cell"), (1.0, "both")])


def test_noise_parts_split_common_from_each_row():
    events = [(3.0, "cell"), (4.0, "common"), (2.0, "read"), (6.0, "read")]
    common, each_row = column.noise_parts(events)
    assert common == pytest.approx(4.0)
    assert each_row == pytest.approx(7.0)
    # the parts add in quadrature to the unbinned read noise, in either order of events
    assert math.hypot(common, each_row) == pytest.approx(column.read_noise(events))
    assert column.noise_parts(list(reversed(events))) == pytest.approx((4.0, 7.0))
    # a read with no common event has no common part
    assert column.noise_parts([(1.0, "cell")]) == pytest.approx((0.0, 1.0))


def test_droop_is_current_time_over_capacitance():
    # 1 pA for 33 ms on 2 pF
    assert column.droop(1e-12, 33e-3, 2e-12) == pytest.approx(16.5e-3)
    assert column.droop(-1e-12, 33e-3, 2e-12) == pytest.approx(-16.5e-3)


def test_gain_error_of_finite_loop_gain():
    # 1 / (1 + 1 / (A beta)) with A beta = 500
    assert column.closed_loop_factor(1000.0, 0.5) == pytest.approx(1 / (1 + 1 / 500))
    assert column.closed_loop_factor(1000.0, 0.5) == pytest.approx(0.998004, abs=1e-6)


def test_transfer_gain_follows_the_capacitor_ratio():
    assert column.feedback_factor(2e-12, 2e-12, 0.0) == pytest.approx(0.5)
    assert column.transfer_gain(2e-12, 2e-12, 1e12, 0.0) == pytest.approx(1.0)
    assert column.transfer_gain(4e-12, 2e-12, 1e12, 0.0) == pytest.approx(2.0)
    # a parasitic on S lowers beta only: 2 / 4.2 pF at A = 1000
    expected = 1 / (1 + 1 / (1000 * 2 / 4.2))
    assert column.transfer_gain(2e-12, 2e-12, 1000.0, 0.2e-12) == pytest.approx(expected)


def test_injection_and_feedthrough_signs():
    # 10 fC of NMOS channel, half onto 2 pF, pulls the node down by 2.5 mV
    assert column.injection_step(10e-15, 0.5, 2e-12) == pytest.approx(-2.5e-3)
    # a gate falling 3.3 V through 1 fF onto 2 pF
    assert column.feedthrough_step(1e-15, -3.3, 2e-12) == pytest.approx(-3.3e-15 / 2.001e-12)


def test_residual_offset_of_the_flip():
    # 8 mV before, 0.08 pF on S against 2 pF of Cf leaves 0.32 mV, plus the switches' 0.1 mV
    assert column.residual_offset(8e-3, 0.08e-12, 2e-12, 0.1e-3) == pytest.approx(0.42e-3)


def test_front_end_fit_recovers_gain_and_bow():
    signals = [0.0, 0.25, 0.5, 0.75, 1.0]
    steps = [column.front_end(v, 0.7, -0.004) for v in signals]
    gain, bow = column.fit_front_end(signals, steps)
    assert gain == pytest.approx(0.7)
    assert bow == pytest.approx(-0.004)


def test_output_rises_as_the_stored_level_falls():
    # dummy and dark row equal, no offset: the bus rises by G times the stored step
    high = column.output(1.0, 0.7, 0.0, 1.0, 0.0, 1.9, 1.9)
    assert high == pytest.approx(0.7)
    assert column.output(0.0, 0.7, 0.0, 1.0, 0.0, 1.9, 1.9) == pytest.approx(0.0)
    # a dummy written 2 mV high raises every row by 2 mV
    assert column.output(0.0, 0.7, 0.0, 1.0, 0.0, 1.902, 1.9) == pytest.approx(2e-3)


def good_parameters():
    return {name: 1.0 for name in parameters.REQUIRED} | {"corner": "tt"}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(path, good_parameters())
    assert parameters.load(path)["open_loop_gain"] == 1.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "open_loop_gain": ')
    with pytest.raises(parameters.ParameterError, match="not JSON"):
        parameters.load(path)


def test_parameter_file_missing_a_value_fails(tmp_path):
    values = good_parameters()
    del values["leakage_low"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError, match="leakage_low"):
        parameters.load(path)


@pytest.mark.parametrize("value", ["1e-12", None, float("nan"), True])
def test_parameter_that_is_no_number_fails(tmp_path, value):
    values = good_parameters()
    values["cell_capacitance"] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError, match="cell_capacitance"):
        parameters.load(path)
