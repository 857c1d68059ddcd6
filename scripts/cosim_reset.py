"""Check whether d_cosim runs Icarus again after an ngspice reset"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "cosim_reset"
EXPECTED = 3
HANG_SECONDS = 60


def count(log, run):
    bits = {}
    for bit in (2, 1, 0):
        match = re.search(rf"^{run}_bit{bit}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise SystemExit(f"cosim-reset: no value of {run}_bit{bit} in the ngspice log")
        bits[bit] = float(match.group(1)) > 0.9
    return sum(int(value) << bit for bit, value in bits.items())


def report(log):
    for line in log.splitlines():
        if re.match(r"(first|second)_bit", line) or "VVP" in line or "mismatched" in line or "reset" in line.lower():
            print(f"ngspice: {line.strip()}")


def main():
    with tempfile.TemporaryDirectory() as folder:
        # compile the counter and run both passes
        print("cosim-reset: compiling the counter with iverilog")
        subprocess.run(["iverilog", "-g2012", "-o", f"{folder}/counter.vvp", str(CASE / "counter.sv")], check=True)
        print("cosim-reset: running ngspice, a transient, a reset and the same transient")
        # stop a hung run: both passes take well under a second
        try:
            run = subprocess.run(["ngspice", "-b", str(CASE / "reset.cir")], cwd=folder, capture_output=True,
                                 text=True, timeout=HANG_SECONDS)
        except subprocess.TimeoutExpired as hung:
            log = (hung.stdout or b"").decode(errors="replace") + (hung.stderr or b"").decode(errors="replace")
            report(log)
            print(f"cosim-reset: ngspice hung and was stopped after {HANG_SECONDS} s, "
                  "so d_cosim does not run the Verilog again after a reset")
            return 1
        log = run.stdout + run.stderr
    if run.returncode != 0:
        raise SystemExit(f"cosim-reset: ngspice ended with status {run.returncode}")

    report(log)
    first = count(log, "first")
    second = count(log, "second")
    print(f"first run: count {first} (expected {EXPECTED})")
    print(f"second run after reset: count {second} (expected {EXPECTED})")
    if first != EXPECTED or second != EXPECTED:
        print("cosim-reset: d_cosim does not run the Verilog again after a reset")
        return 1
    print("cosim-reset: d_cosim runs the Verilog again after a reset")
    return 0


if __name__ == "__main__":
    sys.exit(main())
