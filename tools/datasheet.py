import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from freq import WaveformError, mean_step, rollover_steps, steps_in_lsb, worst_steps

CONFIG = "signoff/haltank.toml"
LIMITS = "signoff/haltank.limits.toml"
BENCH = "model_datasheet"
RUNS = "build/datasheet"
TRANSISTORS = "doc/sweep_typ.csv"
SWEEP_TABLE = "doc/model_sweep_typ.csv"
DNL_TABLE = "doc/model_dnl_typ.csv"
SWEEP_PLOT = "doc/model_typ.png"
DNL_PLOT = "doc/model_dnl_typ.png"

SAMPLES = 20
CODES = 128
MID = 64
RUN_HEADER = ["sweep", "coarse", "fine", "f_ghz", "step_lsb"]
ORIGIN = ("Verilog-A model at typ with its parameters from bank runs on the extracted fine array, "
          "each frequency from the model's own transient over 5 to 15 ns")


class DatasheetError(ValueError):
    pass


# RUNS

def signoff_sim(folder, samples=0, cores=None):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "typ", "--out", folder]
    if samples:
        command += ["--samples", str(samples), "--seed", "0"]
    if cores:
        command += ["-j", str(cores)]
    print(" ".join(command), flush=True)
    return subprocess.Popen(command)


def simulate(cores):
    """The nominal run and the mismatch samples side by side, each in its own output folder."""
    jobs = [signoff_sim(os.path.join(RUNS, "nominal"), cores=1),
            signoff_sim(os.path.join(RUNS, "samples"), SAMPLES, max(1, cores - 1))]
    failed = [job.args for job in jobs if job.wait() != 0]
    if failed:
        sys.exit(f"datasheet: {' '.join(failed[0])} failed")


def nominal_table():
    return os.path.join(RUNS, "nominal", "spec", BENCH, "typ", "datasheet.csv")


def sample_table(seed):
    return os.path.join(RUNS, "samples", "spec", BENCH, f"typ_sample_{seed}", "datasheet.csv")


# READING

def read_run(path):
    """Sweeps of one run's datasheet.csv by (sweep, held code), in Hz, every code present once."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != RUN_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(RUN_HEADER)}")

    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(RUN_HEADER) or row[0] not in ("coarse", "fine"):
            raise DatasheetError(f"{path}:{number}: unreadable row {','.join(row)!r}")
        try:
            coarse, fine, value = int(row[1]), int(row[2]), float(row[3]) * 1e9
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable number in {','.join(row)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}:{number}: frequency {row[3]}")
        code, held = (coarse, fine) if row[0] == "coarse" else (fine, coarse)
        sweep = found.setdefault((row[0], held), {})
        if code in sweep or not 0 <= code < CODES:
            raise DatasheetError(f"{path}:{number}: code {code} repeated or out of range")
        sweep[code] = value

    if not found:
        raise DatasheetError(f"{path}: no sweeps")
    for (name, held), sweep in found.items():
        if len(sweep) != CODES:
            raise DatasheetError(f"{path}: {name} sweep at {held} has {len(sweep)} of {CODES} codes")
    return {key: np.array([sweep[code] for code in range(CODES)]) for key, sweep in found.items()}


def check_sweeps(path, found, expected):
    if sorted(found) != sorted(expected):
        raise DatasheetError(f"{path}: sweeps {sorted(found)}, expected {sorted(expected)}")


def read_transistors(path):
    """Coarse and fine points of the transistor sweeps in doc/sweep_typ.csv, in Hz."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    points = {"coarse": [], "fine": []}
    for row in rows:
        if row.get("sweep") in points:
            try:
                code = int(row["coarse" if row["sweep"] == "coarse" else "fine"])
                points[row["sweep"]].append((code, float(row["f_ghz"]) * 1e9))
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable row {row}") from None
    for name, found in points.items():
        if len(found) < 2:
            raise DatasheetError(f"{path}: {len(found)} points in the {name} sweep")
    return {name: sorted(found) for name, found in points.items()}


