"""Noise bench log reading"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_bench  # noqa: E402
import spice  # noqa: E402

LOG = (ROOT / "tests/cases/noise_parts.log").read_text()


def test_device_noise_adds_the_parts_of_osdi_devices():
    devices = noise_bench.device_noise(LOG)
    # the OSDI device's own line is ignored, its parts add in quadrature
    assert devices["n.xintegrator.x1.nsg13_hv_nmos"] == pytest.approx(math.sqrt(2) * 3e-5)
    assert devices["n.xintegrator.x2.nr1"] == pytest.approx(1e-5)
    assert devices["r.xbuffer.xcc.r1"] == pytest.approx(1e-5)
    assert "r.xbuffer.xcc.r1_thermal" not in devices


def test_log_check_passes_when_parts_add_up():
    total = math.sqrt(2 * 9e-10 + 1e-10 + 1e-10)
    assert noise_bench.check_log("event", LOG, total, ["n.xintegrator.x1"]) == (1, 1)


def test_log_check_fails_when_parts_miss_the_total():
    with pytest.raises(spice.SimulationError, match="add to"):
        noise_bench.check_log("event", LOG, 5e-5, [])


def test_log_check_fails_on_a_silent_switch():
    with pytest.raises(spice.SimulationError, match="no noise from n.xintegrator.x9"):
        noise_bench.check_log("event", LOG, 4.69e-5, ["n.xintegrator.x9"])


def test_log_check_fails_on_negative_noise():
    text = LOG.replace("body thermal noise = 1.000000e-05", "body thermal noise = nan")
    with pytest.raises(spice.SimulationError, match="negative or undefined"):
        noise_bench.check_log("event", text, 4.69e-5, [])


def test_figures_need_every_name():
    assert spice.figures("gain = 2.5\nother = 1", ["gain"]) == {"gain": 2.5}
    with pytest.raises(spice.SimulationError, match="no value for gain"):
        spice.figures("other = 1", ["gain"])
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures("gain = nan", ["gain"])
    with pytest.raises(spice.SimulationError, match="Error"):
        spice.figures("Error: no such vector out\ngain = 1", ["gain"])
