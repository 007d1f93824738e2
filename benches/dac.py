# ---------------------------------------------------------------------------
# dac.py    band and fine DAC transfer, code step and mismatch
# ---------------------------------------------------------------------------

import argparse
import math
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from watchlock import codes, kit, measure, sim

BAND_BITS     = codes.BAND_BITS
BAND_CODES    = 1 << BAND_BITS
FINE_CODES    = 1 << codes.FINE_BITS
UNIT_LSB      = codes.UNIT_LSB
DAC_CELLS     = ("band_dac", "fine_dac")
FINE_LEGS     = [f"b{k}" for k in range(codes.BINARY_BITS)] + [f"u{k}" for k in range(codes.UNIT_LEGS)]
BAND_LEGS     = ["fix"] + [f"b{k}" for k in range(BAND_BITS)]

SIGMA_ONE_FIN = 0.020
MISMATCH_SEED = 20260
LOW_BAND      = 0
TOP_BAND      = BAND_CODES - 1
CTL_HIGH      = 0.45
CTL_TOP       = 0.52

EDGE_TRIES    = (80e-12, 200e-12)
CHUNK_CODES   = 256
STEP_MAX      = 2e-9
SAMPLE_LEAD   = 1e-12
BAND_HOLD     = 40e-9
FINE_HOLD     = 5e-9
FINE_HOLD_LOW = 20e-9

STEP_CODES    = (255, 256, 255)    # the major carry, up and back
STEP_LEAD     = 1e-9
STEP_CYCLE    = 2.5e-9             # one reference cycle
STEP_EDGE     = 15e-12             # logic bridge edge, ahead of the kit inverters
STEP_CEILING  = 1e-12
SETTLED_LSB   = 0.5


# ---------------------------------------------------------------------------
# Netlist handling
# ---------------------------------------------------------------------------

