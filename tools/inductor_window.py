import argparse
import math
import os
import sys
from collections import namedtuple

from datasheet_table import CONFIG, ROOT, VALUES, TableError, conditions, load_config, read_values
from datasheet_table import source, write_generated
from model import INDUCTANCE, RESISTANCE, TC1

TABLE = "doc/inductor_window.rst"
ALL_ON = "coverage_all_on"
ALL_OFF = "coverage_all_off"
GROUND_EXAMPLE = 10e-15  # per tank pin

Run = namedtuple("Run", "row corner temperature frequency source")


# THE TANK

def loss_rate(temperature):
    """R / L of the nominal inductor, which an inductor of the same Q shares."""
    return RESISTANCE * (1 + TC1 * (temperature - 27)) / INDUCTANCE


def tank_capacitance(run):
    """Everything across the tank but the inductor's L and R, from omega^2 = 1/(LC) - (R/L)^2."""
    omega = 2 * math.pi * run.frequency
    return 1 / (INDUCTANCE * (omega ** 2 + loss_rate(run.temperature) ** 2))


def inductance_at(run, frequency, ground=0.0):
    """The inductance of the same Q that puts the run at the frequency, with ground F on each pin."""
    omega = 2 * math.pi * frequency
    capacitance = tank_capacitance(run) + ground / 2
    return 1 / (capacitance * (omega ** 2 + loss_rate(run.temperature) ** 2))


def largest_ground(run, frequency):
    """Capacitance to ground per pin that brings the nominal inductor's run down to the frequency."""
    omega = 2 * math.pi * frequency
    room = 1 / (INDUCTANCE * (omega ** 2 + loss_rate(run.temperature) ** 2)) - tank_capacitance(run)
    return 2 * room


# SIGNOFF'S VALUES

def coverage_runs(config, found, name, root=ROOT):
    """Every run of one coverage row at each corner and temperature it is judged at."""
    rows = {row["name"]: row for row in config.get("spec", [])}
    if name not in rows:
        raise TableError(f"the configuration has no row {name}")
    row = rows[name]
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    if not corners:
        raise TableError("the configuration has no [[corner]]")
    entries = found.get(name)
    if not entries:
        raise TableError(f"row {name} is not in the values")

    runs = []
    for corner in row.get("corners", list(corners)):
        for changes in conditions(row):
            values = [entry for entry in entries if entry[0] == corner and entry[1] == changes]
            temperature = dict(changes).get("temp", corners[corner].get("temp", 27))
            if not values:
                raise TableError(f"row {name} has no value at {corner} {temperature:g} C")
            if len(values) > 1:
                raise TableError(f"row {name} has {len(values)} values at {corner} {temperature:g} C")
            _, _, sample, value, unit, netlist = values[0]
            if sample is not None or unit != "GHz":
                raise TableError(f"row {name} at {corner} {temperature:g} C is not one frequency in GHz")
            if value <= 0:
                raise TableError(f"row {name} at {corner} {temperature:g} C: frequency {value:g} GHz")
            runs.append(Run(name, corner, temperature, value * 1e9, source(row, netlist, config, root)))
    return runs


def limit(config, name, bound):
    row = next((row for row in config.get("spec", []) if row["name"] == name), None)
    if row is None or bound not in row or row.get("unit") != "GHz":
        raise TableError(f"row {name} has no {bound} in GHz in the configuration")
    return row[bound] * 1e9


# THE WINDOW

def window(on_runs, off_runs, highest, lowest, ground=0.0):
    """(smallest L, its run, largest L, its run) for which every run meets its row."""
    low, low_run = max((inductance_at(run, highest, ground), run) for run in on_runs)
    high, high_run = min((inductance_at(run, lowest, ground), run) for run in off_runs)
    if low > high:
        at = f" with {ground * 1e15:g} fF to ground per pin" if ground else ""
        raise TableError(f"the window is empty{at}: {ALL_ON} needs at least {low * 1e9:.4f} nH "
                         f"({run_text(low_run)}) and {ALL_OFF} at most {high * 1e9:.4f} nH ({run_text(high_run)})")
    return low, low_run, high, high_run