def rollover_bounds(path=LIMITS):
    """The specification's smallest and largest rollover step in LSB."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    bounds = {row["figure"]: row for row in rows}
    try:
        return bounds["fine_dnl.rollover_min_lsb"]["min"], bounds["fine_dnl.rollover_max_lsb"]["max"]
    except KeyError as missing:
        raise DatasheetError(f"{path}: no rollover bound ({missing.args[0]})") from None


# FIGURES

def fine_summary(frequencies):
    """Track step and the worst steps and rollovers of one fine sweep, steps in mean LSB."""
    low, high = worst_steps(frequencies)
    rollovers = rollover_steps(frequencies)
    return {
        "track_step_khz": mean_step(frequencies[0], frequencies[-1], len(frequencies) - 1) / 1e3,
        "step_min_lsb": low,
        "step_max_lsb": high,
        "rollover_min_lsb": float(rollovers.min()),
        "rollover_max_lsb": float(rollovers.max()),
    }


# TABLES

def write_sweep_table(path, nominal):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/datasheet.py (make datasheet); {ORIGIN}, no mismatch\n")
        writer = csv.writer(handle)
        writer.writerow(["sweep", "coarse", "fine", "f_ghz"])
        for (name, held), values in nominal.items():
            for code, value in enumerate(values):
                coarse, fine = (code, held) if name == "coarse" else (held, code)
                writer.writerow([name, coarse, fine, f"{value / 1e9:.9f}"])


def write_dnl_table(path, nominal, samples):
    names = list(fine_summary(nominal).keys())
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/datasheet.py (make datasheet); {ORIGIN}, fine range at coarse 64, "
                     f"the nominal run and {len(samples)} mismatch samples (seeds 1 to {len(samples)}); "
                     f"steps in mean LSB, step_N from fine code N-1 to N\n")
        writer = csv.writer(handle)
        writer.writerow(["sample"] + names + [f"step_{code}" for code in range(1, CODES)])
        for label, values in [("nominal", nominal)] + list(samples.items()):
            summary = fine_summary(values)
            writer.writerow([label] + [f"{summary[name]:.4f}" for name in names]
                            + [f"{step:.4f}" for step in steps_in_lsb(values)])


# PLOTS

def plot_sweeps(path, nominal, transistors):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    coarse = nominal["coarse", MID]
    left.plot(range(CODES), coarse / 1e9, "-", linewidth=1, label="model, fine 64")
    left.plot(*zip(*[(code, value / 1e9) for code, value in transistors["coarse"]]), "o",
              markersize=3, color="black", label="transistors (make results)")
    left.set_xlabel("coarse code")
    left.set_ylabel("frequency (GHz)")
    left.legend(fontsize=7)

    # Each fine sweep is drawn against its own fine code 0, since the three lie 200 MHz apart.
    for held in (0, MID, CODES - 1):
        values = nominal["fine", held]
        right.plot(range(CODES), (values - values[0]) / 1e6, "-", linewidth=1,
                   label=f"model, coarse {held} ({values[0] / 1e9:.4f} GHz at 0)")
    base = transistors["fine"][0][1]
    right.plot(*zip(*[(code, (value - base) / 1e6) for code, value in transistors["fine"]]), "o",
               markersize=3, color="black", label=f"transistors, coarse 64 ({base / 1e9:.4f} GHz at 0)")
    right.set_xlabel("fine code")
    right.set_ylabel("change from fine code 0 (MHz)")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle("haltank model, typ corner, extracted fine array (make datasheet)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_dnl(path, nominal, samples, bounds):
    figure, axes = plt.subplots(figsize=(8, 3.2))
    codes = np.arange(1, CODES)
    rollovers = codes[7::8]
    for index, values in enumerate(samples.values()):
        steps = steps_in_lsb(values)
        axes.plot(codes, steps, "-", linewidth=0.5, alpha=0.6, color="tab:blue",
                  label=None if index else f"{len(samples)} mismatch samples")
        axes.plot(rollovers, rollover_steps(values), "o", markersize=2.5, color="tab:orange",
                  label=None if index else "rollover steps")
    axes.plot(codes, steps_in_lsb(nominal), "-", linewidth=1, color="black", label="no mismatch")
    for bound in bounds:
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1)
    axes.text(1, bounds[0] + 0.03, f"rollover bounds {bounds[0]:g} and {bounds[1]:g} LSB", fontsize=7,
              color="tab:red")
    axes.set_xlim(0, CODES)
    axes.set_ylim(0, 2)
    axes.set_xlabel("fine code (step from the code below)")
    axes.set_ylabel("step (mean LSB)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    axes.set_title("haltank model, fine steps at coarse 64, typ corner, extracted fine array (make datasheet)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="model sweeps and fine steps at typ")
    parser.add_argument("--reread", action="store_true", help="rewrite the tables and plots from the runs in "
                        + RUNS)
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="simulations at once, the nominal run included")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    if not args.reread:
        simulate(args.jobs)

    try:
        nominal = read_run(nominal_table())
        check_sweeps(nominal_table(), nominal, [("coarse", MID)] + [("fine", held) for held in (0, MID, CODES - 1)])
        samples = {}
        for seed in range(1, SAMPLES + 1):
            found = read_run(sample_table(seed))
            check_sweeps(sample_table(seed), found, [("fine", MID)])
            samples[seed] = found["fine", MID]
        transistors = read_transistors(TRANSISTORS)
        bounds = rollover_bounds()

        write_sweep_table(SWEEP_TABLE, nominal)
        write_dnl_table(DNL_TABLE, nominal["fine", MID], samples)
        plot_sweeps(SWEEP_PLOT, nominal, transistors)
        plot_dnl(DNL_PLOT, nominal["fine", MID], samples, bounds)
    except (OSError, DatasheetError, WaveformError) as error:
        sys.exit(f"datasheet: {error}")

    # SUMMARY
    coarse = nominal["coarse", MID]
    print(f"coarse_range_ghz = {coarse[0] / 1e9:.4f} to {coarse[-1] / 1e9:.4f}")
    for held in (0, MID, CODES - 1):
        print(f"track_step_coarse{held}_khz = {fine_summary(nominal['fine', held])['track_step_khz']:.3f}")
    summaries = {seed: fine_summary(values) for seed, values in samples.items()}
    for name, pick in [("step_min_lsb", min), ("rollover_min_lsb", min), ("step_max_lsb", max),
                       ("rollover_max_lsb", max)]:
        seed = pick(summaries, key=lambda seed: summaries[seed][name])
        print(f"{name} = {summaries[seed][name]:.4f} (seed {seed} of {SAMPLES})")


if __name__ == "__main__":
    main()
