#!/usr/bin/env python3
"""Compare opcorner Liberty files."""
import argparse
import math
import re
import sys
from pathlib import Path

from compare_runs import TABLES as KINDS

CAPACITANCES = ["capacitance", "rise_capacitance", "fall_capacitance"]

GROUP = re.compile(r'(\w+)\s*\(\s*(?:"([^"]*)")?\s*\)\s*\{')
SIMPLE = re.compile(r'(\w+)\s*:\s*(.*?)\s*;')
COMPLEX = re.compile(r'(\w+)\s*\((.*)\)\s*;')
VALUES = re.compile(r'values\s*\((.*)')
ROW = re.compile(r'"([^"]*)"\s*(,\s*\\|\)\s*;)')
COMMENT = re.compile(r'/\*.*\*/')


class LibertyError(Exception):
    pass


class Table:
    def __init__(self, line):
        self.line = line
        self.index_1 = None
        self.index_2 = None
        self.values = None


class Library:
    def __init__(self, path):
        self.path = path
        self.cells = {}
        self.pins = {}
        self.timings = {}
        self.tables = {}
        self.capacitances = {}
        self.time_unit = None
        self.load_unit = None


def short(cell):
    return cell.split("__")[-1]


def arc_name(key):
    cell, pin, related, when = key[:4]
    text = f"{short(cell)} {related} to {pin}"
    return f'{text} when "{when}"' if when else text


def numbers(text, where, what):
    out = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise LibertyError(f"{where}: cannot read '{item.strip()}' in {what}") from None
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {what} holds '{item.strip()}'")
        out.append(value)
    return out


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == '"' and text[-1] == '"' else text


