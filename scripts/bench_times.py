"""Run time of every bench run of a signoff build"""

import argparse
import statistics
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from a run's deck or command line being written to its log's last write."""
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        first, last = folder / start, folder / end
        if first.exists() and last.exists():
            return last.stat().st_mtime - first.stat().st_mtime
    raise SystemExit(f"{folder}: no deck and log to time")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/filter/spec", help="spec folder of a run")
    arguments = parser.parse_args(argv)
    root = Path(arguments.spec)
    benches = sorted(path for path in root.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"{root}: no bench runs")
    print("| Bench | Runs | s at tt (first sample) | Mean s a run | Longest s |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench in benches:
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        times = list(runs.values())
        typical = runs.get("tt", runs.get("tt_sample_1"))
        typical = "-" if typical is None else f"{typical:.0f}"
        total += sum(times)
        print(f"| {bench.name} | {len(times)} | {typical} | {statistics.mean(times):.0f} | {max(times):.0f} |")
    print(f"total of all runs: {total / 60:.1f} min", file=sys.stderr)


if __name__ == "__main__":
    main()
