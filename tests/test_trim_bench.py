"""Offset window of the trim bench"""

import json

import numpy as np
import pytest

from filtertools import trim_bench
from filtertools.spice_shared import SpiceError
from filtertools.trim_bench import CLOCK_PERIOD, RING_PERIODS, SAMPLE_PHASE, WINDOW_PERIODS, window_mean


def clocked_output(offset, end=5e-6):
    """Output that holds the offset at the falling edge and swings 50 mV elsewhere in the period."""
    time = np.arange(0, end, 0.5e-9)
    phase = np.mod(time, CLOCK_PERIOD)
    swing = 0.05 * np.sin(2 * np.pi * (phase - SAMPLE_PHASE) / CLOCK_PERIOD)
    return time, offset + swing


def test_mean_at_the_falling_edge():
    print("reading a 3 mV offset under a 50 mV clock-rate swing")
    time, output = clocked_output(3e-3)
    assert window_mean(time, output) == pytest.approx(3e-3, abs=1e-6)


def test_sign_of_the_offset_is_kept():
    time, output = clocked_output(-2e-3)
    assert window_mean(time, output) == pytest.approx(-2e-3, abs=1e-6)


def test_wrong_phase_would_show():
    # a quarter period later the swing reads 50 mV, so a shifted edge cannot pass
    time, output = clocked_output(0.0)
    shifted = np.interp(time + CLOCK_PERIOD / 4, time, output)
    assert abs(window_mean(time[:-200], shifted[:-200])) > 0.04


def test_only_the_last_periods_count():
    time, output = clocked_output(0.0)
    output = output + np.where(time < 3e-6, 0.1, 0.0)
    assert window_mean(time, output) == pytest.approx(0.0, abs=1e-6)


def test_short_record_fails():
    time, output = clocked_output(0.0, end=0.5e-6)
    with pytest.raises(SpiceError):
        window_mean(time, output)


def test_ring_window_takes_out_the_high_q_ring():
    # a 1 mV ring at biquad_hq's pole (526 kHz) on a 3 mV offset: the mean over 19 periods, one period of the
    # ring, reads the offset within 1% of the ring, where the 10-period mean can read up to half of it
    time, output = clocked_output(3e-3, end=8e-6)
    worst = {RING_PERIODS: 0.0, WINDOW_PERIODS: 0.0}
    for phase in np.linspace(0, 2 * np.pi, 12, endpoint=False):
        ringing = output + 1e-3 * np.cos(2 * np.pi * 525.7e3 * time + phase)
        for periods in worst:
            worst[periods] = max(worst[periods], abs(window_mean(time, ringing, periods) - 3e-3))
    assert worst[RING_PERIODS] < 1e-5
    assert worst[WINDOW_PERIODS] > 0.4e-3


def test_fitted_offset_reads_through_a_ring():
    from filtertools.trim_bench import fitted_offset
    time = np.arange(0, 2.5e-6, 1e-9)
    ring = 5e-3 * np.exp(-time / 0.6e-6) * np.cos(2 * np.pi * 1.1e6 * time)
    output = 18e-3 + ring
    assert abs(window_mean(time, output) - 18e-3) > 1e-5
    assert fitted_offset(time, output, 0.2e-6) == pytest.approx(18e-3, abs=1e-6)


class FakeSpice:
    def __init__(self, levels):
        self.levels = levels

    def vector(self, name):
        return np.array([0.0, self.levels[name]])


@pytest.mark.parametrize("levels, code", [
    ({"v(trim4)": 1.8, "v(trim3)": 0.0, "v(trim2)": 1.8, "v(trim1)": 0.0, "v(trim0)": 1.8}, -5),
    ({"v(trim4)": 0.0, "v(trim3)": 1.8, "v(trim2)": 0.0, "v(trim1)": 1.8, "v(trim0)": 0.0}, +10),
])
def test_register_code_is_read_as_a_plain_signed_integer(levels, code):
    circuit = object.__new__(trim_bench.Filter)
    circuit.register, circuit.supply, circuit.spice = True, 1.8, FakeSpice(levels)
    held = circuit.held_code()
    assert held == code
    assert json.loads(json.dumps(held)) == code