def ground_limit(off_runs, lowest):
    ground, run = min((largest_ground(run, lowest), run) for run in off_runs)
    if ground < 0:
        raise TableError(f"{ALL_OFF} is under {lowest / 1e9:g} GHz with the nominal inductor "
                         f"({run_text(run)})")
    return ground, run


def run_text(run):
    return f"{run.row} at {run.corner} {run.temperature:g} C, {run.frequency / 1e9:.5g} GHz"


def inward(value, scale, up):
    """Rounded to 1/scale towards the inside of the window, so the stated window never overreaches."""
    rounded = math.ceil(value * scale - 1e-9) if up else math.floor(value * scale + 1e-9)
    return rounded / scale


# THE TABLE

def table_lines(result, ground):
    low, low_run, high, high_run = result["window"]
    ground_max, ground_run = result["ground"]
    low_ground, low_ground_run, high_ground, high_ground_run = result["window_ground"]
    example = f"{ground * 1e15:g} fF"
    cells = [
        ("smallest inductance", f"{inward(low * 1e9, 1e3, True):.3f} nH", low_run),
        ("largest inductance", f"{inward(high * 1e9, 1e3, False):.3f} nH", high_run),
        (f"largest capacitance to ground per pin, {INDUCTANCE * 1e9:g} nH", f"{inward(ground_max * 1e15, 10, False):.1f} fF",
         ground_run),
        (f"smallest inductance, {example} to ground per pin (example)",
         f"{inward(low_ground * 1e9, 1e3, True):.3f} nH", low_ground_run),
        (f"largest inductance, {example} to ground per pin (example)",
         f"{inward(high_ground * 1e9, 1e3, False):.3f} nH", high_ground_run),
    ]
    title = (f"Inductor window, Q = {INDUCTANCE * 2 * math.pi * 2.4e9 / RESISTANCE:.0f} at 2.4 GHz "
             f"and 20 fF across the pins as in cells/inductor.sp")
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Figure", "     - Value", "     - Set by"]
    for figure, value, run in cells:
        lines += [f"   * - {figure}", f"     - {value}", f"     - {run_text(run)}, {run.source}"]
    return lines


def inductor_window(config_path, values_path, ground=GROUND_EXAMPLE, root=ROOT):
    config = load_config(config_path, root)
    found = read_values(values_path)
    on_runs = coverage_runs(config, found, ALL_ON, root)
    off_runs = coverage_runs(config, found, ALL_OFF, root)
    highest = limit(config, ALL_ON, "max")
    lowest = limit(config, ALL_OFF, "min")
    return {
        "window": window(on_runs, off_runs, highest, lowest),
        "ground": ground_limit(off_runs, lowest),
        "window_ground": window(on_runs, off_runs, highest, lowest, ground),
    }


def write_window(config_path, values_path, out_path, ground=GROUND_EXAMPLE, root=ROOT):
    result = inductor_window(config_path, values_path, ground, root)
    write_generated("tools/inductor_window.py", config_path, values_path, out_path,
                    table_lines(result, ground), root)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--out", default=TABLE)
    parser.add_argument("--ground-ff", type=float, default=GROUND_EXAMPLE * 1e15,
                        help="capacitance to ground per tank pin for the example window")
    arguments = parser.parse_args()
    try:
        result = write_window(arguments.config, os.path.join(ROOT, arguments.values),
                              os.path.join(ROOT, arguments.out), arguments.ground_ff * 1e-15)
    except TableError as error:
        sys.exit(f"inductor_window: {error}")
    low, _, high, _ = result["window"]
    print(f"inductor_min_nh = {inward(low * 1e9, 1e3, True):.3f}")
    print(f"inductor_max_nh = {inward(high * 1e9, 1e3, False):.3f}")


if __name__ == "__main__":
    main()
