"""Noise estimate arithmetic and the reading of .noise output"""

import math
from pathlib import Path

import numpy as np
import pytest

from filtertools import noise
from filtertools.capacitors import build_network, normalized, offset_gains
from filtertools.charge_model import phase_map

CASES = Path(__file__).parent / "cases" / "noise"
KT = 1.380649e-23 * 300.15


def single_pole(path, density=20e-9, gain=1.5, corner=220e6, points_per_decade=40):
    """A .noise spectrum of a loop with a white input density and one pole, as wrdata writes it."""
    frequencies = np.logspace(3, math.log10(20e9), int(points_per_decade * (math.log10(20e9) - 3)) + 1)
    output = gain * density / np.sqrt(1 + (frequencies / corner) ** 2)
    inputs = np.full_like(frequencies, density)
    rows = [f" {f:.8e}  {o:.8e}  {f:.8e}  {i:.8e} " for f, o, i in zip(frequencies, output, inputs)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_white_sequence_folds_a_tenth_into_the_band():
    print("white samples, unit transfer: the band keeps 0.5 MHz of the 5 MHz")
    frequencies = np.linspace(0, 500e3, 101)
    power = noise.folded_in_band(1e-8, np.ones_like(frequencies), frequencies)
    assert power == pytest.approx(1e-9, rel=1e-9)
    assert noise.folded_in_band(1e-8, np.full_like(frequencies, 4.0), frequencies) == pytest.approx(4e-9)


def test_ktc_of_one_picofarad():
    print("kT/C of 1 pF at 27 C is 64.4 uV rms")
    assert math.sqrt(noise.ktc_variance(1e-12)) == pytest.approx(64.37e-6, rel=1e-3)
    assert noise.ktc_variance(2e-12) == pytest.approx(noise.ktc_variance(1e-12) / 2)
    assert noise.ktc_variance(1e-12, celsius=125) > noise.ktc_variance(1e-12)


def test_single_pole_loop(tmp_path):
    print("20 nV/rtHz through one pole at 220 MHz: noise bandwidth pi/2 times 220 MHz")
    frequencies, output, inputs = noise.read_spectrum(single_pole(tmp_path / "ota_noise.txt"))
    loop = noise.closed_loop(frequencies, output, inputs)
    assert loop["noise_gain"] == pytest.approx(1.5, rel=1e-3)
    assert loop["bandwidth_hz"] == pytest.approx(220e6, rel=0.02)
    assert loop["density_at_fs"] == pytest.approx(20e-9, rel=1e-6)
    # above the band edge, up to 20 GHz
    expected = (20e-9) ** 2 * 220e6 * (math.atan(20e9 / 220e6) - math.atan(500e3 / 220e6))
    assert loop["wideband_variance"] == pytest.approx(expected, rel=0.01)
    folded = noise.folded_in_band(loop["wideband_variance"], np.ones(2), np.array([0, 500e3]))
    in_band_alone = (20e-9) ** 2 * 500e3
    print(f"folding against the band alone: {10 * math.log10(folded / in_band_alone):.1f} dB")
    assert 10 * math.log10(folded / in_band_alone) == pytest.approx(18.4, abs=0.2)


def test_spectrum_too_short_for_the_loop(tmp_path):
    path = single_pole(tmp_path / "ota_noise.txt", corner=5e9)
    with pytest.raises(noise.NoiseError, match="twenty loop bandwidths"):
        noise.closed_loop(*noise.read_spectrum(path))


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no noise spectrum"),
    ("garbled.txt", "not a number"),
    ("negative.txt", "not positive"),
    ("three_columns.txt", "expected frequency"),
    ("short.txt", "too few"),
])
def test_bad_spectra_fail(case, message):
    print(f"spectrum {case} must fail")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectrum(CASES / case)


def test_device_totals():
    print("noise summary: read, and refuse a negative, undefined or missing total")
    good = "onoise_total = 2.7e-04\nonoise_total.m.xota.xm1.id = 1.0e-05\ninoise_total = 2.2e-03\n"
    totals = noise.device_totals(good)
    assert totals == {"total": 2.7e-4, "m.xota.xm1.id": 1.0e-5}
    with pytest.raises(noise.NoiseError, match="xm1.id reads -1.0e-05"):
        noise.device_totals(good.replace("1.0e-05", "-1.0e-05"))
    with pytest.raises(noise.NoiseError, match="reads nan"):
        noise.device_totals(good.replace("1.0e-05", "nan"))
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.device_totals(good.replace("1.0e-05", "1.0e-0x"))
    with pytest.raises(noise.NoiseError, match="no onoise_total"):
        noise.device_totals("inoise_total = 2.2e-03\n")


