#!/usr/bin/env python3
"""Wall time of each bench run of a signoff out folder, from its deck or command to the end of its log."""

import argparse
import statistics
import sys
from pathlib import Path


def run_seconds(folder):
    # a deck's run, or a command bench's, whose command line is written as it starts
    for start, ends in (("run.sp", ("post.log", "run.log")), ("command.log.cmd", ("command.log",))):
        start = folder / start
        end = next((folder / name for name in ends if (folder / name).is_file()), None)
        if start.is_file() and end:
            return (end.stat().st_mtime_ns - start.stat().st_mtime_ns) / 1e9
    raise FileNotFoundError(f"{folder}: no run.sp with a run.log or post.log, and no command.log")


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
