import os
import sys

import numpy as np

from freq import (BOLTZMANN, WaveformError, frequency, leeson_dbc, level_settle_time, mean_step,
                  read_wrdata, resonance, running_capacitance, settle_time, time_mean, window_swing)

FINE_CODES = 127
STARTUP_SWING = 0.5     # V peak to peak, differential
RUNNING_CYCLES = 5      # whole cycles that give the running period
NOISE_OFFSET = 1e6      # Hz
INDUCTOR_LOSS = ["onoise_r.xinductor.r1", "onoise_r.xinductor.r2"]
TANK_BLOCKS = ["padding", "coarse", "fine", "core", "buffers"]
LEVELS = ["tail", "gate", "plate_off", "plate_on", "fine_node", "buffer_bias"]
WAKE_BAND = 5e-3        # V
STANDBY_WINDOW = 100e-9 # s before en rises, for each node's standby value
# wake.txt columns by group; a group's time is its slowest node's
WAKE_GROUPS = {
    "gate": ["gate"],
    "pbias": ["pbias"],
    "tail": ["tail"],
    "tank": ["tank"],
    "core_gates": ["core_gate_p", "core_gate_n"],
    "bank": ["bank_p", "bank_n"],
    "rest": ["rest"],
    "pass_bias": ["pass_bias"],
    "follow_bias": ["follow_bias"],
    "plates": [f"plate_{side}{bit}" for bit in range(6) for side in "pn"],
}


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def tank_frequency(name):
    wave = read_wrdata(run_file(name))
    return frequency(wave["time"], wave["vd"])


def free_running():
    print(f"f_ghz = {tank_frequency('osc0.txt') / 1e9:.6f}")


def track():
    low = tank_frequency("osc0.txt")
    high = tank_frequency("osc1.txt")
    print(f"f_fine0_ghz = {low / 1e9:.6f}")
    print(f"f_fine127_ghz = {high / 1e9:.6f}")
    print(f"step_khz = {mean_step(low, high, FINE_CODES) / 1e3:.3f}")


def startup():
    wave = read_wrdata(run_file("osc.txt"))
    time = wave["time"]
    enable = time[wave["enable"] >= 0.5 * wave["enable"].max()][0]
    delay = settle_time(time, wave["vd"], STARTUP_SWING, after=enable)
    period = running_period(time, wave["vd"], enable + delay)
    print(f"start_mvpp = {window_swing(time, wave['vd'], enable - period, enable) * 1e3:.3f}")
    print(f"time_ns = {delay * 1e9:.3f}")


def running_period(time, vd, started):
    """The tank's period once it holds its swing, for the cycle that sizes the start."""
    return 1 / frequency(time, vd, start=started, min_cycles=RUNNING_CYCLES)


def edge(time, value, rising):
    """First crossing of the half level, rising or falling."""
    level = 0.5 * (value.max() + value.min())
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    changes = [index for index in changes if above[index + 1] == rising]
    if value.max() - value.min() < 0.5 or not changes:
        raise WaveformError(f"no {'rising' if rising else 'falling'} edge")
    return time[changes[0] + 1]


def wake():
    wave = read_wrdata(run_file("wake.txt"))
    needed = ["pd", "enable", "supply", "vd"] + [node for nodes in WAKE_GROUPS.values() for node in nodes]
    missing = [name for name in needed if name not in wave]
    if missing:
        raise WaveformError(f"wake.txt has no column {', '.join(missing)}")
    time = wave["time"]
    woken = edge(time, wave["pd"], rising=False)
    enabled = edge(time, wave["enable"], rising=True)
    standby = time <= enabled
    final_from = enabled - STANDBY_WINDOW

    slowest = 0.0
    for group, nodes in WAKE_GROUPS.items():
        settled = max(level_settle_time(time[standby], wave[node][standby], WAKE_BAND, woken, final_from)
                      for node in nodes)
        slowest = max(slowest, settled)
        print(f"{group}_ns = {settled * 1e9:.2f}")
    print(f"time_ns = {slowest * 1e9:.2f}")

    window = (time >= final_from) & standby
    current = time_mean(time[window], wave["supply"][window])
    print(f"standby_ua = {current * 1e6:.3f}")
    start = settle_time(time, wave["vd"], STARTUP_SWING, after=enabled)
    period = running_period(time, wave["vd"], enabled + start)
    print(f"start_mvpp = {window_swing(time, wave['vd'], enabled, enabled + period) * 1e3:.3f}")
    print(f"start_ns = {start * 1e9:.3f}")


def ppm_per_c(cold, hot):
    """Frequency change from 0 to 70 C in ppm of the mean per degree."""
    return (hot - cold) / (0.5 * (hot + cold)) / 70 * 1e6


def drift():
    cold = tank_frequency("osc0.txt")
    hot = tank_frequency("osc1.txt")
    ppm = abs(ppm_per_c(cold, hot))
    print(f"f_0c_ghz = {cold / 1e9:.6f}")
    print(f"f_70c_ghz = {hot / 1e9:.6f}")
    print(f"ppm_per_c = {ppm:.2f}")


