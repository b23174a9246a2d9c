import math

import numpy as np


class WaveformError(ValueError):
    pass


# READING NGSPICE WRDATA FILES
# Decks write with wr_singlescale and wr_vecnames, so the file is one header
# line of names and then rows of time followed by one column per vector.

def read_wrdata(path, scale="time"):
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: no header line starting with '{scale}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None

    data = np.array(rows)
    if data.shape[0] < 3:
        raise WaveformError(f"{path}: {data.shape[0]} samples")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


# ZERO CROSSINGS

def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=None, min_cycles=10):
    """Mean frequency over whole cycles between the first and last rising crossing after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    crossings = rising_crossings(time, value)
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise WaveformError(f"{cycles} whole cycles in the window, {min_cycles} needed")

    periods = np.diff(crossings)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > 0.2:
        raise WaveformError(f"periods vary by {spread:.0%} in the window; not a steady oscillation")
    return cycles / (crossings[-1] - crossings[0])


# LARGE-SIGNAL ADMITTANCE

def fundamental(time, value, freq, begin, end, points_per_cycle=400):
    """Complex amplitude of value at freq over begin to end, which should span whole cycles."""
    cycles = (end - begin) * freq
    if cycles < 1:
        raise WaveformError("less than one cycle for a fundamental")
    grid = np.linspace(begin, end, int(round(cycles * points_per_cycle)), endpoint=False)
    samples = np.interp(grid, np.asarray(time, dtype=float), np.asarray(value, dtype=float))
    return 2 * np.mean(samples * np.exp(-2j * math.pi * freq * grid))


def running_capacitance(time, voltage, current_p, current_n, start=None):
    """Differential capacitance and conductance that a block shows at the fundamental.

    voltage is v(tp) - v(tn), current_p and current_n flow into the block's tp and tn pins.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if start is not None:
        keep = time >= start
        time, voltage = time[keep], voltage[keep]
        current_p, current_n = np.asarray(current_p)[keep], np.asarray(current_n)[keep]
    carrier = frequency(time, voltage)
    crossings = rising_crossings(time, voltage)
    begin, end = crossings[0], crossings[-1]
    current = 0.5 * (np.asarray(current_p, dtype=float) - np.asarray(current_n, dtype=float))
    admittance = (fundamental(time, current, carrier, begin, end)
                  / fundamental(time, voltage, carrier, begin, end))
    return admittance.imag / (2 * math.pi * carrier), admittance.real


# SWING AND START-UP

def cycle_swings(time, value):
    """Peak-to-peak value of each whole cycle, with the time that cycle starts."""
    crossings = rising_crossings(time, value)
    if len(crossings) < 2:
        raise WaveformError("fewer than two rising crossings")
    starts = crossings[:-1]
    swings = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= begin) & (time <= end)
        segment = value[inside]
        swings.append(segment.max() - segment.min() if segment.size else 0.0)
    return starts, np.array(swings)


def window_swing(time, value, begin, end):
    """Peak-to-peak value over begin to end."""
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples from {begin:g} to {end:g} s")
    segment = np.asarray(value, dtype=float)[inside]
    return segment.max() - segment.min()


def settle_time(time, value, swing, after, min_cycles=10):
    """First cycle start after which every cycle holds at least swing peak to peak."""
    starts, swings = cycle_swings(np.asarray(time), np.asarray(value))
    keep = starts >= after
    starts, swings = starts[keep], swings[keep]
    if len(swings) < min_cycles:
        raise WaveformError(f"{len(swings)} cycles after {after:g} s, {min_cycles} needed")
    short = np.nonzero(swings < swing)[0]
    if len(short) == 0:
        return starts[0] - after
    last = short[-1]
    if len(swings) - (last + 1) < min_cycles:
        raise WaveformError(f"swing of {swing:g} not held for {min_cycles} cycles before the end")
    return starts[last + 1] - after


