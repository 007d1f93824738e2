# ---------------------------------------------------------------------------
# steer.py    proportional share of the steering source
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring
from watchlock import codes as code_map
from watchlock import sim

PULSE_START = 1.0e-9     # s, after the ring has settled
PULSES      = (50e-12, 100e-12)
OVERLAP     = 20e-12     # s, reset overlap with up and dn both high
EDGE        = 40         # clk rise timed after the pulse
CODE        = ring.MID_CODE

RESULT = re.compile(r"^edge\s+(\w+)\s+(\S+)", re.MULTILINE)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pulse_source(name, vdd):
    """A pulse behind two inverters, giving name and its complement."""
    return [f"V{name}_l {name}_l 0 pwl({pwl(vdd, 0)})",
            f"N{name}bn {name}b {name}_l 0   0   nmos_slvt l=20n nfin=4",
            f"N{name}bp {name}b {name}_l vdd vdd pmos_slvt l=20n nfin=4",
            f"N{name}n  {name}  {name}b  0   0   nmos_slvt l=20n nfin=4",
            f"N{name}p  {name}  {name}b  vdd vdd pmos_slvt l=20n nfin=4"]


def pwl(vdd, width):
    """Points of an input pulse of the given width, zero for none.

    Every case keeps five points, since alter replaces the list in place.
    """
    high = 0 if width == 0 else vdd
    start, stop = PULSE_START, PULSE_START + max(width, 10e-12)
    points = [(0, 0), (start, 0), (start + 5e-12, high), (stop, high), (stop + 5e-12, 0)]
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in points)


def deck_text(ctx, lines, vdd):
    text = ring.circuit_text(ctx.header, ctx.netlist, lines)
    text = [line for line in text if not line.startswith("Xsteer")]
    text = [line for line in text if not line.startswith(".save")]
    text += ["* steering inputs", "Vprop prop 0 {vdd}"]
    text += pulse_source("up", vdd) + pulse_source("dn", vdd)
    text += ["Xsteer vdd 0 ctl ctlp prop up upb dn dnb steer", ".save v(clk)", ""]

    cases = {"none": (0, 0, vdd)}
    for width in PULSES:
        tag = f"{width * 1e12:.0f}"
        cases[f"up{tag}"] = (width, 0, vdd)
        cases[f"dn{tag}"] = (0, width, vdd)
    cases["both"] = (OVERLAP, OVERLAP, vdd)
    cases["parked"] = (PULSES[-1], 0, 0)

    band, fine = CODE
    text += [".control", "set noaskquit"]
    levels = {**code_map.band_lines(band), **code_map.fine_lines(fine)}
    text += [f"alter v{name} dc={vdd if level else 0}" for name, level in levels.items()]
    for name, (up, dn, prop) in cases.items():
        text += [f"alter @vup_l[pwl] = [ {pwl(vdd, up)} ]",
                 f"alter @vdn_l[pwl] = [ {pwl(vdd, dn)} ]",
                 f"alter vprop dc={prop}",
                 f"tran 0.1p 7n 0 {ring.STEP_CEILING}",
                 "let tedge = 0",
                 f"meas tran tedge when v(clk)={vdd / 2} rise={EDGE}",
                 f"echo edge {name} $&tedge",
                 "destroy all"]
    text += [".endc", ".end", ""]
    return "\n".join(text), cases


def main():
    parser = argparse.ArgumentParser(description="steering source bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    ctx = sim.context(args.corner, workdir=sim.ROOT / "build/steer" / args.corner)
    lines = ring.expanded(ctx.netlist)
    text, cases = deck_text(ctx, lines, ctx.corner.vdd)
    deck = ctx.workdir / "steer.sp"
    deck.write_text(text)
    log = sim.run(deck)

    edges = {match.group(1): float(match.group(2)) for match in RESULT.finditer(log)}
    missing = [name for name in cases if edges.get(name, 0) <= PULSE_START]
    if missing:
        raise sim.SimError(f"no clk edge measured for {missing}")

    # edge advance over pulse width is the proportional share beta
    base = edges["none"]
    for width in PULSES:
        tag = f"{width * 1e12:.0f}"
        print(f"beta_up_{tag}ps = {(base - edges[f'up{tag}']) / width:.4g}")
        print(f"beta_dn_{tag}ps = {(edges[f'dn{tag}'] - base) / width:.4g}")
    print(f"overlap_shift_ps = {(base - edges['both']) * 1e12:.4g}")
    print(f"parked_shift_ps = {(base - edges['parked']) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, KeyError, ValueError) as exc:
        print(f"steer bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
