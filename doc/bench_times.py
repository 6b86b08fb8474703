"""Bench times of a sign-off run"""

import argparse
from pathlib import Path


def span(folder):
    """Start and end of a run, from its files' change and write times.

    A copied file keeps its source's write time, so the start is the earliest change time."""
    stats = [path.lstat() for path in folder.rglob("*") if path.is_file() or path.is_symlink()]
    return (min(stat.st_ctime for stat in stats), max(stat.st_mtime for stat in stats)) if stats else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a configuration's folder, such as build/signoff/column")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"no spec folder in {arguments.run}")

    # Start and end of every run
    rows = []
    first = None
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {run.name: span(run) for run in bench.iterdir() if run.is_dir()}
        runs = {name: times for name, times in runs.items() if times}
        if not runs:
            continue
        total = sum(end - start for start, end in runs.values())
        longest = max(runs, key=lambda name: runs[name][1] - runs[name][0])
        rows.append((bench.name, len(runs), total, longest, runs[longest][1] - runs[longest][0]))
        start = min(times[0] for times in runs.values())
        first = start if first is None else min(first, start)
    print(f"benches of {arguments.run}, times from file stamps")

    # Table, longest first
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Bench\n     - Runs\n     - Minutes, all runs\n     - Longest run, minutes")
    for name, count, total, longest, seconds in sorted(rows, key=lambda row: -row[2]):
        print(f"   * - {name}\n     - {count}\n     - {total / 60:.1f}\n     - {seconds / 60:.1f} ({longest})")
    print(f"\ntotal {sum(row[2] for row in rows) / 60:.0f} minutes")


if __name__ == "__main__":
    main()
