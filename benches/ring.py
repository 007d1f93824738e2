# ---------------------------------------------------------------------------
# ring.py    oscillator range, band overlap, drift and gain
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from watchlock import codes as code_map
from watchlock import measure, sim

BAND_BITS    = 5
FINE_BITS    = 9
BANDS        = 1 << BAND_BITS
FINE_TOP     = (1 << FINE_BITS) - 1
FINE_MID     = 1 << (FINE_BITS - 1)
LOW_CODE     = (0, 0)
HIGH_CODE    = (BANDS - 1, FINE_TOP)
MID_CODE     = (16, FINE_MID)
GAMMA_BANDS  = (0, 16, BANDS - 1)
WORST_PAIRS  = 2         # band pairs with the least current overlap, timed in full
DRIFT_TEMPS  = (-40.0, 25.0, 125.0)
DRIFT_CODES  = (LOW_CODE, MID_CODE)
POWER_GHZ    = 7.2
SETTLE       = 2         # clk rises skipped after the ring starts
PERIODS      = 4         # periods measured after the settle
FIRST_STOP   = 4.5e-9    # s, enough for the slowest corner at band 0
STEP_CEILING = 1e-12     # s

POINT = re.compile(r"^point\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
LEVEL = re.compile(r"^level\s+(\d+)\s+(\d+)\s+(\S+)", re.MULTILINE)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def has_subckt(lines, name):
    return any(re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE) for line in lines)


def clk_loads(lines):
    text = ["* clk loads"]
    if has_subckt(lines, "outbuf"):
        text += ["Xoutbuf vdd 0 clk clkout outbuf", "Cout clkout 0 {20f*cscale}"]
    else:
        # inverter of kit INVx2 size in place of outbuf until that cell exists
        text += ["Nloadon clkout clk 0   0   nmos_rvt l=20n nfin=6",
                 "Nloadop clkout clk vdd vdd pmos_rvt l=20n nfin=6"]
    # div2 has no DC operating point on its own in ngspice 45, so its clock
    # driver input (one lvt inverter of 2 fins each, driving a second) is
    # copied here as the load.
    text += ["Nloadn  ca clk 0   0   nmos_lvt l=20n nfin=2",
             "Nloadp  ca clk vdd vdd pmos_lvt l=20n nfin=2",
             "Nloadbn cb ca  0   0   nmos_lvt l=20n nfin=2",
             "Nloadbp cb ca  vdd vdd pmos_lvt l=20n nfin=2"]
    return text


def circuit_text(header, netlist, lines):
    text = ["* ring bench", f".include {header}", f".include {netlist}", ""]

    text += ["* supplies",
             "Vcore core 0 {vdd}",
             "Vdd   vdd  0 {vdd}", ""]

    # Code bits sit on rail levels and the enable edge comes through a plain
    # inverter. The extracted kit cells, with their sub-ohm resistors, stall
    # the operating point or the transient at some temperatures in ngspice 45.
    text.append("* code levels")
    text += [f"V{name} {name} 0 0" for name in code_map.band_ports() + code_map.fine_ports()]
    text += ["", "* ring enable",
             "Ven en_l 0 pwl(0 {vdd} 20p {vdd} 30p 0)",
             "Nenn en en_l 0   0   nmos_slvt l=20n nfin=4",
             "Nenp en en_l vdd vdd pmos_slvt l=20n nfin=4", ""]

    bands = " ".join(code_map.band_ports())
    fines = " ".join(code_map.fine_ports())
    text += ["* oscillator and its tuning",
             "Xbias  core 0 nbias pbias bias",
             f"Xband  core 0 pbias {bands} ctl bandref band_dac",
             f"Xfine  core 0 bandref {fines} ctl fine_dac",
             "Xring  core 0 ctl ctlp en clk ring",
             "Xsteer vdd  0 ctl ctlp 0 0 vdd 0 vdd steer", ""]

    text += clk_loads(lines)
    # Gear rather than trap, no plain Newton start and a 10 Gohm shunt on every
    # node: without them the whole chain stalls at femtosecond steps or finds
    # no operating point at -40 C. Gear at 1 ps reads 0.06 % below trap at
    # 0.5 ps. The shunts load the bias core and raise I_osc by about 0.04 %
    # (0.3 % at 1 Gohm), and at 1 Tohm some codes still give NaN.
    text += ["", ".options method=gear noopiter rshunt=1e10", ".save v(clk) i(vcore)", ""]
    return text


def code_lines(state, band, fine, vdd):
    levels = {**code_map.band_lines(band), **code_map.fine_lines(fine)}
    text = [f"alter v{name} dc={vdd if level else 0}"
            for name, level in levels.items() if state.get(name) != level]
    state.clear()
    state.update(levels)
    return text


