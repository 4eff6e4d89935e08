#!/usr/bin/env python3
import argparse
import csv
import statistics
import sys
import tomllib

# What each bench simulates. Every other bench holds the extracted array with the
# remaining blocks on their schematics.
SOURCES = {
    "model": "model, parameters from the extracted array",
    "agreement": "model and transistors, extracted array",
    "comparator": "schematic",
    "startup": "schematic",
    "headroom": "schematic",
    "logic": "RTL on the ideal model, Icarus",
    "flow": "routed logic, OpenROAD",
}
ARRAY = "extracted array, other blocks schematic"


def limits(paths):
    """Rows of the configuration and the files that it includes, by name."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "printed"


def source(row):
    return SOURCES.get(row["figure"].split(".")[0], ARRAY)


def main():
    parser = argparse.ArgumentParser(
        description="Min, typical and max of every row in a sign-off run's values.csv.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("configs", nargs="+", help="the configuration and its limits file")
    options = parser.parse_args()

    rows = limits(options.configs)
    values = {}
    with open(options.values) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    print("| Row | Limit | Min | Typical | Max | Unit | Runs | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for name, row in rows.items():
        records = values.get(name)
        if not records:
            print(f"| {row.get('about', name)} | {limit_text(row)} | | | | {row.get('unit', '')} "
                  f"| 0 | not measured |")
            continue
        numbers = [float(record["value"]) for record in records]
        typical = [float(record["value"]) for record in records
                   if record["where"].split()[0] == "tt"] or numbers
        print(f"| {row.get('about', name)} | {limit_text(row)} | {min(numbers):.4g} "
              f"| {statistics.median(typical):.4g} | {max(numbers):.4g} | {row.get('unit', '')} "
              f"| {len(numbers)} | {source(row)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
