"""Bench post-processing tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from filtertools import post

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "tests" / "cases" / "records"
FIRST = 22.05e-6


def write_tones(path, components, stop=31e-6, step=10e-9, offset=0.0):
    """Write a wrdata record of cosines, each (frequency, peak, phase in radians)."""
    times = np.arange(round(stop / step) + 1) * step
    values = np.full(times.size, offset)
    for frequency, peak, phase in components:
        values += peak * np.cos(2 * math.pi * frequency * times + phase)
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, values)))
    return path


def peak_for(gain_db, input_peak=0.1):
    return input_peak * 10 ** (gain_db / 20)


def run(capsys, *arguments):
    status = post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_passband_prints_one_gain_per_tone_in_order(tmp_path, capsys):
    gains = [-0.1, -0.2, -0.3, -3.0]
    frequencies = [125e3, 250e3, 375e3, 500e3]
    record = write_tones(tmp_path / "record.txt", [
        (frequency, peak_for(gain), 0.4 * index)
        for index, (frequency, gain) in enumerate(zip(frequencies, gains))])

    status, lines, errors = run(capsys, "passband", "--first", FIRST, "--record", record)
    assert status == 0
    assert lines == ["gain_db = -0.1000", "gain_db = -0.2000", "gain_db = -0.3000",
                     "gain_db = -3.0000"]
    assert "worst passband gain -3.0000 dB" in errors

    status, lines, _ = run(capsys, "passband", "--first", FIRST, "--record", record,
                           "--tones", "500,125")
    assert lines == ["gain_db = -3.0000", "gain_db = -0.1000"]


def test_passband_amplitude_scales_gain(tmp_path, capsys):
    record = write_tones(tmp_path / "record.txt", [(f, 0.1, 0.0) for f in (125e3, 250e3, 375e3, 500e3)])
    status, lines, _ = run(capsys, "passband", "--first", FIRST, "--record", record,
                           "--amplitude", "0.05")
    assert status == 0
    assert lines == ["gain_db = 6.0206"] * 4


def test_record_is_read_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write_tones(tmp_path / "record.txt", [(f, 0.1, 0.0) for f in (125e3, 250e3, 375e3, 500e3)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, lines, errors = run(capsys, "passband", "--first", FIRST)
    assert status == 0
    assert lines == ["gain_db = 0.0000"] * 4
    assert str(tmp_path / "record.txt") in errors


def test_stopband_main_and_extra_tones(tmp_path, capsys):
    main = [(1e6, -51.5), (1.25e6, -66.3)]
    extra = [(1.625e6, -47.2), (1.75e6, -45.9), (3.125e6, -44.6)]
    record = write_tones(tmp_path / "record.txt", [
        (frequency, peak_for(gain), 1.0) for frequency, gain in main + extra])

    status, lines, errors = run(capsys, "stopband", "--first", FIRST, "--record", record)
    assert status == 0
    assert lines == ["gain_db = -51.5000", "gain_db = -66.3000", "extra_gain_db = -47.2000",
                     "extra_gain_db = -45.9000", "extra_gain_db = -44.6000"]
    assert "highest stopband gain -44.6000 dB" in errors
    assert "warning" not in errors

    status, lines, _ = run(capsys, "stopband", "--first", FIRST, "--record", record,
                           "--extra", "")
    assert lines == ["gain_db = -51.5000", "gain_db = -66.3000"]


def test_stopband_warns_of_colliding_products(tmp_path, capsys):
    record = write_tones(tmp_path / "record.txt", [(1e6, 0.001, 0.0)])
    status, lines, errors = run(capsys, "stopband", "--first", FIRST, "--record", record,
                                "--extra", "1.75,2.375,3.125")
    assert status == 0
    assert len(lines) == 5
    assert "warning: product (8, -14, -19) of bins lands on tone bin 25" in errors


def test_stopband_with_more_samples(tmp_path, capsys):
    record = write_tones(tmp_path / "record.txt", [(1.0625e6, peak_for(-50.0), 0.0)], stop=40e-6)
    status, lines, _ = run(capsys, "stopband", "--first", FIRST, "--record", record,
                           "--samples", "160", "--tones", "1062.5", "--extra", "")
    assert status == 0
    assert lines == ["gain_db = -50.0000"]


def test_thd_and_fundamental(tmp_path, capsys):
    record = write_tones(tmp_path / "record.txt", [
        (100e3, 0.4, 0.3), (200e3, 0.004, 1.0), (300e3, 0.0004, 2.0)], stop=33e-6, offset=0.02)
    status, lines, _ = run(capsys, "thd", "--first", FIRST, "--record", record, "--f0", "100e3")
    expected = 10 * math.log10((0.004 ** 2 + 0.0004 ** 2) / 0.4 ** 2)
    assert status == 0
    assert lines == [f"thd_dbc = {expected:.4f}", "fundamental_vpp = 0.8000"]
    assert lines[0] == "thd_dbc = -39.9568"


def test_psrr(tmp_path, capsys):
    record = write_tones(tmp_path / "record.txt", [(100e3, 0.5e-3, 0.7)], stop=33e-6, offset=-0.003)
    status, lines, _ = run(capsys, "psrr", "--first", FIRST, "--record", record)
    assert status == 0
    assert lines == ["psrr_db = 40.0000"]

    status, lines, _ = run(capsys, "psrr", "--first", FIRST, "--record", record, "--ripple", "0.1",
                           "--f0", "100e3")
    assert lines == ["psrr_db = 46.0206"]


@pytest.mark.parametrize("arguments, message", [
    (["passband", "--record", RECORDS / "missing.txt"], "missing.txt: no such file"),
    (["passband", "--record", RECORDS / "empty.txt"], "empty.txt: empty record"),
    (["thd", "--record", RECORDS / "garbled.txt"], "garbled.txt line 3: column 2"),
    (["psrr", "--record", RECORDS / "short.txt"], "short.txt line 51: record ends at 5e-06 s"),
    (["passband", "--record", RECORDS / "sine_125k.txt", "--tones", "125,130"], "off-bin"),
    (["passband", "--record", RECORDS / "sine_125k.txt", "--tones", ""], "lists no tone"),
    (["passband"], "SIGNOFF_DIR is not set"),
    (["thd", "--record", RECORDS / "sine_125k.txt", "--highest-harmonic", "1"], "counts no harmonic"),
    (["thd", "--record", RECORDS / "sine_125k.txt", "--f0", "100"], "off-bin"),
    (["stopband", "--record", RECORDS / "sine_125k.txt", "--extra", "1750"],
     "tone at 1.75e+09 Hz is not between DC and fs/2"),
])
def test_error_prints_no_figure(capsys, monkeypatch, arguments, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, lines, errors = run(capsys, *arguments, "--first", 0.0)
    assert status == 1
    assert lines == []
    assert message in errors


def test_garbled_option_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        post.main(["passband", "--first", "0", "--tones", "125,2S0"])
    assert stop.value.code == 2
    assert "'2S0' in '125,2S0' is not a number" in capsys.readouterr().err

    with pytest.raises(SystemExit) as stop:
        post.main(["stopband", "--first", "0", "--extra", "1.75,,3.125"])
    assert stop.value.code == 2
    assert "'' in '1.75,,3.125' is not a number" in capsys.readouterr().err


def test_first_instant_is_required(capsys):
    with pytest.raises(SystemExit) as stop:
        post.main(["thd", "--record", str(RECORDS / "short.txt")])
    assert stop.value.code == 2


def test_command_line_entry(tmp_path):
    record = write_tones(tmp_path / "record.txt", [(100e3, peak_for(-40.0, 0.05), 0.0)], stop=33e-6)
    command = [sys.executable, "-m", "filtertools.post", "psrr", "--first", str(FIRST)]

    done = subprocess.run(command + ["--record", str(record)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout == "psrr_db = 40.0000\n"
    assert "post: psrr: sampling" in done.stderr

    done = subprocess.run(command + ["--record", str(tmp_path / "none.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "none.txt: no such file" in done.stderr


def test_passband_fit_takes_out_the_ring(tmp_path, capsys):
    gains = [-0.1, -0.2, -0.3, -0.5]
    frequencies = [125e3, 250e3, 375e3, 500e3]
    record = write_tones(tmp_path / "record.txt", [
        (frequency, peak_for(gain), 0.4 * index)
        for index, (frequency, gain) in enumerate(zip(frequencies, gains))])
    # a decaying ring at 520 kHz, 0.968 a clock period, 10 mV at the first sample
    rows = []
    for line in record.read_text().splitlines():
        time, value = (float(token) for token in line.split())
        ring = 0.01 * 0.968 ** ((time - 6.05e-6) * 1e7) * math.cos(2 * math.pi * 520e3 * time)
        rows.append(f" {time:.8e}  {value + ring:.8e} \n")
    record.write_text("".join(rows))

    status, lines, errors = run(capsys, "passband", "--first", 6.05e-6, "--record", record)
    assert status == 0 and lines != ["gain_db = -0.1000", "gain_db = -0.2000", "gain_db = -0.3000",
                                     "gain_db = -0.5000"]
    status, lines, errors = run(capsys, "passband", "--first", 6.05e-6, "--record", record, "--modes", "1")
    assert status == 0
    assert lines == ["gain_db = -0.1000", "gain_db = -0.2000", "gain_db = -0.3000", "gain_db = -0.5000"]
    assert "fitted mode: pole radius 0.968" in errors
