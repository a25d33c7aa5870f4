#!/usr/bin/env python3
"""Print the worst figure of each row at each corner, from signoff's values.csv, as markdown."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def rows_of(config):
    """Rows in file order, with their bounds and units, following include chains."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        rows += rows_of(name)
    return rows + data.get("spec", [])


def worst(values, row):
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    # a two-sided bound: the value farthest outside or nearest to a bound
    return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def figures(values_csv):
    found = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append(float(record["value"]))
    return found


def cell(found, row, corner):
    values = found.get((row["name"], corner))
    if values:
        value = worst(values, row)
        return "0" if abs(value) < 1e-9 else f"{value:.4g}"
    held_here = corner in row.get("corners", ["tt"] if "samples" in row else CORNERS)
    return "not measured" if held_here else "not held here"


def table(config, *values_csvs):
    """One column a corner for each values.csv given, side by side."""
    runs = [figures(values_csv) for values_csv in values_csvs]
    lines = ["| row | limit | " + " | ".join(CORNERS * len(runs)) + " | unit |",
             "|---|---|" + "---|" * (len(CORNERS) * len(runs)) + "---|"]
    for row in rows_of(config):
        cells = [cell(found, row, corner) for found in runs for corner in CORNERS]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {row.get('unit', '')} |")
    return "\n".join(lines)


if __name__ == "__main__":
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/iritia.toml"
    values = sys.argv[2:] or ["build/signoff/iritia/spec/values.csv"]
    print(table(config, *values))
