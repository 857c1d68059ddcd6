"""Model bench: OTA transfer fit, input waveform and netlist handling"""

import numpy as np
import pytest

from filtertools import model_bench


def write_sweep(path, gain, offset, cubic, reach=0.63):
    vod = np.arange(-reach, reach + 1e-9, 0.01)
    vin = offset + vod / gain * (1 + cubic * vod ** 2)
    path.write_text("".join(f" {t:.6e} {a:.9e} {t:.6e} {b:.9e}\n" for t, a, b in zip(vod, vin, vod)))
    return path


def test_transfer_fit_returns_gain_offset_and_cubic(tmp_path):
    gain, offset, cubic = model_bench.ota_transfer(write_sweep(tmp_path / "sweep.txt", 2000.0, 1e-4, 0.1))
    assert gain == pytest.approx(2000.0, rel=1e-6)
    assert offset == pytest.approx(1e-4, rel=1e-6)
    assert cubic == pytest.approx(0.1, rel=1e-4)
    gain, offset, cubic = model_bench.ota_transfer(write_sweep(tmp_path / "sweep.txt", 500.0, -2e-4, -0.3))
    assert (gain, offset, cubic) == pytest.approx((500.0, -2e-4, -0.3), rel=1e-4)


def test_short_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_transfer(write_sweep(tmp_path / "sweep.txt", 2000.0, 0.0, 0.0, reach=0.3))
    (tmp_path / "bad.txt").write_text("0 1 0 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_transfer(tmp_path / "bad.txt")
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_transfer(tmp_path / "missing.txt")


def test_tone_rises_smoothly_to_its_peak():
    assert model_bench.envelope([0.0, model_bench.ENVELOPE, 3e-6]) == pytest.approx([0.0, 1.0, 1.0])
    assert model_bench.envelope([model_bench.ENVELOPE / 2])[0] == pytest.approx(0.5)
    times = model_bench.FIRST_SAMPLE + np.arange(model_bench.SAMPLES) / 10e6
    # samples fall a twentieth of a cycle off the crests
    assert np.max(np.abs(model_bench.tone(times))) == pytest.approx(model_bench.TONE_PEAK * np.cos(np.pi / 20))


def test_window_gain_of_a_halved_copy(tmp_path):
    times = model_bench.FIRST_SAMPLE + np.arange(model_bench.SAMPLES) / 10e6
    assert model_bench.window_gain(0.5 * model_bench.tone(times)) == pytest.approx(-6.0206, abs=1e-3)


def test_subcircuit_is_copied_whole_or_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\nM1 a b\n.ends ota\n.subckt biquad_hq inp inn\nC1 inp inn 1f\n.ends biquad_hq\n")
    block = model_bench.subcircuit(netlist, "biquad_hq", tmp_path / "block.spice").read_text()
    assert block.startswith(".subckt biquad_hq") and "M1" not in block and block.strip().endswith(".ends biquad_hq")
    with pytest.raises(ValueError):
        model_bench.subcircuit(netlist, "biquad_lq", tmp_path / "block.spice")
    netlist.write_text(".subckt biquad_hq inp inn\nC1 inp inn 1f\n")
    with pytest.raises(ValueError):
        model_bench.subcircuit(netlist, "biquad_hq", tmp_path / "block.spice")
