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
# Testbench runs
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


def pwl_sources(walk, vdd, edge):
    """One PWL source a DAC line; every line of a code step moves on the same edge."""
    levels = [code_lines(band, fine) for band, fine, _, _ in walk]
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


def testbench(ctx, name, folder, netlist=None, params=None, walk=None, edge=EDGE_TRIES[0]):
    """benches/tb_NAME.sp in folder, with the walk's code table beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = {"header.spice": ctx.header, "cells.spice": netlist or ctx.netlist}
    if name == "dac_step":
        includes["kit_cells.spice"] = kit.write(["INVx1_ASAP7_75t_R"], folder / "kit_cells.spice")
    if walk:
        table = folder / "dac_walk.spice"
        table.write_text("\n".join(pwl_sources(walk, ctx.corner.vdd, edge)) + "\n")
        includes["dac_walk.spice"] = table
    return sim.testbench(name, folder, includes, params)


def held(pbias, tight):
    params = {"pbias_volts": f"{pbias:.6f}"}
    if tight:
        params["reltol"] = 2e-4
    return params


PROBE = re.compile(r"^probe (\S+) (\S+)", re.MULTILINE)


def point(ctx, folder, band, fine, pbias=None, ctl_force=None, netlist=None, tight=False):
    """Probes of tb_dac at one code, the bias cell on pbias unless pbias is given."""
    params = {"band": band, "fine": fine}
    if pbias is not None:
        params.update(held(pbias, tight))
    if ctl_force is not None:
        params["ctl_force"] = ctl_force
    deck = testbench(ctx, "dac", folder, netlist, params)
    found = {match.group(1): float(match.group(2)) for match in PROBE.finditer(sim.run(deck))}
    missing = {"iband", "ifine", "ctl", "pbias_v", *(f"leg_{tag}" for tag in FINE_LEGS),
               *(name for tag in BAND_LEGS + ["fine"] for name in (f"vsd_{tag}", f"sat_{tag}"))} - set(found)
    if missing:
        raise sim.SimError(f"{folder.name}/{deck.name}: no probe {sorted(missing)}")
    return found


def walk_rows(ctx, folder, walk, pbias, tight=False, edge=EDGE_TRIES[0]):
    """Rows of tb_dac_walk over walk, sampled just before each code change."""
    params = {**held(pbias, tight), "stop": f"{walk[-1][3]:.6e}", "step_max": STEP_MAX}
    deck = testbench(ctx, "dac_walk", folder, params=params, walk=walk, edge=edge)
    table = folder / "walk.txt"
    table.unlink(missing_ok=True)
    sim.run(deck)
    return sample(read_table(table, walk[-1][3]), walk)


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

def bias_point(ctx, workdir):
    """pbias from the bias cell at mid codes."""
    return point(ctx, workdir / "bias_point", 16, FINE_CODES // 2)["pbias_v"]


def fine_hold(band, fine):
    # The output mirror is starved at the lowest codes and settles slowly there.
    return FINE_HOLD_LOW if fine < UNIT_LSB else FINE_HOLD


def code_steps(ctx, workdir, pbias):
    """Fine current around the major carry, driven through kit inverters."""
    starts = [0.0] + [STEP_LEAD + k * STEP_CYCLE for k in range(len(STEP_CODES) - 1)]
    ends = starts[1:] + [starts[-1] + STEP_CYCLE]
    walk = [(LOW_BAND, fine, start, end) for fine, start, end in zip(STEP_CODES, starts, ends)]
    folder = workdir / "code_step"
    params = {**held(pbias, False), "first": STEP_LEAD, "cycle": STEP_CYCLE, "edge": STEP_EDGE}
    deck = testbench(ctx, "dac_step", folder, params=params)
    table = folder / "step.txt"
    table.unlink(missing_ok=True)
    sim.run(deck)
    data = read_table(table, walk[-1][3])
    return [(row[0], row[2]) for row in data], [(start, end) for _, _, start, end in walk[1:]]


def chunks(walk):
    return [walk[first:first + CHUNK_CODES] for first in range(0, len(walk), CHUNK_CODES)]


def walk_chunk(ctx, folder, chunk, pbias, tight=False):
    """Rows of one piece of a code walk, started from its own operating point."""
    offset = chunk[0][2]
    chunk = [(band, fine, start - offset, end - offset) for band, fine, start, end in chunk]
    folder = folder / f"walk{chunk[0][0]:02d}_{chunk[0][1]:03d}"

    # ngspice stalls the time step at some code edges with these models. A
    # chunk that stalls is rerun with the next edge time and, failing that,
    # as one operating point per code. The walk reads settled currents only,
    # so neither choice enters the result.
    for edge in EDGE_TRIES:
        try:
            return walk_rows(ctx, folder, chunk, pbias, tight, edge)
        except sim.SimError:
            print(f"{folder.parent.name}/{folder.name}: stalled with {edge * 1e12:.0f} ps edges", file=sys.stderr)
    rows = []
    for band, fine, _, _ in chunk:
        found = point(ctx, folder / f"point{band:02d}_{fine:03d}", band, fine, pbias, tight=tight)
        rows.append((band, fine, found["iband"], found["ifine"], found["ctl"]))
    return rows


def band_and_points(ctx, workdir, pbias):
    walk = schedule([(range(BAND_CODES), [FINE_CODES // 2], lambda band, fine: BAND_HOLD)])
    rows = []
    for chunk in chunks(walk):
        rows += walk_chunk(ctx, workdir / "band_walk", chunk, pbias)

    codes_at = [(TOP_BAND, 0), (TOP_BAND, FINE_CODES - 1), (LOW_BAND, FINE_CODES - 1)]
    points = [point(ctx, workdir / f"point{band:02d}_{fine:03d}", band, fine, pbias) for band, fine in codes_at]
    forced = [point(ctx, workdir / f"forced_{1e3 * level:.0f}mv", TOP_BAND, FINE_CODES - 1, pbias, ctl_force=level)
              for level in (CTL_HIGH, CTL_TOP)]
    return rows, points, forced


def nominal(ctx, workdir):
    pbias = bias_point(ctx, workdir)
    fine = schedule([([LOW_BAND], range(FINE_CODES), fine_hold)])
    with ThreadPoolExecutor(max_workers=2) as pool:
        fine_jobs = [pool.submit(walk_chunk, ctx, workdir / "fine_walk", chunk, pbias, True)
                     for chunk in chunks(fine)]
        band_job = pool.submit(band_and_points, ctx, workdir, pbias)
        step_job = pool.submit(code_steps, ctx, workdir, pbias)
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
    found = point(ctx, folder, LOW_BAND, FINE_CODES - 1, pbias, netlist=netlist)
    dnl, inl = linearity(summed_transfer(found))
    return seed, dnl, inl


def mismatch(ctx, workdir, lines, count):
    pbias = bias_point(ctx, workdir)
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
    for cell in ("bias",) + DAC_CELLS + ("ring",):
        if not has_subckt(lines, cell):
            raise sim.SimError(f"netlist has no {cell}")

    if args.mismatch:
        figures = mismatch(ctx, ctx.workdir, lines, args.mismatch)
    else:
        figures = nominal(ctx, ctx.workdir)
    figures["cpu_s"] = sim.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
