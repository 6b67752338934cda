#!/usr/bin/env python3
"""Generates the datasheet's electrical characteristics table from signoff's table.md and values.csv"""

import argparse
import csv
import math
import os
import sys
import tomllib

BEGIN = "<!-- begin generated: scripts/datasheet_tables.py -->"
END = "<!-- end generated -->"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


# specification rows

def load_toml(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}")


def read_config(path):
    """Corner names and the (name, words) of every spec row, included file first."""
    config = load_toml(path)
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    parts = []
    if "include" in config:
        parts.append(load_toml(os.path.join(root, config["include"])))
    parts.append(config)
    corners, rows = [], []
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        rows += [(spec["name"], spec.get("about", spec["name"])) for spec in part.get("spec", [])]
    if not corners:
        raise TableError(f"{path}: no corners")
    if not rows:
        raise TableError(f"{path}: no spec rows")
    return corners, rows


# signoff's table.md

def split_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise ValueError("not a table line")
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path):
    """Rows of table.md as dicts keyed by its column names, in order."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_COLUMNS:
        raise TableError(f"{path}:1: expected the columns {', '.join(TABLE_COLUMNS)}")
    if not all(set(cell) <= set("-:") and cell for cell in split_cells(lines[1])):
        raise TableError(f"{path}:2: expected the table's separator line")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        try:
            cells = split_cells(line)
        except ValueError:
            raise TableError(f"{path}:{number}: cannot parse: {line}")
        if len(cells) != len(TABLE_COLUMNS) or not cells[0]:
            raise TableError(f"{path}:{number}: cannot parse: {line}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


# signoff's values.csv

def read_values(path, names, corners):
    """{(row, corner): [values]} and {row: {netlists}} from values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values, netlists, units = {}, {}, {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise TableError(f"{path}:1: expected the columns {','.join(VALUE_COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUE_COLUMNS):
                raise TableError(f"{path}:{number}: expected {len(VALUE_COLUMNS)} fields, got {len(fields)}")
            name, where, text, unit, netlist = fields
            if name not in names:
                raise TableError(f"{path}:{number}: unknown row name '{name}'")
            corner = where.replace(",", " ").split()[0] if where.strip() else ""
            if corner not in corners:
                raise TableError(f"{path}:{number}: unknown corner in '{where}'")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: '{text}'")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: not a finite number: '{text}'")
            if units.setdefault(name, unit) != unit:
                raise TableError(f"{path}:{number}: unit '{unit}' differs from '{units[name]}' of the same row")
            values.setdefault((name, corner), []).append(value)
            netlists.setdefault(name, set()).add(netlist)
    return values, netlists, units


# the generated table

def number(value):
    return f"{value:.6g}"


def span(values):
    if not values:
        return ""
    least, greatest = min(values), max(values)
    if number(least) == number(greatest):
        return number(least)
    return f"{number(least)} to {number(greatest)}"


def build_table(table_rows, config_rows, values, netlists, units, corners):
    by_words = {}
    for name, words in config_rows:
        by_words.setdefault(words, name)
    lines = ["| Parameter | Limit | Unit | " + " | ".join(corners) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in table_rows:
        name = by_words.get(row["Row"])
        if name is None:
            raise TableError(f"table.md: no spec row has the words '{row['Row']}'")
        if name in units and units[name] != row["Unit"]:
            raise TableError(f"values.csv gives '{name}' in {units[name]}, table.md in {row['Unit']}")
        cells = [row["Row"], row["Limit"], row["Unit"]]
        cells += [span(values.get((name, corner), [])) for corner in corners]
        cells += [", ".join(sorted(netlists.get(name, ()))), row["Status"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def shown_path(path):
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


def region_text(spec, config):
    table_path = os.path.join(spec, "table.md")
    values_path = os.path.join(spec, "values.csv")
    corners, config_rows = read_config(config)
    table_rows = read_table(table_path)
    print(f"read {len(table_rows)} rows from {table_path}")
    names = {name for name, _ in config_rows}
    values, netlists, units = read_values(values_path, names, corners)
    print(f"read {sum(len(found) for found in values.values())} values from {values_path}")
    lines = build_table(table_rows, config_rows, values, netlists, units, corners)
    note = (f"This table is generated by scripts/datasheet_tables.py from {shown_path(table_path)} "
            f"and {shown_path(values_path)}. Do not edit it by hand.")
    return "\n" + note + "\n\n" + "\n".join(lines) + "\n"


# the marked region

def replace_region(text, region, path):
    if text.count(BEGIN) != 1:
        raise TableError(f"{path}: expected one line '{BEGIN}', found {text.count(BEGIN)}")
    start = text.index(BEGIN) + len(BEGIN)
    stop = text.find(END, start)
    if stop < 0:
        raise TableError(f"{path}: no '{END}' after '{BEGIN}'")
    return text[:start] + region + text[stop:]


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics table into the datasheet.")
    parser.add_argument("--spec", default="build/signoff/ortherm/spec",
                        help="folder with signoff's table.md and values.csv")
    parser.add_argument("--config", default="signoff/ortherm.toml", help="signoff configuration with the spec rows")
    parser.add_argument("--datasheet", default="doc/datasheet.md", help="Markdown file with the marked region")
    parser.add_argument("--check", action="store_true", help="fail if the region differs, write nothing")
    options = parser.parse_args(arguments)
    try:
        if not os.path.isfile(options.datasheet):
            raise TableError(f"{options.datasheet}: no such file")
        with open(options.datasheet) as handle:
            text = handle.read()
        updated = replace_region(text, region_text(options.spec, options.config), options.datasheet)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.check:
        if updated != text:
            print(f"error: the table in {options.datasheet} is stale, run scripts/datasheet_tables.py",
                  file=sys.stderr)
            return 1
        print(f"the table in {options.datasheet} is up to date")
        return 0
    if updated == text:
        print(f"the table in {options.datasheet} is already up to date")
        return 0
    with open(options.datasheet, "w") as handle:
        handle.write(updated)
    print(f"wrote the table into {options.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
