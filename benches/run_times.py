#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, no run time")
    return max(times) - min(times)


def bench_times(spec):
    """(all seconds, bench, runs, longest seconds) of each bench, the longest first."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise ValueError(f"no bench folders in {spec}")
    rows = []
    for bench in benches:
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run folder")
        rows.append((sum(runs), bench.name, len(runs), max(runs)))
    return sorted(rows, reverse=True)


def main():
    parser = argparse.ArgumentParser(description="seconds of each bench run, first to last file of its run folder")
    parser.add_argument("spec", nargs="?", default="build/signoff/amecolpitts/spec")
    args = parser.parse_args()
    try:
        rows = bench_times(args.spec)
    except ValueError as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    print("bench        runs  longest_s  all_s")
    for total, name, count, longest in rows:
        print(f"{name:12s} {count:4d} {longest:10.0f} {total:6.0f}")
    print(f"{'all':12s} {sum(row[2] for row in rows):4d} {'':10s} {sum(row[0] for row in rows):6.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
