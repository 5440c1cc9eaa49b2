#!/usr/bin/env python3
"""How far each timing table of a library moved against an earlier library of the same cell.

Usage: python3 tools/table_moves.py BEFORE.lib AFTER.lib

For every timing table of AFTER (keyed by pin, related pin, timing type, when and table class),
the entries on grid points that BEFORE also holds are compared directly; entries between BEFORE's
grid points but inside its range are compared with BEFORE's bilinear lookup, which carries BEFORE's
own interpolation error. Each class gets its largest relative change of either kind. A table of one
library that the other lacks, a garbled table or a missing file fails.
"""
import pathlib
import re
import sys

TIMING_CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def numbers(text, where):
    values = []
    for word in text.replace("\\", " ").replace('"', " ").replace(",", " ").split():
        if not NUMBER.match(word):
            raise ValueError(f"{where}: '{word}' is not a number")
        values.append(float(word))
    return values


def attribute(block, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", block)
    return match.group(1).strip() if match else ""


def closing_brace(text, start):
    depth = 0
    for at in range(start, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return at
    raise ValueError("unbalanced braces")


def groups(text, name):
    """(argument, body) of every group NAME (...) { ... } in text, outermost first."""
    found = []
    for match in re.finditer(rf"\b{name}\s*\(([^)]*)\)\s*{{", text):
        end = closing_brace(text, match.end() - 1)
        found.append((match.group(1).strip().strip('"'), text[match.end():end]))
    return found


def read_tables(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such library")
    text = path.read_text()
    tables = {}
    for pin, pin_body in groups(text, "pin"):
        for _, timing in groups(pin_body, "timing"):
            key = (pin, attribute(timing, "related_pin"), attribute(timing, "timing_type"), attribute(timing, "when"))
            for table_class in TIMING_CLASSES:
                for _, body in groups(timing, table_class):
                    where = f"{path}: {'/'.join(key)} {table_class}"
                    index_1 = re.search(r"index_1\s*\(([^)]*)\)", body)
                    index_2 = re.search(r"index_2\s*\(([^)]*)\)", body)
                    values = re.search(r"values\s*\(([^)]*)\)", body)
                    if not (index_1 and index_2 and values):
                        raise ValueError(f"{where}: no index_1, index_2 or values")
                    slews, loads = numbers(index_1.group(1), where), numbers(index_2.group(1), where)
                    flat = numbers(values.group(1), where)
                    if len(flat) != len(slews) * len(loads):
                        raise ValueError(f"{where}: {len(flat)} values for a {len(slews)} x {len(loads)} grid")
                    rows = [flat[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
                    tables[key + (table_class,)] = (slews, loads, rows)
    if not tables:
        raise ValueError(f"{path}: no timing table")
    return tables


def bracket(axis, x):
    for i in range(len(axis) - 1):
        if axis[i] <= x <= axis[i + 1]:
            return i
    raise ValueError(f"{x} lies outside {axis[0]} to {axis[-1]}")


def lookup(table, slew, load):
    """Bilinear lookup inside the grid, as OpenSTA interpolates between table points."""
    slews, loads, rows = table
    i, j = bracket(slews, slew), bracket(loads, load)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    t = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - t) * rows[i][j] + s * (1 - t) * rows[i + 1][j]
            + (1 - s) * t * rows[i][j + 1] + s * t * rows[i + 1][j + 1])


def on_grid(axis, x):
    return any(abs(x - a) <= 1e-9 * max(1.0, abs(a)) for a in axis)


def moves(before, after):
    """{class: [largest on-grid %, count, largest looked-up %, count]} over every table of after."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise ValueError("tables in only one library: " + "; ".join("/".join(key) for key in missing))
    result = {}
    for key, table in after.items():
        old = before[key]
        entry = result.setdefault(key[-1], [0.0, 0, 0.0, 0])
        slews, loads, rows = table
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                inside = old[0][0] <= slew <= old[0][-1] and old[1][0] <= load <= old[1][-1]
                if not inside:
                    continue
                grid = on_grid(old[0], slew) and on_grid(old[1], load)
                reference = lookup(old, slew, load)
                change = 100.0 * abs(rows[i][j] - reference) / abs(reference)
                slot = 0 if grid else 2
                entry[slot] = max(entry[slot], change)
                entry[slot + 1] += 1
    return result


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    result = moves(read_tables(argv[1]), read_tables(argv[2]))
    print(f"| class | largest change on shared grid points | points | largest change between the earlier points | points |")
    print("| --- | --- | --- | --- | --- |")
    for table_class in TIMING_CLASSES:
        if table_class not in result:
            continue
        grid, grid_count, between, between_count = result[table_class]
        shown = lambda pct, count: f"{pct:.4f}%" if count else "-"
        print(f"| {table_class} | {shown(grid, grid_count)} | {grid_count} | {shown(between, between_count)} | {between_count} |")


if __name__ == "__main__":
    main(sys.argv)
