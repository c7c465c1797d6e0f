"""Writes the results table of the datasheet from the values.csv files of named runs."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/murlo.limits.toml", "signoff/murlo.toml", "signoff/murlo_core.toml"]


def rows():
    """Every spec row of the sign-off configurations, in their order."""
    found = []
    for name in CONFIGS:
        with open(ROOT / name, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            row = dict(row, config=name)
            found.append(row)
    return found


def read_tables(folders):
    """Text of the runs' tables, where a row whose runs failed is still named."""
    return "".join((Path(folder) / "table.md").read_text() for folder in folders
                   if (Path(folder) / "table.md").is_file())


def read_values(folders):
    values = {}
    for folder in folders:
        path = Path(folder) / "values.csv"
        if not path.is_file():
            sys.exit(f"results_table: no {path}")
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                except (KeyError, ValueError):
                    sys.exit(f"results_table: {path}: unreadable line {record}")
                values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(row, values):
    """Worst value of a row at its own corners, with where it falls."""
    corners = row.get("corners")
    found = [(where, value) for where, value in values.get(row["name"], [])
             if not corners or where.split()[0] in corners]
    if not found:
        return None
    if "min" in row and "max" not in row:
        return min(found, key=lambda item: item[1])
    return max(found, key=lambda item: item[1])


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    if not parts:
        parts.append("reported")
    # rows the specification holds at fewer corners name them
    corners = row.get("corners")
    if row["config"] == CONFIGS[0] and corners:
        named = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
        parts.append(f"{named} alone")
    return ", ".join(parts)


def shown(result, row=None, tables=""):
    if result is None:
        return "not measured" if row and f"| {row['about']} |" in tables else "not run"
    where, value = result
    return f"{value:.4g}, {where}"


def status(row, result):
    bounded = "min" in row or "max" in row
    if result is None:
        return "not measured"
    if not bounded:
        return "reported"
    _, value = result
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    word = "met" if met else "missed"
    return f"{word}, stretch" if row.get("stretch") else word


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", nargs="+", required=True, help="spec folders of the sign-off runs")
    parser.add_argument("--schematic", nargs="+", required=True, help="spec folders of the schematic runs")
    args = parser.parse_args()
    extracted = read_values(args.extracted)
    schematic = read_values(args.schematic)
    extracted_tables = read_tables(args.extracted)
    schematic_tables = read_tables(args.schematic)

    print("| Row | Limit | Extracted core, worst | Schematic, worst | Status |")
    print("|---|---|---|---|---|")
    for row in rows():
        on_layout = worst(row, extracted)
        print(f"| {row['name']} | {limit(row)} | {shown(on_layout, row, extracted_tables)} "
              f"| {shown(worst(row, schematic), row, schematic_tables)} "
              f"| {status(row, on_layout)} |")


if __name__ == "__main__":
    main()
