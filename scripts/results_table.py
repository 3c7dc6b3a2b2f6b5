#!/usr/bin/env python3
# Results table from a sign-off report

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# where each bench's figures come from
SOURCES = {"segment": "schematic", "carry": "schematic", "model": "model from schematic blocks",
           "loop": "model and schematic", "logic": "logic and model"}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "printed"


def load_rows(config):
    """Rows of the configuration and of the limits file it includes, by name."""
    rows = {}
    text = tomllib.loads(config.read_text())
    if "include" in text:
        rows.update(load_rows(ROOT / text["include"]))
    for row in text.get("spec", []):
        rows[row["name"]] = row
    return rows


def bench_names(config):
    return {bench["name"] for bench in tomllib.loads(config.read_text()).get("bench", [])}


def source(bench, benches):
    """Where a bench's figures come from: every leaf bench runs its cells on the schematic."""
    if bench in SOURCES:
        return SOURCES[bench]
    return "schematic" if bench in benches else "not built"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the results table of a report.json.")
    parser.add_argument("report", type=Path)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "keesh.toml")
    args = parser.parse_args(argv)

    report = json.loads(args.report.read_text())
    rows = load_rows(args.config)
    benches = bench_names(args.config)
    items = report.get("checks", {}).get("spec", {}).get("items")
    if not items:
        print(f"results_table: {args.report} has no spec items", file=sys.stderr)
        return 1

    # one line a row, in the report's order
    print("| Row | Limit | Figure | Source | Status |")
    print("|---|---|---|---|---|")
    for item in items:
        row = rows.get(item["name"])
        if row is None:
            print(f"results_table: row {item['name']} is in no configuration", file=sys.stderr)
            return 1
        bench = row["figure"].split(".")[0]
        status = {"pass": "met", "fail": "missed", "error": "no figure"}.get(item["status"],
                                                                           item["status"])
        if "pending" in item:
            status += " (pending)"
        text = item["text"].replace("|", "/").replace("\n", " ")
        print(f"| {item['name']} | {limit_text(row)} | {text} | "
              f"{source(bench, benches)} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
