"""Block testbenches at the corner crossings"""

import argparse
import datetime
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
LOGS = Path("build/crossings")
TABLE = Path("doc/crossings.md")

# figure, limit text, and a test that the value meets it (None: reported only)
FIGURES = [
    ("ota.gain_db", "at least 59 dB (66 dB planned)", lambda value: value >= 59),
    ("ota_settling.settle_error_ppm", "at most 100 ppm", lambda value: value <= 100),
    ("tg.tg_error_ppm", "at most 1000 ppm", lambda value: value <= 1000),
    ("clock_gen.nonoverlap_ns", "at least 1.5 ns", lambda value: value >= 1.5),
    ("clock_gen.early_to_late_ns", "about 0.7 ns", None),
    ("clock_gen.edge_ns", "at most 1 ns", lambda value: value <= 1),
    ("bias.bias_change_pct", "at most 2%", lambda value: value <= 2),
]


def configuration():
    """Crossings and benches of the configuration."""
    with CONFIG.open("rb") as handle:
        data = tomllib.load(handle)
    return data["corner"], [bench["name"] for bench in data["bench"]]


def simulate(bench, corner):
    """One signoff sim run, its output kept in the log folder."""
    log = LOGS / f"{bench}.{corner}.log"
    folder = LOGS / "runs" / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder)],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    status = "done" if done.returncode == 0 else f"failed ({done.returncode})"
    print(f"{bench} at {corner}: {status}", flush=True)
    return done.returncode


def run_all(corners, benches):
    """Every bench at every crossing, two simulations at a time."""
    LOGS.mkdir(parents=True, exist_ok=True)
    for old in LOGS.glob("*.log"):
        old.unlink()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "spice", "benches"], capture_output=True, text=True).stdout.strip()
    record = {
        "commit": commit,
        "changed": bool(changed),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
    }
    (LOGS / "run.json").write_text(json.dumps(record))
    # start the long settling runs first
    jobs = [(bench, corner["name"]) for bench in benches for corner in corners]
    jobs.sort(key=lambda job: job[0] != "ota_settling")
    print(f"running {len(jobs)} simulations on commit {commit}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        codes = list(pool.map(lambda job: simulate(*job), jobs))
    return sum(code != 0 for code in codes)


def figures(bench, corner):
    """The figures that signoff printed for one run, or None when the run failed."""
    log = LOGS / f"{bench}.{corner}.log"
    if not log.exists():
        return None
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", log.read_text(), re.MULTILINE)
    if not match:
        return None
    found = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            continue
    return found


def corner_text(corner):
    """One line of the crossings table."""
    resistors = corner.get("res", "typical")
    capacitors = corner.get("cap", "typical")
    rc = resistors if resistors == capacitors else f"res {resistors}, cap {capacitors}"
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | {corner['temp']} C | {rc} |"


def write_table(corners, benches):
    """doc/crossings.md from the logs of the last run; the number of figures missing or missed."""
    record_file = LOGS / "run.json"
    if not record_file.exists():
        raise SystemExit(f"{record_file}: no run to report; run with --run first")
    record = json.loads(record_file.read_text())
    run_name = f"commit {record['commit']}"
    if record["changed"]:
        run_name += " with changes to spice/ or benches/ not yet committed"
    names = [corner["name"] for corner in corners]
    lines = [
        "# Block testbenches at the corner crossings",
        "",
        f"Written by `scripts/crossings.py` (`make crossings`) from its run of {run_name} on {record['date']}. "
        "Every figure is from the schematic, with estimated wire loads.",
        "",
        "The crossings combine the ends of the specified ranges that the four sign-off corners leave out. "
        "ss_cold_typical differs from ss_cold only in its typical resistors and capacitors.",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    lines += [corner_text(corner) for corner in corners]
    lines += ["", "| Figure | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    bad = 0
    for figure, limit, meets in FIGURES:
        bench, _, name = figure.partition(".")
        if bench not in benches:
            continue
        cells = []
        for corner in names:
            found = figures(bench, corner)
            if found is None or name not in found:
                cells.append("run failed")
                bad += 1
                continue
            value = found[name]
            text = f"{value:.4g}"
            if meets is not None and not meets(value):
                text += " (missed)"
                bad += 1
            cells.append(text)
        lines.append(f"| {figure} | {limit} | " + " | ".join(cells) + " |")
    lines.append("")
    TABLE.write_text("\n".join(lines))
    print(f"wrote {TABLE}", flush=True)
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run every bench at every crossing first")
    arguments = parser.parse_args(argv)
    corners, benches = configuration()
    failed = run_all(corners, benches) if arguments.run else 0
    bad = write_table(corners, benches)
    if failed or bad:
        print(f"{failed} runs failed, {bad} figures missing or missed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
