"""Passband at finite OTA gain"""

import math

import numpy as np
import pytest

from filtertools import capacitors, passband_budget
from filtertools.charge_model import Integrator, Network, response


@pytest.fixture(scope="module")
def designed():
    return capacitors.design()


def section1_alone(gain_ratio):
    values = {"s1_c1": 0.0927 * gain_ratio, "s1_c2": 0.1854 * gain_ratio, "s1_c3": 0.1854}
    network = Network([Integrator("s1", 1, "section1")], output="s1")
    unswitched, inverting, _ = capacitors.branches(network, values)
    unswitched("s1_c1", "in", "s1")
    inverting("s1_c2", "-in", "s1", 1)
    inverting("s1_c3", "s1", "s1", 1)
    return network, values


@pytest.mark.parametrize("gain_db", [40.0, 59.0, 66.0])
def test_section1_dc_gain_matches_the_charge_balance(gain_db):
    print(f"section1 alone at DC with {gain_db:g} dB OTAs")
    network, values = section1_alone(1.2)
    gain = 10 ** (gain_db / 20)
    at_phase1, _ = response(network, [0.0], capacitors.FS, gain)
    ratio = values["s1_c2"] / values["s1_c3"]
    # C2 (vg + in) + C3 (vg - out) = 0 each period, with vg = -out / A
    expected = ratio / (1 + (1 + ratio) / gain)
    assert abs(at_phase1[0, 0]) == pytest.approx(expected, rel=1e-9)


def test_poles_with_ideal_amplifiers_are_the_prototype():
    print("pole pairs of the uncentred cascade against the transfer-function table")
    network = capacitors.build_network(section1_gain_db=0.0, high_q_boost=0.0)
    (low_f, low_q), (high_f, high_q) = passband_budget.pole_pairs(network, math.inf)
    assert low_f == pytest.approx(408.1e3, abs=0.1e3)
    assert low_q == pytest.approx(1.13, abs=0.005)
    assert high_f == pytest.approx(523.6e3, abs=0.1e3)
    assert high_q == pytest.approx(5.01, abs=0.005)


def test_high_q_loses_about_12_4_over_a(designed):
    network, _ = designed
    gain = 10 ** (59 / 20)
    (_, low_ideal), (_, high_ideal) = passband_budget.pole_pairs(network, math.inf)
    (_, low_finite), (_, high_finite) = passband_budget.pole_pairs(network, 59.0)
    assert high_finite / high_ideal - 1 == pytest.approx(-12.4 / gain, rel=0.05)
    assert -12.4 / gain < low_finite / low_ideal - 1 < 0


def test_loss_scales_with_one_over_a(designed):
    print("finite-gain loss at 66, 59 and 57.5 dB")
    network, _ = designed
    losses = [passband_budget.finite_gain_loss(network, gain_db)[-1] for gain_db in (66.0, 59.0, 57.5)]
    assert losses[0] < 0 and losses[1] < losses[0] and losses[2] < losses[1]
    assert losses[1] / losses[0] == pytest.approx(10 ** (7 / 20), rel=0.05)
    assert losses[1] == pytest.approx(-0.140, abs=0.002)


def test_ideal_amplifiers_lose_nothing(designed):
    network, farads = designed
    assert np.allclose(passband_budget.finite_gain_loss(network, math.inf), 0.0, atol=1e-12)
    loaded = passband_budget.with_virtual_ground_load(network, farads, 300.0)
    assert np.allclose(passband_budget.passband_gain(loaded, math.inf),
                       passband_budget.passband_gain(network, math.inf), atol=1e-9)


def test_virtual_ground_load_counts_at_finite_gain(designed):
    network, farads = designed
    loaded = passband_budget.with_virtual_ground_load(network, farads, 300.0)
    plain = passband_budget.finite_gain_loss(network, 59.0)
    assert np.abs(passband_budget.finite_gain_loss(loaded, 59.0) - plain).max() > 1e-3


def test_high_q_alone_against_its_reference():
    values = capacitors.written_values("hq")
    assert np.allclose(passband_budget.high_q_loss(values, math.inf), 0.0, atol=1e-12)
    assert passband_budget.high_q_loss(values, 59.0)[-1] == pytest.approx(-0.070, abs=0.002)


@pytest.mark.parametrize("arguments", [["--gains", "abc"], ["--gains", "0"], ["--gains", "nan"],
                                       ["--gains", "59,"], ["--virtual-ground-ff", "-1"]])
def test_garbled_option_is_refused(arguments):
    with pytest.raises(SystemExit) as stop:
        passband_budget.main(arguments)
    assert stop.value.code == 2


def test_tables_are_printed(capsys):
    passband_budget.main(["--gains", "59"])
    text = capsys.readouterr().out
    assert "| 59 dB | -0.032 | -0.039 | -0.054 | -0.140 |" in text
    assert "| 59 dB, 2.9 MHz |" in text
    assert "Pole pairs" in text
