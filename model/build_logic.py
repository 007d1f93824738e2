#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# build_logic.py    compile the logic for d_cosim with reset straps
# ---------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from watchlock import sim  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build/logic"
TOP = "watchlock_logic"

# CTRL fields
ENABLE = 0x01
PRESET = 0x04
RATIO = {16: 0, 14: 1, 18: 2}

# Delay of the code outputs after ref_clk, standing in for clock-to-q
OUTPUT_DELAY = "20p"


def preset_ctrl(ratio=18):
    return ENABLE | PRESET | (RATIO[ratio] << 3)


def build(name="idle", ctrl=0, band=0, fine=0, frac=0, leg=0, folder=None):
    """Compile the logic into folder and write its d_cosim model card; returns the card."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not installed")
    for value, limit, label in ((ctrl, 255, "ctrl"), (band, 31, "band"), (fine, 511, "fine"),
                                (frac, 1023, "frac"), (leg, 15, "leg")):
        if not 0 <= int(value) <= limit:
            raise ValueError(f"{label} = {value} is outside 0..{limit}")

    folder = Path(folder or BUILD / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "logic.vvp"
    straps = {"RESET_CTRL": ctrl, "RESET_BAND": band, "RESET_FINE": fine,
              "RESET_FRAC": frac, "RESET_LEG": leg}
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp)]
    command += [f"-P{TOP}.{key}={int(value)}" for key, value in straps.items()]
    command += [str(p) for p in RTL]
    subprocess.run(command, check=True, capture_output=True, text=True)

    # The card carries the absolute path so that decks run from any folder.
    card = folder / "logic_vvp.sp"
    card.write_text(sim.cosim_card("logic_vvp", "ivlng", [vvp], delay=OUTPUT_DELAY))
    return card


def main():
    parser = argparse.ArgumentParser(description="Compile the logic for d_cosim.")
    parser.add_argument("--name", default="idle", help="folder under build/logic")
    parser.add_argument("--preset", type=int, choices=sorted(RATIO), help="preset tracking at this N")
    parser.add_argument("--ctrl", type=int, default=0)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--fine", type=int, default=0)
    parser.add_argument("--frac", type=int, default=0)
    parser.add_argument("--leg", type=int, default=0)
    args = parser.parse_args()
    ctrl = preset_ctrl(args.preset) if args.preset else args.ctrl
    try:
        card = build(args.name, ctrl, args.band, args.fine, args.frac, args.leg)
    except (RuntimeError, ValueError, subprocess.CalledProcessError) as exc:
        print(getattr(exc, "stderr", "") or exc, file=sys.stderr)
        return 1
    print(card)
    return 0


if __name__ == "__main__":
    sys.exit(main())
