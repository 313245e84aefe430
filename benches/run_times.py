#!/usr/bin/env python3
"""Core-seconds and longest run of each bench of a sign-off run, from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from a run's command file to the last write of its log; None where the folder holds no run."""
    for log in LOGS:
        start, end = folder / f"{log}.cmd", folder / log
        if start.exists():
            if not end.exists():
                raise SystemExit(f"{folder} has {start.name} but no {end.name}")
            return max(0.0, end.stat().st_mtime - start.stat().st_mtime)
    return None


def bench_times(spec):
    """{bench: (runs, core-seconds, longest run)} over every run folder below spec/BENCH/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise SystemExit(f"no run folder {spec}")
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    folders = sorted({log.parent for log in spec.glob("*/**/*.log.cmd")})
    for folder in folders:
        seconds = run_seconds(folder)
        if seconds is None:
            continue
        bench = folder.relative_to(spec).parts[0]
        entry = totals[bench]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)
    if not totals:
        raise SystemExit(f"no runs below {spec}")
    return {bench: tuple(entry) for bench, entry in totals.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="sign-off run folders, such as build/signoff/lna")
    args = parser.parse_args()
    for run in args.runs:
        times = bench_times(run / "spec")
        print(f"{run}: bench, runs, core-seconds, longest run (s)")
        for bench, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
            print(f"  {bench:<16} {runs:4d} {total:9.0f} {longest:8.0f}")
        print(f"  {'all':<16} {sum(t[0] for t in times.values()):4d} {sum(t[1] for t in times.values()):9.0f}")


if __name__ == "__main__":
    sys.exit(main())
