import argparse
import csv
import datetime
import itertools
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/haltank.toml"
VALUES = "build/signoff/haltank/spec/values.csv"
TABLE = "doc/datasheet_results.rst"
COMMAND = "make datasheet-table"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")

# benches with no deck, and what their figures are read from
SOURCES = {
    "model": "model and extracted",
    "model_sweep": "model",
    "logic": "RTL and gates",
    "flow": "routed, slow and fast Liberty",
}

WHERE = re.compile(r"^(?P<corner>[\w+-]+)(?P<changes>(?: [\w.+-]+=\S+)*)(?: sample (?P<sample>\d+))?$")
INSTANCE = re.compile(r"^x\S*\s+(.*)$", re.I)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.I)


class TableError(RuntimeError):
    pass


# CONFIGURATION

def read_toml(path, root):
    try:
        with open(os.path.join(root, path), "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """The configuration with its included limits file, as signoff adds them up."""
    config = read_toml(path, root)
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_toml(name, root)
        included.pop("include", None)
        for key, value in included.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif isinstance(value, dict):
                config[key] = value | config.get(key, {})
            else:
                config.setdefault(key, value)
        for row in included.get("spec", []):
            row["own"] = False
    for row in config.get("spec", []):
        row.setdefault("own", True)
    return config


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at least {row['min']:g}{unit}" if "min" in row else "",
             f"at most {row['max']:g}{unit}" if "max" in row else ""]
    text = " and ".join(word for word in words if word)
    if not text:
        raise TableError(f"row {row['name']} has no limit")
    return text


def conditions(row):
    """Every combination of the row's at = {...}, as sorted (name, value) tuples."""
    at = row.get("at", {})
    names = sorted(at)
    lists = [value if isinstance(value, list) else [value] for value in (at[name] for name in names)]
    return [tuple(zip(names, (float(value) for value in values))) for values in itertools.product(*lists)]


# WHERE A ROW IS READ FROM

def deck_reaches(path, drawn, root, seen=None):
    """Whether a deck, its includes or the cells it instantiates hold a drawn cell."""
    seen = set() if seen is None else seen
    if path in seen:
        return False
    seen.add(path)
    try:
        with open(os.path.join(root, path)) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    for line in lines:
        line = line.split(";")[0].strip()
        include = INCLUDE.match(line)
        if include and deck_reaches(include.group(1), drawn, root, seen):
            return True
        instance = INSTANCE.match(line)
        if instance:
            words = [word for word in instance.group(1).split() if "=" not in word]
            cell = words[-1].lower() if words else ""
            if cell in drawn:
                return True
            if os.path.isfile(os.path.join(root, "cells", f"{cell}.sp")) and \
                    deck_reaches(f"cells/{cell}.sp", drawn, root, seen):
                return True
    return False


def source(row, netlist, config, root=ROOT):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    if bench not in benches:
        raise TableError(f"row {row['name']}: no [[bench]] {bench} in the configuration")
    if "deck" not in benches[bench]:
        raise TableError(f"row {row['name']}: bench {bench} has no deck, and no source is known for it")
    if netlist == "layout":
        return "extracted"
    drawn = {cell["name"].lower() for cell in config.get("cell", []) if cell.get("layout")}
    return "extracted" if deck_reaches(benches[bench]["deck"], drawn, root) else "schematic"


# SIGNOFF'S VALUES

def parse_where(text):
    """(corner, conditions, sample) of signoff's where, e.g. 'slow temp=70 sample 3'."""
    match = WHERE.match(text.strip())
    if not match:
        raise TableError(f"cannot read where {text!r}")
    changes = []
    for word in match.group("changes").split():
        name, value = word.split("=", 1)
        try:
            changes.append((name, float(value)))
        except ValueError:
            raise TableError(f"cannot read where {text!r}: {word} is not a number") from None
    sample = match.group("sample")
    return match.group("corner"), tuple(sorted(changes)), int(sample) if sample else None


def read_values(path):
    """{row: [(corner, conditions, sample, value, unit, netlist)]} of a values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file; it is written by signoff run signoff/haltank.toml")
    found = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}:1: the header is not {','.join(COLUMNS)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(line)} fields, {len(COLUMNS)} expected")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        try:
            corner, changes, sample = parse_where(where)
        except TableError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        found.setdefault(name, []).append((corner, changes, sample, value, unit, netlist))
    return found


# THE TABLE

def worst(row, values):
    """The value nearest the row's limit, or past it."""
    if "max" in row:
        return max(values)
    return min(values)


def condition_text(changes):
    words = []
    for name, value in changes:
        words.append(f"{value:g} C" if name == "temp" else f"{name}={value:g}")
    return ", ".join(words)


def corner_cell(row, corner, entries):
    """The row's figure at one corner, at each of its conditions, worst over samples."""
    if corner not in row["corners_judged"]:
        return "n/a"
    texts = []
    for changes in conditions(row):
        values = [entry[3] for entry in entries if entry[0] == corner and entry[1] == changes]
        if not values:
            at = f" {condition_text(changes)}" if changes else ""
            raise TableError(f"row {row['name']} has no value at {corner}{at}")
        samples = {entry[2] for entry in entries if entry[0] == corner and entry[1] == changes}
        wanted = row.get("samples", 0)
        if wanted and (None in samples or len(samples) != wanted):
            raise TableError(f"row {row['name']} has {len(samples)} samples at {corner}, {wanted} expected")
        if not wanted and samples != {None}:
            raise TableError(f"row {row['name']} has mismatch samples at {corner} but no samples key")
        text = f"{worst(row, values):.5g}"
        texts.append(f"{text} ({condition_text(changes)})" if changes else text)
    return ", ".join(texts)


def table_lines(config, found, root=ROOT):
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise TableError("the configuration has no [[corner]]")
    rows = config.get("spec", [])
    names = {row["name"] for row in rows}
    stray = sorted(set(found) - names)
    if stray:
        raise TableError(f"values for rows that the configuration does not have: {', '.join(stray)}")

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners] + ["     - From"]
    for row in sorted(rows, key=lambda row: row["own"]):
        entries = found.get(row["name"])
        if not entries:
            raise TableError(f"row {row['name']} is not in the values")
        unknown = sorted({entry[0] for entry in entries} - set(corners))
        if unknown:
            raise TableError(f"row {row['name']} has values at unknown corners {', '.join(unknown)}")
        units = {entry[4] for entry in entries}
        if units != {row.get("unit", "")}:
            raise TableError(f"row {row['name']} is in {', '.join(sorted(units))}, "
                             f"the configuration says {row.get('unit', '')!r}")
        netlists = {entry[5] for entry in entries}
        if len(netlists) != 1:
            raise TableError(f"row {row['name']} was run on {', '.join(sorted(netlists))} netlists")
        row = dict(row, corners_judged=row.get("corners", corners))
        expected = {(corner, changes) for corner in row["corners_judged"] for changes in conditions(row)}
        extra = sorted({(entry[0], entry[1]) for entry in entries} - expected)
        if extra:
            corner, changes = extra[0]
            raise TableError(f"row {row['name']} has a value at {corner} {condition_text(changes)}, "
                             f"which its corners and conditions do not name")

        words = row.get("about") or row["name"]
        marks = [mark for mark, wanted in (("own row", row["own"]), ("stretch", row.get("stretch")),
                                            (f"worst of {row.get('samples')} samples", row.get("samples")))
                 if wanted]
        words = ", ".join([words] + marks)
        cells = [f"{words} (``{row['name']}``)", limit_text(row)]
        cells += [corner_cell(row, corner, entries) for corner in corners]
        cells.append(source(row, netlists.pop(), config, root))
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def run_words(path):
    """Which run wrote the values: the file's time and the verdict beside it."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    words = f"written {stamp:%Y-%m-%d %H:%M} UTC"
    report = os.path.join(os.path.dirname(os.path.dirname(path)), "report.json")
    if os.path.isfile(report):
        with open(report) as handle:
            try:
                verdict = json.load(handle).get("verdict")
            except json.JSONDecodeError:
                raise TableError(f"{report}: not JSON") from None
        words += f", verdict {verdict}"
    else:
        words += ", with no report.json beside it"
    return words


def write_table(config_path, values_path, out_path, root=ROOT):
    config = load_config(config_path, root)
    found = read_values(values_path)
    lines = table_lines(config, found, root)
    return write_generated("tools/datasheet_table.py", config_path, values_path, out_path, lines, root)


def write_generated(tool, config_path, values_path, out_path, lines, root=ROOT, beside=""):
    """A generated reStructuredText file, its first line naming the tool and the run it read."""
    shown = os.path.relpath(values_path, root)
    first = (f".. Generated by {tool} ({COMMAND}) from {shown}{beside}, "
             f"signoff run {config_path} ({run_words(values_path)}).")
    text = "\n".join([first, "", *lines, ""])
    with open(out_path, "w") as handle:
        handle.write(text)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--out", default=TABLE)
    arguments = parser.parse_args()
    try:
        write_table(arguments.config, os.path.join(ROOT, arguments.values), os.path.join(ROOT, arguments.out))
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
