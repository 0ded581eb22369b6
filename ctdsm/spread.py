"""Spread of each row's figures from a signoff run's values.csv, as a Markdown table."""

import argparse
import csv
import math
import pathlib
import sys


def key_of(record, by_corner):
    """(key, value) of one values.csv record; with by_corner the key is "row at corner", the corner being
    the first word of the record's place."""
    try:
        value = float(record["value"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"unreadable record: {record}") from None
    key = record["row"]
    if by_corner:
        where = (record.get("where") or "").split()
        if not where:
            raise ValueError(f"record without a corner: {record}")
        key = f"{key} at {where[0]}"
    return key, value


def spread(rows, by_corner=False):
    """{row: (count, mean, sigma, least, greatest, unit)} from values.csv records."""
    figures = {}
    units = {}
    for record in rows:
        key, value = key_of(record, by_corner)
        figures.setdefault(key, []).append(value)
        units[key] = record.get("unit") or ""
    result = {}
    for name, values in figures.items():
        count = len(values)
        mean = sum(values) / count
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else 0.0
        result[name] = (count, mean, sigma, min(values), max(values), units[name])
    return result


def least_where(rows, by_corner=False):
    """{row: place of its least value} over the same keys as spread(); the first place on a tie."""
    found = {}
    for record in rows:
        key, value = key_of(record, by_corner)
        if key not in found or value < found[key][0]:
            found[key] = (value, record.get("where") or "")
    return {key: where for key, (_, where) in found.items()}


def table(result, places=None):
    places = places or {}
    lines = ["| Row | Values | Mean | Sigma | Mean less 3 sigma | Least | Least at | Greatest | Unit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, (count, mean, sigma, least, greatest, unit) in result.items():
        lines.append(f"| {name} | {count} | {mean:.4g} | {sigma:.3g} | {mean - 3 * sigma:.4g} | {least:.4g} | "
                     f"{places.get(name, '')} | {greatest:.4g} | {unit} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files of signoff runs")
    parser.add_argument("--by-corner", action="store_true", help="one line for each row and corner")
    args = parser.parse_args(argv)
    records = []
    for path in args.values:
        with pathlib.Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
                raise SystemExit(f"error: {path} has no row and value columns")
            records += list(reader)
    if not records:
        raise SystemExit("error: no figures read")
    print(table(spread(records, args.by_corner), least_where(records, args.by_corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
