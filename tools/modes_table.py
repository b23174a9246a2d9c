import argparse
import math
import os
import sys

from datasheet_table import CONFIG, ROOT, VALUES, TableError, read_values, write_generated
from signoff_runs import printed_texts

TABLE = "doc/datasheet_modes.rst"
CORNERS = ["typ", "slow", "fast"]


# FIGURES

def row_value(found, row, corner, temperature=None):
    """One row's value at a corner, at a temperature where the row has one."""
    changes = (("temp", float(temperature)),) if temperature is not None else ()
    entries = [entry for entry in found.get(row, []) if entry[0] == corner and entry[1] == changes]
    at = f"{corner}" + (f" {temperature} C" if temperature is not None else "")
    if len(entries) != 1:
        raise TableError(f"row {row} has {len(entries)} values at {at}, one expected")
    return entries[0][3]


def printed(runs, bench, folder, log, name):
    """A figure that a bench printed as 'name = number' in one run's log."""
    path = os.path.join(runs, bench, folder, log)
    try:
        texts = printed_texts(path)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file; it is written by signoff run {CONFIG}") from None
    if name not in texts:
        raise TableError(f"{path}: no figure {name}")
    try:
        value = float(texts[name])
    except ValueError:
        raise TableError(f"{path}: {name} = {texts[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: {name} = {texts[name]} is not finite")
    return value


def significant(value, digits=3):
    return f"{value:.{digits}g}"


def modes(found, runs):
    """Rows of the two tables: (label, pd, en, what runs, cells) and (label, cells, limit)."""
    power = [row_value(found, "power", "typ")]
    power += [printed(runs, "lo", corner, "run.log", "power_mw") for corner in CORNERS[1:]]
    mode_rows = [
        ("sleep, supply current", "1", "any", "nothing",
         [f"{significant(row_value(found, 'sleep_current', corner), 2)} uA" for corner in CORNERS]),
        ("standby, supply current", "0", "0",
         "reference branch, pbias replica, keeper, bank dividers, rest follower",
         [f"{row_value(found, 'standby_current', corner):.1f} uA" for corner in CORNERS]),
        ("run, supply power at 64,64", "0", "1", "everything, at amp code 4",
         [f"{significant(value)} mW" for value in power]),
    ]
    transition_rows = [
        ("wake at 64,64, pd falling to every bias node within 5 mV of its standby value",
         [f"{row_value(found, 'wake_time', corner):.0f} ns" for corner in CORNERS], "at most 1 us"),
        ("start-up from standby, en rising to 0.5 Vpp, all caps on, 0 / 70 C",
         [f"{row_value(found, 'startup', corner, 0):.1f} / {row_value(found, 'startup', corner, 70):.1f} ns"
          for corner in CORNERS], "at most 40 ns"),
        ("start-up after a wake at 64,64, en rising to 0.5 Vpp",
         [f"{printed(runs, 'wake', corner, 'post.log', 'start_ns'):.1f} ns" for corner in CORNERS], ""),
    ]
    return mode_rows, transition_rows


# THE TABLES

def table_lines(mode_rows, transition_rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Mode", "     - pd", "     - en", "     - What runs"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, pd, en, what, cells in mode_rows:
        lines += [f"   * - {label}", f"     - {pd}", f"     - {en}", f"     - {what}"]
        lines += [f"     - {cell}" for cell in cells]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Transition"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Limit"]
    for label, cells, limit in transition_rows:
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells] + [f"     - {limit}"]
    return lines


def write_modes(values_path, runs, out_path, root=ROOT):
    mode_rows, transition_rows = modes(read_values(values_path), runs)
    return write_generated("tools/modes_table.py", CONFIG, values_path, out_path,
                           table_lines(mode_rows, transition_rows), root, " and the bench logs beside it")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--out", default=TABLE)
    arguments = parser.parse_args()
    values = os.path.join(ROOT, arguments.values)
    try:
        write_modes(values, os.path.dirname(values), os.path.join(ROOT, arguments.out))
    except TableError as error:
        sys.exit(f"modes_table: {error}")


if __name__ == "__main__":
    main()
