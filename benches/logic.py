#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py    reset test of the logic in Icarus
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests/rtl/tb_reset.sv"


def main():
    with tempfile.TemporaryDirectory() as folder:
        vvp = Path(folder) / "tb_reset.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(vvp),
                                   *map(str, RTL), str(BENCH)], capture_output=True, text=True)
        if compiled.returncode != 0:
            print(compiled.stdout + compiled.stderr, file=sys.stderr)
            return 1
        ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    print(text, file=sys.stderr)

    # Every check is counted, so a run cut short cannot read as clean.
    summary = re.search(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if summary is None:
        print("logic: the reset test printed no summary", file=sys.stderr)
        return 1
    unknowns = len(re.findall(r"^FAIL\s+\w+ outputs known", text, re.MULTILINE))
    print(f"reset_checks = {int(summary.group(1)) + int(summary.group(2))}")
    print(f"reset_failures = {summary.group(2)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
