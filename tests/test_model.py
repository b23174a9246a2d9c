import math

import pytest

import model


def tank(coarse_step=2.0e-15, fine_step=0.04e-15, temperature=27):
    return {
        "temperature": temperature,
        "c_fixed": 0.45e-12,
        "c_coarse": [code * coarse_step for code in range(128)],
        "c_fine": [code * fine_step for code in range(128)],
    }


def test_frequency_against_a_hand_figure():
    # 6 nH, 9.05 ohm and 0.72 pF: sqrt(1/(L C) - (R/L)^2)/(2 pi)
    parameters = tank(coarse_step=0, fine_step=0)
    parameters["c_fixed"] = 0.72e-12
    assert model.model_frequency(parameters, 0, 0) == pytest.approx(2.4095365e9, rel=1e-6)


def test_codes_add_capacitance():
    parameters = tank()
    assert model.model_frequency(parameters, 64, 0) < model.model_frequency(parameters, 63, 0)
    assert model.model_frequency(parameters, 64, 1) < model.model_frequency(parameters, 64, 0)


def test_inductor_loss_grows_with_temperature():
    cold = model.model_frequency(tank(temperature=0), 64, 64)
    hot = model.model_frequency(tank(temperature=70), 64, 64)
    # the pull -R^2/(2 L^2) of omega^2 grows by 2 tc1 per degree
    assert -40 < (hot - cold) / cold / 70 * 1e6 < -30


def test_landing_of_a_hop_by_the_coarse_step():
    parameters = tank(coarse_step=2.0e-15, fine_step=2.0e-15 / 49)
    assert model.landing_fine(parameters, 63, 110, 64) == 61
    assert model.landing_fine(parameters, 64, 61, 63) == 110


def test_landing_rounds_to_the_nearest_code():
    parameters = tank(coarse_step=2.0e-15, fine_step=2.0e-15 / 48.6)
    assert model.landing_fine(parameters, 63, 110, 64) == 61
    parameters = tank(coarse_step=2.0e-15, fine_step=2.0e-15 / 49.4)
    assert model.landing_fine(parameters, 63, 110, 64) == 61


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_reads_every_row(tmp_path):
    text = "capacitance conductance\n" + "".join(f"{k}\t{k}e-15\t-{k}e-6\n" for k in range(4))
    rows = model.read_table(write(tmp_path / "bank.txt", text), 4)
    assert rows[3] == (3e-15, -3e-6)


def test_table_with_a_row_missing_fails(tmp_path):
    text = "".join(f"{k}\t{k}e-15\t0\n" for k in (0, 1, 3))
    with pytest.raises(model.ModelError):
        model.read_table(write(tmp_path / "bank.txt", text), 4)


def test_scalars_with_their_plot_names(tmp_path):
    text = "const.common = 4.73e-01\nac1.capacitance = 7.02e-13\n"
    values = model.read_scalars(write(tmp_path / "fixed.txt", text), ["common", "capacitance"])
    assert values == {"common": 0.473, "capacitance": 7.02e-13}


def test_scalar_missing_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_scalars(write(tmp_path / "fixed.txt", "common = 1\n"), ["common", "tail"])


def test_probe_adds_the_test_current_and_the_tail_ammeter():
    text = model.probe_top_level()
    lines = text.split("\n")
    assert "itest_probe tn tp dc 0 ac 1" in lines
    assert "vtail_probe tail tail_core 0" in lines
    core = [line for line in lines if line.startswith("xcore ")]
    assert core[0].split()[1:4] == ["tp", "tn", "tail_core"]
    # the rest of the top level is left as it is
    with open(model.os.path.join(model.ROOT, "cells", "haltank.sp")) as handle:
        original = handle.read().split("\n")
    assert len(lines) == len(original) + 2


def test_probe_of_a_top_level_without_core_fails(tmp_path):
    path = write(tmp_path / "haltank.sp", ".subckt haltank vdd vss\nxtail vdd vss tail\n.ends\n")
    with pytest.raises(model.ModelError):
        model.probe_top_level(path)
