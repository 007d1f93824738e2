#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py    logic bench around the model, and the reset test
# ---------------------------------------------------------------------------

import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests/rtl"

# top, testbench files
RUNS = {"tb_reset": ["tb_reset.sv"],
        "tb_loop":  ["analog_model.sv", "tb_loop.sv"]}

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def simulate(folder, top):
    """Compile and run one testbench; returns its log, or None when it did not run."""
    vvp = Path(folder) / f"{top}.vvp"
    sources = [str(p) for p in RTL] + [str(BENCHES / name) for name in RUNS[top]]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return None
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    print(text, file=sys.stderr)
    return text


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory() as folder:
        logs = {top: simulate(folder, top) for top in RUNS}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Every check is counted, so a run cut short cannot read as clean.
    tallies = {}
    for top, text in logs.items():
        found = SUMMARY.findall(text or "")
        if len(found) != 1:
            print(f"logic: {top} did not run or printed no summary", file=sys.stderr)
            return 1
        tallies[top] = tuple(map(int, found[0]))

    unknowns = len(re.findall(r"^FAIL\s+\w+ outputs known", logs["tb_reset"], re.MULTILINE))
    passed, failed = tallies["tb_loop"]
    print(f"logic_checks = {passed + failed}")
    print(f"failures = {failed}")
    print(f"reset_checks = {sum(tallies['tb_reset'])}")
    print(f"reset_failures = {tallies['tb_reset'][1]}")
    print(f"reset_unknowns = {unknowns}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
