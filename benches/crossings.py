"""Crossings and mismatch runs"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/column.toml"
LIMITS = "signoff/column.limits.toml"
CROSSINGS = Path("build/crossings")
MISMATCH = Path("build/mismatch")

# The specification's ranges
VDDA = (3.0, 3.6)
VDDD = (1.08, 1.32)
TEMPERATURES = (0, 85)

# Figures of each bench, in table order
FIGURES = {
    "column": ["errors", "inl_pct", "settle_ns", "power_uw", "g_min_v"],
    "binning": ["gain", "settle_ns", "fullscale_out_v"],
    "offset": ["residual_mv", "residual_last_mv", "before_mv"],
    "droop": ["droop_mv"],
    "stability": ["phase_margin_deg"],
    "startup": ["ready_us"],
    "buffer": ["g_min_v", "vbuf_min_v", "clip_error_mv"],
}
MISMATCH_FIGURES = {"column": ["errors", "inl_pct", "settle_ns"], "binning": ["gain", "settle_ns"]}

# Benches whose decks take no VDDD, so a VDDD crossing leaves them as at the locked corner
WITHOUT_VDDD = {"stability", "buffer"}

# The column bench first, so that the long runs overlap the short ones
ORDER = ["column", "binning", "offset", "startup", "droop", "buffer", "stability"]

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def corners():
    locked = tomllib.loads((ROOT / LIMITS).read_text())
    return {entry["name"]: entry for entry in locked["corner"]}


def crossings():
    """Each crossing as a dict: name, corner, passives, vdd, vddd, temp, benches."""
    known = corners()
    found = []

    def add(name, corner, vdd, temp, vddd, benches, base=None):
        entry = known[base or corner]
        found.append({"name": name, "corner": corner, "process": entry["process"],
                      "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
                      "vdd": vdd, "temp": temp, "vddd": vddd, "benches": benches})

    # Temperature and VDDA ends on ss and ff
    for corner in ("ss", "ff"):
        entry = known[corner]
        for vdd in VDDA:
            for temp in TEMPERATURES:
                if (vdd, temp) == (entry["vdd"], entry["temp"]):
                    continue
                benches = [bench for bench in ORDER if bench != "droop" or temp == max(TEMPERATURES)]
                add(f"{corner}_{vdd:.1f}V_{temp}C", corner, vdd, temp, entry["params"]["vddd"], benches)

    # VDDD ends on sf and fs
    for corner in ("sf", "fs"):
        entry = known[corner]
        for vddd in VDDD:
            if vddd == entry["params"]["vddd"]:
                continue
            benches = [bench for bench in ORDER if bench not in WITHOUT_VDDD
                       and (bench != "droop" or entry["temp"] == max(TEMPERATURES))]
            add(f"{corner}_vddd_{vddd:.2f}V", corner, entry["vdd"], entry["temp"], vddd, benches)

    # Lowest dark level at the slow, hot corner
    # With VOUT0 at 0.6 V the sequencer's row lengths once failed on the simulator's step placement
    entry = known["ss"]
    add("ss_85C_vout0_0.6V", "ss", entry["vdd"], max(TEMPERATURES), entry["params"]["vddd"], ["column"])
    found[-1]["params"] = {"vout0_level": 0.6}

    # Passives against the opposite MOS corner, as corners of the generated configuration
    for corner, passives in (("ss", "bcs"), ("ff", "wcs")):
        entry = known[corner]
        name = f"{corner}_passives_{passives}"
        benches = [bench for bench in ORDER if bench != "droop" or entry["temp"] == max(TEMPERATURES)]
        add(name, name, entry["vdd"], entry["temp"], entry["params"]["vddd"], benches, base=corner)
        found[-1].update(res=passives, cap=passives)
    return found


def write_config():
    """Write build/crossings/crossings.toml, the locked configuration with the passive corners added."""
    known = corners()
    lines = ["# Crossing corners, written by benches/crossings.py", f'include = "{CONFIG}"', ""]
    for corner, passives in (("ss", "bcs"), ("ff", "wcs")):
        entry = known[corner]
        lines += ["[[corner]]", f'name = "{corner}_passives_{passives}"', f'process = "{entry["process"]}"',
                  f"vdd = {entry['vdd']}", f"temp = {entry['temp']}", f'res = "{passives}"', f'cap = "{passives}"',
                  f'hbt = "{entry.get("hbt", "typ")}"', f"params = {{vddd = {entry['params']['vddd']}}}", ""]
    path = ROOT / CROSSINGS / "crossings.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    check = subprocess.run(["signoff", "validate", str(path.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if check.returncode:
        sys.exit(f"signoff refused {path}: {check.stdout}{check.stderr}")
    return path.relative_to(ROOT)


def rows():
    """The rows of the locked limits and of the project's configuration, by figure."""
    found = {}
    for path in (LIMITS, CONFIG):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            figure = row.get("figure", "")
            # Keep the row that holds at every corner where a figure has two
            if figure not in found or found[figure].get("corners") and not row.get("corners"):
                found[figure] = row | {"file": path}
    return found


