import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from freq import WaveformError, frequency, mean_step, read_wrdata
from freq import rollover_steps, steps_in_lsb, worst_steps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 128
FINE_CODES = 127
MID = 64

# INDUCTOR
# The model's own defaults, those of cells/inductor.sp
INDUCTANCE = 6e-9
RESISTANCE = 9.05
TC1 = 3.9e-3

# MODEL TRANSIENTS
# One settling run finds the model's amplitude. Every code then starts at that amplitude,
# with the inductor's current at zero, and is read over 5 to 15 ns.
MODEL_STEP = 1e-12
MODEL_SETTLE = 40e-9
MODEL_STOP = 15e-9
MODEL_READ = 5e-9

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|no such vector|unable to open|"
                        r"undefined parameter|simulation\(s\) aborted", re.I)
TABLE_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")
SCALAR = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


# NGSPICE

def signoff_files():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run this through signoff") from None


def deck_text(title, body, params=()):
    header, netlist, _ = signoff_files()
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in params]
    return "\n".join(lines + [body, ".end", ""])


def start(folder, name, text):
    """Start ngspice on a deck in its own folder; wait with finish()."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish(job):
    process, log = job
    code = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if code != 0 or bad:
        raise ModelError(f"ngspice failed in {log.name}: {bad[0] if bad else f'exit code {code}'}")
    return text


def run(folder, name, text):
    return finish(start(folder, name, text))


def read_table(path, rows):
    """Columns of an ngspice print table with an index column, all rows present."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = TABLE_ROW.match(line)
            if match:
                values[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(values) != list(range(rows)):
        raise ModelError(f"{path}: {len(values)} of {rows} rows")
    return [values[index] for index in range(rows)]


def read_scalars(path, names):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = SCALAR.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


# PARAMETER RUNS

def probe_top_level(path=os.path.join(ROOT, "cells", "haltank.sp")):
    """The top level with a 1 A test current across the tank and an ammeter in the tail."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    if not lines[0].startswith(".subckt haltank "):
        raise ModelError(f"{path} does not begin with the haltank subcircuit")
    body = 1
    while lines[body].startswith("+"):
        body += 1
    cores = [index for index, line in enumerate(lines) if line.split()[:1] == ["xcore"]]
    if len(cores) != 1 or lines[cores[0]].split()[3] != "tail":
        raise ModelError(f"{path} has no single core instance on the tail node")
    words = lines[cores[0]].split()
    words[3] = "tail_core"
    lines[cores[0]] = " ".join(words)
    lines[body:body] = ["itest_probe tn tp dc 0 ac 1", "vtail_probe tail tail_core 0"]
    return "\n".join(lines)


def parameters(folder):
    """Every model parameter at the corner: the banks per code and the tank less its banks."""
    if "SIGNOFF_TEMP" not in os.environ:
        raise ModelError("SIGNOFF_TEMP is not set")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "haltank_probe.sp"), "w") as handle:
        handle.write(probe_top_level())
    run(folder, "fixed", deck_text("model parameters, tank less its banks",
                                   ".include benches/model_fixed.sp"))
    fixed = read_scalars(os.path.join(folder, "fixed.txt"),
                         ["common", "tail", "capacitance", "conductance"])

    level = [("tank_dc", f"{fixed['common']:.6f}")]
    jobs = {bank: start(folder, bank, deck_text(f"model parameters, {bank} bank",
                                                f".include benches/model_{bank}.sp", level))
            for bank in ("coarse", "fine")}
    for job in jobs.values():
        finish(job)
    banks = {bank: read_table(os.path.join(folder, f"bank_{bank}.txt"), CODES) for bank in jobs}

    coarse = [capacitance for capacitance, _ in banks["coarse"]]
    fine = [capacitance for capacitance, _ in banks["fine"]]
    conductance = fixed["conductance"]
    if fixed["tail"] <= 0:
        raise ModelError(f"tail current {fixed['tail']:g} A at the operating point")
    if conductance >= 0:
        raise ModelError(f"no net negative conductance at the operating point ({conductance:g} S)")
    result = {
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "common_v": fixed["common"],
        "c_fixed": fixed["capacitance"] - coarse[MID] - fine[MID],
        "c_coarse": coarse,
        "c_fine": fine,
        "g_net": conductance,
        "i_max": fixed["tail"],
        "v_k": fixed["tail"] / -conductance,
    }
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    return result


# THE MODEL

def model_frequencies(parameters, pairs, folder):
    """Frequency of the model at each (coarse, fine), from its own transients."""
    values = [("c_fixed", parameters["c_fixed"]), ("i_max", parameters["i_max"]),
              ("v_k", parameters["v_k"])]
    lines = [".include benches/model_tank.sp", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]
    lines += [f"alterparam {name}={value:.9e}" for name, value in values]

    def one_run(coarse, fine, stop, start, name):
        return [f"alterparam c_coarse={parameters['c_coarse'][coarse]:.9e}",
                f"alterparam c_fine={parameters['c_fine'][fine]:.9e}",
                "reset",
                f"tran {MODEL_STEP:g} {stop:g} {start:g} {MODEL_STEP:g} uic",
                "let vd = v(tp) - v(tn)", f"wrdata {name} vd", "destroy"]

    settle = os.path.join(folder, "model_settle")
    os.makedirs(settle, exist_ok=True)
    first = pairs[0]
    text = "\n".join(lines + one_run(*first, MODEL_SETTLE, MODEL_SETTLE - 10e-9, "settle.txt")
                     + [".endc"])
    run(settle, "model", deck_text("haltank model, settling run", text))
    wave = read_wrdata(os.path.join(settle, "settle.txt"))
    amplitude = 0.5 * (wave["vd"].max() - wave["vd"].min())

    lines.append(f"alterparam kick={amplitude:.6f}")
    for index, (coarse, fine) in enumerate(pairs):
        lines += one_run(coarse, fine, MODEL_STOP, 0, f"model{index}.txt")
    run(folder, "model", deck_text("haltank model at each code", "\n".join(lines + [".endc"])))

    result = []
    for index in range(len(pairs)):
        path = os.path.join(folder, f"model{index}.txt")
        wave = read_wrdata(path)
        result.append(frequency(wave["time"], wave["vd"], start=MODEL_READ))
        os.remove(path)
    return result, amplitude


def model_frequency(parameters, coarse, fine):
    """The model's frequency from its equation, with the inductor's pull and no limiting."""
    capacitance = parameters["c_fixed"] + parameters["c_coarse"][coarse] + parameters["c_fine"][fine]
    resistance = RESISTANCE * (1 + TC1 * (parameters["temperature"] - 27))
    return math.sqrt(1 / (INDUCTANCE * capacitance) - (resistance / INDUCTANCE) ** 2) / (2 * math.pi)


def landing_fine(parameters, coarse_from, fine_from, coarse_to):
    """Fine code at coarse_to whose model frequency is nearest that of (coarse_from, fine_from)."""
    target = model_frequency(parameters, coarse_from, fine_from)
    return min(range(CODES), key=lambda fine: abs(model_frequency(parameters, coarse_to, fine) - target))


# THE TRANSISTORS

def transistor_frequencies(pairs, folder):
    """The oscillator at each (coarse, fine) with the settled start, side by side, one thread each."""
    jobs = []
    for coarse, fine in pairs:
        where = os.path.join(folder, f"osc_{coarse}_{fine}")
        params = [("amp", 4), ("coarse", coarse), ("fine", fine), ("en_at", -1)]
        jobs.append((where, start(where, "osc", deck_text(f"haltank at {coarse},{fine}",
                                                          ".include benches/osc_start.sp", params))))
    result = []
    for where, job in jobs:
        finish(job)
        wave = read_wrdata(os.path.join(where, "osc0.txt"))
        result.append(frequency(wave["time"], wave["vd"]))
    return result


# BENCHES

def print_parameters(parameters):
    print(f"c_fixed_ff = {parameters['c_fixed'] * 1e15:.4f}")
    print(f"g_net_ms = {parameters['g_net'] * 1e3:.4f}")
    print(f"i_max_ma = {parameters['i_max'] * 1e3:.4f}")
    print(f"v_k_v = {parameters['v_k']:.4f}")
    print(f"tank_common_v = {parameters['common_v']:.4f}")


def agreement():
    """The model against the transistors at coarse 64, fine 0 and 127."""
    folder = signoff_files()[2]
    pairs = [(MID, 0), (MID, FINE_CODES)]
    found = parameters(folder)
    model, amplitude = model_frequencies(found, pairs, folder)
    circuit = transistor_frequencies(pairs, folder)
    model_step = mean_step(model[0], model[1], FINE_CODES)
    circuit_step = mean_step(circuit[0], circuit[1], FINE_CODES)
    print_parameters(found)
    print(f"model_amplitude_v = {amplitude:.4f}")
    print(f"model_f_ghz = {model[0] / 1e9:.6f}")
    print(f"transistor_f_ghz = {circuit[0] / 1e9:.6f}")
    print(f"f_error_pct = {100 * (model[0] / circuit[0] - 1):.4f}")
    print(f"model_step_khz = {model_step / 1e3:.3f}")
    print(f"transistor_step_khz = {circuit_step / 1e3:.3f}")
    print(f"step_error_pct = {100 * abs(model_step / circuit_step - 1):.3f}")


def sweep():
    """The model alone over the coarse range at fine 64 and the fine range at coarse 64."""
    folder = signoff_files()[2]
    found = parameters(folder)
    pairs = [(code, MID) for code in range(CODES)] + [(MID, code) for code in range(CODES)]
    pairs += [(0, 0), (CODES - 1, CODES - 1)]
    frequencies, amplitude = model_frequencies(found, pairs, folder)
    coarse = np.array(frequencies[:CODES])
    fine = np.array(frequencies[CODES:2 * CODES])
    coarse_steps = coarse[:-1] - coarse[1:]
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("sweep,coarse,fine,f_ghz\n")
        for code, value in enumerate(coarse):
            handle.write(f"coarse,{code},{MID},{value / 1e9:.9f}\n")
        for code, value in enumerate(fine):
            handle.write(f"fine,{MID},{code},{value / 1e9:.9f}\n")
    print_parameters(found)
    print(f"model_amplitude_v = {amplitude:.4f}")
    print(f"all_off_ghz = {frequencies[-2] / 1e9:.6f}")
    print(f"all_on_ghz = {frequencies[-1] / 1e9:.6f}")
    print(f"track_step_khz = {mean_step(fine[0], fine[-1], FINE_CODES) / 1e3:.3f}")
    print(f"coarse_step_min_mhz = {coarse_steps.min() / 1e6:.4f}")
    print(f"coarse_step_max_mhz = {coarse_steps.max() / 1e6:.4f}")


def datasheet():
    """The nominal run: the coarse range at fine 64 and the fine range at coarse 0, 64 and 127.
    A mismatch sample: the fine range at coarse 64 alone."""
    folder = signoff_files()[2]
    nominal = not os.environ.get("SIGNOFF_SEED")
    found = parameters(folder)
    sweeps = [("fine", MID)]
    if nominal:
        sweeps = [("coarse", MID)] + [("fine", coarse) for coarse in (0, MID, CODES - 1)]
    pairs = [(code, held) if name == "coarse" else (held, code) for name, held in sweeps for code in range(CODES)]
    frequencies, amplitude = model_frequencies(found, pairs, folder)
    table = {sweep: np.array(frequencies[index * CODES:(index + 1) * CODES]) for index, sweep in enumerate(sweeps)}

    # RUN TABLE
    # step_lsb is the step from the code before, in the sweep's mean LSB
    with open(os.path.join(folder, "datasheet.csv"), "w") as handle:
        handle.write("sweep,coarse,fine,f_ghz,step_lsb\n")
        for (name, held), values in table.items():
            steps = [""] * CODES
            if name == "fine":
                steps[1:] = [f"{step:.5f}" for step in steps_in_lsb(values)]
            for code, value in enumerate(values):
                coarse, fine = (code, held) if name == "coarse" else (held, code)
                handle.write(f"{name},{coarse},{fine},{value / 1e9:.9f},{steps[code]}\n")

    # FIGURES
    print_parameters(found)
    print(f"model_amplitude_v = {amplitude:.4f}")
    if nominal:
        coarse = table["coarse", MID]
        coarse_steps = coarse[:-1] - coarse[1:]
        print(f"coarse_0_ghz = {coarse[0] / 1e9:.6f}")
        print(f"coarse_127_ghz = {coarse[-1] / 1e9:.6f}")
        print(f"coarse_step_min_mhz = {coarse_steps.min() / 1e6:.4f}")
        print(f"coarse_step_max_mhz = {coarse_steps.max() / 1e6:.4f}")
        for held in (0, CODES - 1):
            values = table["fine", held]
            print(f"track_step_coarse{held}_khz = {mean_step(values[0], values[-1], FINE_CODES) / 1e3:.3f}")
    fine = table["fine", MID]
    low, high = worst_steps(fine)
    rollovers = rollover_steps(fine)
    print(f"fine_0_ghz = {fine[0] / 1e9:.6f}")
    print(f"fine_127_ghz = {fine[-1] / 1e9:.6f}")
    print(f"track_step_khz = {mean_step(fine[0], fine[-1], FINE_CODES) / 1e3:.3f}")
    print(f"step_min_lsb = {low:.4f}")
    print(f"step_max_lsb = {high:.4f}")
    print(f"rollover_min_lsb = {rollovers.min():.4f}")
    print(f"rollover_max_lsb = {rollovers.max():.4f}")


BENCHES = {"agreement": agreement, "sweep": sweep, "datasheet": datasheet}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: model.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except (OSError, ModelError, WaveformError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
