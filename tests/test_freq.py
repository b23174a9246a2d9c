import math
import os

import numpy as np
import pytest

from freq import (WaveformError, frequency, frequency_settle_time, leeson_dbc, level_settle_time, mean_step,
                  read_wrdata, resonance, running_capacitance, settle_time, steps_in_lsb,
                  window_swing, worst_steps)
from freq import rollover_steps

CASES = os.path.join(os.path.dirname(__file__), "cases")

STEP = 70e3
START = 2.41e9


def sweep(changes):
    """A sweep of nine codes: even 70 kHz steps except those in changes."""
    frequencies = [START]
    for code in range(8):
        frequencies.append(frequencies[-1] - changes.get(code, STEP))
    return frequencies


def sine(freq, duration=20e-9, step=2e-12, amplitude=0.35, phase=0.4):
    time = np.arange(0, duration, step)
    return time, amplitude * np.sin(2 * math.pi * freq * time + phase)


# FREQUENCY

@pytest.mark.parametrize("freq", [2.2e9, 2.41e9, 2.68e9])
def test_sine_read_within_one_ppm(freq):
    time, value = sine(freq)
    assert abs(frequency(time, value) / freq - 1) < 1e-6


def test_window_start_drops_early_cycles():
    time, value = sine(2.41e9)
    value[time < 5e-9] *= 0.01
    value[time < 5e-9] += 0.02 * np.sin(2 * math.pi * 1.7e9 * time[time < 5e-9])
    assert abs(frequency(time, value, start=5e-9) / 2.41e9 - 1) < 1e-6


def test_doubled_frequency_is_not_read_as_the_original():
    time, value = sine(2 * 2.41e9)
    assert abs(frequency(time, value) / 2.41e9 - 2) < 1e-6


def test_truncated_waveform_fails():
    time, value = sine(2.41e9, duration=2e-9)
    with pytest.raises(WaveformError, match="whole cycles"):
        frequency(time, value)


def test_flat_waveform_fails():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(WaveformError):
        frequency(time, np.full_like(time, 1e-4))


def test_unsteady_waveform_fails():
    time = np.arange(0, 20e-9, 2e-12)
    value = np.sin(2 * math.pi * (1e9 + 5e16 * time) * time)
    with pytest.raises(WaveformError, match="not a steady"):
        frequency(time, value)


# START-UP

def test_settle_time_of_a_growing_envelope():
    time = np.arange(0, 60e-9, 2e-12)
    envelope = np.minimum(0.001 * np.exp(time / 1.5e-9), 0.7)
    value = envelope * np.sin(2 * math.pi * 2.3e9 * time)
    # 0.5 Vpp needs an amplitude of 0.25 V: 1.5 ns * ln(250) = 8.28 ns
    delay = settle_time(time, value, 0.5, after=1e-9)
    assert delay + 1e-9 == pytest.approx(8.28e-9, abs=0.5e-9)


def test_settle_time_needs_the_swing_to_hold():
    time = np.arange(0, 40e-9, 2e-12)
    envelope = np.where(time < 10e-9, 0.3, 0.1)
    value = envelope * np.sin(2 * math.pi * 2.3e9 * time)
    with pytest.raises(WaveformError, match="not held"):
        settle_time(time, value, 0.5, after=1e-9)


# FREQUENCY SETTLING

def settling_sine(error, tau, duration=80e-9, step=1e-12, freq=2.41e9):
    """A sine whose frequency approaches freq as freq * (1 + error * exp(-t/tau))."""
    time = np.arange(0, duration, step)
    phase = 2 * math.pi * freq * (time + error * tau * (1 - np.exp(-time / tau)))
    return time, 0.4 * np.sin(phase)


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_frequency_settle_time_of_an_exponential(error):
    # within 40 ppm once 3000 ppm has decayed, 10 ns * ln(75) = 43.2 ns, less half of the
    # eight-cycle average (1.7 ns), since the time is that average's start
    time, value = settling_sine(error, 10e-9)
    delay = frequency_settle_time(time, value, 40e-6, after=0)
    assert delay == pytest.approx(41.5e-9, abs=1e-9)


def test_frequency_settle_time_halves_with_a_doubled_tolerance():
    time, value = settling_sine(3e-3, 10e-9)
    tight = frequency_settle_time(time, value, 40e-6, after=0)
    loose = frequency_settle_time(time, value, 80e-6, after=0)
    # doubling the tolerance saves 10 ns * ln(2)
    assert tight - loose == pytest.approx(6.9e-9, abs=1e-9)


def test_frequency_settle_time_needs_a_settled_end():
    time, value = settling_sine(3e-3, 40e-9)
    with pytest.raises(WaveformError, match="before the end"):
        frequency_settle_time(time, value, 40e-6, after=0)


def test_frequency_settle_time_of_a_short_record_fails():
    time, value = sine(2.41e9, duration=10e-9)
    with pytest.raises(WaveformError, match="rising crossings"):
        frequency_settle_time(time, value, 40e-6, after=0)


# CODE SWEEPS

