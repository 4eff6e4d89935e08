#!/usr/bin/env python3
"""Core time of each bench in a signoff run, from its run folders' file times."""
import argparse
import os
import sys


def run_span(folder):
    """From the deck or command written before the run to the last file written by it."""
    paths = [os.path.join(folder, name) for name in os.listdir(folder)]
    times = [os.lstat(path).st_mtime for path in paths
             if os.path.isfile(path) and not os.path.islink(path)]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return min(times), max(times)


def idle_at_end(spans, cores):
    """Wall time from the first start to the last end, and from the last start to the end
    with the core time left idle in it, for (start, end) of each run."""
    first = min(start for start, _ in spans)
    last_start = max(start for start, _ in spans)
    end = max(stop for _, stop in spans)
    busy = sum(stop - max(start, last_start) for start, stop in spans if stop > last_start)
    return end - first, end - last_start, cores * (end - last_start) - busy


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders, such as build/signoff/gansa/spec")
    parser.add_argument("--cores", type=int, default=8, help="cores that the run was given")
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
            seconds = [stop - start for start, stop in map(run_span, runs)]
            total += sum(seconds)
            print(f"| {bench} | {len(runs)} | {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")
    print(f"| all | | | {total / 60:.1f} |")

    # IDLE CORES
    # Each spec folder is judged alone, because signoff runs one configuration after another.
    print()
    print(f"| Spec folder | Wall time (s) | After the last start (s) | Idle then on {arguments.cores} cores (core-min) |")
    print("|---|---|---|---|")
    for spec in arguments.spec:
        runs = [os.path.join(spec, bench, run) for bench in sorted(os.listdir(spec))
                if os.path.isdir(os.path.join(spec, bench))
                for run in sorted(os.listdir(os.path.join(spec, bench)))
                if os.path.isdir(os.path.join(spec, bench, run))]
        wall, tail, idle = idle_at_end([run_span(run) for run in runs], arguments.cores)
        print(f"| {spec} | {wall:.0f} | {tail:.0f} | {idle / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
