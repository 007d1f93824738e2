# ---------------------------------------------------------------------------
# ring.py    oscillator range, band overlap, drift and gain
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from watchlock import kit, measure, sim

BAND_BITS   = 5
FINE_BITS   = 9
BANDS       = 1 << BAND_BITS
FINE_TOP    = (1 << FINE_BITS) - 1
FINE_MID    = 1 << (FINE_BITS - 1)
DRIFT_TEMPS = (-40.0, 25.0, 125.0)
DRIFT_CODES = ((16, FINE_MID), (0, 0))
POWER_GHZ   = 7.2
SETTLE      = 3        # clk rises skipped after the ring starts
PERIODS     = 6        # periods measured after the settle
FIRST_STOP  = 4.5e-9   # s, enough for the slowest corner at band 0
KIT_CELLS   = ("BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def clk_loads(lines):
    """Next stages on clk: outbuf into 20 fF and the div2 clock driver."""
    text = ["* clk loads"]
    if any(re.match(r"\s*\.subckt\s+outbuf\s", line, re.I) for line in lines):
        text += ["Xoutbuf vdd 0 clk clkout outbuf", "Cout clkout 0 {20f*cscale}"]
    else:
        # outbuf is not in the netlist yet, so a kit inverter stands in for its input
        text.append("Xloadout 0 vdd clk clkout INVx2_ASAP7_75t_R")
    if any(re.match(r"\s*\.subckt\s+div2\s", line, re.I) for line in lines):
        # divider running at leg code 8, hold low
        text.append("Xdiv2 vdd 0 clk 0 0 0 0 vdd half div2")
    else:
        text.append("Xloaddiv 0 vdd clk half INVx2_ASAP7_75t_R")
    return text


def deck_text(header, netlist, cells, lines, points, vdd):
    half = vdd / 2
    text = ["* ring bench", f".include {header}", f".include {netlist}", f".include {cells}", ""]

    text += ["* supplies",
             "Vcore core 0 {vdd}",
             "Vdd   vdd  0 {vdd}", ""]

    # Code levels sit on rails and reach the DACs through kit buffers.
    text.append("* code drivers")
    for name, bits in (("band", BAND_BITS), ("fine", FINE_BITS)):
        for k in range(bits):
            text.append(f"V{name}{k} {name}{k}_l 0 0")
            text.append(f"Xbuf{name}{k} 0 vdd {name}{k}_l {name}{k} BUFx2_ASAP7_75t_R")
    text.append("Ven en_l 0 pwl(0 0 20p 0 30p {vdd})")
    text.append("Xbufen 0 vdd en_l en BUFx2_ASAP7_75t_R")
    text.append("")

    bands = " ".join(f"band{k}" for k in range(BAND_BITS))
    fines = " ".join(f"fine{k}" for k in range(FINE_BITS))
    text += ["* oscillator and its tuning",
             "Xbias  core 0 nbias pbias bias",
             f"Xband  core 0 pbias {bands} ctl bandref band_dac",
             f"Xfine  core 0 bandref {fines} ctl fine_dac",
             "Xring  core 0 ctl ctlp en clk ring",
             "Xsteer vdd 0 ctl ctlp 0 0 vdd 0 vdd steer", ""]

    text += clk_loads(lines)
    text += ["", ".options method=trap", ".save v(clk) i(vcore)", "",
             ".control", "set noaskquit", f"set tstop = {FIRST_STOP}"]

    state = {}
    for band, fine in points:
        levels = {f"band{k}": (band >> k) & 1 for k in range(BAND_BITS)}
        levels.update({f"fine{k}": (fine >> k) & 1 for k in range(FINE_BITS)})
        for name, level in levels.items():
            if state.get(name) != level:
                text.append(f"alter v{name} dc={vdd if level else 0}")
        state = levels
        text += ["op", "let iosc = @n.xring.nctl1[ids]", "set iosc = \"$&iosc\""]
        text += attempt(band, fine, half, vdd, tries=3)
    text += [".endc", ".end", ""]
    return "\n".join(text)


def attempt(band, fine, half, vdd, tries):
    """One transient, retried with twice the stop time while a measure fails.

    The stop time follows the last point measured, since the sweep runs in
    rising frequency.
    """
    body = ["tran 1p $tstop 0 1p",
            "let t1 = 0",
            "let t2 = 0",
            f"meas tran t1 when v(clk)={half} rise={SETTLE}",
            f"meas tran t2 when v(clk)={half} rise={SETTLE + PERIODS}",
            "if t2 > t1",
            f"  let f = {PERIODS}/(t2 - t1)",
            "  let iavg = 0",
            "  meas tran iavg avg i(vcore) from=$&t1 to=$&t2",
            f"  let pcore = -iavg*{vdd}",
            f"  let next = {SETTLE + PERIODS + 2.5}/f + 60p",
            "  set tstop = \"$&next\"",
            f"  echo point {band} {fine} $&f $iosc $&pcore",
            "else"]
    if tries > 1:
        body += ["  let next = 2*$tstop", "  set tstop = \"$&next\""]
        body += ["  " + line for line in attempt(band, fine, half, vdd, tries - 1)]
    else:
        body.append(f"  echo point {band} {fine} failed")
    body.append("end")
    return body


POINT = re.compile(r"^point\s+(\d+)\s+(\d+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?", re.MULTILINE)


def run_points(ctx, header, cells, lines, points, name):
    deck = ctx.workdir / f"{name}.sp"
    deck.write_text(deck_text(header, ctx.netlist, cells, lines, points, ctx.corner.vdd))
    log = sim.run(deck, timeout=900, allowed=("out of interval",))
    found = {}
    for match in POINT.finditer(log):
        code = (int(match.group(1)), int(match.group(2)))
        if match.group(3) == "failed":
            raise sim.SimError(f"{deck.name}: no oscillation measured at band {code[0]} fine {code[1]}")
        found[code] = {"f": float(match.group(3)), "iosc": float(match.group(4)),
                       "power": float(match.group(5))}
    missing = [code for code in points if code not in found]
    if missing:
        raise sim.SimError(f"{deck.name}: no result for codes {missing[:4]}")
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def sweep_points():
    """Both fine ends of every band, in rising frequency, plus the mid code."""
    points = []
    for band in range(BANDS):
        points += [(band, 0), (band, FINE_TOP)]
    points.insert(points.index((16, FINE_TOP)), (16, FINE_MID))
    return points


def interpolate(pairs, x):
    pairs = sorted(pairs)
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise sim.SimError(f"{x} lies outside {pairs[0][0]:.3g} to {pairs[-1][0]:.3g}")


def figures(sweep, drift):
    f = {code: value["f"] for code, value in sweep.items()}
    out = {"low_ghz": f[(0, 0)] / 1e9, "high_ghz": f[(BANDS - 1, FINE_TOP)] / 1e9}

    # every adjacent pair of bands
    overlaps = {band: 100 * (f[(band, FINE_TOP)] - f[(band + 1, 0)]) / f[(band + 1, 0)]
                for band in range(BANDS - 1)}
    worst_band, out["overlap_pct"] = measure.worst(overlaps, sense="min")
    out["overlap_band"] = worst_band

    # local gain over the fine span of each band
    gammas = {}
    for band in range(BANDS):
        low, high = sweep[(band, 0)], sweep[(band, FINE_TOP)]
        gammas[band] = math.log(high["f"] / low["f"]) / math.log(high["iosc"] / low["iosc"])
    out["gamma_min"] = measure.worst(gammas, sense="min")[1]
    out["gamma_max"] = measure.worst(gammas, sense="max")[1]

    out["power_mw"] = 1e3 * interpolate([(v["f"] / 1e9, v["power"]) for v in sweep.values()], POWER_GHZ)

    # D = (f(-40 C) - f(125 C)) / f(25 C) at fixed codes
    for (band, fine), name in zip(DRIFT_CODES, ("drift_pct", "drift_band0_pct")):
        cold, room, hot = (drift[temp][(band, fine)]["f"] for temp in DRIFT_TEMPS)
        out[name] = 100 * (cold - hot) / room
    return out


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    ctx = sim.context(args.corner, workdir=sim.ROOT / "build/ring" / args.corner)
    cells = kit.write(KIT_CELLS, ctx.workdir / "kit_cells.spice")
    lines = []
    for line in Path(ctx.netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        lines += Path(match.group(1)).read_text().splitlines() if match else [line]

    # Two decks for the sweep, one per process, and one for each drift
    # temperature other than the corner's own.
    points = sweep_points()
    split = len(points) // 2
    jobs = {"sweep_low": (ctx.header, points[:split]), "sweep_high": (ctx.header, points[split:])}
    for temp in DRIFT_TEMPS:
        if temp != ctx.corner.temp:
            header, _ = sim.corner_header(ctx, temp=temp, name=f"header_{temp:+.0f}")
            jobs[f"drift_{temp:+.0f}"] = (header, list(DRIFT_CODES))

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_points, ctx, header, cells, lines, codes, name)
                   for name, (header, codes) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    sweep = {**results["sweep_low"], **results["sweep_high"]}
    drift = {temp: results.get(f"drift_{temp:+.0f}", sweep) for temp in DRIFT_TEMPS}
    for name, value in figures(sweep, drift).items():
        print(f"{name} = {value:.4g}")

    table = ctx.workdir / "ring_points.txt"
    table.write_text("band fine f_ghz iosc_ua power_mw\n" + "".join(
        f"{band} {fine} {v['f'] / 1e9:.4f} {v['iosc'] * 1e6:.2f} {v['power'] * 1e3:.3f}\n"
        for (band, fine), v in sorted(sweep.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, KeyError, ValueError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
