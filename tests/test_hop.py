import math

import numpy as np
import pytest

from freq import WaveformError, read_wrdata
from hop import (analyse, cycle_frequency, cycle_means, edge_time, excursion, final_frequency,
                 half_periods, hop_time, landing_limit, landing_steps, level_settle_time,
                 model_landing, neighbour_spread, pin_code)

FREQ = 2.42e9
STEP = 70.3e3
VDD = 1.2
HOP = 6e-9


def sine(freq=FREQ, duration=20e-9, step=1e-12):
    time = np.arange(0, duration, step)
    return time, 0.4 * np.sin(2 * math.pi * freq * time + 0.3)


def edge(time, at, low, high):
    """A 50 ps ramp from low to high starting at at."""
    return low + (high - low) * np.clip((time - at) / 50e-12, 0, 1)


def hop_record(landing=3.0, excursion_size=0.02, tau=5e-9, duration=66e-9, step=1e-12,
               coarse=(63, 64), fine=(110, 61)):
    """A synthetic run: the frequency steps by landing fine steps at HOP and starts off by
    excursion_size, which decays with tau; each off plate rises to 0.8 V with 5 ns."""
    time = np.arange(1e-9, duration, step)
    after = FREQ + landing * STEP
    freq = np.where(time < HOP, FREQ, after * (1 + excursion_size * np.exp(-(time - HOP) / tau)))
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    wave = {"time": time, "vd": 0.4 * np.sin(phase + 0.3), "common": np.full_like(time, 0.4)}
    for name, (before, later) in (("coarse", coarse), ("fine", fine)):
        for bit in range(7):
            wave[f"{name}{bit}"] = edge(time, HOP, VDD * (before >> bit & 1), VDD * (later >> bit & 1))
    plate = np.where(time < HOP, 0.0, 0.8 * (1 - np.exp(-(time - HOP) / 5e-9)))
    for bit in range(6):
        ripple = 0.3 * np.sin(phase)
        wave[f"plate_p{bit}"] = plate + ripple
        wave[f"plate_n{bit}"] = plate - ripple
    return wave


# CODES AND THE HOP

def test_pin_code_reads_63_and_64():
    wave = hop_record()
    assert pin_code(wave, "coarse", 0) == 63
    assert pin_code(wave, "coarse", -1) == 64
    assert pin_code(wave, "fine", 0) == 110
    assert pin_code(wave, "fine", -1) == 61


def test_edge_time_of_a_ramp_rising_and_falling():
    time = np.arange(0, 10e-9, 1e-12)
    assert edge_time(time, edge(time, HOP, 0, VDD)) == pytest.approx(HOP + 25e-12, abs=1e-13)
    assert edge_time(time, edge(time, 2e-9, VDD, 0)) == pytest.approx(2e-9 + 25e-12, abs=1e-13)


def test_flat_pin_has_no_edge():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(WaveformError, match="no edge"):
        edge_time(time, np.full_like(time, VDD))


def test_hop_time_is_the_earliest_pin():
    wave = hop_record()
    wave["fine3"] = edge(wave["time"], 4e-9, 0, VDD)
    assert hop_time(wave) == pytest.approx(4e-9 + 25e-12, abs=1e-13)


def test_record_without_a_hop_fails():
    wave = hop_record(coarse=(63, 63), fine=(110, 110))
    with pytest.raises(WaveformError, match="no code pin changes"):
        hop_time(wave)


# HALF-PERIODS

def test_half_periods_of_a_sine():
    time, value = sine()
    _, lengths = half_periods(time, value)
    assert np.allclose(lengths, 0.5 / FREQ, rtol=1e-5)


def test_missing_half_cycle_is_caught():
    time, value = sine()
    period = 1 / FREQ
    # one negative lobe turned positive: three half-periods become one
    lobe = (time > 8 * period + 0.5 * period - 0.3 / (2 * math.pi * FREQ)) & (value < 0)
    lobe &= time < 9.2 * period
    value = np.where(lobe, -value, value)
    spread, _ = neighbour_spread(half_periods(time, value)[1])
    assert spread == pytest.approx(2.0, abs=0.01)


def test_neighbour_spread_of_known_lengths():
    spread, index = neighbour_spread([1.0, 1.0, 1.2, 1.0])
    assert spread == pytest.approx(0.2)
    assert index == 1
    assert neighbour_spread([1.0, 0.5])[0] == pytest.approx(1.0)


def test_neighbour_spread_needs_two_lengths():
    with pytest.raises(WaveformError):
        neighbour_spread([1.0])


# FREQUENCY AGAINST TIME

def test_cycle_frequency_of_a_sine():
    time, value = sine()
    centres, frequencies = cycle_frequency(time, value, 4)
    assert np.allclose(frequencies, FREQ, rtol=1e-6)
    assert np.all(np.diff(centres) == pytest.approx(1 / FREQ, rel=1e-5))


