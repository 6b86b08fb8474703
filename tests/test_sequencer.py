"""Sequencer settle wait and bus edges in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern  # noqa: E402


@pytest.fixture(scope="module")
def printout(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the settle wait cannot be checked")
    binary = tmp_path_factory.mktemp("settle") / "settle_tb.vvp"
    print(f"compiling {binary}")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/cases/settle_tb.sv"),
                    str(ROOT / "rtl/sequencer.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    print(done.stdout)
    return done.stdout


@pytest.fixture(scope="module")
def reads(printout):
    found = re.findall(r"(\w+) read: read closes (\d+) ticks after the frame, (\d+) after READ_START", printout)
    return {name: (int(frame), int(start)) for name, frame, start in found}


@pytest.fixture(scope="module")
def bus_edges(printout):
    found = re.findall(r"(\w+) read: colsel closes (\d+) ticks before read, opens (\d+) ticks after read, "
                       r"READ_DONE rises (\d+) ticks after read", printout)
    return {name: tuple(int(ticks) for ticks in edges) for name, *edges in found}


def test_a_read_right_after_the_frame_waits_for_the_column(reads):
    frame, _ = reads["immediate"]
    assert frame >= pattern.TABLE["SETTLE_TICKS"] + pattern.TABLE["OPEN_TICKS"]
    assert frame <= pattern.TABLE["SETTLE_TICKS"] + pattern.TABLE["OPEN_TICKS"] + 2


def test_a_late_read_starts_at_once(reads):
    _, start = reads["late"]
    assert start == pattern.TABLE["OPEN_TICKS"] + 2


@pytest.mark.parametrize("name", ["immediate", "late"])
def test_colsel_closes_only_from_open(bus_edges, name):
    # A read after the frame waits in SETTLE with the column off the bus
    closes, _, _ = bus_edges[name]
    assert closes == pattern.TABLE["OPEN_TICKS"]


@pytest.mark.parametrize("name", ["immediate", "late"])
def test_read_done_rises_as_colsel_opens_after_close(bus_edges, name):
    _, opens, done = bus_edges[name]
    assert opens == pattern.TABLE["CLOSE_TICKS"]
    assert done == opens
