#!/usr/bin/env python3
"""Wall time of each bench run of a signoff out folder, from its deck to the end of its post script."""

import argparse
import statistics
import sys
from pathlib import Path


def run_seconds(folder):
    deck = folder / "run.sp"
    end = folder / "post.log"
    if not end.is_file():
        end = folder / "run.log"
    if not deck.is_file() or not end.is_file():
        raise FileNotFoundError(f"{folder}: no run.sp with a run.log or post.log")
    return (end.stat().st_mtime_ns - deck.stat().st_mtime_ns) / 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="signoff out folder, e.g. build/signoff/hoop")
    args = parser.parse_args(argv)

    spec = args.out / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench_times: no bench runs under {spec}", file=sys.stderr)
        return 1

    print("| bench | runs | median s | longest s | sum s |")
    print("|---|---|---|---|---|")
    for bench in benches:
        try:
            times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        except FileNotFoundError as problem:
            print(f"bench_times: {problem}", file=sys.stderr)
            return 1
        if not times:
            print(f"bench_times: {bench} holds no run", file=sys.stderr)
            return 1
        print(f"| {bench.name} | {len(times)} | {statistics.median(times):.1f} | "
              f"{max(times):.1f} | {sum(times):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
