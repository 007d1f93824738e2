# ---------------------------------------------------------------------------
# corner_runs.py    benches at doubled wire loads and at the crossings
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/watchlock.toml"

# Benches that signoff runs take their corner from signoff sim; the others
# are run straight with the same settings.
SIGNOFF_BENCHES = ("ring", "divider", "model", "loop")
BLOCK_BENCHES = ("steer", "detectors", "dac", "bias")

# longest first, so that the loop's corners start at once
WIRELOAD = [(bench, corner, {"wscale": 2}) for bench in ("loop", "model") for corner in ("ff", "ss", "tt")]
WIRELOAD += [(bench, corner, {"wscale": 2}) for bench in ("ring", "divider") + BLOCK_BENCHES
             for corner in ("tt", "ss", "ff")]

# CI runs the sign-off benches at wscale 1; the block benches are run here
WIRELOAD += [(bench, corner, {"wscale": 1}) for bench in BLOCK_BENCHES for corner in ("tt", "ss", "ff")]

# slow and cold, fast and hot at low supply, passives against the transistors
CROSSINGS = {
    "ss_cold":        ("ss", {"temp": -40}),
    "ff_hot_low":     ("ff", {"temp": 125, "vdd": 0.665}),
    "ss_passive_low": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_passive_high": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}
CROSSING_BENCHES = ("ring", "divider") + BLOCK_BENCHES

PRINTED = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf|-inf)\s*$", re.MULTILINE)


def tag(settings):
    return "_".join(f"{key}_{value:g}" for key, value in sorted(settings.items()))


def command(bench, corner, settings, out):
    if bench in SIGNOFF_BENCHES:
        line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out / "signoff")]
        return line + [arg for key, value in sorted(settings.items()) for arg in ("--at", f"{key}={value:g}")]
    line = [sys.executable, f"benches/{bench}.py", "--corner", corner, "--workdir", str(out / "run")]
    for key, value in sorted(settings.items()):
        line += [f"--{key}", f"{value:g}"] if key in ("temp", "vdd") else ["--at", f"{key}={value:g}"]
    return line


def printed(text):
    """Every value printed under each name, in order; the model prints some names once a run."""
    found = {}
    for match in PRINTED.finditer(text):
        found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def figures(bench, out, text):
    """Figures of each run, from the bench's own name = value lines.

    signoff sim keeps each run's output in its run folder as command.log,
    one folder a temperature where the rows ask for both ends.
    """
    if bench not in SIGNOFF_BENCHES:
        return {"run": printed(text)} if printed(text) else {}
    found = {}
    for log in sorted((out / "signoff/spec" / bench).glob("*/command.log")):
        found[log.parent.name] = printed(log.read_text())
    return {label: values for label, values in found.items() if values}


def record_of(bench, corner, settings, out, line, code, stdout, stderr, wall):
    found = figures(bench, out, stdout)
    record = {"bench": bench, "corner": corner, "settings": settings, "exit": code,
              "wall_s": wall, "command": " ".join(line), "figures": found,
              "rows": re.findall(r"^row .*$", stdout, re.MULTILINE)}
    if code != 0 or not found:
        record["error"] = (stderr.strip().splitlines() or ["no figures printed"])[-1]
    return record


def run_one(bench, corner, settings, folder):
    out = folder / f"{bench}_{corner}_{tag(settings)}"
    out.mkdir(parents=True, exist_ok=True)
    line = command(bench, corner, settings, out)
    start = time.time()
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run(line, cwd=ROOT, env=env, capture_output=True, text=True)
    (out / "stdout.txt").write_text(done.stdout)
    (out / "stderr.txt").write_text(done.stderr)
    record = record_of(bench, corner, settings, out, line, done.returncode, done.stdout, done.stderr,
                       round(time.time() - start, 1))
    (out / "record.json").write_text(json.dumps(record, indent=1))
    print(f"{bench:9s} {corner} {tag(settings):24s} exit {done.returncode} {record['wall_s']:7.0f} s"
          + (f"  {record['error']}" if "error" in record else ""), flush=True)
    return record


def collected(bench, corner, settings, folder):
    """The record of a run already made, read again from its folder."""
    out = folder / f"{bench}_{corner}_{tag(settings)}"
    if not (out / "record.json").exists():
        return {"bench": bench, "corner": corner, "settings": settings, "exit": None, "wall_s": None,
                "command": " ".join(command(bench, corner, settings, out)), "figures": {}, "rows": [],
                "error": "not run"}
    kept = json.loads((out / "record.json").read_text())
    stdout, stderr = (out / "stdout.txt").read_text(), (out / "stderr.txt").read_text()
    return record_of(bench, corner, settings, out, kept["command"].split(), kept["exit"], stdout, stderr,
                     kept["wall_s"])


def main():
    parser = argparse.ArgumentParser(description="benches at doubled wire loads or at the crossings")
    parser.add_argument("set", choices=("wireload", "crossings"))
    parser.add_argument("--jobs", type=int, default=4, help="benches at a time")
    parser.add_argument("--only", action="append", help="these benches only")
    parser.add_argument("--collect", action="store_true", help="read the run folders again, run nothing")
    args = parser.parse_args()

    if args.set == "wireload":
        runs = WIRELOAD
    else:
        runs = [(bench, corner, settings)
                for _, (corner, settings) in CROSSINGS.items() for bench in CROSSING_BENCHES]
    if args.only:
        runs = [run for run in runs if run[0] in args.only]
    folder = ROOT / "build" / args.set
    if args.collect:
        records = [collected(*run, folder) for run in runs]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            records = list(pool.map(lambda run: run_one(*run, folder), runs))
    (folder / "records.json").write_text(json.dumps(records, indent=1))
    failed = [r for r in records if "error" in r]
    print(f"{len(records)} runs, {len(failed)} failed; records in {folder / 'records.json'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