def frequency_settle_time(time, value, tolerance, after, average=8, final_cycles=40):
    """Time from after until the frequency, averaged over a few cycles, stays within a
    relative tolerance of its mean over the last final_cycles cycles."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    crossings = rising_crossings(time, value)
    crossings = crossings[crossings >= after]
    if len(crossings) < final_cycles + average + 1:
        raise WaveformError(f"{len(crossings)} rising crossings after {after:g} s, "
                            f"{final_cycles + average + 1} needed")
    final = final_cycles / (crossings[-1] - crossings[-1 - final_cycles])
    averaged = average / (crossings[average:] - crossings[:-average])
    outside = np.nonzero(np.abs(averaged / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return crossings[0] - after
    last = outside[-1]
    if last + average >= len(crossings) - final_cycles:
        raise WaveformError(f"frequency not within {tolerance:g} of its final value before the end")
    return crossings[last + 1] - after


def time_mean(time, value):
    """Mean of a sampled value over its time span, each sample weighted by its interval."""
    return np.trapezoid(value, time) / (time[-1] - time[0])


def level_settle_time(time, value, band, after, final_from):
    """Time from after until value stays within band of its mean from final_from to the end.
    The crossing back into the band is interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= after < final_from < time[-1]:
        raise WaveformError(f"settling from {after:g} s with the final value from {final_from:g} s "
                            f"needs both inside {time[0]:g} to {time[-1]:g} s")
    late = time >= final_from
    if np.count_nonzero(late) < 2:
        raise WaveformError(f"fewer than two samples after {final_from:g} s")
    final = time_mean(time[late], value[late])
    if abs(value[late][-1] - value[late][0]) > band:
        raise WaveformError(f"still moving by more than {band:g} from {final_from:g} s to the end")
    keep = time >= after
    time, error = time[keep], np.abs(value[keep] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= final_from:
        raise WaveformError(f"not within {band:g} of its final value {final:g} before {final_from:g} s")
    # the last sample outside and the first inside bracket the entry
    share = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - after


# CODE SWEEPS

def steps(frequencies):
    """Frequency step of each code to the next, positive where frequency falls."""
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise WaveformError("a sweep needs two or more finite values")
    return values[:-1] - values[1:]


def mean_step(first, last, codes):
    if codes <= 0:
        raise ValueError("codes must be positive")
    return (first - last) / codes


def steps_in_lsb(frequencies):
    step = steps(frequencies)
    lsb = mean_step(frequencies[0], frequencies[-1], len(step))
    if lsb == 0 or not math.isfinite(lsb):
        raise WaveformError("the sweep has no mean step")
    return step / lsb


def worst_steps(frequencies):
    """Smallest and largest step of a sweep, in mean LSB."""
    lsb = steps_in_lsb(frequencies)
    return float(lsb.min()), float(lsb.max())


def rollover_steps(frequencies, segment=8):
    """Steps in mean LSB where the binary part rolls over into the next segment (7 to 8, 15 to 16, ...)."""
    if len(frequencies) < 2 * segment or len(frequencies) % segment:
        raise WaveformError(f"{len(frequencies)} codes do not make whole segments of {segment}")
    return steps_in_lsb(frequencies)[segment - 1::segment]


# LEESON ESTIMATE

BOLTZMANN = 1.380649e-23


def resonance(frequency_axis, real_impedance):
    """Peak, centre and half-power bandwidth of a resonance in Re(Z)."""
    axis = np.asarray(frequency_axis, dtype=float)
    curve = np.asarray(real_impedance, dtype=float)
    peak_index = int(np.argmax(curve))
    peak = curve[peak_index]
    half = peak / 2
    if peak_index == 0 or peak_index == len(curve) - 1:
        raise WaveformError("the resonance peak is at the edge of the sweep")
    below = np.nonzero(curve[:peak_index] < half)[0]
    above = np.nonzero(curve[peak_index:] < half)[0]
    if len(below) == 0 or len(above) == 0:
        raise WaveformError("the sweep does not reach both half-power points")

    low_index = below[-1]
    high_index = peak_index + above[0]

    def crossing(i, j):
        return axis[i] + (half - curve[i]) * (axis[j] - axis[i]) / (curve[j] - curve[i])

    low = crossing(low_index, low_index + 1)
    high = crossing(high_index - 1, high_index)
    centre = math.sqrt(low * high)
    return peak, centre, high - low


def leeson_dbc(offset, carrier, quality, noise_factor, signal_power, temperature):
    """Single-sideband phase noise in the 1/f^2 region, Leeson's form."""
    if min(offset, carrier, quality, noise_factor, signal_power, temperature) <= 0:
        raise ValueError("every Leeson term must be positive")
    ratio = 2 * noise_factor * BOLTZMANN * temperature / signal_power
    return 10 * math.log10(ratio * (carrier / (2 * quality * offset)) ** 2)