def limit_of(row):
    if row is None or row.get("stretch"):
        return ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    if row.get("corners") == ["tt"]:
        text += " (tt)"
    return text


def judge(row, value):
    """ok, miss, printed or none, against the row's limit."""
    if value is None or isinstance(value, float) and math.isnan(value):
        return "none"
    if row is None or row.get("stretch") or row.get("corners") == ["tt"]:
        return "printed"

    # A sigma row says nothing of one nominal sample, whose offset is common to every column
    if row.get("statistic") == "sigma":
        return "nominal"
    if "min" in row and value < row["min"] or "max" in row and value > row["max"]:
        return "miss"
    return "ok"


def figures_of(folder):
    """The last 'name = number' of each name in a run folder's logs."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\b",
                                       path.read_text(errors="replace")):
            values[name.lower()] = float(number)
    return values


def netlist_of(out):
    """schematic, or the cells that were extracted, from the netlists signoff wrote."""
    names = [path.name for path in (out / "netlists").glob("*.spice")]
    drawn = sorted(name.split(".")[0] for name in names if ".schematic." not in name)
    return "extracted " + " ".join(drawn) if drawn else "schematic"


def simulate(config, bench, out, corner, conditions, samples, cores, log):
    """Run one signoff sim and return its rusage CPU seconds, wall seconds, exit code and summary lines."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", str(cores), "--out", str(out)]
    for name, value in conditions.items():
        command += ["--at", f"{name}={value:g}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    summary = [line for line in text.splitlines() if line.startswith((f"{bench} ", "row ", "SIGNOFF"))]
    return cpu, wall, process.returncode, summary


def fault_of(summary, bench):
    """The first summary line of a run that printed no figures, or ""."""
    for line in summary:
        found = re.match(rf"{bench} [^:]*: (.*)", line)
        if found and not re.match(r"\w+=", found[1]) or line.startswith("SIGNOFF ERROR"):
            return line
    return ""


def run_crossing(config, crossing, bench, job, total, started):
    name = crossing["name"]
    out = CROSSINGS / "runs" / f"{name}.{bench}"
    conditions = {"temp": crossing["temp"], "vdd": crossing["vdd"]}
    if bench not in WITHOUT_VDDD:
        conditions["vddd"] = crossing["vddd"]
    conditions.update(crossing.get("params", {}))

    # Leave the offset rows' 20 samples out, so that one nominal run stands
    samples = 0 if bench == "offset" else None
    say(f"[{job}/{total}] {name} {bench}: started")
    log = CROSSINGS / "logs" / f"{name}.{bench}.log"
    cpu, wall, code, _ = simulate(config, bench, out, crossing["corner"], conditions, samples, 1, log)
    (ROOT / log).with_suffix(".json").write_text(json.dumps({"cpu": cpu, "wall": wall, "code": code}) + "\n")
    result = collect(crossing, bench)
    shown = " ".join(f"{figure}={result['values'].get(figure, float('nan')):.4g}" for figure in FIGURES[bench])
    say(f"[{job}/{total}] {name} {bench}: {wall:.0f} s wall, {cpu:.0f} s CPU, {shown}"
        + f", FAULT {result['fault']}" * bool(result["fault"]) + f" ({time.monotonic() - started:.0f} s in)")
    return result


def collect(crossing, bench):
    """Figures, fault, time and netlist of one crossing's run, from what it left in build/crossings."""
    name = crossing["name"]
    out = ROOT / CROSSINGS / "runs" / f"{name}.{bench}"
    log = ROOT / CROSSINGS / "logs" / f"{name}.{bench}.log"
    if not log.exists():
        return None
    text = log.read_text(errors="replace")
    if "Not a sign-off." not in text and "SIGNOFF" not in text:
        return None
    times = json.loads(log.with_suffix(".json").read_text()) if log.with_suffix(".json").exists() else {}
    summary = [line for line in text.splitlines() if line.startswith((f"{bench} ", "SIGNOFF"))]
    folders = sorted((out / "spec" / bench).glob("*"))
    values = figures_of(folders[0]) if len(folders) == 1 else {}
    fault = fault_of(summary, bench)
    if not fault and len(folders) != 1:
        fault = f"expected one run folder in {out.relative_to(ROOT)}, found {len(folders)}"
    elif not fault and not values:
        fault = f"no figures in {folders[0].relative_to(ROOT)}"
    return {"values": values, "fault": fault, "cpu": times.get("cpu"), "wall": times.get("wall"),
            "netlist": netlist_of(out), "log": str(log.relative_to(ROOT))}


def crossings_main(arguments):
    config = write_config()
    print(f"configuration {config}, with the corners ss_passives_bcs and ff_passives_wcs")
    chosen = [crossing for crossing in crossings() if not arguments.only or crossing["name"] in arguments.only]
    work = [(crossing, bench) for bench in ORDER for crossing in chosen
            if bench in crossing["benches"] and (not arguments.bench or bench in arguments.bench)]
    started = time.monotonic()
    if arguments.collect:
        results = [collect(crossing, bench) for crossing, bench in work]
        work, results = zip(*[(pair, result) for pair, result in zip(work, results) if result]) if any(results) else ((), ())
        print(f"{len(work)} runs found in {CROSSINGS}")
    else:
        print(f"{len(chosen)} crossings, {len(work)} runs, {arguments.jobs} at a time")
        for crossing in chosen:
            print(f"  {crossing['name']}: {crossing['process']}, res {crossing['res']}, cap {crossing['cap']}, "
                  f"VDDA {crossing['vdd']:g} V, VDDD {crossing['vddd']:g} V, {crossing['temp']} C, {' '.join(crossing['benches'])}")
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = [pool.submit(run_crossing, config, crossing, bench, job + 1, len(work), started)
                       for job, (crossing, bench) in enumerate(work)]
            results = [future.result() for future in futures]
    wall = time.monotonic() - started

    # Table of every figure
    known = rows()
    lines = []
    for (crossing, bench), result in zip(work, results):
        for figure in FIGURES[bench]:
            row = known.get(f"{bench}.{figure}")
            value = result["values"].get(figure)
            lines.append({"crossing": crossing["name"], "process": crossing["process"], "res": crossing["res"],
                          "cap": crossing["cap"], "vdda_v": crossing["vdd"], "vddd_v": crossing["vddd"],
                          "temp_c": crossing["temp"], "bench": bench, "figure": figure,
                          "value": "" if value is None else f"{value:.6g}", "limit": limit_of(row),
                          "row": row["name"] if row else "", "status": judge(row, value) if not result["fault"] else "fault",
                          "netlist": result["netlist"], "target": "make crossings",
                          "cpu_s": "" if result["cpu"] is None else f"{result['cpu']:.0f}",
                          "wall_s": "" if result["wall"] is None else f"{result['wall']:.0f}",
                          "fault": result["fault"], "log": result["log"]})
    path = CROSSINGS / "crossings.csv"
    write_csv(ROOT / path, lines, keep=lambda line: (line["crossing"], line["bench"]) not in
              {(crossing["name"], bench) for crossing, bench in work})
    cpu = sum(result["cpu"] or 0 for result in results)
    print(f"\n{len(work)} runs" + f" in {wall / 60:.1f} min wall" * (not arguments.collect)
          + f", {cpu / 60:.1f} min CPU; table in {path}")
    summary(ROOT / path)
    return 1 if any(result["fault"] for result in results) else 0


def write_csv(path, lines, keep=lambda line: False):
    """Write the lines, keeping those of earlier runs that this run did not repeat."""
    earlier = []
    if path.exists():
        with open(path, newline="") as stream:
            earlier = [line for line in csv.DictReader(stream) if keep(line)]
    fields = list(lines[0]) if lines else list(earlier[0])
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fields)
        table.writeheader()
        table.writerows(earlier + lines)


