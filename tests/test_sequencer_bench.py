"""Sequencer command bench, reading its figures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402

PRINTOUT = """450 ns: frame and read, bin 0, suppress 0
FAIL at 1155060 ns [colsel] column A, colsel closed at 1155020 ns, outside a read's OPEN through CLOSE
280 rows checked in column A, 40 in column B
failures = 1
"""


def test_reads_the_count_on_its_own_line():
    assert sequencer.figure(PRINTOUT, "failures") == 1
    assert sequencer.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_a_missing_line_fails():
    with pytest.raises(sequencer.BenchError, match="no line"):
        sequencer.figure(PRINTOUT.replace("failures = 1", ""), "failures")


def test_a_figure_inside_another_line_is_not_read():
    with pytest.raises(sequencer.BenchError, match="no line"):
        sequencer.figure("sequencer_tb| failures = 0\n", "failures")


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x", "failures = -1", "failures = 1.5",
                                     "failures = 0 so far", "failures = 1e3"])
def test_a_garbled_line_fails(garbled):
    with pytest.raises(sequencer.BenchError):
        sequencer.figure(f"240 rows checked\n{garbled}\n", "failures")


def test_two_lines_of_one_figure_fail():
    with pytest.raises(sequencer.BenchError, match="2 lines"):
        sequencer.figure("failures = 0\nfailures = 3\n", "failures")


def test_no_simulator_fails_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    print("running the bench with an empty PATH")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer.py")], env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "unknown_outputs =" not in done.stdout


def test_a_testbench_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "tb"
    broken.mkdir()
    (broken / "sequencer_tb.sv").write_text("module sequencer_tb; this is not verilog\nendmodule\n")
    monkeypatch.setattr(sequencer, "ROOT", tmp_path)
    monkeypatch.setattr(sequencer, "RTL", ROOT / "rtl" / "sequencer.sv")
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    with pytest.raises(sequencer.BenchError, match="iverilog failed"):
        sequencer.compile_bench("sequencer_tb", tmp_path)
