#!/usr/bin/env python3
"""Core time of each bench in a signoff run, from its run folders' file times."""
import argparse
import os
import sys


def run_seconds(folder):
    """From the deck or command written before the run to the last file written by it."""
    paths = [os.path.join(folder, name) for name in os.listdir(folder)]
    times = [os.lstat(path).st_mtime for path in paths
             if os.path.isfile(path) and not os.path.islink(path)]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders, such as build/signoff/gansa/spec")
    arguments = parser.parse_args()

    print("| Bench | Runs | Longest run (s) | Core time (min) |")
    print("|---|---|---|---|")
    total = 0.0
    for spec in arguments.spec:
        if not os.path.isdir(spec):
            print(f"no folder {spec}", file=sys.stderr)
            return 1
        for bench in sorted(os.listdir(spec)):
            path = os.path.join(spec, bench)
            if not os.path.isdir(path):
                continue
            runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                    if os.path.isdir(os.path.join(path, run))]
            if not runs:
                print(f"no run folder in {path}", file=sys.stderr)
                return 1
            seconds = [run_seconds(run) for run in runs]
            total += sum(seconds)
            print(f"| {bench} | {len(runs)} | {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")
    print(f"| all | | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
