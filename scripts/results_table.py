#!/usr/bin/env python3
"""Results table of a sign-off run, one line a row and one column a corner"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CONFIGURATIONS = ("vco", "vco_ring", "vco_v2i", "vco_dac", "vco_buffer", "vco_divider")
SOURCES = {
    "model": "model against the whole circuit",
    "logic_bench": "RTL with the model",
    "logic_reset": "RTL",
    "logic_flow": "routed logic",
    "noise": "estimate from .noise of one stage and of the bias",
    "rules": "drawn layout",
}
CIRCUITS = {
    "vco": "all five blocks extracted, fingers joined",
    "vco_ring": "ring extracted finger by finger",
    "vco_v2i": "converter extracted finger by finger",
    "vco_dac": "DAC extracted finger by finger",
    "vco_buffer": "buffer extracted finger by finger",
    "vco_divider": "divider extracted finger by finger",
}


def rows_of(configuration):
    """The [[spec]] rows of a configuration and of the limits file it includes, by name."""
    text = tomllib.loads(configuration.read_text())
    rows = {}
    if "include" in text:
        rows.update(rows_of(ROOT / text["include"]))
    for row in text.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """Values of a spec/values.csv by row and corner."""
    if not path.is_file():
        raise SystemExit(f"error: no {path}")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"error: {path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"error: {path}: '{line['value']}' is not a number") from None
            corner = line["where"].split()[0]
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return found


def cell(row, values):
    """The worst value against the row's limit, or the range for a two-sided limit."""
    if not values:
        return ""
    if row.get("samples") and row.get("min") == 1 and row.get("max") is None:
        return f"{sum(1 for value in values if value >= 1)} of {len(values)}"
    if "min" in row and "max" in row:
        low, high = min(values), max(values)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{min(values) if 'min' in row else max(values):.4g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def table(run):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Bench | Netlist |", "|---|---|" + "---|" * (len(CORNERS) + 2)]
    for name in CONFIGURATIONS:
        values = read_values(run / name / "spec" / "values.csv")
        for row_name, row in rows_of(ROOT / "signoff" / f"{name}.toml").items():
            if row_name not in values:
                print(f"note: the run of {name} has no value for row {row_name}", file=sys.stderr)
                cells = ["not measured"] + [""] * (len(CORNERS) - 1)
            else:
                cells = [cell(row, values[row_name].get(corner, [])) for corner in CORNERS]
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(bench, CIRCUITS[name])
            lines.append(f"| {row.get('about', row_name)} ({row_name}) | {limit(row)} | " + " | ".join(cells)
                         + f" | {bench} | {source} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the build/signoff folder of a sign-off run")
    arguments = parser.parse_args()
    print(f"reading {arguments.run}", file=sys.stderr)
    print(table(arguments.run))


if __name__ == "__main__":
    main()