def summary(path):
    with open(path, newline="") as stream:
        lines = list(csv.DictReader(stream))
    names = list(dict.fromkeys(line["crossing"] for line in lines))
    print(f"\n{'crossing':<20} {'bench':<10} {'figure':<18} {'value':>10}  {'limit':<24} status")
    for name in names:
        for line in lines:
            if line["crossing"] == name:
                flag = {"miss": "MISS", "none": "MISS, no value", "fault": "RUN FAILED"}.get(line["status"], line["status"])
                print(f"{name:<20} {line['bench']:<10} {line['figure']:<18} {line['value']:>10}  {line['limit']:<24} {flag}")
    misses = [line for line in lines if line["status"] in ("miss", "none")]
    failed = list(dict.fromkeys((line["crossing"], line["bench"], line["fault"]) for line in lines if line["status"] == "fault"))
    print(f"\n{len(misses)} figures missed their limits, {len(failed)} runs failed")
    for line in misses:
        print(f"  MISS {line['crossing']} {line['bench']}.{line['figure']} = {line['value'] or 'none'} against {line['limit']}")
    for crossing, bench, fault in failed:
        print(f"  RUN FAILED {crossing} {bench}: {fault}")
    nominal = [line for line in lines if line["status"] == "nominal"]
    if nominal:
        values = [abs(float(line["value"])) for line in nominal if line["value"]]
        print(f"{len(nominal)} nominal figures of sigma rows, not judged, of size {min(values):.3g} to {max(values):.3g}")