def levels_deck(circuit, codes, vdd):
    """Operating point at every code, ring stopped, for the control current."""
    text = circuit + [".control", "set noaskquit"]
    state = {}
    for band, fine in codes:
        text += code_lines(state, band, fine, vdd)
        text += ["op", "let iosc = @n.xring.nctl1[ids]", f"echo level {band} {fine} $&iosc", "destroy all"]
    return "\n".join(text + [".endc", ".end", ""])


def timing_deck(circuit, codes, vdd):
    """A transient at each code, with the stop time scaled from the last one."""
    text = circuit + [".control", "set noaskquit", f"set tstop = {FIRST_STOP}", "set fref = 0"]
    state = {}
    for band, fine in codes:
        text += code_lines(state, band, fine, vdd)
        text += ["op",
                 "let iosc = @n.xring.nctl1[ids]",
                 "set iosc = \"$&iosc\"",
                 f"set ceiling = {STEP_CEILING:.3g}",
                 "if $fref gt 0",
                 f"  let next = {SETTLE + PERIODS + 1.5}*$iref/($fref*iosc) + 60p",
                 "  set tstop = \"$&next\"",
                 "end"]
        text += attempt(band, fine, vdd / 2, vdd, tries=3)
    return "\n".join(text + [".endc", ".end", ""])


def attempt(band, fine, half, vdd, tries):
    """One transient, run again while a measure fails.

    A run that ends early has hit a NaN in a device and is repeated at half
    the step ceiling. A run that was too short is repeated at twice the stop
    time.
    """
    body = ["tran 0.1p $tstop 0 $ceiling",
            "let aborted = time[length(time) - 1] lt 0.99*$tstop",
            "let t1 = 0",
            "let t2 = 0",
            f"meas tran t1 when v(clk)={half} rise={SETTLE}",
            f"meas tran t2 when v(clk)={half} rise={SETTLE + PERIODS}",
            "if t2 gt t1",
            f"  let f = {PERIODS}/(t2 - t1)",
            "  let iavg = 0",
            "  meas tran iavg avg i(vcore) from=$&t1 to=$&t2",
            f"  let pcore = -iavg*{vdd}",
            "  set fref = \"$&f\"",
            "  set iref = \"$iosc\"",
            f"  echo point {band} {fine} $&f $iosc $&pcore",
            "else"]
    if tries > 1:
        body += ["  if aborted",
                 f"    set ceiling = {STEP_CEILING / 2:.3g}",
                 "  else",
                 "    let next = 2*$tstop",
                 "    set tstop = \"$&next\"",
                 "  end"]
        body += ["  " + line for line in attempt(band, fine, half, vdd, tries - 1)]
    else:
        body.append(f"  echo point {band} {fine} failed 0 0")
    body += ["end", "destroy all"]
    return body


def run_deck(ctx, name, text, codes):
    # one folder a deck, since parallel runs in one folder race on .spiceinit
    folder = ctx.workdir / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # Short runs and aborted steps are retried inside the deck, and every
    # code must still end with a measured point.
    log = sim.run(deck, allowed=("out of interval", "imestep too small"))
    return log_results(log, codes, deck.name)


def log_results(log, codes, name):
    """Points and levels echoed by a deck, by code; every code must be there."""
    found = {}
    for match in POINT.finditer(log):
        code = (int(match.group(1)), int(match.group(2)))
        if match.group(3) == "failed":
            raise sim.SimError(f"{name}: no oscillation measured at band {code[0]} fine {code[1]}")
        found[code] = {"f": float(match.group(3)), "iosc": float(match.group(4)),
                       "power": float(match.group(5))}
    for match in LEVEL.finditer(log):
        found[(int(match.group(1)), int(match.group(2)))] = {"iosc": float(match.group(3))}
    missing = [code for code in codes if code not in found]
    if missing:
        raise sim.SimError(f"{name}: no result for codes {missing[:4]}")
    return checked_points(found, name)


def checked_points(found, name):
    for code, values in found.items():
        for key, value in values.items():
            if not math.isfinite(value) or (key != "power" and value <= 0):
                raise sim.SimError(f"{name}: {key} = {value} at band {code[0]} fine {code[1]}")
    return found


# ---------------------------------------------------------------------------
# Code selection and figures
# ---------------------------------------------------------------------------

def all_ends():
    return [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)]


def current_overlaps(levels):
    """Overlap of adjacent bands in control current, as a ratio less one."""
    for code in all_ends():
        current = levels[code]["iosc"]
        if not (math.isfinite(current) and current > 0):
            raise sim.SimError(f"control current {current} at band {code[0]} fine {code[1]}")
    return {band: levels[(band, FINE_TOP)]["iosc"] / levels[(band + 1, 0)]["iosc"] - 1
            for band in range(BANDS - 1)}