def read_library(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise LibertyError(f"{path}: cannot read ({reason})") from None

    library = Library(path)
    stack = []
    rows = None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = COMMENT.sub("", raw).strip()
        group = stack[-1] if stack else None

        # Continue an open values statement
        if rows is not None:
            rows = read_row(line, rows, group, where)
            continue
        if not line:
            continue

        # Close a group
        if line == "}":
            if not stack:
                raise LibertyError(f"{where}: closing brace without an open group")
            close_group(library, stack.pop(), stack, path)
            continue

        # Open a group
        match = GROUP.fullmatch(line)
        if match:
            stack.append(open_group(library, match.group(1), match.group(2), stack, where, number))
            continue
        if not stack:
            raise LibertyError(f"{where}: text outside the library group")

        # Start a values statement
        match = VALUES.fullmatch(line)
        if match:
            if group["kind"] == "table" and group["table"].values is not None:
                raise LibertyError(f"{where}: second values statement in one table")
            rows = read_row(match.group(1).strip(), [], group, where)
            continue

        # Read an attribute
        match = SIMPLE.fullmatch(line)
        if match:
            simple_attribute(library, group, match.group(1), unquote(match.group(2)), where, number)
            continue
        match = COMPLEX.fullmatch(line)
        if match:
            complex_attribute(library, group, match.group(1), match.group(2).strip(), where)
            continue
        raise LibertyError(f"{where}: cannot read this line")

    # Check the end of the file
    end = f"{path}:{len(text.splitlines())}"
    if rows is not None:
        raise LibertyError(f"{end}: values statement is not closed")
    if stack:
        raise LibertyError(f"{end}: group opened at line {stack[-1]['line']} is not closed")
    if library.time_unit is None or library.load_unit is None:
        raise LibertyError(f"{path}: no time_unit or capacitive_load_unit in a library group")
    if not library.tables:
        raise LibertyError(f"{path}: no timing tables")
    return library


def read_row(line, rows, group, where):
    # Read one quoted row per line, so a garbled row is always named by its own line
    match = ROW.fullmatch(line)
    if not match:
        raise LibertyError(f"{where}: cannot read values row")
    rows.append(numbers(match.group(1), where, "values row"))
    if match.group(2).startswith(","):
        return rows
    if group["kind"] == "table":
        group["table"].values = rows
    return None


def open_group(library, name, argument, stack, where, number):
    parent = stack[-1]["kind"] if stack else None
    group = {"kind": "other", "name": name, "line": number}

    if parent is None:
        if name != "library":
            raise LibertyError(f"{where}: file must begin with a library group, not {name}")
        group["kind"] = "library"
    elif name == "cell" and parent == "library":
        if argument in library.cells:
            raise LibertyError(f"{where}: cell {argument} appears twice")
        library.cells[argument] = number
        group.update(kind="cell", cell=argument)
    elif name == "pin" and parent == "cell":
        key = (stack[-1]["cell"], argument)
        if key in library.pins:
            raise LibertyError(f"{where}: pin {argument} appears twice in {key[0]}")
        library.pins[key] = number
        group.update(kind="pin", cell=key[0], pin=argument, attributes={})
    elif name == "timing" and parent == "pin":
        group.update(kind="timing", cell=stack[-1]["cell"], pin=stack[-1]["pin"], related=None, when="", tables={})
    elif parent == "timing":
        if name not in KINDS:
            raise LibertyError(f"{where}: timing group holds {name}, which this script does not compare")
        if name in stack[-1]["tables"]:
            raise LibertyError(f"{where}: {name} appears twice in one timing group")
        table = Table(number)
        stack[-1]["tables"][name] = table
        group.update(kind="table", table=table)
    elif parent == "table":
        raise LibertyError(f"{where}: unexpected group {name}")
    return group


def close_group(library, group, stack, path):
    where = f"{path}:{group['line']}"

    # Check the shape of a table
    if group["kind"] == "table":
        table = group["table"]
        for field in ("index_1", "index_2", "values"):
            if getattr(table, field) is None:
                raise LibertyError(f"{where}: {group['name']} has no {field}")
        shape = (len(table.index_1), len(table.index_2))
        if len(table.values) != shape[0] or any(len(row) != shape[1] for row in table.values):
            sizes = "/".join(str(len(row)) for row in table.values)
            raise LibertyError(f"{where}: {group['name']} index is {shape[0]} by {shape[1]}, "
                               f"but its {len(table.values)} values rows hold {sizes}")

    # File the tables of a timing group under its arc
    elif group["kind"] == "timing":
        if group["related"] is None:
            raise LibertyError(f"{where}: timing group has no related_pin")
        key = (group["cell"], group["pin"], group["related"], group["when"])
        if key in library.timings:
            raise LibertyError(f"{where}: second timing group for {arc_name(key)}")
        library.timings[key] = group["line"]
        for kind, table in group["tables"].items():
            library.tables[key + (kind,)] = table

    # Keep the capacitances of input pins
    elif group["kind"] == "pin":
        attributes = group["attributes"]
        if "direction" not in attributes:
            raise LibertyError(f"{where}: pin {group['pin']} has no direction")
        if attributes["direction"][0] == "input":
            for field in CAPACITANCES:
                if field in attributes:
                    value, line = attributes[field]
                    library.capacitances[(group["cell"], group["pin"], field)] = (
                        numbers(value, f"{path}:{line}", field)[0], line)


def simple_attribute(library, group, name, value, where, number):
    # Accept ns and pF only, because every figure is printed in ps and fF
    if group["kind"] == "library" and name == "time_unit":
        if value != "1ns":
            raise LibertyError(f"{where}: time_unit is {value}, not 1ns")
        library.time_unit = value
    elif group["kind"] == "pin" and (name == "direction" or name in CAPACITANCES):
        group["attributes"][name] = (value, number)
    elif group["kind"] == "timing" and name == "related_pin":
        group["related"] = value
    elif group["kind"] == "timing" and name == "when":
        group["when"] = value


def complex_attribute(library, group, name, value, where):
    if group["kind"] == "library" and name == "capacitive_load_unit":
        parts = [part.strip() for part in value.split(",")]
        if len(parts) != 2 or unquote(parts[1]).lower() != "pf" or numbers(parts[0], where, name) != [1.0]:
            raise LibertyError(f"{where}: capacitive_load_unit is ({value}), not 1 pf")
        library.load_unit = "pf"
    elif group["kind"] == "table" and name in ("index_1", "index_2"):
        if getattr(group["table"], name) is not None:
            raise LibertyError(f"{where}: second {name} in one table")
        setattr(group["table"], name, numbers(unquote(value), where, name))


class Largest:
    def __init__(self, unit, scale):
        self.unit = unit
        self.scale = scale
        self.count = 0
        self.absolute = None
        self.relative = None

    def add(self, before, after, place):
        self.count += 1
        change = (after - before) * self.scale
        if before != 0:
            relative = 100 * (after - before) / abs(before)
        else:
            relative = 0.0 if after == 0 else math.copysign(math.inf, after)
        if self.absolute is None or abs(change) > abs(self.absolute[0]):
            self.absolute = (change, place)
        if self.relative is None or abs(relative) > abs(self.relative[0]):
            self.relative = (relative, place)

    def cells(self, digits):
        change, change_place = self.absolute
        relative, relative_place = self.relative
        return [f"{change:+.{digits}f} {self.unit}", change_place if change else "no change",
                f"{relative:+.3f}%", relative_place if relative else "no change"]


def check_keys(before, after, what, field, name, line=lambda entry: entry):
    old, new = getattr(before, field), getattr(after, field)
    for first, second, keys, lines in ((after, before, new, old), (before, after, old, new)):
        missing = sorted(set(lines) - set(keys))
        if missing:
            more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
            raise LibertyError(f"{first.path}: has no {what} {name(missing[0])}, "
                               f"which {second.path}:{line(lines[missing[0]])} holds{more}")


def compare(before, after):
    # Check that both files hold the same groups
    check_keys(before, after, "cell", "cells", short)
    check_keys(before, after, "pin", "pins", lambda key: f"{short(key[0])} {key[1]}")
    check_keys(before, after, "timing group", "timings", arc_name)
    check_keys(before, after, "table", "tables", lambda key: f"{key[4]} of {arc_name(key)}",
               lambda table: table.line)
    check_keys(before, after, "capacitance", "capacitances", lambda key: f"{key[2]} of {short(key[0])} {key[1]}",
               lambda entry: entry[1])

    rows = {kind: Largest("ps", 1000) for kind in KINDS}
    rows["pin capacitance"] = Largest("fF", 1000)
    rows["index_1 (slew)"] = Largest("ps", 1000)
    rows["index_2 (load)"] = Largest("fF", 1000)

    # Pair table entries by position, because the grids move with s_ref and the pin capacitances
    for key, old in before.tables.items():
        new = after.tables[key]
        if (len(old.index_1), len(old.index_2)) != (len(new.index_1), len(new.index_2)):
            raise LibertyError(f"{after.path}:{new.line}: {key[4]} of {arc_name(key)} is "
                               f"{len(new.index_1)} by {len(new.index_2)}, but {before.path}:{old.line} "
                               f"is {len(old.index_1)} by {len(old.index_2)}")
        arc = arc_name(key)
        for i, row in enumerate(old.values):
            for j, value in enumerate(row):
                place = (f"{arc}, row {i + 1} column {j + 1} "
                         f"(slew {old.index_1[i] * 1000:.2f} ps, load {old.index_2[j] * 1000:.3f} fF)")
                rows[key[4]].add(value, new.values[i][j], place)
        for field, unit in (("index_1", "ps"), ("index_2", "fF")):
            label = "index_1 (slew)" if field == "index_1" else "index_2 (load)"
            for i, (first, second) in enumerate(zip(getattr(old, field), getattr(new, field))):
                place = f"{arc} {key[4]} {field} entry {i + 1} ({first * 1000:.3f} to {second * 1000:.3f} {unit})"
                rows[label].add(first, second, place)

    # Compare the input pin capacitances
    if not before.capacitances:
        raise LibertyError(f"{before.path}: no input pin capacitances")
    for key, (value, _) in before.capacitances.items():
        rows["pin capacitance"].add(value, after.capacitances[key][0], f"{short(key[0])} {key[1]} {key[2]}")
    for kind in KINDS:
        if rows[kind].count == 0:
            raise LibertyError(f"{before.path}: no {kind} tables")
    return rows


def print_report(before, after, rows):
    entries = sum(rows[kind].count for kind in KINDS)
    print(f"## {before.path} against {after.path}")
    print()
    print(f"{entries} table entries and {rows['pin capacitance'].count} input pin capacitances are compared. "
          f"A change is after minus before, and an entry is placed by the slew and load of {before.path}.")
    print()
    print("| quantity | largest change | where | largest relative change | where |")
    print("|---|---|---|---|---|")
    for label, row in rows.items():
        digits = 4 if row.unit == "fF" else 3
        cells = [cell.replace("|", "\\|") for cell in row.cells(digits)]
        print("| " + " | ".join([label] + cells) + " |")
    print()


def main():
    parser = argparse.ArgumentParser(description="Table the largest change between pairs of opcorner Liberty files.")
    parser.add_argument("files", nargs="+", metavar="BEFORE AFTER",
                        help="Liberty files in pairs, each earlier file followed by the later one of the same corner")
    args = parser.parse_args()
    if len(args.files) % 2:
        parser.error("files must come in pairs of BEFORE and AFTER")

    # Compare every pair before printing, so a failure leaves no partial report
    try:
        reports = []
        for before, after in zip(args.files[::2], args.files[1::2]):
            old, new = read_library(before), read_library(after)
            reports.append((old, new, compare(old, new)))
    except LibertyError as error:
        sys.exit(f"compare_libraries: {error}")

    for old, new, rows in reports:
        print_report(old, new, rows)


if __name__ == "__main__":
    main()