def test_final_frequency_reads_the_end():
    wave = hop_record(landing=-5.0, excursion_size=0, duration=40e-9)
    assert (final_frequency(wave["time"], wave["vd"]) - FREQ) / STEP == pytest.approx(-5.0, abs=0.02)


def test_excursion_keeps_its_sign():
    times = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    frequencies = np.array([1.05, 1.0, 1.02, 0.97, 1.0])
    assert excursion(times, frequencies, 1.0, 2.0) == pytest.approx((-0.03, 4.0))
    assert excursion(times, frequencies, 1.0, 0.0) == pytest.approx((0.05, 1.0))


def test_landing_in_fine_steps():
    assert landing_steps(FREQ, FREQ + 2 * STEP, STEP) == pytest.approx(2.0)
    assert landing_steps(FREQ, FREQ - 3 * STEP, STEP) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        landing_steps(FREQ, FREQ, 0)


def test_landing_limit_grows_with_the_codes_moved():
    assert landing_limit(-49, 0.05) == pytest.approx(4.45)
    assert landing_limit(49, 0.1) == pytest.approx(6.9)
    with pytest.raises(ValueError):
        landing_limit(49, -0.05)


# PLATE LEVELS

def test_cycle_means_take_out_the_ripple():
    time, value = sine()
    crossings = np.arange(1, 40) / FREQ
    means = cycle_means(time, 0.3 + value, crossings)
    assert np.allclose(means, 0.3, atol=1e-5)


def test_level_settle_time_of_an_exponential():
    starts = np.arange(0, 120e-9, 0.4e-9)
    levels = 0.8 * (1 - np.exp(-starts / 8e-9))
    # within 10 mV of 0.8 V once 8 ns * ln(80) = 35.1 ns have passed
    assert level_settle_time(starts, levels, 10e-3, 0) == pytest.approx(35.1e-9, abs=0.5e-9)


def test_level_settle_time_needs_a_settled_end():
    starts = np.arange(0, 60e-9, 0.4e-9)
    levels = 0.8 * (1 - np.exp(-starts / 30e-9))
    with pytest.raises(WaveformError, match="before the end"):
        level_settle_time(starts, levels, 10e-3, 0)


# A WHOLE RUN

def test_analyse_a_synthetic_hop():
    result = analyse(hop_record(landing=3.0, excursion_size=0.02, tau=5e-9), STEP, 0.05)
    assert result["flipped"] == 7
    assert result["codes_moved"] == -49
    assert result["hop"] == pytest.approx(HOP + 25e-12, abs=1e-13)
    assert result["landing"] == pytest.approx(3.0, abs=0.05)
    assert result["limit"] == pytest.approx(4.45)
    # the largest four-cycle mean starts about at the hop
    span = 4 / FREQ
    assert result["excursion"] == pytest.approx(0.02 * 5e-9 / span * (1 - math.exp(-span / 5e-9)), rel=0.05)
    # 2 % decays to 40 ppm in 5 ns * ln(500) = 31.1 ns, less half the 8-cycle average (1.65 ns)
    assert result["settle"] == pytest.approx(29.4e-9, abs=0.5e-9)
    assert result["spread"] < 0.1
    # within 10 mV after 5 ns * ln(80) = 21.9 ns, less half a cycle since a cycle's mean is read
    # at its start
    assert max(result["plate_settle"].values()) == pytest.approx(21.7e-9, abs=0.3e-9)


def test_analyse_needs_every_column(tmp_path):
    wave = hop_record(duration=20e-9, step=2e-12)
    names = [name for name in wave if name != "plate_n3"]
    path = tmp_path / "hop.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with pytest.raises(WaveformError, match="plate_n3"):
        analyse(read_wrdata(path))


# LANDING CODE FROM THE MODEL

def linear_banks(ratio=49):
    """Model parameters whose coarse step is exactly ratio fine steps."""
    fine_unit = 0.04e-15
    return {"temperature": 27.0, "c_fixed": 460e-15,
            "c_coarse": [50e-15 + code * ratio * fine_unit for code in range(128)],
            "c_fine": [30e-15 + code * fine_unit for code in range(128)]}


def test_model_landing_one_coarse_step_down():
    fine_after, step, miss = model_landing(linear_banks(49))
    assert fine_after == 110 - 49
    assert 60e3 < step < 90e3
    assert abs(miss) < 0.05


def test_model_landing_of_a_given_code():
    fine_after, step, miss = model_landing(linear_banks(49), 64)
    assert fine_after == 64
    # three codes too high in capacitance, so three steps low in frequency
    assert miss == pytest.approx(-3.0, abs=0.05)


def test_model_landing_needs_the_banks():
    with pytest.raises(KeyError):
        model_landing({"temperature": 27.0})
