"""Trim register testbench around the cascade model, in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTER = ROOT / "rtl" / "trim_reg.sv"
TESTBENCH = ROOT / "benches" / "logic" / "trim_reg_tb.sv"
MODEL = ROOT / "model"
TOP = "trim_reg_tb"
SUMMARY = re.compile(r"^trim_reg_tb summary: failures=(\d+) reset_unknown_bits=(\d+)\s*$")


class LogicBenchError(Exception):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def read_summary(text):
    """Failure count and unknown bits after reset from the testbench's summary line."""
    found = [line for line in text.splitlines() if line.startswith("trim_reg_tb summary")]
    if len(found) != 1:
        raise LogicBenchError(f"expected one summary line from the testbench, found {len(found)}")
    match = SUMMARY.match(found[0])
    if not match:
        raise LogicBenchError(f"unreadable summary line: {found[0]!r}")
    return int(match.group(1)), int(match.group(2))


def model_sources():
    """The model's SystemVerilog files, packages first."""
    # LOGIC_MODEL names another model folder, for a run before the model is in place
    folder = Path(os.environ.get("LOGIC_MODEL") or MODEL)
    if not folder.is_dir():
        raise LogicBenchError(f"model folder {folder} is missing")
    paths = sorted(folder.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(path.name == "elliptic_lowpass_model.sv" for path in paths):
        raise LogicBenchError(f"no elliptic_lowpass_model.sv in {folder}")
    return paths


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on PATH")
    return path


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / "trim_reg_tb.vvp"
    sources = [REGISTER, TESTBENCH, *model_sources()]

    # compile the register, the testbench and the model
    progress("compiling " + " ".join(str(path) for path in sources))
    compiled = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed ({compiled.returncode}):\n{compiled.stderr}")

    # run the testbench
    progress("running the testbench")
    simulated = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    sys.stderr.write(simulated.stdout)
    if simulated.returncode != 0:
        raise LogicBenchError(f"vvp failed ({simulated.returncode}):\n{simulated.stderr}")
    return read_summary(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: give --out or run this bench through signoff")

    try:
        failures, unknown = run(Path(folder).resolve())
    except (LogicBenchError, OSError) as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown}")


if __name__ == "__main__":
    main()
