import math

import numpy as np
import pytest

import osc_post
from freq import WaveformError

WOKEN = 10e-9
ENABLED = 1.51e-6
STOP = 1.53e-6


def wake_columns(slow_node, tau_slow=60e-9, tau=10e-9):
    """A wake record: pd falls at 10 ns, every node settles from 0.3 V below its standby level
    with tau (slow_node with tau_slow), en rises at 1.51 us and the tank then swings 0.6 V."""
    time = np.concatenate([np.arange(0, ENABLED, 0.1e-9), np.arange(ENABLED, STOP, 2e-12)])
    columns = {"time": time}
    columns["pd"] = np.where(time < WOKEN, 1.2, 0.0)
    columns["enable"] = np.where(time < ENABLED, 0.0, 1.2)
    columns["supply"] = np.full_like(time, 148e-6)
    running = time >= ENABLED
    envelope = np.minimum(1e-3 * np.exp((time - ENABLED) / 0.25e-9), 0.6)
    columns["vd"] = np.where(running, 0.5 * envelope * np.sin(2 * math.pi * 2.4e9 * time), 0.0)
    since = np.clip(time - WOKEN, 0, None)
    for nodes in osc_post.WAKE_GROUPS.values():
        for node in nodes:
            constant = tau_slow if node == slow_node else tau
            columns[node] = 0.6 - 0.3 * np.exp(-since / constant)
    return columns


def write_columns(path, columns):
    """A wrdata file with a header of vector names, as the benches write them."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_wake(folder, columns):
    write_columns(folder / "wake.txt", columns)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("slow_node", ["gate", "plate_n5"])
def test_wake_time_is_the_slowest_node(tmp_path, monkeypatch, capsys, slow_node):
    write_wake(tmp_path, wake_columns(slow_node))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    osc_post.wake()
    values = figures(capsys.readouterr().out)
    expected = 60e-9 * math.log(0.3 / 5e-3) * 1e9
    assert values["time_ns"] == pytest.approx(expected, rel=5e-3)
    slow_group = "gate" if slow_node == "gate" else "plates"
    assert values[f"{slow_group}_ns"] == values["time_ns"]
    assert values["pbias_ns"] == pytest.approx(10e-9 * math.log(0.3 / 5e-3) * 1e9, rel=5e-3)
    assert values["standby_ua"] == pytest.approx(148, rel=1e-6)
    assert 0 < values["start_ns"] < 2
    # the first cycle after en: an amplitude of 0.5 mV at en that grows by exp(1 / (2.4 GHz * 0.25 ns))
    # within the cycle, so a swing between 1 mV and twice the end amplitude, whatever the phase
    assert 1.0 < values["start_mvpp"] < 2 * 0.5 * math.exp(1 / (2.4e9 * 0.25e-9))


def test_wake_without_a_node_fails(tmp_path, monkeypatch):
    columns = wake_columns("gate")
    del columns["rest"]
    write_wake(tmp_path, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        osc_post.wake()


def test_wake_without_enable_fails(tmp_path, monkeypatch):
    columns = wake_columns("gate")
    columns["enable"] = np.zeros_like(columns["time"])
    write_wake(tmp_path, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        osc_post.wake()


def startup_columns(start=1e-3, enabled=1e-9, freq=2.3e9, stop=18e-9):
    """A start-up record: the tank steps to start over the 20 ps before en rises, then rings
    from there with an envelope that grows with a 1 ns time constant up to 0.3 V."""
    time = np.arange(0, stop, 2e-12)
    since = time - enabled
    envelope = np.minimum(start * np.exp(np.clip(since, 0, None) / 1e-9), 0.3)
    step = start * np.clip((since + 20e-12) / 20e-12, 0, 1)
    vd = np.where(since < 0, step, envelope * np.cos(2 * math.pi * freq * since))
    return {"time": time, "vd": vd, "enable": np.where(since < 0, 0.0, 1.2)}


def test_startup_prints_the_size_of_its_start(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / "osc.txt", startup_columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    osc_post.startup()
    values = figures(capsys.readouterr().out)
    # the step from 0 to 1 mV lies within the last cycle before en rises
    assert values["start_mvpp"] == pytest.approx(1.0, rel=1e-3)
    # 0.25 V of amplitude after 1 ns * ln(250) = 5.5 ns, to within a cycle
    assert values["time_ns"] == pytest.approx(5.5, abs=0.45)


def test_startup_from_a_ringing_tank_prints_its_swing(tmp_path, monkeypatch, capsys):
    columns = startup_columns()
    before = columns["time"] < 1e-9
    columns["vd"] = np.where(before, 5e-3 * np.cos(2 * math.pi * 2.3e9 * columns["time"]), columns["vd"])
    write_columns(tmp_path / "osc.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    osc_post.startup()
    assert figures(capsys.readouterr().out)["start_mvpp"] == pytest.approx(10.0, rel=1e-3)
