"""Capacitor script against the ideal cascade"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from filtertools import capacitors
from filtertools.charge_model import response

ROOT = Path(__file__).resolve().parent.parent

# ideal cascade, dB, from the plan's transfer-function table
IDEAL_DB = {125e3: -0.162, 250e3: -0.107, 375e3: -0.111, 500e3: -0.217, 1.0e6: -51.5, 1.25e6: -66.3}


def db(value):
    return 20 * np.log10(np.abs(value))


@pytest.fixture(scope="module")
def uncentred():
    return capacitors.build_network(section1_gain_db=0.0, high_q_boost=0.0)


@pytest.fixture(scope="module")
def designed():
    return capacitors.design()


def test_charge_model_reproduces_ideal_cascade(uncentred):
    print("comparing the charge model with the ideal sections")
    frequencies = np.array(list(IDEAL_DB))
    at_phase1, _ = capacitors.cascade_response(uncentred, frequencies, corner=None)
    ideal = capacitors.ideal_response(frequencies)
    assert np.allclose(db(at_phase1), db(ideal), atol=1e-6)
    for frequency, expected in IDEAL_DB.items():
        index = list(IDEAL_DB).index(frequency)
        tolerance = 0.0015 if expected > -1 else 0.05
        assert db(at_phase1[index]) == pytest.approx(expected, abs=tolerance), frequency


def test_stopband_ideal_from_900_khz(uncentred):
    frequencies = np.linspace(0.9e6, 5e6, 400)
    at_phase1, _ = capacitors.cascade_response(uncentred, frequencies, corner=None)
    # the ideal floor is -49.98 dB near 930 kHz, which the plan rounds to -50.0
    assert db(at_phase1).max() <= -49.95


def test_other_phase_lifts_the_stopband(uncentred):
    print("sampling at the end of phase 2 must show the continuous path")
    at_phase1, at_phase2 = capacitors.cascade_response(uncentred, np.array([2.4e6]), corner=None)
    assert db(at_phase1[0]) < -50
    assert -46 < db(at_phase2[0]) < -42


def test_section1_alone_has_its_pole():
    network = capacitors.build_network()
    ratios = capacitors.section1_ratios(1.0)
    assert ratios["CA"] / (ratios["CA"] + ratios["C3"]) == pytest.approx(capacitors.POLE_SECTION1, rel=1e-12)
    assert 2 * ratios["C1"] / ratios["C3"] == pytest.approx(1.0)
    assert network.by_name("s1_c2").left[0] == "-in"


def test_biquad_ratios_match_the_low_q_form():
    ratios = capacitors.biquad_ratios(capacitors.LOW_Q)
    k1, k3, k4, k5, k6 = (ratios[name] for name in ("K1", "K3", "K4", "K5", "D"))
    denominator = np.array([1 + k6, k4 * k5 - k6 - 2, 1])
    numerator = np.array([k3, k1 * k5 - 2 * k3, k3])
    assert denominator[2] / denominator[0] == pytest.approx(capacitors.LOW_Q["b0"], rel=1e-12)
    assert denominator[1] / denominator[0] == pytest.approx(capacitors.LOW_Q["b1"], rel=1e-12)
    assert numerator[1] / numerator[0] == pytest.approx(capacitors.LOW_Q["a1"], rel=1e-12)
    assert k5 == pytest.approx(0.2711, abs=2e-4)
    assert k3 == pytest.approx(0.1344, abs=2e-4)


def test_centring_stays_in_its_allowance(designed):
    network, _ = designed
    assert 0 <= capacitors.SECTION1_GAIN_DB <= 0.2
    assert 0 <= capacitors.HIGH_Q_BOOST <= 0.02
    frequencies = np.linspace(10e3, 500e3, 200)
    at_phase1, _ = capacitors.cascade_response(network, frequencies)
    assert -0.25 < db(at_phase1).min() and db(at_phase1).max() < 0.3


def test_dynamic_range_scaling_equalizes_swings(designed):
    network, _ = designed
    peaks = capacitors.swings(network)
    output = peaks[network.output]
    for name, peak in peaks.items():
        assert peak == pytest.approx(output, rel=0.01), name


def test_smallest_capacitor_of_each_group_is_one_unit(designed):
    network, farads = designed
    for integrator in network.names():
        group = [c.name for c in network.capacitors if c.integrator == integrator]
        group.append(network.integrating_names[integrator])
        assert min(farads[name] for name in group) == pytest.approx(capacitors.UNIT_FF)


def test_ratios_hold_at_cap_corners(designed):
    _, farads = designed
    assert capacitors.ratio_errors(farads) < 1e-3


def test_unit_split_keeps_perimeter_to_area():
    for value in (50.0, 98.36, 124.51, 530.53):
        whole, rectangle = capacitors.unit_split(value)
        assert capacitors.drawn_value(whole, rectangle) == pytest.approx(value, rel=2e-4)
        if rectangle:
            edge = capacitors.MIM_EDGE_UM["nominal"]
            a, b = rectangle[0] + edge, rectangle[1] + edge
            side = capacitors.UNIT_SIDE_UM + edge
            assert 1 <= a * b / side ** 2 <= 2
            assert 2 * (a + b) / (a * b) == pytest.approx(4 / side, rel=1e-3)


def test_unit_split_refuses_less_than_a_unit():
    with pytest.raises(ValueError):
        capacitors.unit_split(30.0)


def test_offset_gain_of_the_trimmed_ota(designed):
    network, _ = designed
    gains = capacitors.offset_gains(network)
    assert abs(gains["lq1"]) == pytest.approx(2.4, abs=0.1)
    assert abs(gains["lq2"]) < 1e-6


def test_netlists_hold_what_the_script_writes(designed):
    print("comparing the generated capacitor blocks with the script")
    network, farads = designed
    for prefix, name in capacitors.FILES.items():
        text = (ROOT / "spice" / name).read_text()
        block = re.search(re.escape(capacitors.BEGIN) + ".*?" + re.escape(capacitors.END), text, re.S)
        assert block, name
        assert block.group(0) == "\n".join(capacitors.netlist_lines(prefix, farads, network)), name


def test_report_prints_plain_numbers(designed, capsys):
    network, farads = designed
    capacitors.report(network, farads)
    text = capsys.readouterr().out
    assert "np." not in text and "None" not in text
    assert re.search(r"^  hq_ca +250\.\d\d +\d+ units \+ [\d.]+ x [\d.]+ um$", text, re.M)
    assert re.search(r"^  s1_c1 +50\.00 +1 units \+ no rectangle$", text, re.M)
