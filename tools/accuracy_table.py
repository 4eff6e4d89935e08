#!/usr/bin/env python3
"""Table of the convergence check: each row's figure at a bench's tolerance and at a tenth of it."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

RELTOL = re.compile(r"\s*(?:\w+_)?reltol=(\S+)")


def limits(configs):
    """Each row's min and max, from the configuration and the files that it includes."""
    rows = {}
    pending = list(configs)
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"))
    return rows


def read_values(folder):
    """{(row, where without the tolerance): {reltol: value}} from one run's values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise ValueError(f"{path} holds no figures")
    figures = {}
    for record in records:
        match = RELTOL.search(record["where"])
        if not match:
            raise ValueError(f"{path}: no reltol in {record['where']!r}")
        where = RELTOL.sub("", record["where"]).strip()
        try:
            value = float(record["value"])
        except ValueError:
            raise ValueError(f"{path}: {record['row']} at {record['where']} is {record['value']!r}") from None
        figures.setdefault((record["row"], where), {})[float(match.group(1))] = (value, record["unit"])
    return figures


def margin(value, bounds):
    low, high = bounds
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances) if distances else math.nan


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff sim output folders, one a bench")
    parser.add_argument("--config", default="signoff/gansa.toml")
    arguments = parser.parse_args()

    bounds = limits([arguments.config])
    print("| Bench | Row | Where | reltol | Figure | At a tenth | Change | Margin | Change / margin | Verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    failed = 0
    try:
        for folder in arguments.runs:
            bench = os.path.basename(os.path.normpath(folder))
            for (row, where), values in sorted(read_values(folder).items()):
                if len(values) != 2:
                    raise ValueError(f"{folder}: {row} at {where} has {len(values)} tolerances, not 2")
                tolerance, tenth = sorted(values, reverse=True)
                if not math.isclose(tenth * 10, tolerance, rel_tol=1e-6):
                    raise ValueError(f"{folder}: {tenth:g} is not a tenth of {tolerance:g}")
                (coarse, unit), (fine, _) = values[tolerance], values[tenth]
                if row not in bounds:
                    raise ValueError(f"no row {row} in {arguments.config}")
                room = margin(fine, bounds[row])
                change = fine - coarse
                if math.isnan(room):
                    verdict, ratio = "no limit", ""
                else:
                    ratio = f"{abs(change) / room:.3f}" if room > 0 else "inf"
                    verdict = "converged" if abs(change) < room / 10 else "not converged"
                    failed += verdict != "converged"
                print(f"| {bench} | {row} | {where} | {tolerance:g} | {coarse:.5g} {unit} | {fine:.5g} | "
                      f"{change:+.3g} | {room:.3g} | {ratio} | {verdict} |")
    except (OSError, ValueError, KeyError) as error:
        print(f"accuracy table: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