def expanded_netlist(path):
    """Netlist text with its first level of .include lines read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match:
            lines.extend(Path(match.group(1)).read_text().splitlines())
        else:
            lines.append(line)
    return lines


def has_subckt(lines, name):
    pattern = re.compile(rf"\s*\.subckt\s+{name}\s", re.IGNORECASE)
    return any(pattern.match(line + " ") for line in lines)


def with_mismatch(lines, rng):
    """Copy of the netlist with a drawn delvtrand on every DAC device."""
    out, inside = [], None
    for line in lines:
        low = line.strip().lower()
        head = re.match(r"\.subckt\s+(\S+)", low)
        if head:
            inside = head.group(1) if head.group(1) in DAC_CELLS else None
        elif low.startswith(".ends"):
            inside = None
        elif inside and low.startswith("n"):
            fins = re.search(r"nfin\s*=\s*(\d+)", low)
            if not fins:
                raise sim.SimError(f"no nfin on device line: {line}")
            sigma = SIGMA_ONE_FIN / math.sqrt(int(fins.group(1)))
            body = line.split("$")[0].rstrip()
            line = f"{body} delvtrand={rng.gauss(0.0, sigma):.6e}"
        out.append(line)
    return out


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def schedule(segments):
    """Code steps as (band, fine, start, end) from (bands, fines, hold) runs."""
    steps, time = [], 0.0
    for bands, fines, hold in segments:
        for band in bands:
            for fine in fines:
                length = hold(band, fine)
                steps.append((band, fine, time, time + length))
                time += length
    return steps


def code_lines(band, fine):
    return {**codes.band_lines(band), **codes.fine_lines(fine)}


def pwl_sources(walk, vdd, edge, active_low=False):
    """One PWL source a DAC line; every line of a code step moves on the same edge.

    With active_low the sources drive the complement on NAME_n, as the logic does.
    """
    levels = [code_lines(band, fine) for band, fine, _, _ in walk]
    if active_low:
        levels = [{f"{name}_n": 1 - level for name, level in step.items()} for step in levels]
    sources = []
    for name in levels[0]:
        level = levels[0][name]
        points = [f"0 {level * vdd}"]
        for step, (_, _, start, _) in zip(levels[1:], walk[1:]):
            if step[name] != level:
                points.append(f"{start:.6e} {level * vdd}")
                points.append(f"{start + edge:.6e} {step[name] * vdd}")
                level = step[name]
        sources.append(f"V{name} {name} 0 PWL(" + " ".join(points) + ")")
    return sources


def kit_drive(cells):
    """Kit inverters from the NAME_n sources to the DAC lines, as at the top level."""
    text = [f".include {cells}"]
    for name in code_lines(0, 0):
        text.append(f"Xinv_{name} 0 vdd {name}_n {name} INVx1_ASAP7_75t_R")
        text.append(f"Cw_{name} {name} 0 {{0.15f*wscale}}")
    return text


def deck_text(ctx, netlist, lines, walk=None, ops=(), pbias=None, ctl_force=None, tight=False,
              edge=EDGE_TRIES[0], table="codes.txt", drive=None, step_max=STEP_MAX, method="trap"):
    vdd = ctx.corner.vdd
    text = ["* dac transfer", f".include {ctx.header}", f".include {netlist}", ""]

    text += ["* supply and code lines", "Vdd vdd 0 {vdd}"]
    if walk and drive:
        text += pwl_sources(walk, vdd, edge, active_low=True) + kit_drive(drive)
    elif walk:
        text += pwl_sources(walk, vdd, edge)
    else:
        text += [f"V{name} {name} 0 0" for name in code_lines(0, 0)]
    text.append("")

    # The code walks hold pbias at the voltage that the bias cell gives in its
    # own operating point, because the bias core loses convergence in a long
    # transient. The node is filtered and draws only gate leakage.
    text.append("* unit bias")
    if pbias is not None:
        text.append(f"Vpbias pbias 0 {pbias:.6f}")
    elif has_subckt(lines, "bias"):
        text.append("Xbias vdd 0 nbias pbias bias")
    else:
        text += ["Ibias pbias 0 5u",
                 "Nbtop pbmid pbias vdd vdd pmos_lvt l=20n nfin=2",
                 "Nbbot pbias pbias pbmid vdd pmos_lvt l=20n nfin=2"]
    text.append("")

    text += ["* DACs",
             f"Xband vdd 0 pbias {' '.join(codes.band_ports())} ctlband bandref band_dac",
             f"Xfine vdd 0 bandref {' '.join(codes.fine_ports())} ctlfine fine_dac",
             "Vmband ctlband ctl 0",
             "Vmfine ctlfine ctl 0",
             ""]

    # A stand-in diode of 24 fins keeps ctl in its 0.3 to 0.45 V range until
    # the ring cell exists.
    text.append("* ctl load")
    if ctl_force is not None:
        text.append(f"Vforce ctl 0 {ctl_force}")
    elif has_subckt(lines, "ring"):
        text += ["Xring vdd 0 ctl ctlp en clk ring", "Ven en 0 0"]
    else:
        text.append("Nctl ctl ctl 0 0 nmos_lvt l=20n nfin=24")
    text.append("")

    # chgtol is lowered because the default stalls the time step at some code
    # edges. rshunt gives every node a 3 GOhm path to ground, without which
    # the operating point at ff does not converge. Its leakage moves a carry by
    # under 0.02 LSB. A swept DC analysis falls back to gmin stepping at nearly
    # every code, so the codes are walked in a transient instead.
    options = f".options noopiter method={method} chgtol=1e-18 rshunt=3e9"
    if tight:
        options += " reltol=2e-4"
    text += [options, ".control", "set noaskquit", "set wr_singlescale"]
    if walk:
        text.append(f"tran {step_max / 20:.3e} {walk[-1][3]:.6e} 0 {step_max:.3e}")
        text.append(f"wrdata {table} i(vmband) i(vmfine) v(ctl)")
    for index, (band, fine, probes) in enumerate(ops):
        text += [f"alter v{name} dc={vdd if level else 0}" for name, level in code_lines(band, fine).items()]
        text.append("op")
        for name, expr in [("iband", "i(vmband)"), ("ifine", "i(vmfine)"), ("ctl", "v(ctl)")] + list(probes):
            text.append(f"let {name} = {expr}")
            text.append(f"echo probe {index} {name} $&{name}")
    text += [".endc", ".end", ""]
    return "\n".join(text)


def run_deck(path, text, walk=None, ops=()):
    """Probes of the operating points and, for a walk, its sampled rows.

    A walk deck writes its table beside itself as DECK.txt, because the
    chunks of one walk run in the same folder at the same time.
    """
    path.write_text(text)
    table = path.with_suffix(".txt")
    table.unlink(missing_ok=True)
    log = sim.run(path)

    found = [{} for _ in ops]
    for match in re.finditer(r"^probe (\d+) (\S+) (\S+)", log, re.MULTILINE):
        found[int(match.group(1))][match.group(2)] = float(match.group(3))
    for index, (_, _, probes) in enumerate(ops):
        missing = {"iband", "ifine", "ctl", *(name for name, _ in probes)} - set(found[index])
        if missing:
            raise sim.SimError(f"{path.name}: op {index} lacks {sorted(missing)}")
    if not walk:
        return [], found
    return sample(read_table(table, walk[-1][3]), walk), found


def read_table(table, stop):
    """Rows of time, band current, fine current and ctl from a walk deck."""
    if not table.exists():
        raise sim.SimError(f"no {table.name}")
    data = []
    for line in table.read_text().split("\n"):
        fields = line.split()
        if len(fields) == 4:
            data.append([float(x) for x in fields])
    if not data or data[-1][0] < stop * (1 - 1e-6):
        raise sim.SimError(f"{table.name}: transient ended early")
    return data


def sample(data, walk):
    """Band current, fine current and ctl just before each code change."""
    if not data or not walk:
        raise sim.SimError("no transient data or no code steps to sample")
    times = [row[0] for row in data]
    if not all(math.isfinite(value) for row in data for value in row):
        raise sim.SimError("transient data holds NaN or inf")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise sim.SimError("transient data is not in time order")
    if walk[0][3] - SAMPLE_LEAD < times[0] or walk[-1][3] - SAMPLE_LEAD > times[-1]:
        raise sim.SimError(f"code steps reach outside the transient, {times[0]:.3g} to {times[-1]:.3g} s")
    rows, index = [], 0
    for band, fine, _, end in walk:
        when = end - SAMPLE_LEAD
        while index + 1 < len(times) and times[index + 1] < when:
            index += 1
        left, right = data[index], data[min(index + 1, len(data) - 1)]
        span = right[0] - left[0]
        weight = 0.0 if span <= 0 else min(max((when - left[0]) / span, 0.0), 1.0)
        rows.append((band, fine, *[a + weight * (b - a) for a, b in zip(left[1:], right[1:])]))
    return rows


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def linearity(currents):
    """Worst DNL and largest INL magnitude in LSB, end-point fit."""
    checked_currents(currents, "fine DAC")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise sim.SimError("fine DAC span is not positive")
    dnl = [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
    inl = [(value - currents[0]) / lsb - k for k, value in enumerate(currents)]
    return min(dnl), max(abs(x) for x in inl)


def checked_currents(currents, name):
    if len(currents) < 2:
        raise sim.SimError(f"{name} transfer has {len(currents)} points")
    if not all(math.isfinite(value) for value in currents):
        raise sim.SimError(f"{name} transfer holds NaN or inf")


def band_steps(currents):
    checked_currents(currents, "band DAC")
    if min(currents) <= 0:
        raise sim.SimError("band DAC current is not positive at every code")
    return [100 * (b - a) / a for a, b in zip(currents, currents[1:])]


def code_step_figures(data, edges, lsb):
    """Worst glitch and settling time of the fine current over code steps.

    data holds rows of time and fine current, edges the start and end of each
    step's cycle. The glitch is the excursion beyond the settled levels before
    and after the step, and a step has settled once it stays within
    SETTLED_LSB of the level at the end of its cycle.
    """
    if not lsb > 0:
        raise sim.SimError("fine LSB is not positive")
    times = [row[0] for row in data]
    if not all(math.isfinite(value) for row in data for value in row):
        raise sim.SimError("step data holds NaN or inf")
    glitch, settle = 0.0, 0.0
    for start, end in edges:
        window = [row for row in data if start <= row[0] <= end - SAMPLE_LEAD]
        if not window or start <= times[0] or end - SAMPLE_LEAD > times[-1]:
            raise sim.SimError(f"code step at {start:.3g} s lies outside the transient")
        before = [row[1] for row in data if row[0] < start][-1]
        after = window[-1][1]
        low, high = min(before, after), max(before, after)
        glitch = max(glitch, max(max(low - value, value - high) for _, value in window) / lsb)
        outside = [time for time, value in window if abs(value - after) > SETTLED_LSB * lsb]
        settle = max(settle, (outside[-1] - start) if outside else 0.0)
    return glitch, settle


def leg_probes():
    return [(f"leg_{tag}", f"@n.xfine.nl{tag}[ids]") for tag in FINE_LEGS]


def summed_transfer(found):
    """Fine transfer rebuilt from the leg currents of one all-on point."""
    legs = {tag: abs(found[f"leg_{tag}"]) for tag in FINE_LEGS}
    currents = []
    for code in range(FINE_CODES):
        lines = codes.fine_lines(code)
        total = sum(legs[f"b{k}"] for k in range(codes.BINARY_BITS) if lines[f"bin{k}"])
        total += sum(legs[f"u{k}"] for k in range(codes.UNIT_LEGS) if lines[f"unit{k}"])
        currents.append(total)
    return currents


def headroom_probes():
    probes = []
    for tag in BAND_LEGS:
        probes.append((f"vsd_{tag}", f"v(xband.up{tag})-v(xband.lo{tag})"))
        probes.append((f"sat_{tag}", f"@n.xband.nlo{tag}[vdssat]"))
    probes.append(("vsd_fine", "v(xfine.om)-v(ctl)"))
    probes.append(("sat_fine", "@n.xfine.nmok[vdssat]"))
    return probes


def margins_mv(found):
    """Source-drain voltage over vdssat of each device facing ctl."""
    margins = {tag: 1e3 * (found[f"vsd_{tag}"] - abs(found[f"sat_{tag}"])) for tag in BAND_LEGS + ["fine"]}
    if not all(math.isfinite(value) for value in margins.values()):
        raise sim.SimError("headroom probe holds NaN or inf")
    return margins


def margin_mv(found):
    """Smallest source-drain voltage over vdssat of the devices facing ctl."""
    return min(margins_mv(found).values())


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

def bias_point(ctx, workdir, lines):
    """pbias from the bias cell at mid codes, or None when the cell is absent."""
    if not has_subckt(lines, "bias"):
        return None
    ops = [(16, FINE_CODES // 2, [("pbias_v", "v(pbias)")])]
    _, found = run_deck(workdir / "dac_bias.sp", deck_text(ctx, ctx.netlist, lines, ops=ops), ops=ops)
    return found[0]["pbias_v"]


def fine_hold(band, fine):
    # The output mirror is starved at the lowest codes and settles slowly there.
    return FINE_HOLD_LOW if fine < UNIT_LSB else FINE_HOLD


def code_steps(ctx, workdir, lines, pbias):
    """Fine current around the major carry, driven through kit inverters."""
    starts = [0.0] + [STEP_LEAD + k * STEP_CYCLE for k in range(len(STEP_CODES) - 1)]
    ends = starts[1:] + [starts[-1] + STEP_CYCLE]
    walk = [(LOW_BAND, fine, start, end) for fine, start, end in zip(STEP_CODES, starts, ends)]
    cells = kit.write(["INVx1_ASAP7_75t_R"], workdir / "kit.spice")
    deck = workdir / "dac_step.sp"

    # Gear, because trap rings in the ammeter current at a 1 ps step by about
    # half an LSB from one point to the next.
    run_deck(deck, deck_text(ctx, ctx.netlist, lines, walk=walk, pbias=pbias, edge=STEP_EDGE,
                             table=deck.with_suffix(".txt").name, drive=cells, step_max=STEP_CEILING,
                             method="gear"),
             walk=walk)
    data = read_table(deck.with_suffix(".txt"), walk[-1][3])
    return [(row[0], row[2]) for row in data], [(start, end) for _, _, start, end in walk[1:]]


def chunks(walk):
    return [walk[first:first + CHUNK_CODES] for first in range(0, len(walk), CHUNK_CODES)]


def walk_chunk(ctx, folder, lines, chunk, pbias, tight=False):
    """Rows of one piece of a code walk, started from its own operating point."""
    folder.mkdir(exist_ok=True)
    offset = chunk[0][2]
    chunk = [(band, fine, start - offset, end - offset) for band, fine, start, end in chunk]
    deck = folder / f"walk{chunk[0][0]:02d}_{chunk[0][1]:03d}.sp"

    # ngspice stalls the time step at some code edges with these models. A
    # chunk that stalls is rerun with the next edge time and, failing that,
    # as one operating point per code. The walk reads settled currents only,
    # so neither choice enters the result.
    for edge in EDGE_TRIES:
        try:
            rows, _ = run_deck(deck, deck_text(ctx, ctx.netlist, lines, walk=chunk, pbias=pbias,
                                               tight=tight, edge=edge, table=deck.with_suffix(".txt").name),
                               walk=chunk)
            return rows
        except sim.SimError:
            print(f"{folder.name}/{deck.name}: stalled with {edge * 1e12:.0f} ps edges", file=sys.stderr)
    ops = [(band, fine, []) for band, fine, _, _ in chunk]
    _, found = run_deck(deck.with_name("points_" + deck.name),
                        deck_text(ctx, ctx.netlist, lines, ops=ops, pbias=pbias, tight=tight), ops=ops)
    return [(band, fine, point["iband"], point["ifine"], point["ctl"])
            for (band, fine, _), point in zip(ops, found)]


def band_and_points(ctx, workdir, lines, pbias):
    walk = schedule([(range(BAND_CODES), [FINE_CODES // 2], lambda band, fine: BAND_HOLD)])
    rows = []
    for chunk in chunks(walk):
        rows += walk_chunk(ctx, workdir / "band_walk", lines, chunk, pbias)

    ops = [(TOP_BAND, 0, []),
           (TOP_BAND, FINE_CODES - 1, headroom_probes()),
           (LOW_BAND, FINE_CODES - 1, leg_probes())]
    _, points = run_deck(workdir / "dac_points.sp",
                         deck_text(ctx, ctx.netlist, lines, ops=ops, pbias=pbias), ops=ops)

    forced = []
    for level in (CTL_HIGH, CTL_TOP):
        forced_ops = [(TOP_BAND, FINE_CODES - 1, headroom_probes())]
        _, found = run_deck(workdir / f"dac_forced_{1e3 * level:.0f}mv.sp",
                            deck_text(ctx, ctx.netlist, lines, ops=forced_ops, pbias=pbias,
                                      ctl_force=level), ops=forced_ops)
        forced.append(found[0])
    return rows, points, forced


def nominal(ctx, workdir, lines):
    pbias = bias_point(ctx, workdir, lines)
    fine = schedule([([LOW_BAND], range(FINE_CODES), fine_hold)])
    with ThreadPoolExecutor(max_workers=2) as pool:
        fine_jobs = [pool.submit(walk_chunk, ctx, workdir / "fine_walk", lines, chunk, pbias, True)
                     for chunk in chunks(fine)]
        band_job = pool.submit(band_and_points, ctx, workdir, lines, pbias)
        step_job = pool.submit(code_steps, ctx, workdir, lines, pbias)
        fine_rows = [row for job in fine_jobs for row in job.result()]
        band_rows, points, forced = band_job.result()
        step_data, step_edges = step_job.result()

    figures = nominal_figures(band_rows, fine_rows, points, forced)
    lsb = (fine_rows[-1][3] - fine_rows[0][3]) / (FINE_CODES - 1)
    glitch, settle = code_step_figures(step_data, step_edges, lsb)
    figures["step_glitch_lsb"] = glitch
    figures["step_settle_ps"] = 1e12 * settle
    return figures


def nominal_figures(band_rows, fine_rows, points, forced):
    """Figures from the band walk, the fine walk and the operating points.

    forced holds the top-code points with ctl forced to CTL_HIGH and CTL_TOP.
    """
    band_currents = [row[2] for row in band_rows]
    steps = band_steps(band_currents)
    fine_currents = [row[3] for row in fine_rows]
    dnl, inl = linearity(fine_currents)
    summed_dnl, _ = linearity(summed_transfer(points[2]))
    top_low, top_high = points[0], points[1]
    forced_high, forced_top = forced

    return {
        "band_min_ua":             1e6 * band_currents[0],
        "band_max_ua":             1e6 * band_currents[-1],
        "band_step_min_pct":       min(steps),
        "band_step_max_pct":       max(steps),
        "fine_span_pct":           100 * (fine_currents[-1] - fine_currents[0]) / fine_rows[0][2],
        "fine_span_top_pct":       100 * (top_high["ifine"] - top_low["ifine"]) / top_low["iband"],
        "fine_dnl_lsb":            dnl,
        "fine_dnl_summed_lsb":     summed_dnl,
        "fine_inl_lsb":            inl,
        "ctl_max_v":               top_high["ctl"],
        "headroom_mv":             margin_mv(top_high),
        "headroom_forced_mv":      margin_mv(forced_high),
        "fine_headroom_mv":        margins_mv(top_high)["fine"],
        "fine_headroom_forced_mv": margins_mv(forced_high)["fine"],
        "fine_headroom_top_mv":    margins_mv(forced_top)["fine"],
        "fine_top_loss_pct":       100 * (1 - forced_top["ifine"] / forced_high["ifine"]),
    }


def one_seed(ctx, workdir, lines, pbias, seed):
    rng = random.Random(MISMATCH_SEED + seed)
    folder = workdir / f"seed{seed:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_mismatch.spice"
    netlist.write_text("\n".join(with_mismatch(lines, rng)) + "\n")
    ops = [(LOW_BAND, FINE_CODES - 1, leg_probes())]
    _, found = run_deck(folder / "dac_seed.sp",
                        deck_text(ctx, netlist, lines, ops=ops, pbias=pbias), ops=ops)
    dnl, inl = linearity(summed_transfer(found[0]))
    return seed, dnl, inl


def mismatch(ctx, workdir, lines, count):
    pbias = bias_point(ctx, workdir, lines)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda seed: one_seed(ctx, workdir, lines, pbias, seed), range(count)))
    for seed, dnl, inl in results:
        print(f"seed {seed:3d}: dnl {dnl:+.3f} LSB, inl {inl:.3f} LSB", file=sys.stderr)
    return mismatch_figures(results)


def mismatch_figures(results):
    """Most negative DNL with its seed, and largest INL, over (seed, dnl, inl)."""
    seed, dnl = measure.worst({seed: dnl for seed, dnl, _ in results}, sense="min")
    _, inl = measure.worst({seed: inl for seed, _, inl in results}, sense="max")
    return {"fine_dnl_lsb": dnl,
            "fine_inl_lsb": inl,
            "worst_seed":   seed}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    sim.corner_arguments(parser)
    parser.add_argument("--mismatch", type=int, default=0, metavar="N")
    parser.add_argument("--workdir", type=Path, help="run folder, build/dac/CORNER by default")
    args = parser.parse_args()

    blocks = [cell for cell in ("bias",) + DAC_CELLS + ("ring",) if (sim.CIRCUITS / f"{cell}.sp").exists()]
    ctx = sim.bench_context(args, "dac", blocks=blocks, workdir=args.workdir)
    lines = expanded_netlist(ctx.netlist)
    for cell in DAC_CELLS:
        if not has_subckt(lines, cell):
            raise sim.SimError(f"netlist has no {cell}")
    for cell, role in (("bias", "unit bias"), ("ring", "ctl load")):
        if not has_subckt(lines, cell):
            print(f"{role}: stand-in, no {cell} cell in the netlist", file=sys.stderr)

    if args.mismatch:
        figures = mismatch(ctx, ctx.workdir, lines, args.mismatch)
    else:
        figures = nominal(ctx, ctx.workdir, lines)
    figures["cpu_s"] = sim.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
