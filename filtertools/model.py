"""Real-number model runner"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from filtertools import capacitors

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["charge_pkg.sv", "antialias_rc.sv", "section1.sv", "biquad_hq.sv", "biquad_lq.sv",
           "elliptic_lowpass_model.sv", "tb_record.sv"]
CLOCK_HZ = 10e6
INPUT_STEP_NS = 1.0
OTAS = ["s1", "hq1", "hq2", "lq1", "lq2"]
OTA_QUANTITIES = ["gain", "settling", "offset", "cubic"]
OTHER_NAMES = ["aa_r_ohm", "source_r_ohm", "aa_cdiff_ff", "aa_ccm_ff", "aa_step_ns", "trim_step_mv",
               "noise_uv", "noise_seed"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    """A model run or a parameter that cannot be used."""


def capacitor_names():
    return [name for name in capacitors.NODES]


def known_names():
    names = set(capacitor_names()) | set(OTHER_NAMES)
    names |= {f"{ota}_{quantity}" for ota in OTAS for quantity in OTA_QUANTITIES}
    return names


def designed_capacitors():
    """Capacitances in fF of every section, as the netlists draw them."""
    values = {}
    for prefix in capacitors.FILES:
        values.update(capacitors.written_values(prefix))
    return values


def ota_parameters(gain, settling=0.0, offset=0.0, cubic=0.0):
    """The same OTA figures for every OTA of the cascade."""
    values = {}
    for ota in OTAS:
        values.update({f"{ota}_gain": gain, f"{ota}_settling": settling, f"{ota}_offset": offset,
                       f"{ota}_cubic": cubic})
    return values


def plusargs(parameters):
    """Plusargs of a parameter set; an unknown name or a value that is not a finite number fails."""
    arguments = []
    unknown = sorted(set(parameters) - known_names())
    if unknown:
        raise ModelError(f"no model parameter is called {', '.join(unknown)}")
    for name, value in sorted(parameters.items()):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"model parameter {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"model parameter {name} = {value!r} is not finite")
        arguments.append(f"+{name}={number:.10g}")
    return arguments


def parse_figures(text, names):
    """Values of 'name = number' lines for each of names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise ModelError(f"'{line.strip()}' holds no number") from None
            if not math.isfinite(value):
                raise ModelError(f"'{line.strip()}' is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return found


def compile_model(folder):
    """Compile the model and its record testbench with Icarus; returns the vvp file."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ModelError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.vvp"
    sources = [str(ROOT / "model" / name) for name in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + sources,
                          capture_output=True, text=True, check=False)
    if done.returncode != 0 or not output.exists():
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return output


def run_model(compiled, waveform, periods, parameters, folder, trim_code=0, step_ns=INPUT_STEP_NS):
    """Drive the model with waveform(t), t in s, and return its output at the falling clk edges.

    The input is written at every step_ns up to the end of the record.
    """
    folder = Path(folder)
    steps = int(round(periods * 1e9 / CLOCK_HZ / step_ns)) + 2
    times = np.arange(steps) * step_ns * 1e-9
    values = np.asarray(waveform(times), dtype=float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise ModelError("the input waveform gives no finite value at some instant")
    input_path = folder / "model_input.txt"
    output_path = folder / "model_output.txt"
    np.savetxt(input_path, values, fmt="%.12e")
    output_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(compiled), f"+input={input_path}", f"+output={output_path}",
               f"+periods={periods}", f"+input_step_ns={step_ns:g}", f"+trim_code={trim_code}"]
    command += plusargs(parameters)
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text.upper() or not output_path.exists():
        raise ModelError(f"the model run failed: {text.strip()[-400:]}")
    record = np.loadtxt(output_path, ndmin=2)
    if record.shape != (periods, 2) or not np.all(np.isfinite(record)):
        raise ModelError(f"the model wrote {record.shape[0]} samples of {periods}, or one not finite")
    return record[:, 0] * 1e-9, record[:, 1]


def bin_ratio(output, reference, frequency, fs=CLOCK_HZ):
    """Complex ratio of output's bin at frequency to the reference's, over the same samples."""
    from filtertools import dft
    output = np.asarray(output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if output.shape != reference.shape:
        raise ModelError("output and reference windows differ in length")
    top = dft.tone_phasors(output, fs, [frequency])[0]
    bottom = dft.tone_phasors(reference, fs, [frequency])[0]
    if bottom == 0:
        raise ModelError(f"the reference has nothing at {frequency:g} Hz")
    return top / bottom


def gain_db(output, reference, frequency, fs=CLOCK_HZ):
    ratio = bin_ratio(output, reference, frequency, fs)
    if ratio == 0:
        raise ModelError(f"no output at {frequency:g} Hz")
    return 20 * math.log10(abs(ratio))