def run_mismatch(bench, corner, samples, cores, started):
    entry = corners()[corner]
    out = MISMATCH / "runs" / f"{bench}.{corner}"
    conditions = {"temp": entry["temp"], "vdd": entry["vdd"], "vddd": entry["params"]["vddd"]}
    say(f"{bench} at {corner}, {samples} samples: started")
    cpu, wall, code, summary_lines = simulate(CONFIG, bench, out, corner, conditions, samples, cores,
                                              MISMATCH / "logs" / f"{bench}.{corner}.log")
    found = []
    for folder in sorted((ROOT / out / "spec" / bench).glob("*")):
        sample = re.search(r"sample_(\d+)$", folder.name)
        values = figures_of(folder)
        found.append({"bench": bench, "corner": corner, "sample": sample[1] if sample else "nominal",
                      **{figure: f"{values[figure]:.6g}" if figure in values else "" for figure in MISMATCH_FIGURES[bench]},
                      "netlist": netlist_of(ROOT / out), "target": "make mismatch"})
    found.sort(key=lambda line: (line["sample"] != "nominal", int(line["sample"]) if line["sample"].isdigit() else 0))
    fault = fault_of(summary_lines, bench)
    say(f"{bench} at {corner}: {wall:.0f} s wall, {cpu:.0f} s CPU, {len(found)} runs" + f", FAULT {fault}" * bool(fault)
        + f" ({time.monotonic() - started:.0f} s in)")
    for line in found:
        say(f"  {bench} {corner} sample {line['sample']}: "
            + " ".join(f"{figure}={line[figure] or 'none'}" for figure in MISMATCH_FIGURES[bench]))
    return found, cpu, wall, fault


