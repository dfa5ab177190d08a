#!/usr/bin/env python3
# Results table by corner

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]

# Source of each bench's figures
SOURCES = {
    "model": "model",
    "lock": "settling run on the fitted oscillator, check run on transistors",
    "logic": "RTL around the model",
    "flow": "not built",
}


def fail(message):
    print(f"results: {message}", file=sys.stderr)
    sys.exit(1)


def load_rows(config):
    rows = []
    seen = set()

    # Read the configuration and everything it includes
    def read(path):
        if not path.exists():
            fail(f"{path} is missing")
        data = tomllib.loads(path.read_text())
        for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
            read(config.parent.parent / include)
        for row in data.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                rows.append(row)

    read(config)
    return rows


def load_values(path):
    if not path.exists():
        fail(f"{path} is missing")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path} has no row, where and value columns")
        for record in reader:
            corner = record["where"].split(" ")[0].split("_sample")[0]
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path}: value {record['value']!r} of {record['row']} is not a number")
            values.setdefault((record["row"], corner), []).append(value)
    return values


# Pick the worst value against the row's limit
def worst(row, found):
    if "max" in row and "min" not in row:
        return max(found)
    if "min" in row and "max" not in row:
        return min(found)
    middle = (row["min"] + row["max"]) / 2
    return max(found, key=lambda value: abs(value - middle))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    return f"≥ {row['min']:g}"


def met(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def table(rows, values):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("")
                continue
            value = worst(row, found)
            text = f"{value:.4g}"
            if len(found) > 1:
                text += f" ({len(found)})"
            cells.append(text if met(row, value) or row.get("stretch") else f"**{text}**")
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "schematic")
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {bench} bench, {source} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Table of sign-off figures by corner")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/recoda.toml"))
    arguments = parser.parse_args()
    print(f"results: reading {arguments.values}", file=sys.stderr)
    print(table(load_rows(arguments.config), load_values(arguments.values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