def test_even_sweep():
    frequencies = sweep({})
    assert mean_step(frequencies[0], frequencies[-1], 8) == pytest.approx(STEP)
    assert worst_steps(frequencies) == pytest.approx((1.0, 1.0))


def test_halved_step_is_caught():
    low, high = worst_steps(sweep({3: STEP / 2}))
    # the mean falls to 7.5/8 of 70 kHz, so the halved step reads 0.533 LSB
    assert low == pytest.approx(0.5 / (7.5 / 8))
    assert high == pytest.approx(1 / (7.5 / 8))


def test_sign_swapped_step_is_caught():
    lsb = steps_in_lsb(sweep({3: -STEP}))
    assert lsb[3] == pytest.approx(-1 / (6 / 8))
    assert np.all(np.delete(lsb, 3) > 0)


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_worst_of_unequal_steps_in_either_order(order):
    small, large = order
    low, high = worst_steps(sweep({small: 0.7 * STEP, large: 1.3 * STEP}))
    assert low == pytest.approx(0.7)
    assert high == pytest.approx(1.3)


def test_sweep_with_nan_fails():
    frequencies = sweep({})
    frequencies[4] = float("nan")
    with pytest.raises(WaveformError):
        worst_steps(frequencies)


def fine_codes(changes):
    """128 codes with even steps except those in changes, by step index (code i to i + 1)."""
    frequencies = [START]
    for index in range(127):
        frequencies.append(frequencies[-1] - changes.get(index, 1.0) * STEP)
    return frequencies


def test_rollovers_are_the_segment_boundaries():
    # the step from 15 to 16 is a rollover, the one from 16 to 17 is not
    lsb = rollover_steps(fine_codes({15: 2.0, 16: 0.0}))
    assert len(lsb) == 15
    assert lsb[1] == pytest.approx(2.0)
    assert np.delete(lsb, 1) == pytest.approx(np.ones(14))