def running_parts():
    """Each block's share of the tank capacitance in the running oscillator, 0 and 70 C."""
    shares = {}
    carriers = {}
    for temperature in (0, 70):
        wave = read_wrdata(run_file(f"parts_{temperature}.txt"))
        time, voltage = wave["time"], wave["vd"]
        carriers[temperature] = frequency(time, voltage)
        for block in TANK_BLOCKS + ["inductor"]:
            capacitance, conductance = running_capacitance(time, voltage, wave[f"{block}_p"],
                                                           wave[f"{block}_n"])
            shares[block, temperature] = capacitance
            if block == "core":
                print(f"core_{temperature}c_ms = {conductance * 1e3:.4f}")
        print(f"amplitude_{temperature}c_v = {0.5 * (voltage.max() - voltage.min()):.4f}")
        print(f"tank_common_{temperature}c_v = {wave['vcm'].mean():.4f}")
        for level in LEVELS:
            print(f"{level}_{temperature}c_v = {wave[level].mean():.4f}")

    # a block's change moves the frequency by -dC/2C of the whole tank
    tank = 0.5 * sum(shares[block, 0] + shares[block, 70] for block in TANK_BLOCKS)
    total = 0.0
    for block in TANK_BLOCKS:
        cold, hot = shares[block, 0], shares[block, 70]
        ppm = -(hot - cold) / (2 * tank) / 70 * 1e6
        total += ppm
        print(f"{block}_0c_ff = {cold * 1e15:.3f}")
        print(f"{block}_70c_ff = {hot * 1e15:.3f}")
        print(f"{block}_change_ff = {(hot - cold) * 1e15:.3f}")
        print(f"{block}_ppm_per_c = {ppm:.2f}")

    # the inductor's share is whatever the capacitors leave, mostly its loss
    measured = ppm_per_c(carriers[0], carriers[70])
    balance = sum(shares[block, 0] for block in TANK_BLOCKS) + shares["inductor", 0]
    print(f"tank_ff = {tank * 1e15:.3f}")
    print(f"f_0c_ghz = {carriers[0] / 1e9:.6f}")
    print(f"f_70c_ghz = {carriers[70] / 1e9:.6f}")
    print(f"ppm_per_c = {measured:.2f}")
    print(f"capacitors_ppm_per_c = {total:.2f}")
    print(f"inductor_ppm_per_c = {measured - total:.2f}")
    print(f"balance_0c_ff = {balance * 1e15:.3f}")


def noise_powers(name, at):
    """Total output noise power density and the inductor loss's share, at one frequency."""
    sweep = read_wrdata(run_file(name), scale="frequency")
    axis = sweep["frequency"]
    if not axis[0] <= at <= axis[-1]:
        raise WaveformError(f"{name}: {at:g} Hz is outside the noise sweep")
    total = np.interp(at, axis, sweep["onoise_spectrum"] ** 2)
    loss = sum(np.interp(at, axis, sweep[vector] ** 2) for vector in INDUCTOR_LOSS)
    return total, loss


def pnoise():
    if "SIGNOFF_TEMP" not in os.environ:
        raise WaveformError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    wave = read_wrdata(run_file("osc0.txt"))
    carrier = frequency(wave["time"], wave["vd"])
    amplitude = 0.5 * (wave["vd"].max() - wave["vd"].min())

    # passive tank: output noise power is 4kT Re(Z)
    passive = read_wrdata(run_file("noise_off.txt"), scale="frequency")
    peak, centre, bandwidth = resonance(passive["frequency"],
                                        passive["onoise_spectrum"] ** 2 / (4 * BOLTZMANN * temperature))
    quality = centre / bandwidth

    # noise factor: all noise over the tank loss's, the inductor's share scaled to the whole loss
    running_total, running_loss = noise_powers("noise_on.txt", carrier)
    passive_total, passive_loss = noise_powers("noise_off.txt", carrier)
    noise_factor = (running_total / running_loss) * (passive_loss / passive_total)

    signal_power = amplitude ** 2 / (2 * peak)
    phase_noise = leeson_dbc(NOISE_OFFSET, carrier, quality, noise_factor, signal_power, temperature)
    print(f"f_ghz = {carrier / 1e9:.6f}")
    print(f"tank_rp_ohm = {peak:.1f}")
    print(f"tank_q = {quality:.2f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"noise_factor = {noise_factor:.3f}")
    print(f"l1m_dbc = {phase_noise:.2f}")


BENCHES = {
    "frequency": free_running,
    "track": track,
    "startup": startup,
    "drift": drift,
    "pnoise": pnoise,
    "parts": running_parts,
    "wake": wake,
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: osc_post.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except (OSError, WaveformError) as error:
        sys.exit(f"osc_post: {error}")


if __name__ == "__main__":
    main()
