"""Sequencer through the stock OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TOOLS = ("make", "yosys", "openroad", "klayout")

# Derates that the final SDC must carry on cells and nets
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

# Allow for the corner report's rounding to 0.1 ps
SLACK_AGREEMENT_NS = 0.0005


class FlowError(Exception):
    pass


# Detailed router's DRC markers


def count_drc_markers(text):
    markers = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if markers == 0 and text.strip():
        raise FlowError("the router's DRC report has text but no violation in a known form")
    return markers


# Antenna violations after repair


def count_antenna_nets(text):
    nets = re.split(r"^Net: ", text, flags=re.MULTILINE)
    if nets[0].strip():
        raise FlowError("the antenna report does not start with a net")
    return sum(1 for net in nets[1:] if "(VIOLATED)" in net)


# Slack at each corner and unrouted nets


def read_corner_report(text):
    slacks = {}
    unrouted = None
    for line in text.splitlines():
        if not line.strip():
            continue
        corner = re.fullmatch(r"corner (\w+) (setup|hold) (\S+)", line.strip())
        nets = re.fullmatch(r"unrouted nets (\d+)", line.strip())
        if corner:
            key = (corner.group(1), corner.group(2))
            if key in slacks:
                raise FlowError(f"the corner report gives {key[1]} at {key[0]} twice")
            slacks[key] = number(corner.group(3), f"{key[1]} slack at {key[0]}")
        elif nets:
            if unrouted is not None:
                raise FlowError("the corner report counts unrouted nets twice")
            unrouted = int(nets.group(1))
        else:
            raise FlowError(f"the corner report has a line in no known form: {line.strip()}")

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError("the corner report lacks " + ", ".join(missing))
    if unrouted is None:
        raise FlowError("the corner report lacks the unrouted nets")
    return slacks, unrouted


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text}")
    return value


# Derates in the final SDC


def check_derates(text):
    # Take only global derates, since one on named cells or nets covers no whole corner
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or "-data" in flags or "-clock" in flags or "-rise" in flags or "-fall" in flags:
            continue
        factor = number(values[0], "a derate")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        for side in ("early", "late"):
            if f"-{side}" in flags:
                for kind in kinds or ["cell_delay", "net_delay"]:
                    found[(side, kind)] = factor

    for kind in ("cell_delay", "net_delay"):
        early = found.get(("early", kind))
        late = found.get(("late", kind))
        if early is None or early > EARLY_DERATE + 1e-9:
            raise FlowError(f"the final SDC has no early derate of {EARLY_DERATE} or less on {kind}")
        if late is None or late < LATE_DERATE - 1e-9:
            raise FlowError(f"the final SDC has no late derate of {LATE_DERATE} or more on {kind}")


# Flow's own metrics


def metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is no JSON: {error}") from None
    if key not in metrics:
        raise FlowError(f"{path.name} lacks {key}")
    return number(str(metrics[key]), key)


# Figures from one run


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def read_figures(reports, logs, results):
    drc = count_drc_markers(read_text(reports / "5_route_drc.rpt"))
    router_drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if router_drc != drc:
        raise FlowError(f"the DRC report holds {drc} markers but the router counted {router_drc:g}")

    antenna = count_antenna_nets(read_text(reports / "drt_antennas.log"))
    slacks, unrouted = read_corner_report(read_text(reports / "6_corners.rpt"))
    check_derates(read_text(results / "6_final.sdc"))

    setup = worst_slack(slacks, "setup")
    hold = worst_slack(slacks, "hold")
    for check, worst in (("setup", setup), ("hold", hold)):
        flow_worst = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(flow_worst - worst) > SLACK_AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst} ns over the corners is not the flow's {flow_worst} ns")

    return {
        "violations": drc + antenna + unrouted,
        "drc": drc,
        "antenna": antenna,
        "unrouted": unrouted,
        "slacks": slacks,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


# Run


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home}")
    return home


def run_flow(work):
    home = flow_home()
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")

    # Clear the last run, so that no old report is read
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Give Yosys's abc a short TMPDIR, because it hangs on a long one
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work))
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    log_path = work / "flow.log"
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: work folder {work}, log {log_path}", flush=True)

    stage = re.compile(r"Running \S+\.tcl, stage (\S+)|synth\.sh \S+ \S+/(1_\w+)\.log$")
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            command, cwd=work, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
        )
        for line in process.stdout:
            log.write(line)
            found = stage.search(line)
            if found:
                print(f"flow: stage {found.group(1) or found.group(2)}", flush=True)
        status = process.wait()
    print(f"flow: make ended with status {status} after {time.monotonic() - start:.0f} s", flush=True)
    if status != 0:
        raise FlowError(f"the flow failed, see {log_path}")


def main():
    work = work_folder()
    try:
        run_flow(work)
        print("flow: reading the final reports", flush=True)
        folders = [work / part / PLATFORM / DESIGN / VARIANT for part in ("reports", "logs", "results")]
        figures = read_figures(*folders)
    except FlowError as error:
        print(f"flow: FAILED, {error}", file=sys.stderr, flush=True)
        return 1

    print(
        f"flow: {figures['drc']} DRC markers, {figures['antenna']} antenna nets, "
        f"{figures['unrouted']} unrouted nets",
        flush=True,
    )
    for (corner, check), slack in sorted(figures["slacks"].items()):
        print(f"flow: {check} slack at {corner} {slack:.4f} ns", flush=True)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
