"""Noise bench log reading"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_decks  # noqa: E402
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


def test_no_cell_floats_in_the_static_decks():
    decks = {event: model_decks.noise_deck([], event, "bus", 1.1, 2.1) for event in model_decks.NOISE_STATES}
    decks["leakage"] = model_decks.leakage_deck([])
    decks["line"] = model_decks.line_capacitance_deck([])
    for name, deck in decks.items():
        driven = set(re.findall(r"^\S+ xmemory\.cell(\d+) 0 ", deck, re.M))
        selected = set(re.findall(r"^vsel(\d+)_on sel\d+_on 0 \{vdd\}", deck, re.M))
        assert driven | selected == {str(k) for k in range(17)} and not driven & selected, name


def test_figures_need_every_name():
    assert spice.figures("gain = 2.5\nother = 1", ["gain"]) == {"gain": 2.5}
    with pytest.raises(spice.SimulationError, match="no value for gain"):
        spice.figures("other = 1", ["gain"])
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures("gain = nan", ["gain"])
    with pytest.raises(spice.SimulationError, match="Error"):
        spice.figures("Error: no such vector out\ngain = 1", ["gain"])
    with pytest.raises(spice.SimulationError, match="transient fallback"):
        spice.figures("Note: Transient op started\nNote: Transient op finished successfully\ngain = 1", ["gain"])


def test_island_probe_in_the_noise_deck():
    deck = model_decks.noise_deck(["* models"], "reset", "s", 0.5, 2.1, observer=(1.25, 1.0))
    assert "eobserve observe 0 poly(2) s 0 out_col 0 0 1.25 -1" in deck
    assert "noise v(observe) vcol" in deck
    plain = model_decks.noise_deck(["* models"], "reset", "s", 0.5, 2.1)
    assert "eobserve" not in plain and "noise v(s) vcol" in plain


def test_island_probe_cancels_noise_coupled_through_cint(tmp_path):
    # A noisy 10 kOhm on out_col couples through Cint (2 pF) onto a floating S with 0.5 pF to ground.
    # S alone shows that noise, while the island's charge, 2.5 v(s) - 2 v(out_col), holds none of it.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the probe cannot be checked")
    deck = tmp_path / "probe.sp"
    deck.write_text("""Island probe known answer
vdrive drive 0 dc 0 ac 1
rsource drive out_col 10k
cint s out_col 2p
cground s 0 0.5p
rleak s 0 1e15 noisy=0
eobserve observe 0 poly(2) s 0 out_col 0 0 1.25 -1
.control
noise v(s) vdrive dec 20 1e3 1e10 1
setplot noise2
let s_total = onoise_total
echo "s_noise = $&s_total"
noise v(observe) vdrive dec 20 1e3 1e10 1
setplot noise4
let probe_total = onoise_total
echo "probe_noise = $&probe_total"
.endc
.end
""")
    print("running the island probe's known-answer deck")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+_noise) = (\S+)$", done.stdout, re.M))
    assert set(values) == {"s_noise", "probe_noise"}, done.stdout[-2000:]
    s_noise, probe_noise = float(values["s_noise"]), float(values["probe_noise"])
    print(f"S {s_noise * 1e6:.2f} uV, island probe {probe_noise * 1e6:.4f} uV")
    # kT/C of the series 2 pF and 0.5 pF, scaled by the divider 2 / 2.5 onto S
    expected = math.sqrt(1.380649e-23 * 300.15 / 0.4e-12) * 0.8
    assert s_noise == pytest.approx(expected, rel=0.05)
    assert probe_noise < s_noise / 100
