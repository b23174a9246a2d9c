import argparse
import csv
import json
import os
import sys

import numpy as np

from freq import (WaveformError, frequency, frequency_settle_time, read_wrdata,
                  rising_crossings)
from model import FINE_CODES, landing_fine, model_frequency
from signoff_runs import CONFIG, run_folder, simulate

# codes of benches/hop.sp
COARSE_FROM = 63
FINE_FROM = 110
COARSE_TO = 64

FINE_STEP = 71.51e3         # Hz, the track bench's mean step at typ; make hop takes the model's
STEP_ERROR = 0.00921        # the model bench's step error at typ
LANDING_STEPS = 2           # fine steps allowed besides the model's error
HALF_PERIOD_LIMIT = 0.10
SETTLE_TOLERANCE = 40e-6
PLATE_TOLERANCE = 10e-3     # V, as the plate record reads its settling
PLATE_RATING = 1.5          # V, the lv devices' rating
EXCURSION_CYCLES = 4
FINAL_CYCLES = 40
BEFORE_WINDOW = 3e-9        # the start's own mode has decayed by then
BITS = 7
OFF_PLATES = range(6)


# CODES FROM THE PINS

def code_columns():
    return [f"{name}{bit}" for name in ("coarse", "fine") for bit in range(BITS)]


def required_columns():
    plates = [f"plate_{side}{bit}" for bit in OFF_PLATES for side in "pn"]
    return ["time", "vd"] + code_columns() + plates


def logic_high(wave):
    """Highest level on any code pin over the record, which is vdd through the 1 kohm."""
    high = max(wave[name].max() for name in code_columns())
    if high < 0.5:
        raise WaveformError(f"no code pin rises above {high:.3f} V")
    return high


def pin_code(wave, name, index):
    """Code that the pins name0..name6 carry at one sample, each bit read at half of vdd."""
    threshold = 0.5 * logic_high(wave)
    return sum(1 << bit for bit in range(BITS) if wave[f"{name}{bit}"][index] > threshold)


def edge_time(time, value, min_swing=0.5):
    """First time value passes halfway between its first and last sample."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    swing = value[-1] - value[0]
    if abs(swing) < min_swing:
        raise WaveformError(f"no edge: the signal moves by {swing:g}")
    crossings = rising_crossings(time, np.sign(swing) * (value - value[0]), level=0.5 * abs(swing))
    if len(crossings) == 0:
        raise WaveformError("no edge")
    return float(crossings[0])


def hop_time(wave):
    """Earliest edge on any code pin that changes."""
    swing = 0.5 * logic_high(wave)
    edges = []
    for name in code_columns():
        value = wave[name]
        if abs(value[-1] - value[0]) > swing:
            edges.append(edge_time(wave["time"], value, swing))
    if not edges:
        raise WaveformError("no code pin changes in the record")
    return min(edges)


# HALF-PERIODS

def half_periods(time, value):
    """Start and length of every half-cycle between interpolated zero crossings."""
    value = np.asarray(value, dtype=float)
    crossings = np.sort(np.concatenate([rising_crossings(time, value),
                                        rising_crossings(time, -value)]))
    if len(crossings) < 3:
        raise WaveformError(f"{len(crossings)} zero crossings, three needed")
    return crossings[:-1], np.diff(crossings)


def neighbour_spread(lengths):
    """Largest ratio less one between a half-period and the next, with the index of the pair."""
    lengths = np.asarray(lengths, dtype=float)
    if len(lengths) < 2 or np.any(lengths <= 0):
        raise WaveformError("two or more positive half-periods needed")
    ratio = np.maximum(lengths[1:], lengths[:-1]) / np.minimum(lengths[1:], lengths[:-1]) - 1
    index = int(np.argmax(ratio))
    return float(ratio[index]), index


# FREQUENCY AGAINST TIME

def cycle_frequency(time, value, average):
    """Frequency over each run of average whole cycles, at the middle of the run."""
    crossings = rising_crossings(time, value)
    if len(crossings) <= average:
        raise WaveformError(f"{len(crossings)} rising crossings, {average + 1} needed")
    spans = crossings[average:] - crossings[:-average]
    return 0.5 * (crossings[average:] + crossings[:-average]), average / spans


def final_frequency(time, value, cycles=FINAL_CYCLES):
    """Mean frequency over the last whole cycles of a record."""
    crossings = rising_crossings(time, value)
    if len(crossings) <= cycles:
        raise WaveformError(f"{len(crossings)} rising crossings, {cycles + 1} needed")
    return cycles / (crossings[-1] - crossings[-1 - cycles])


def excursion(times, frequencies, reference, after):
    """Largest relative departure from reference at or after a time, signed, with its time."""
    times = np.asarray(times, dtype=float)
    keep = times >= after
    if not np.any(keep):
        raise WaveformError(f"no frequency reading after {after:g} s")
    departure = np.asarray(frequencies, dtype=float)[keep] / reference - 1
    index = int(np.argmax(np.abs(departure)))
    return float(departure[index]), float(times[keep][index])


def landing_steps(before, after, step):
    """Change of frequency across the hop in fine steps, positive upwards."""
    if step <= 0:
        raise ValueError("the fine step must be positive")
    return (after - before) / step


def landing_limit(codes_moved, step_error, steps=LANDING_STEPS):
    """Fine steps a landing may miss by: a fixed allowance and the model's error on the codes moved."""
    if step_error < 0:
        raise ValueError("the step error must not be negative")
    return steps + step_error * abs(codes_moved)