def mismatch_main(arguments):
    started = time.monotonic()
    work = [(bench, corner) for bench in ("column", "binning") for corner in ("ss", "ff")]

    # Split the cores between two benches at once, so that no more than arguments.jobs simulations run
    parallel = max(1, min(2, arguments.jobs))
    cores = max(1, arguments.jobs // parallel)
    print(f"{len(work)} mismatch runs of {arguments.samples} samples, {parallel} at a time with {cores} cores each")
    with ThreadPoolExecutor(parallel) as pool:
        results = list(pool.map(lambda pair: run_mismatch(*pair, arguments.samples, cores, started), work))
    lines = [line for found, *_ in results for line in found]
    fields = ["bench", "corner", "sample", "errors", "inl_pct", "settle_ns", "gain", "netlist", "target"]
    path = MISMATCH / "mismatch.csv"
    (ROOT / MISMATCH).mkdir(parents=True, exist_ok=True)
    with open(ROOT / path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fields, restval="")
        table.writeheader()
        table.writerows(lines)
    cpu = sum(result[1] for result in results)
    print(f"\n{len(lines)} runs in {(time.monotonic() - started) / 60:.1f} min wall, {cpu / 60:.1f} min CPU; table in {path}")
    print(f"\n{'bench':<8} {'corner':<6} {'sample':<8} {'errors':>6} {'inl_pct':>8} {'settle_ns':>9} {'gain':>8}")
    for line in lines:
        print(f"{line['bench']:<8} {line['corner']:<6} {line['sample']:<8} {line.get('errors', ''):>6} "
              f"{line.get('inl_pct', ''):>8} {line.get('settle_ns', ''):>9} {line.get('gain', ''):>8}")
    return 1 if any(result[3] for result in results) else 0


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {' '.join(map(str, widths))}"] if widths else []) + [""]
    for cells in [header] + body:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def shown(line):
    value = line["value"] or "none"
    if line["status"] == "fault":
        return f"{value} (run failed)"
    return f"{value} (miss)" if line["status"] in ("miss", "none") else value


def rst_main(arguments):
    """Print the reStructuredText tables of doc/corners.rst from the two CSV files."""
    path = ROOT / CROSSINGS / "crossings.csv"
    if path.exists():
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
        names = list(dict.fromkeys(line["crossing"] for line in lines))
        first = {name: next(line for line in lines if line["crossing"] == name) for name in names}

        def run_of(name, benches):
            kinds = {line["netlist"] for line in lines if line["crossing"] == name and line["bench"] in benches}
            return "make crossings, " + ", ".join(sorted(kinds))

        print(list_table(["Crossing", "MOS", "Res and cap", "VDDA", "VDDD", "Temperature"],
                         [[name, first[name]["process"], first[name]["res"], f"{first[name]['vdda_v']} V",
                           f"{first[name]['vddd_v']} V", f"{first[name]['temp_c']} C"] for name in names]))
        groups = [("column", ["column"]), ("binning and offset", ["binning", "offset"]),
                  ("droop, stability, start-up and buffer", ["droop", "stability", "startup", "buffer"])]
        for title, benches in groups:
            columns = [(bench, figure) for bench in benches for figure in FIGURES[bench]]
            header = ["Crossing"] + [f"{bench}.{figure}" for bench, figure in columns] + ["Run"]
            body = []
            for name in names:
                found = {(line["bench"], line["figure"]): line for line in lines if line["crossing"] == name}
                if not any(key in found for key in columns):
                    continue
                body.append([name] + [shown(found[key]) if key in found else "not run" for key in columns]
                            + [run_of(name, benches)])
            known = rows()
            limits = ["Limit"] + [limit_of(known.get(f"{bench}.{figure}")) or "printed" for bench, figure in columns] + [""]
            print(f".. {title}\n")
            print(list_table(header, [limits] + body))
    path = ROOT / MISMATCH / "mismatch.csv"
    if path.exists():
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
        body = [[line["bench"], line["corner"], line["sample"], line["errors"] or "", line["inl_pct"] or "",
                 line["settle_ns"] or "", line["gain"] or "", f"{line['target']}, {line['netlist']}"] for line in lines]
        print(list_table(["Bench", "Corner", "Sample", "errors", "inl_pct", "settle_ns", "gain", "Run"], body))
    return 0


def main():
    parser = argparse.ArgumentParser(description="runs of the column outside CI")
    parser.add_argument("mode", choices=["crossings", "mismatch", "rst"])
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--samples", type=int, default=5, help="mismatch samples at each corner")
    parser.add_argument("--only", nargs="*", help="these crossings")
    parser.add_argument("--bench", nargs="*", help="these benches")
    parser.add_argument("--collect", action="store_true", help="tabulate the runs in build/crossings again, without simulating")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    return {"crossings": crossings_main, "mismatch": mismatch_main, "rst": rst_main}[arguments.mode](arguments)


if __name__ == "__main__":
    sys.exit(main())
