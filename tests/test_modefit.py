"""Tests of the fit that takes the filter's decaying modes out of a short record"""

import numpy as np
import pytest

from filtertools import dft, modefit

FS = 10e6
TONES = [125e3, 250e3, 375e3, 500e3]
PHASORS = np.array([0.1, 0.098 * np.exp(0.5j), 0.097 * np.exp(1j), 0.095 * np.exp(2j)])


def record(count=80, start=60, ring=0.05, pole=0.968 * np.exp(2j * np.pi * 0.0526), noise=1e-6, seed=1):
    """Tones, an offset and one decaying complex mode, sampled from sample start on."""
    index = np.arange(start, start + count)
    values = 1e-3 + sum((phasor * np.exp(2j * np.pi * tone / FS * index)).real
                        for phasor, tone in zip(PHASORS, TONES))
    values += (ring * pole ** index).real
    values += noise * np.random.default_rng(seed).standard_normal(count)
    return values, index[0]


def expected(start):
    return PHASORS * np.exp(2j * np.pi * np.array(TONES) / FS * start)


def test_fit_takes_out_a_ring_that_the_dft_keeps():
    samples, start = record()
    phasors, offset, poles = modefit.fit(samples, FS, TONES, modes=1)
    error = 20 * np.log10(np.abs(phasors) / np.abs(expected(start)))
    assert np.max(np.abs(error)) < 2e-3
    assert offset == pytest.approx(1e-3, abs=2e-5)
    assert len(poles) == 1 and abs(poles[0]) == pytest.approx(0.968, abs=1e-3)
    plain = 20 * np.log10(np.abs(dft.tone_phasors(samples, FS, TONES)) / np.abs(expected(start)))
    assert np.max(np.abs(plain)) > 0.05


def test_fit_keeps_the_phase_convention_of_the_dft():
    samples, start = record(ring=0.0, noise=0.0)
    phasors, _, _ = modefit.fit(samples, FS, TONES, modes=0)
    assert np.allclose(phasors, dft.tone_phasors(samples, FS, TONES), atol=1e-12)
    assert np.allclose(phasors, expected(start), atol=1e-12)


def test_settled_record_fits_as_it_measures():
    samples, start = record(ring=0.0)
    phasors, _, _ = modefit.fit(samples, FS, TONES, modes=1)
    assert np.max(np.abs(20 * np.log10(np.abs(phasors) / np.abs(expected(start))))) < 1e-3


@pytest.mark.parametrize("frequencies, message", [
    ([0.0], "not between DC"),
    ([6e6], "not between DC"),
])
def test_tone_outside_the_band_is_refused(frequencies, message):
    samples, _ = record()
    with pytest.raises(modefit.FitError, match=message):
        modefit.fit(samples, FS, frequencies)


def test_too_short_a_record_is_refused():
    samples, _ = record(count=10)
    with pytest.raises(modefit.FitError, match="unknowns"):
        modefit.fit(samples, FS, TONES, modes=1)


def test_record_that_is_not_finite_is_refused():
    samples, _ = record()
    samples[3] = np.nan
    with pytest.raises(modefit.FitError, match="finite"):
        modefit.fit(samples, FS, TONES)
