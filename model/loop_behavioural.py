#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_behavioural.py    run the behavioural loop and measure lock
# ---------------------------------------------------------------------------

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import build_logic  # noqa: E402
from watchlock.sim import SimError, log_errors, ngspice  # noqa: E402
from watchlock.wrdata import read_columns  # noqa: E402

DECK = HERE / "loop_behavioural.sp"
RUN = ROOT / "build/logic/loop_behavioural"
WAVES = "loop_behavioural.txt"
COLUMNS = ("time", "v(ref_clk)", "v(div_clk)")
HELD_CYCLES = 40


# ---------------------------------------------------------------------------
# Preset codes
# ---------------------------------------------------------------------------

def deck_params(text):
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([-+.\deE]+)\s*(?:\$|$)", text, re.MULTILINE):
        params[name] = float(value)
    return params


def preset_codes(params):
    """Band nearest to the target, then fine code and fraction from the linear law."""
    offset = params["f_target"] - params["f_center"]
    band = int(round(16 + offset / params["band_step"]))
    code = 256 + (offset - params["band_step"] * (band - 16)) / params["fine_step"]
    fine = int(np.floor(code))
    frac = int(round((code - fine) * 1024))
    if frac == 1024:
        fine, frac = fine + 1, 0
    if not (0 <= band <= 31 and 0 <= fine <= 511):
        raise ValueError(f"target needs band {band}, fine {code:.2f}")
    return band, fine, frac


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def rising_edges(time, wave, threshold):
    """Interpolated rising crossings; a wave leaving the threshold from rest counts once."""
    below = wave[:-1] < threshold
    arrived = np.r_[False, below[:-1]]
    resting = (wave[:-1] == threshold) & ~arrived
    above = wave[1:] > threshold
    index = np.nonzero((below & (wave[1:] >= threshold)) | (resting & above))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference, divided):
    """Divided edge minus the nearest reference edge, one a reference edge (late is positive)."""
    if len(reference) == 0 or len(divided) == 0:
        raise ValueError("no edges")
    nearest = np.abs(divided[None, :] - reference[:, None]).argmin(axis=1)
    return divided[nearest] - reference


def held_error(errors, cycles=HELD_CYCLES):
    if len(errors) < cycles:
        raise ValueError(f"{len(errors)} reference edges, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    waves = folder / WAVES
    waves.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code, text = ngspice(DECK, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "loop_behavioural.log").write_text(text)
    hits = log_errors(text)
    if code != 0 or hits or not waves.exists():
        raise SimError(f"ngspice exit {code}, {hits[:3]}; see {folder / 'loop_behavioural.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return waves, cpu


def main():
    parser = argparse.ArgumentParser(description="Behavioural loop around the logic.")
    parser.add_argument("--folder", type=Path, default=RUN)
    args = parser.parse_args()
    folder = args.folder.resolve()

    try:
        params = deck_params(DECK.read_text())
        band, fine, frac = preset_codes(params)
        build_logic.build(ctrl=build_logic.preset_ctrl(18), band=band, fine=fine, frac=frac,
                          leg=8, folder=folder)
        waves_file, cpu = simulate(folder)
        waves = read_columns(waves_file, COLUMNS)
        threshold = params["vdd"] / 2
        reference = rising_edges(waves["time"], waves["v(ref_clk)"], threshold)
        divided = rising_edges(waves["time"], waves["v(div_clk)"], threshold)
        errors = phase_errors(reference, divided)
        held = held_error(errors)
    except (SimError, ValueError, KeyError, RuntimeError, subprocess.SubprocessError) as exc:
        print(f"loop_behavioural: {exc}", file=sys.stderr)
        return 1

    print(f"preset band {band}, fine {fine} + {frac}/1024")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"held_error_ps = {held * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