# PLATE LEVELS

def cycle_means(time, value, crossings):
    """Mean of value over each interval between successive crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < 2:
        raise WaveformError("two or more crossings needed")
    if crossings[0] < time[0] or crossings[-1] > time[-1]:
        raise WaveformError("crossings outside the record")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    at = np.interp(crossings, time, integral)
    return np.diff(at) / np.diff(crossings)


def level_settle_time(starts, levels, tolerance, after, final_count=FINAL_CYCLES):
    """Time from after until levels stay within tolerance of the mean of the last final_count."""
    starts = np.asarray(starts, dtype=float)
    levels = np.asarray(levels, dtype=float)
    keep = starts >= after
    starts, levels = starts[keep], levels[keep]
    if len(levels) < 2 * final_count:
        raise WaveformError(f"{len(levels)} readings after {after:g} s, {2 * final_count} needed")
    final = levels[-final_count:].mean()
    outside = np.nonzero(np.abs(levels - final) > tolerance)[0]
    if len(outside) == 0:
        return starts[0] - after
    last = outside[-1]
    if last >= len(levels) - final_count:
        raise WaveformError(f"level not within {tolerance:g} of its final value before the end")
    return starts[last + 1] - after


# ONE RUN

def analyse(wave, fine_step=FINE_STEP, step_error=STEP_ERROR):
    missing = [name for name in required_columns() if name not in wave]
    if missing:
        raise WaveformError(f"the record has no {', '.join(missing)}")
    time, vd = wave["time"], wave["vd"]
    hop = hop_time(wave)
    first, last = 0, len(time) - 1
    codes = {
        "coarse_before": pin_code(wave, "coarse", first), "fine_before": pin_code(wave, "fine", first),
        "coarse_after": pin_code(wave, "coarse", last), "fine_after": pin_code(wave, "fine", last),
    }
    flipped = bin(codes["coarse_before"] ^ codes["coarse_after"]).count("1")

    # settled frequency each side of the hop
    before_keep = (time >= hop - BEFORE_WINDOW) & (time < hop)
    before = frequency(time[before_keep], vd[before_keep], min_cycles=5)
    bench_keep = time < hop
    bench_window = frequency(time[bench_keep], vd[bench_keep])
    after = final_frequency(time, vd)
    codes_moved = codes["fine_after"] - codes["fine_before"]
    landing = landing_steps(before, after, fine_step)
    limit = landing_limit(codes_moved, step_error)

    # the tank keeps running: half periods of tp - tn, not of the buffered outputs
    starts, lengths = half_periods(time, vd)
    spread, pair = neighbour_spread(lengths)
    near = (starts >= hop - 2e-9) & (starts <= hop + 10e-9)
    spread_near, _ = neighbour_spread(lengths[near])

    # excursion and settling
    centres, frequencies = cycle_frequency(time, vd, EXCURSION_CYCLES)
    largest, largest_at = excursion(centres, frequencies, before, hop)
    try:
        settle = frequency_settle_time(time, vd, SETTLE_TOLERANCE, hop)
    except WaveformError as error:
        settle = None
        settle_note = str(error)
    else:
        settle_note = ""

    # off plates of the bits that turn off
    crossings = rising_crossings(time, vd)
    plate_levels = {}
    plate_settle = {}
    for bit in OFF_PLATES:
        level = 0.5 * (cycle_means(time, wave[f"plate_p{bit}"], crossings)
                       + cycle_means(time, wave[f"plate_n{bit}"], crossings))
        plate_levels[bit] = level
        try:
            plate_settle[bit] = level_settle_time(crossings[:-1], level, PLATE_TOLERANCE, hop)
        except WaveformError:
            plate_settle[bit] = None
    after_hop = time >= hop
    plate_peak = max(wave[f"plate_{side}{bit}"][after_hop].max() for bit in OFF_PLATES for side in "pn")

    return {
        "time": time, "hop": hop, "codes": codes, "flipped": flipped, "run_end": float(time[-1]),
        "before": before, "bench_window": bench_window, "after": after,
        "codes_moved": codes_moved, "landing": landing, "limit": limit,
        "fine_step": fine_step, "step_error": step_error,
        "spread": spread, "spread_at": float(starts[pair + 1]), "spread_near": spread_near,
        "half_cycles": len(lengths),
        "excursion": largest, "excursion_at": largest_at,
        "centres": centres, "frequencies": frequencies,
        "settle": settle, "settle_note": settle_note,
        "plate_starts": crossings[:-1], "plate_levels": plate_levels, "plate_settle": plate_settle,
        "plate_peak": float(plate_peak),
    }


# RECORD

def analysis_seconds(path):
    """The measured transient's analysis time, as ngspice's rusage prints it last in the log."""
    seconds = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("Total analysis time (seconds) ="):
                seconds = float(line.split("=")[1])
    if seconds is None:
        raise WaveformError(f"{path}: no analysis time")
    return seconds


def verdict(met):
    return "met" if met else "missed"


def table_rows(result):
    hop = result["hop"]
    settle = result["settle"]
    rows = [
        ["hop_ns", f"{hop * 1e9:.3f}", "ns", "", ""],
        ["coarse_bits_flipped", result["flipped"], "", "7", verdict(result["flipped"] == BITS)],
        ["f_before_ghz", f"{result['before'] / 1e9:.6f}",
         "GHz", f"whole cycles over {BEFORE_WINDOW * 1e9:.0f} ns before the hop", ""],
        ["f_before_1ns_ghz", f"{result['bench_window'] / 1e9:.6f}", "GHz", "from 1 ns to the hop", ""],
        ["f_after_ghz", f"{result['after'] / 1e9:.6f}", "GHz", f"last {FINAL_CYCLES} cycles", ""],
        ["fine_codes_moved", result["codes_moved"], "", "", ""],
        ["landing_source", "model" if result.get("model_fine", False) else "given", "",
         "model: nearest model frequency at coarse 64", ""],
        ["model_miss_fine_steps", f"{result.get('model_miss', float('nan')):+.2f}", "steps",
         "the model's own frequency change across the hop", ""],
        ["landing_fine_steps", f"{result['landing']:+.2f}",
         f"steps of {result['fine_step'] / 1e3:.1f} kHz",
         f"within {result['limit']:.2f} ({LANDING_STEPS} + {result['step_error']:g} x {abs(result['codes_moved'])})",
         verdict(abs(result["landing"]) <= result["limit"])],
        ["excursion_ppm", f"{result['excursion'] * 1e6:+.0f}", "ppm",
         f"{EXCURSION_CYCLES}-cycle mean against f_before, at {result['excursion_at'] * 1e9:.2f} ns", ""],
        ["excursion_fine_steps", f"{result['excursion'] * result['before'] / result['fine_step']:+.1f}",
         "steps", "", ""],
        ["settle_40ppm_ns", f"{settle * 1e9:.1f}" if settle is not None else "not settled",
         "ns", "from the hop, within 40 ppm of f_after", result["settle_note"]],
        ["half_period_spread_pct", f"{result['spread'] * 100:.2f}", "%",
         f"at most {HALF_PERIOD_LIMIT * 100:.0f}, worst at {result['spread_at'] * 1e9:.2f} ns",
         verdict(result["spread"] <= HALF_PERIOD_LIMIT)],
        ["half_period_spread_hop_pct", f"{result['spread_near'] * 100:.2f}", "%",
         "from 2 ns before to 10 ns after the hop", verdict(result["spread_near"] <= HALF_PERIOD_LIMIT)],
        ["half_cycles", result["half_cycles"], "", "", ""],
    ]
    if "analysis_s" in result:
        rows.append(["run_analysis_s", f"{result['analysis_s']:.0f}", "s",
                     "the measured transient alone, ngspice rusage, one thread", ""])
    for bit in OFF_PLATES:
        value = result["plate_settle"][bit]
        level = result["plate_levels"][bit][-FINAL_CYCLES:].mean()
        rows.append([f"plate{bit}_settle_10mv_ns", f"{value * 1e9:.1f}" if value is not None else "not settled",
                     "ns", f"from the hop, cycle mean of both sides within 10 mV of {level:.4f} V", ""])
    rows.append(["plate_peak_v", f"{result['plate_peak']:.3f}", "V",
                 f"at most {PLATE_RATING}, off plates after the hop", verdict(result["plate_peak"] <= PLATE_RATING)])
    return rows


def write_table(path, result, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/hop.py (make hop); {source}\n")
        writer = csv.writer(handle)
        writer.writerow(["figure", "value", "unit", "limit or note", "result"])
        writer.writerows(table_rows(result))


def plot(path, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hop = result["hop"]
    figure, (whole, near, plates) = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 3, 2]})
    since = (result["centres"] - hop) * 1e9
    change = result["frequencies"] / result["before"] - 1
    steps = change * result["before"] / result["fine_step"]
    whole.plot(since, change * 100, linewidth=0.8)
    whole.set_ylabel("f / f_before - 1 (%)")

    landing = result["landing"]
    band = SETTLE_TOLERANCE * result["after"] / result["fine_step"]
    near.plot(since, steps, linewidth=0.8, label=f"{EXCURSION_CYCLES}-cycle mean")
    near.axhline(landing, color="C1", linestyle="--", linewidth=0.8,
                 label=f"settled after the hop, {landing:+.2f} steps")
    near.axhspan(landing - band, landing + band, color="C1", alpha=0.15, label="40 ppm")
    near.axhspan(-result["limit"], result["limit"], color="C2", alpha=0.1,
                 label=f"landing limit, {result['limit']:.2f} steps")
    near.axhline(0, color="grey", linewidth=0.6)
    near.set_ylim(min(-result["limit"], landing) - 3, max(result["limit"], landing) + 5)
    near.set_ylabel(f"f - f_before\n(steps of {result['fine_step'] / 1e3:.1f} kHz)")
    near.legend(fontsize=7, loc="lower right")

    for bit in OFF_PLATES:
        plates.plot((result["plate_starts"] - hop) * 1e9, result["plate_levels"][bit], linewidth=0.8,
                    label=f"bit {bit}")
    plates.set_ylabel("off plate, cycle mean (V)")
    plates.set_xlabel("time from the hop (ns)")
    plates.legend(fontsize=7, ncol=6, loc="lower right")
    for axes in (whole, near, plates):
        axes.grid(alpha=0.3)
        axes.axvline(0, color="grey", linestyle=":", linewidth=0.8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def model_landing(parameters, fine_after=None):
    """The model's landing code, or the given one, with the model's step there and its own miss."""
    if fine_after is None:
        fine_after = landing_fine(parameters, COARSE_FROM, FINE_FROM, COARSE_TO)
    if not 1 <= fine_after <= FINE_CODES - 1:
        raise WaveformError(f"fine {fine_after} leaves no step on either side")
    step = 0.5 * (model_frequency(parameters, COARSE_TO, fine_after - 1)
                  - model_frequency(parameters, COARSE_TO, fine_after + 1))
    miss = (model_frequency(parameters, COARSE_TO, fine_after)
            - model_frequency(parameters, COARSE_FROM, FINE_FROM)) / step
    return fine_after, step, miss


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fine-after", type=int, help="fine code after the hop; the model's by default")
    parser.add_argument("--step-error", type=float, default=STEP_ERROR)
    parser.add_argument("--table", action="store_true", help="read the existing runs, simulate nothing")
    parser.add_argument("--run", help="read this hop run folder instead of signoff's")
    parser.add_argument("--out", default="doc/hop_typ", help="table and plot, without .csv and .png")
    parser.add_argument("-j", "--jobs", type=int, help="cores for signoff sim; every core by default")
    args = parser.parse_args()

    # landing code and fine step from the model
    if not args.table:
        simulate("model_sweep", jobs=args.jobs)
    try:
        with open(os.path.join(run_folder("model_sweep"), "parameters.json")) as handle:
            parameters = json.load(handle)
        fine_after, fine_step, model_miss = model_landing(parameters, args.fine_after)
    except (OSError, ValueError, KeyError, WaveformError) as error:
        sys.exit(f"hop: model parameters: {error}")

    where = f"fine_after={fine_after}"
    if not args.table:
        simulate("hop", where, jobs=args.jobs)
    folder = args.run or run_folder("hop", f"fine_after={float(fine_after)}")
    try:
        wave = read_wrdata(os.path.join(folder, "hop.txt"))
        result = analyse(wave, fine_step, args.step_error)
        result["analysis_s"] = analysis_seconds(os.path.join(folder, "run.log"))
    except (OSError, WaveformError) as error:
        sys.exit(f"hop: {error}")
    codes = result["codes"]
    expected = {"coarse_before": COARSE_FROM, "fine_before": FINE_FROM, "coarse_after": COARSE_TO,
                "fine_after": fine_after}
    if codes != expected:
        sys.exit(f"hop: the run's pins read {codes}, not {expected}")
    result["model_fine"] = args.fine_after is None
    result["model_miss"] = model_miss

    hop_text = (f"{COARSE_FROM},{FINE_FROM} to {COARSE_TO},{fine_after} at {result['hop'] * 1e9:.1f} ns")
    source = (f"signoff sim {CONFIG} hop --corner typ --at {where}; typ corner, "
              f"extracted fine array; hop {hop_text}, run to {result['run_end'] * 1e9:.0f} ns at 1.5 ps")
    write_table(args.out + ".csv", result, source)
    plot(args.out + ".png", result, f"coarse hop {hop_text}, typ corner, extracted fine array (make hop)")
    for row in table_rows(result):
        print(f"{row[0]}: {row[1]} {row[2]} {row[4]}".rstrip())


if __name__ == "__main__":
    main()
