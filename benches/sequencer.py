"""Sequencer bench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"

# Each testbench and the figure it prints last
TESTBENCHES = [("sequencer_tb", "failures"), ("reset_tb", "unknown_outputs")]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count that a testbench printed on its own line 'name = N'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if not found:
        raise BenchError(f"the testbench printed no line '{name} = N'")
    if len(found) > 1:
        raise BenchError(f"the testbench printed {len(found)} lines '{name} = ...'")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(name, folder):
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    source = ROOT / "tb" / f"{name}.sv"
    print(f"compiling {source} with {RTL} into {binary}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(RTL)],
                          capture_output=True, text=True)
    show(name, done.stdout + done.stderr)
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed on {source.name} with exit code {done.returncode}")
    return binary


def run_bench(name, binary):
    """The testbench's printout, with each line kept to the log."""
    print(f"running {binary.name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    show(name, done.stdout + done.stderr)
    (binary.parent / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp {binary.name} ended with exit code {done.returncode}")
    return done.stdout


# Prefix the testbench's lines, so that none reads as a figure or as a simulator error
def show(name, text):
    for line in text.splitlines():
        print(f"{name}| {line}", flush=True)


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"sequencer bench can't run, {' and '.join(missing)} not on PATH", file=sys.stderr)
        return 1

    folder = run_folder()
    figures = {}
    problems = []
    for name, quantity in TESTBENCHES:
        try:
            figures[quantity] = figure(run_bench(name, compile_bench(name, folder)), quantity)
        except BenchError as problem:
            problems.append(f"{name}: {problem}")

    # Figures only as read, never a stand-in
    for name, quantity in TESTBENCHES:
        if quantity in figures:
            print(f"{quantity} = {figures[quantity]}")
    for problem in problems:
        print(f"sequencer bench failed, {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