def timed_codes(levels):
    """The extremes, the mid code, the gain bands and the worst band pairs.

    The ring sees only its control current, so its frequency rises with
    I_osc alone and the pairs with the least current overlap are the ones
    that can have the least frequency overlap.
    """
    overlaps = current_overlaps(levels)
    ranked = sorted(overlaps, key=lambda band: (overlaps[band], band))[:WORST_PAIRS]
    codes = {LOW_CODE, HIGH_CODE, MID_CODE}
    codes |= {(band, fine) for band in GAMMA_BANDS for fine in (0, FINE_TOP)}
    codes |= {(band, FINE_TOP) for band in ranked} | {(band + 1, 0) for band in ranked}
    return sorted(codes, key=lambda code: levels[code]["iosc"]), ranked


def interpolate(pairs, x):
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise sim.SimError("interpolation over points holding NaN or inf")
    if len(pairs) < 2:
        raise sim.SimError(f"interpolation needs 2 or more points, got {len(pairs)}")
    pairs = sorted(pairs)
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise sim.SimError(f"{x} lies outside {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}")


def figures(timed, pairs, levels, drift):
    checked_points(timed, "timed codes")
    for temp in DRIFT_TEMPS:
        checked_points(drift[temp], f"drift at {temp:g} C")
    f = {code: value["f"] for code, value in timed.items()}
    out = {"low_ghz": f[LOW_CODE] / 1e9, "high_ghz": f[HIGH_CODE] / 1e9}

    overlaps = {band: 100 * (f[(band, FINE_TOP)] - f[(band + 1, 0)]) / f[(band + 1, 0)] for band in pairs}
    worst_band, out["overlap_pct"] = measure.worst(overlaps, sense="min")
    out["overlap_band"] = worst_band
    out["current_overlap_pct"] = 100 * measure.worst(current_overlaps(levels), sense="min")[1]

    gammas = {}
    for band in GAMMA_BANDS:
        low, high = timed[(band, 0)], timed[(band, FINE_TOP)]
        gammas[band] = math.log(high["f"] / low["f"]) / math.log(high["iosc"] / low["iosc"])
    out["gamma_min"] = measure.worst(gammas, sense="min")[1]
    out["gamma_max"] = measure.worst(gammas, sense="max")[1]

    out["power_mw"] = 1e3 * interpolate([(v["f"] / 1e9, v["power"]) for v in timed.values()], POWER_GHZ)

    # D = (f(-40 C) - f(125 C)) / f(25 C) at fixed codes
    for code, name in zip(DRIFT_CODES, ("drift_band0_pct", "drift_pct")):
        cold, room, hot = (drift[temp][code]["f"] for temp in DRIFT_TEMPS)
        out[name] = 100 * (cold - hot) / room
    return out


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def expanded(netlist):
    lines = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        lines += Path(match.group(1)).read_text().splitlines() if match else [line]
    return lines


def main():
    parser = argparse.ArgumentParser(description="ring oscillator bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C, default the corner's own")
    args = parser.parse_args()

    folder = args.corner if args.temp is None else f"{args.corner}_{args.temp:+.0f}"
    ctx = sim.context(args.corner, workdir=sim.ROOT / "build/ring" / folder, temp=args.temp)
    lines = expanded(ctx.netlist)
    vdd = ctx.corner.vdd
    circuit = circuit_text(ctx.header, ctx.netlist, lines)

    # Control currents at every band end, and the drift codes at the other
    # temperatures, run side by side.
    codes = all_ends() + [MID_CODE]
    jobs = {"levels": (levels_deck(circuit, codes, vdd), codes)}
    for temp in DRIFT_TEMPS:
        if temp != ctx.corner.temp:
            header, _ = sim.corner_header(ctx, temp=temp, name=f"header_{temp:+.0f}")
            drift_circuit = circuit_text(header, ctx.netlist, lines)
            jobs[f"drift_{temp:+.0f}"] = (timing_deck(drift_circuit, DRIFT_CODES, vdd), list(DRIFT_CODES))

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, ctx, name, text, codes) for name, (text, codes) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
        levels = results["levels"]

        timed_list, pairs = timed_codes(levels)
        halves = {"timing_a": timed_list[0::2], "timing_b": timed_list[1::2]}
        futures = {name: pool.submit(run_deck, ctx, name, timing_deck(circuit, part, vdd), part)
                   for name, part in halves.items()}
        timed = {}
        for future in futures.values():
            timed.update(future.result())

    drift = {temp: results.get(f"drift_{temp:+.0f}", timed) for temp in DRIFT_TEMPS}
    for name, value in figures(timed, pairs, levels, drift).items():
        print(f"{name} = {value:.4g}")

    table = ctx.workdir / "ring_points.txt"
    table.write_text("band fine f_ghz iosc_ua power_mw\n" + "".join(
        f"{band} {fine} {v['f'] / 1e9:.4f} {v['iosc'] * 1e6:.2f} {v['power'] * 1e3:.3f}\n"
        for (band, fine), v in sorted(timed.items(), key=lambda item: item[1]["iosc"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, KeyError, ValueError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