def test_ota_transfer_at_dc_is_the_offset_gain():
    print("an OTA input held in both phases reaches the output as its offset does")
    network = build_network()
    model = normalized(network)
    gains = offset_gains(network)
    for name in model.names():
        total = 0.0
        for phase in (1, 2):
            now, after = noise.ota_vectors(model, name, phase)
            total += noise.injection_transfer(model, phase, now, after, [0.0])[0]
        print(f"  {name}: {total.real:+.4f} against {gains[name]:+.4f}")
        assert total.imag == pytest.approx(0, abs=1e-9)
        assert total.real == pytest.approx(gains[name], rel=1e-6, abs=1e-9)


def time_domain_variance(model, phase, now, after, samples=40000, seed=1):
    """Output variance at the end of phase 1 from unit white samples, stepped phase by phase."""
    state1, _, _, charge1 = phase_map(model, 1, with_inverse=True)
    state2, _, _, charge2 = phase_map(model, 2, with_inverse=True)
    index = model.names().index(model.output)
    draws = np.random.default_rng(seed).standard_normal(samples)
    state = np.zeros(state1.shape[0])
    carried = np.zeros(len(now))
    outputs = []
    for value in draws:
        if phase == 1:
            state = state1 @ state + charge1 @ (now * value)
            outputs.append(state[index])
            state = state2 @ state + charge2 @ (after * value)
        else:
            state = state1 @ state + charge1 @ carried
            outputs.append(state[index])
            state = state2 @ state + charge2 @ (now * value)
            carried = after * value
    return float(np.var(outputs[1000:]))


@pytest.mark.parametrize("capacitor, phase", [("hq_k4", 1), ("hq_k4", 2), ("lq_k6", 1), ("s1_c2", 2)])
def test_ktc_transfer_against_a_time_step(capacitor, phase):
    print(f"kT/C of {capacitor} in phase {phase}: transfer over 0 to fs/2 against stepping the charges")
    model = normalized(build_network())
    now, after = noise.capacitor_vectors(model, model.by_name(capacitor), phase)
    frequencies = np.linspace(0, noise.FS / 2, 4001)
    gain = noise.injection_transfer(model, phase, now, after, frequencies)
    predicted = noise.folded_in_band(1.0, np.abs(gain) ** 2, frequencies)
    stepped = time_domain_variance(model, phase, now, after)
    print(f"  {predicted:.4f} against {stepped:.4f}")
    assert stepped == pytest.approx(predicted, rel=0.04)


def test_ota_noise_reaches_the_output_only_where_it_is_sampled():
    print("section1's OTA in phase 2 is sampled by nothing switched, so only its phase 1 reaches the output")
    model = normalized(build_network())
    frequencies = np.linspace(0, 500e3, 201)
    powers = {}
    for phase in (1, 2):
        now, after = noise.ota_vectors(model, "s1", phase)
        gain = noise.injection_transfer(model, phase, now, after, frequencies)
        powers[phase] = noise.folded_in_band(1.0, np.abs(gain) ** 2, frequencies)
    assert powers[1] > 0.01
    assert powers[2] == pytest.approx(0, abs=1e-20)


def test_ota_transfer_against_a_time_step():
    print("biquad_hq's first OTA in phase 2, charges in both phases: transfer against stepping")
    model = normalized(build_network())
    now, after = noise.ota_vectors(model, "hq1", 2)
    assert np.any(now) and np.any(after)
    frequencies = np.linspace(0, noise.FS / 2, 4001)
    gain = noise.injection_transfer(model, 2, now, after, frequencies)
    predicted = noise.folded_in_band(1.0, np.abs(gain) ** 2, frequencies)
    stepped = time_domain_variance(model, 2, now, after, samples=100000, seed=2)
    print(f"  {predicted:.4f} against {stepped:.4f}")
    assert stepped == pytest.approx(predicted, rel=0.04)


def test_antialias_resistors_through_the_filter():
    print("2 kOhm a side: 8kTR over 0.5 MHz and both sides of every image through the RC")
    network = build_network()
    power = noise.antialias_power(network, 2000.0)
    images = 1 + sum(2 / (1 + (k * noise.FS / 3.9e6) ** 2) for k in range(1, noise.IMAGES + 1))
    expected = 8 * KT * 2000.0 * 500e3 * images
    print(f"  {power / expected:.3f} of the flat-filter figure, images {images:.3f}")
    assert power == pytest.approx(expected, rel=0.05)


def test_switched_capacitors_only():
    print("kT/C only for switched capacitors, and every switched one present")
    network = build_network()
    farads = {name: value * 50e-15 for name, value in network.values.items()}
    powers = noise.ktc_powers(network, normalized(network), farads)
    switched = {c.name for c in network.capacitors if c.kind != "unswitched"}
    assert set(powers) == switched
    assert "hq_k6" not in powers and "s1_c1" not in powers
    assert all(power > 0 for power in powers.values())