@pytest.mark.parametrize("low, high", [(7, 119), (119, 7)])
def test_rollover_order_is_kept(low, high):
    lsb = rollover_steps(fine_codes({low: 0.75, high: 1.25}))
    assert lsb[low // 8] == pytest.approx(0.75)
    assert lsb[high // 8] == pytest.approx(1.25)


def test_rollovers_of_a_partial_sweep_fail():
    with pytest.raises(WaveformError, match="whole segments"):
        rollover_steps(fine_codes({})[:100])


# WRDATA FILES

def test_wrdata_round_trip(tmp_path):
    time, value = sine(2.41e9)
    path = tmp_path / "osc.txt"
    with open(path, "w") as handle:
        handle.write(" time vd\n")
        for row in zip(time, value):
            handle.write(f" {row[0]:.12e} {row[1]:.12e}\n")
    wave = read_wrdata(path)
    assert abs(frequency(wave["time"], wave["vd"]) / 2.41e9 - 1) < 1e-6


@pytest.mark.parametrize("name, message", [
    ("wave_garbled.txt", "unreadable number"),
    ("wave_short_row.txt", "fields"),
    ("wave_nan.txt", "NaN"),
    ("wave_time_back.txt", "does not increase"),
    ("wave_no_header.txt", "header"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(os.path.join(CASES, name))


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_wrdata(os.path.join(CASES, "no_such_file.txt"))


# LEESON ESTIMATE

def parallel_rlc(axis, resistance, centre, quality):
    detune = quality * (axis / centre - centre / axis)
    return resistance / (1 + detune ** 2)


@pytest.mark.parametrize("quality", [5.0, 7.5, 20.0])
def test_resonance_of_a_parallel_tank(quality):
    axis = np.linspace(2.0e9, 3.0e9, 2001)
    peak, centre, bandwidth = resonance(axis, parallel_rlc(axis, 680.0, 2.41e9, quality))
    assert peak == pytest.approx(680.0, rel=1e-4)
    assert centre == pytest.approx(2.41e9, rel=1e-4)
    assert centre / bandwidth == pytest.approx(quality, rel=1e-3)


def test_resonance_off_the_sweep_fails():
    axis = np.linspace(2.0e9, 2.3e9, 301)
    with pytest.raises(WaveformError, match="edge"):
        resonance(axis, parallel_rlc(axis, 680.0, 2.41e9, 7.5))


def test_narrow_sweep_without_half_power_points_fails():
    axis = np.linspace(2.40e9, 2.42e9, 21)
    with pytest.raises(WaveformError, match="half-power"):
        resonance(axis, parallel_rlc(axis, 680.0, 2.41e9, 7.5))


def test_leeson_against_a_hand_figure():
    # 2 F k T / P = 2 * 3 * 1.380649e-23 * 300 / 0.35e-3 = 7.1005e-17
    # (f0 / (2 Q df))^2 = (2.41e9 / 15e6)^2 = 25814.2
    # 10 log10(7.1005e-17 * 25814.2) = -117.37 dBc/Hz
    figure = leeson_dbc(1e6, 2.41e9, 7.5, 3.0, 0.35e-3, 300.0)
    assert figure == pytest.approx(-117.37, abs=0.01)


def test_leeson_moves_the_right_way():
    base = leeson_dbc(1e6, 2.41e9, 7.5, 3.0, 0.35e-3, 300.0)
    assert leeson_dbc(1e6, 2.41e9, 15.0, 3.0, 0.35e-3, 300.0) == pytest.approx(base - 6.02, abs=0.01)
    assert leeson_dbc(2e6, 2.41e9, 7.5, 3.0, 0.35e-3, 300.0) == pytest.approx(base - 6.02, abs=0.01)
    assert leeson_dbc(1e6, 2.41e9, 7.5, 6.0, 0.35e-3, 300.0) == pytest.approx(base + 3.01, abs=0.01)


def test_leeson_rejects_a_zero_term():
    with pytest.raises(ValueError):
        leeson_dbc(1e6, 2.41e9, 7.5, 3.0, 0.0, 300.0)


# LARGE-SIGNAL ADMITTANCE

def test_capacitor_and_conductor_read_back():
    time, voltage = sine(2.41e9, step=1e-12, amplitude=0.6)
    capacitance, conductance = 150e-15, 2e-3
    slope = np.gradient(voltage, time)
    current = capacitance * slope + conductance * voltage
    # half the differential current on each side, opposite in sign
    read_c, read_g = running_capacitance(time, voltage, current, -current, start=3e-9)
    assert abs(read_c / capacitance - 1) < 1e-3
    assert abs(read_g / conductance - 1) < 1e-3


def test_harmonic_current_leaves_capacitance_alone():
    time, voltage = sine(2.41e9, step=1e-12, amplitude=0.6)
    capacitance = 80e-15
    current = capacitance * np.gradient(voltage, time)
    current += 1e-3 * np.sin(2 * math.pi * 3 * 2.41e9 * time)
    read_c, _ = running_capacitance(time, voltage, current, -current)
    assert abs(read_c / capacitance - 1) < 2e-3


def test_common_mode_current_is_not_differential():
    time, voltage = sine(2.41e9, step=1e-12, amplitude=0.6)
    common = 1e-3 * np.cos(2 * math.pi * 2.41e9 * time)
    read_c, read_g = running_capacitance(time, voltage, common, common)
    assert abs(read_c) < 1e-18 and abs(read_g) < 1e-9


# LEVEL SETTLING

def approach(tau, start, final=0.6, step=0.2e-9, stop=2e-6, sign=1):
    """A bias node that sits at start until 10 ns, then approaches final with time constant tau."""
    time = np.arange(0, stop, step)
    value = np.full_like(time, start)
    after = time > 10e-9
    value[after] = final + (start - final) * np.exp(-(time[after] - 10e-9) / tau)
    return time, value


@pytest.mark.parametrize("start", [0.0, 1.2])
def test_level_settles_after_known_time_from_either_side(start):
    tau = 20e-9
    time, value = approach(tau, start)
    expected = tau * math.log(abs(start - 0.6) / 5e-3)
    assert level_settle_time(time, value, 5e-3, 10e-9, 1.9e-6) == pytest.approx(expected, rel=1e-3)


def test_level_settle_counts_the_last_exit():
    time, value = approach(5e-9, 0.0)
    value[(time > 300e-9) & (time < 310e-9)] += 0.02
    settled = level_settle_time(time, value, 5e-3, 10e-9, 1.9e-6)
    assert 300e-9 - 10e-9 < settled < 311e-9 - 10e-9


def test_level_already_settled_is_zero():
    time, value = approach(5e-9, 0.6)
    assert level_settle_time(time, value, 5e-3, 10e-9, 1.9e-6) == 0.0


def test_level_still_moving_in_final_window_fails():
    time, value = approach(1e-6, 0.0)
    with pytest.raises(WaveformError):
        level_settle_time(time, value, 5e-3, 10e-9, 1.9e-6)


def test_level_window_outside_run_fails():
    time, value = approach(5e-9, 0.0)
    with pytest.raises(WaveformError):
        level_settle_time(time, value, 5e-3, 10e-9, 3e-6)


def test_level_step_in_final_window_fails():
    time, value = approach(5e-9, 0.0)
    value[time > 1.95e-6] += 0.02
    with pytest.raises(WaveformError):
        level_settle_time(time, value, 5e-3, 10e-9, 1.9e-6)


# SIZE OF A START

def test_window_swing_reads_only_its_window():
    time = np.arange(0, 4e-9, 1e-12)
    value = np.where(time < 2e-9, 1e-3, 0.5) * np.sin(2 * math.pi * 2.5e9 * time)
    assert window_swing(time, value, 1.2e-9, 1.6e-9) == pytest.approx(2e-3, rel=1e-4)
    assert window_swing(time, value, 2e-9, 3e-9) == pytest.approx(1.0, rel=1e-4)


def test_window_swing_of_an_empty_window_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(WaveformError, match="fewer than two samples"):
        window_swing(time, np.zeros_like(time), 2e-9, 3e-9)
