"""Real-number model: runner, parameters and agreement with the charge model"""

import math
import subprocess

import numpy as np
import pytest

from filtertools import capacitors, charge_model, dft, model, model_report

FS = model.CLOCK_HZ
IDEAL = 1e12


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def ideal_parameters(gain=IDEAL, antialias=False):
    parameters = model.designed_capacitors()
    parameters.update(model.ota_parameters(gain))
    if not antialias:
        parameters.update(aa_r_ohm=0.0, source_r_ohm=0.0)
    return parameters


def charge_model_gains(frequencies, gain=np.inf, antialias=False):
    network = capacitors.build_network(model.designed_capacitors())
    at1, _ = charge_model.response(capacitors.normalized(network), frequencies, FS, gain,
                                   input_filter=capacitors.antialias if antialias else None)
    return at1[:, network.names().index(network.output)]


def model_gains(compiled, folder, frequencies, parameters, settle=800, count=200):
    phases = 0.7 * np.arange(len(frequencies))

    def waveform(times):
        return sum(0.01 * np.sin(2 * math.pi * f * times + p) for f, p in zip(frequencies, phases))

    times, output = model.run_model(compiled, waveform, settle + count, parameters, folder)
    reference = waveform(times[settle:])
    return np.array([model.bin_ratio(output[settle:], reference, f) for f in frequencies])


# coherent DFT gain over a short window

def test_gain_of_a_known_tone_in_a_short_window():
    times = 50e-9 + np.arange(60) / FS
    reference = 0.1 * np.sin(2 * math.pi * 500e3 * times)
    output = 0.05 * np.sin(2 * math.pi * 500e3 * times + 0.3)
    assert model.gain_db(output, reference, 500e3) == pytest.approx(-6.0206, abs=1e-3)
    assert np.angle(model.bin_ratio(output, reference, 500e3)) == pytest.approx(0.3, abs=1e-9)


def test_inverted_output_reads_half_a_turn():
    times = np.arange(60) / FS
    reference = np.sin(2 * math.pi * 500e3 * times)
    ratio = model.bin_ratio(-2 * reference, reference, 500e3)
    assert abs(ratio) == pytest.approx(2.0)
    assert abs(np.angle(ratio)) == pytest.approx(math.pi)


def test_unequal_windows_and_an_empty_reference_fail():
    times = np.arange(60) / FS
    reference = np.sin(2 * math.pi * 500e3 * times)
    with pytest.raises(model.ModelError):
        model.bin_ratio(reference[:40], reference, 500e3)
    with pytest.raises(model.ModelError):
        model.bin_ratio(reference, np.zeros(60), 500e3)


# parameters and printed figures

def test_figures_are_read():
    text = "noise\nf_closed_hz = 7.31e+07\naa_r_ohm = 2000.6\n"
    assert model.parse_figures(text, ["aa_r_ohm", "f_closed_hz"]) == {"aa_r_ohm": 2000.6, "f_closed_hz": 7.31e7}


def test_a_missing_figure_fails():
    with pytest.raises(model.ModelError, match="f_closed_hz"):
        model.parse_figures("aa_r_ohm = 2000\n", ["aa_r_ohm", "f_closed_hz"])


@pytest.mark.parametrize("value", ["abc", "nan", "1.2.3"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(model.ModelError):
        model.parse_figures(f"aa_r_ohm = {value}\n", ["aa_r_ohm"])


def test_plusargs_refuse_unknown_names_and_garbled_values():
    assert model.plusargs({"s1_gain": 2000.0}) == ["+s1_gain=2000"]
    with pytest.raises(model.ModelError):
        model.plusargs({"s1_gian": 2000.0})
    with pytest.raises(model.ModelError):
        model.plusargs({"s1_gain": "fast"})
    with pytest.raises(model.ModelError):
        model.plusargs({"s1_gain": float("inf")})


@pytest.mark.parametrize("value", ["5O.0", "fifty", "50,0"])
def test_the_model_stops_on_a_garbled_plusarg(compiled, tmp_path, value):
    (tmp_path / "input.txt").write_text("0\n" * 200)
    done = subprocess.run(["vvp", "-n", str(compiled), f"+input={tmp_path / 'input.txt'}",
                           f"+output={tmp_path / 'output.txt'}", "+periods=1", f"+hq_k6={value}"],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "hq_k6" in done.stdout + done.stderr


# agreement with the charge model

def test_ideal_model_follows_the_charge_model(compiled, tmp_path):
    frequencies = np.array([100e3, 500e3, 1e6, 2.5e6])
    got = model_gains(compiled, tmp_path, frequencies, ideal_parameters())
    want = charge_model_gains(frequencies)
    assert np.allclose(20 * np.log10(np.abs(got)), 20 * np.log10(np.abs(want)), atol=1e-3)
    assert np.allclose(np.angle(got / want), 0, atol=2e-3)


def test_finite_gain_follows_the_charge_model(compiled, tmp_path):
    frequencies = np.array([250e3, 500e3])
    got = model_gains(compiled, tmp_path, frequencies, ideal_parameters(gain=100.0))
    want = charge_model_gains(frequencies, gain=100.0)
    assert np.allclose(20 * np.log10(np.abs(got)), 20 * np.log10(np.abs(want)), atol=1e-3)
    ideal = charge_model_gains(frequencies)
    assert np.all(np.abs(20 * np.log10(np.abs(want / ideal))) > 0.05)


def test_antialias_and_charge_sharing_stay_near_the_rc_of_the_charge_model(compiled, tmp_path):
    frequencies = np.array([500e3, 2.5e6])
    got = model_gains(compiled, tmp_path, frequencies, ideal_parameters(antialias=True))
    want = charge_model_gains(frequencies, antialias=True)
    assert np.allclose(20 * np.log10(np.abs(got)), 20 * np.log10(np.abs(want)), atol=0.1)


def test_negative_trim_code_lowers_the_output(compiled, tmp_path):
    parameters = ideal_parameters()
    parameters["trim_step_mv"] = 2.0
    levels = {}
    for code in (-5, 3):
        _, output = model.run_model(compiled, lambda t: 0 * t, 600, parameters, tmp_path, trim_code=code)
        levels[code] = output[-100:].mean()
    assert levels[-5] == pytest.approx(-10e-3, rel=1e-3)
    assert levels[3] == pytest.approx(6e-3, rel=1e-3)


def test_offset_reaches_the_output_with_the_charge_model_gain(compiled, tmp_path):
    parameters = ideal_parameters()
    parameters["lq2_offset"] = 1e-3
    _, output = model.run_model(compiled, lambda t: 0 * t, 600, parameters, tmp_path)
    network = capacitors.build_network(model.designed_capacitors())
    want = capacitors.offset_gains(network)["lq2"] * 1e-3
    assert output[-100:].mean() == pytest.approx(want, rel=1e-3)


# datasheet measurements

def test_sndr_of_a_tone_with_known_noise():
    count = 4096
    times = np.arange(count) / FS
    frequency = 41 * FS / count
    tone = 0.4 * np.sin(2 * math.pi * frequency * times)
    noise = np.random.default_rng(3).normal(0, 1e-3, count)
    want = 10 * math.log10(0.08 / np.mean(noise ** 2))
    assert model_report.sndr_db(tone + noise + 0.01, FS, frequency) == pytest.approx(want, abs=0.2)
    assert model_report.sndr_db(tone + 2 * noise, FS, frequency) == pytest.approx(want - 6.02, abs=0.2)


def test_sndr_of_an_off_bin_tone_or_a_bare_tone_fails():
    times = np.arange(4096) / FS
    with pytest.raises(dft.ToneError):
        model_report.sndr_db(np.sin(2 * math.pi * 100e3 * times), FS, 100e3)
    frequency = 41 * FS / 4096
    with pytest.raises(dft.ToneError):
        model_report.sndr_db(np.sin(2 * math.pi * frequency * times), FS, frequency)


@pytest.mark.parametrize("gains", [[-60.0, -40.0, -50.0], [-40.0, -60.0, -50.0]])
def test_worst_stopband_picks_the_highest_gain_inside_the_band(gains):
    frequencies = np.array([0.5e6, 1e6, 2e6, 3e6])
    gains = np.array([0.0] + gains)
    frequency, gain = model_report.worst_stopband(frequencies, gains)
    assert gain == -40.0
    assert frequency == frequencies[1 + gains[1:].tolist().index(-40.0)]
    with pytest.raises(ValueError):
        model_report.worst_stopband(frequencies, gains, band=(6e6, 7e6))


def test_in_band_sndr_leaves_out_the_noise_above_the_band():
    count = 4096
    times = np.arange(count) / FS
    frequency = 41 * FS / count
    tone = 0.4 * np.sin(2 * math.pi * frequency * times)
    noise = np.random.default_rng(5).normal(0, 1e-3, count)
    whole = model_report.sndr_db(tone + noise, FS, frequency)
    assert model_report.sndr_db(tone + noise, FS, frequency, 500e3) == pytest.approx(whole + 10.0, abs=0.5)
    with pytest.raises(dft.ToneError):
        model_report.sndr_db(tone, FS, frequency, 0.5 * frequency)


def test_sample_noise_puts_the_estimate_in_the_band():
    assert model_report.sample_noise_uv(100.0, 10e6, 500e3) == pytest.approx(316.23, abs=0.01)


def test_noise_is_read_in_volts_or_fails(tmp_path):
    with pytest.raises(ValueError):
        model_report.read_noise(tmp_path / "noise.json")
    (tmp_path / "noise.json").write_text('{"total_rms_v": 123.5e-6}')
    assert model_report.read_noise(tmp_path / "noise.json")[0] == pytest.approx(123.5)
    for text in ('{"total_rms": 1}', '{"total_rms_v": "lots"}', "not json", '{"total_rms_v": -1}'):
        (tmp_path / "noise.json").write_text(text)
        with pytest.raises(ValueError):
            model_report.read_noise(tmp_path / "noise.json")
