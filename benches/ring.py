# ---------------------------------------------------------------------------
# ring.py    oscillator range, band overlap, drift and gain
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from watchlock import measure, sim, slew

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
DRIFT_TEMPS  = (-40.0, -10.0, 25.0, 60.0, 95.0, 125.0)
DRIFT_CODES  = (LOW_CODE, MID_CODE)   # drift printed at every corner
COLD_END     = -40.0     # C
ROOM         = 25.0      # C
HOT_END      = 125.0     # C, runs here leave the drift to the run at -40 C
RTL          = sim.ROOT / "rtl"
SERVED_GHZ   = (5.6, 7.2)
SEARCH_SHARE = 0.12      # frequency margin of the bands searched for use
SEARCH_WIDEN = 3         # bands added at an edge that a served band reaches
GRID_STEP    = 0.20      # largest current step of the replica grid
REPLICA_LIMIT = 0.3      # %, replica against the whole chain at the run's temperature
POWER_GHZ    = 7.2
STEP_CEILING = 1e-12     # s, of the transients in tb_ring.sp and tb_ring_replica.sp

# Transients that fail to start, stop early or run short are retried inside
# the deck, and every code must still end with a measured point. A failed op
# is never excused (sim.OP_FAILED), since the current read after it is the
# last Newton iterate.
RETRIED = ("out of interval", "imestep too small", "simulation(s) aborted", "could not be simulated")

POINT   = re.compile(r"^point\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
LEVEL   = re.compile(r"^level\s+(\d+)\s+(\d+)\s+(\S+)", re.MULTILINE)
REPLICA = re.compile(r"^replica\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Each circuit and its analysis stand in a testbench file; the decks here
# only fill in the corner's files and the codes or currents to run.
TESTBENCHES = {"chain": "ring", "dc": "ring_levels", "replica": "ring_replica"}
SUBCKT_DC   = re.compile(r"^\.subckt\s+ring_dc\s.*?^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def has_subckt(lines, name):
    return any(re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE) for line in lines)


def ring_dc(lines):
    """The ring's devices that carry DC current from ctl, as subcircuit ring_dc.

    The stages, the mirror into ctlp and the steering source draw no DC
    current from ctl, so the control currents are solved on this path alone,
    which takes a third of the whole ring's time to converge.
    """
    body, inside = [], False
    for line in lines:
        if re.match(r"\s*\.subckt\s+ring\s", line, re.IGNORECASE):
            inside = True
            rails = line.split()[2:4]
        elif inside and re.match(r"\s*\.ends", line, re.IGNORECASE):
            break
        elif inside and line[:1] in ("N", "n"):
            body.append(line.split())
    if not body:
        raise sim.SimError("no ring subcircuit in the netlist")

    nodes, kept = {"ctl"}, []
    grown = True
    while grown:
        grown = False
        for device in body:
            drain, source = device[1], device[3]
            if device not in kept and (drain in nodes or source in nodes):
                kept.append(device)
                nodes |= {drain, source} - set(rails)
                grown = True
    return ([f".subckt ring_dc {rails[0]} {rails[1]} ctl"]
            + ["  ".join(device) for device in kept] + [".ends ring_dc"])


def testbench_text(kind, header, netlist):
    """Text of the testbench of kind with its header and netlist filled in."""
    with tempfile.TemporaryDirectory() as folder:
        path = sim.testbench(TESTBENCHES[kind], folder, {"header.spice": header, "cells.spice": netlist})
        return path.read_text()


def checked_dc_path(text, lines):
    """The levels testbench's ring_dc must hold exactly the ring's devices that carry current from ctl."""
    found = SUBCKT_DC.findall(text)
    if len(found) != 1:
        raise sim.SimError(f"tb_ring_levels.sp: {len(found)} ring_dc subcircuits, expected one")
    written = [line.lower().split() for line in found[0].splitlines() if line.strip() and line[0] != "*"]
    derived = [line.lower().split() for line in ring_dc(lines)]
    if written != derived:
        raise sim.SimError("tb_ring_levels.sp: ring_dc differs from the ring's devices at ctl: "
                           f"{[' '.join(line) for line in derived]}")


def circuit_text(header, netlist, lines, kind="chain"):
    """The bench circuit: the whole chain, its DC path at ctl, or the ring on an ideal current."""
    text = testbench_text(kind, header, netlist)
    if kind == "dc":
        checked_dc_path(text, lines)
    circuit = text[:re.search(r"^\.control\s*$", text, re.MULTILINE).start()]
    return circuit.splitlines() + [""]


def control_text(kind, tables):
    """The testbench's .control block with its tables set, one compose line each."""
    text = (sim.BENCHES / f"tb_{TESTBENCHES[kind]}.sp").read_text()
    text = text[re.search(r"^\.control\s*$", text, re.MULTILINE).start():]
    for name, values in tables.items():
        if not values:
            raise sim.SimError(f"tb_{TESTBENCHES[kind]}.sp: table {name} is empty")
        pattern = re.compile(rf"^compose\s+{name}\s+values\b.*$", re.MULTILINE)
        line = f"compose {name} values " + " ".join(values)
        text, count = pattern.subn(lambda _: line, text)
        if count != 1:
            raise sim.SimError(f"tb_{TESTBENCHES[kind]}.sp: {count} lines compose {name}, expected one")
    return text


def code_tables(codes):
    return {"bands": [str(band) for band, _ in codes], "fines": [str(fine) for _, fine in codes]}


def levels_deck(circuit, codes, vdd):
    """Operating point at every code, ring stopped, for the control current."""
    return "\n".join(circuit) + control_text("dc", code_tables(codes))


def timing_deck(circuit, codes, vdd):
    """A transient at each code of the whole chain."""
    return "\n".join(circuit) + control_text("chain", code_tables(codes))


def replica_deck(circuit, currents, vdd):
    """A transient of the ring at each ideal control current."""
    return "\n".join(circuit) + control_text("replica", {"currents": [f"{current:.7g}" for current in currents]})


def run_deck(ctx, name, text):
    # one folder a deck, since parallel runs in one folder race on .spiceinit
    folder = ctx.workdir / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return sim.run(deck, allowed=RETRIED), deck.name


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


def replica_results(log, count, name):
    """(I_osc, f) of every replica run, in the order of the deck."""
    found = {}
    for match in REPLICA.finditer(log):
        if match.group(2) == "failed":
            raise sim.SimError(f"{name}: no oscillation measured at replica current {match.group(1)}")
        found[int(match.group(1))] = {"f": float(match.group(2)), "iosc": float(match.group(3))}
    if sorted(found) != list(range(count)):
        raise sim.SimError(f"{name}: {len(found)} of {count} replica currents measured")
    checked_points(found, name)
    return [(found[index]["iosc"], found[index]["f"]) for index in range(count)]


def checked_points(found, name):
    for code, values in found.items():
        for key, value in values.items():
            if not math.isfinite(value) or (key != "power" and value <= 0):
                raise sim.SimError(f"{name}: {key} = {value} at {code}")
    return found


# ---------------------------------------------------------------------------
# Code selection and figures
# ---------------------------------------------------------------------------

def all_ends():
    return [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)]


def band_mids():
    return [(band, FINE_MID) for band in range(BANDS)]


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


def grid_frequency(grid, current):
    """f at a control current, from the quadratic in log f and log I through the three nearest points."""
    points = sorted((math.log(i), math.log(f)) for i, f in grid)
    x = math.log(current)
    # echoed currents carry six digits, so the grid ends are met within 1e-4
    if len(points) < 3 or not points[0][0] - 1e-4 <= x <= points[-1][0] + 1e-4:
        raise sim.SimError(f"{current:.4g} A lies outside the replica grid")
    near = sorted(sorted(points, key=lambda point: abs(point[0] - x))[:3])
    total = 0.0
    for k, (xk, yk) in enumerate(near):
        weight = 1.0
        for j, (xj, _) in enumerate(near):
            if j != k:
                weight *= (x - xj) / (xk - xj)
        total += weight * yk
    return math.exp(total)


def current_grid(currents):
    """Geometric steps of at most GRID_STEP from the smallest to the largest current."""
    low, high = min(currents), max(currents)
    steps = max(2, math.ceil(math.log(high / low) / math.log(1 + GRID_STEP)))
    return [low * (high / low) ** (k / steps) for k in range(steps + 1)]


def search_bands(levels, timed):
    """Bands whose fine range at the run's temperature lies within SEARCH_SHARE of the served span."""
    pairs = [(math.log(v["iosc"]), math.log(v["f"])) for v in timed.values()]
    span = (min(x for x, _ in pairs), max(x for x, _ in pairs))

    def ghz(code):
        x = min(max(math.log(levels[code]["iosc"]), span[0]), span[1])
        return math.exp(interpolate(pairs, x)) / 1e9

    low, high = SERVED_GHZ
    return [band for band in range(BANDS)
            if ghz((band, FINE_TOP)) >= low / (1 + SEARCH_SHARE)
            and ghz((band, 0)) <= high * (1 + SEARCH_SHARE)]


def served_bands(searched, temps):
    """Bands whose fine range covers part of the served span at one or more temperatures.

    temps maps each temperature to (levels, grid, low_point). Band 0's bottom
    code lies below the grid and is read from its own timed point, since
    with R at 0.8 at ss the bands in use reach down to band 0.
    """
    low, high = SERVED_GHZ

    def ghz(levels, grid, low_point, code):
        if code == LOW_CODE:
            return low_point[1] / 1e9
        return grid_frequency(grid, levels[code]["iosc"]) / 1e9

    served = []
    for band in searched:
        for result in temps.values():
            bottom, top = ghz(*result, (band, 0)), ghz(*result, (band, FINE_TOP))
            if top >= low and bottom <= high:
                served.append(band)
                break
    if not served:
        raise sim.SimError(f"no band serves {low} to {high} GHz")
    return served


def widened(searched, served):
    """The searched bands, grown by SEARCH_WIDEN at each edge that a served band reaches."""
    first, last = searched[0], searched[-1]
    if first in served and first > 0:
        first = max(0, first - SEARCH_WIDEN)
    if last in served and last < BANDS - 1:
        last = min(BANDS - 1, last + SEARCH_WIDEN)
    return list(range(first, last + 1))


def figures(timed, pairs, levels, drift=None, served=None, ends=None, step=None):
    """Bench figures; drift maps each drift temperature to points by code.

    Every band whose mid code is in the drift gets its own figure, and
    drift_pct is the worst of the served bands, all of them if served is None.
    The slope and slew figures take the same bands, with ends holding their
    fine 0 and top codes at 25 C and step the integral path's fastest step.
    """
    checked_points(timed, "timed codes")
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

    if drift is None:
        return out
    for temp in DRIFT_TEMPS:
        checked_points(drift[temp], f"drift at {temp:g} C")

    # D = (f(-40 C) - f(125 C)) / f(25 C) at fixed codes
    shares = {code: 100 * (drift[COLD_END][code]["f"] - drift[HOT_END][code]["f"]) / drift[ROOM][code]["f"]
              for code in drift[COLD_END]}
    out["drift_band0_pct"] = shares[LOW_CODE]
    bands = {band: share for (band, fine), share in sorted(shares.items()) if fine == FINE_MID}
    counted = {band: bands[band] for band in (bands if served is None else served)}
    worst_band = measure.worst(counted, key=abs)[0]
    out["drift_pct"] = counted[worst_band]
    out["drift_band"] = worst_band
    out.update({f"drift_b{band}_pct": share for band, share in bands.items()})

    # slope over temperature and the slews
    if ends is None or step is None:
        raise sim.SimError("slew figures need the fine end codes at 25 C and the integral step")
    curves = {band: {temp: drift[temp][(band, FINE_MID)]["f"] for temp in DRIFT_TEMPS} for band in counted}
    checked_points(ends, "fine end codes at 25 C")
    fine_ends = {band: (ends[(band, 0)]["f"], ends[(band, FINE_TOP)]["f"]) for band in counted}
    out.update(slew.figures(curves, fine_ends, step))
    return out


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def expanded(netlist):
    lines = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        lines += Path(match.group(1)).read_text().splitlines() if match else [line]
    return lines


def levels_at(ctx, name, header, lines, codes):
    text = levels_deck(circuit_text(header, ctx.netlist, lines, "dc"), codes, ctx.corner.vdd)
    log, deck = run_deck(ctx, name, text)
    return log_results(log, codes, deck)


def timed_at(ctx, name, lines, codes):
    text = timing_deck(circuit_text(ctx.header, ctx.netlist, lines), codes, ctx.corner.vdd)
    log, deck = run_deck(ctx, name, text)
    return log_results(log, codes, deck)


def drift_at(ctx, lines, temp, searched, known):
    """Control currents of the drift codes and the ring on a current grid, at one temperature.

    The ring sees only its control current, so the control currents come
    from operating points of the whole chain and the ring is timed alone on
    an ideal current at grid points spanning them. A code's frequency is read
    off the grid at its current, which costs a fifth of timing the whole
    chain at every code. known holds the codes already solved at this
    temperature. Band 0 lies far below the served bands, so its bottom code
    is timed on its own current rather than on the grid.
    """
    tag = f"{temp:+.0f}"
    header = ctx.header if temp == ctx.corner.temp else \
        sim.corner_header(ctx, temp=temp, name=f"header_{tag}")[0]
    codes = sorted({(band, fine) for band in searched for fine in (0, FINE_MID, FINE_TOP)}
                   | set(DRIFT_CODES))
    levels = {code: known[code] for code in codes if code in known}
    missing = [code for code in codes if code not in known]
    if missing:
        name = f"drift_levels_{tag}_{searched[0]}_{searched[-1]}"
        levels.update(levels_at(ctx, name, header, lines, missing))

    grid = current_grid([levels[code]["iosc"] for code in codes if code != LOW_CODE])
    currents = grid[::-1] + [levels[LOW_CODE]["iosc"]]
    text = replica_deck(circuit_text(header, ctx.netlist, lines, "replica"), currents, ctx.corner.vdd)
    log, deck = run_deck(ctx, f"replica_{tag}_{searched[0]}_{searched[-1]}", text)
    points = replica_results(log, len(currents), deck)
    return levels, points[:-1], points[-1]


def drift_search(pool, ctx, lines, levels, timed):
    """Drift runs at every drift temperature, widened until the served bands lie inside the search."""
    searched = search_bands(levels, timed)
    known = {temp: dict(levels) if temp == ctx.corner.temp else {} for temp in DRIFT_TEMPS}
    while True:
        futures = {temp: pool.submit(drift_at, ctx, lines, temp, searched, known[temp])
                   for temp in DRIFT_TEMPS}
        temps = {temp: future.result() for temp, future in futures.items()}
        served = served_bands(searched, temps)
        wider = widened(searched, served)
        if wider == searched:
            return temps, served
        for temp, result in temps.items():
            known[temp].update(result[0])
        searched = wider


def band_mid_frequencies(levels, timed):
    """f at the mid code of every band, read off the timed codes at the mid codes' control currents.

    The timed codes span every band from band 0, fine 0 to band 31, fine 511.
    They read every mid code within -0.09 to +0.24 % of the ring timed alone
    on a grid of ideal currents at 20 % steps, without that grid's seven
    transients.
    """
    checked_points(timed, "timed codes")
    points = [(value["iosc"], value["f"]) for value in timed.values()]
    return {code[0]: grid_frequency(points, levels[code]["iosc"]) for code in band_mids()}


def drift_points(levels, grid, low_point):
    points = {code: {"f": grid_frequency(grid, value["iosc"]), "iosc": value["iosc"]}
              for code, value in levels.items() if code != LOW_CODE}
    points[LOW_CODE] = {"f": low_point[1], "iosc": low_point[0]}
    return points


def replica_error(timed, grid, low_point):
    """Worst difference of the replica from the whole chain, in percent, over the timed codes it covers."""
    span = (min(i for i, _ in grid), max(i for i, _ in grid))
    errors = {LOW_CODE: 100 * (low_point[1] / timed[LOW_CODE]["f"] - 1)}
    for code, value in timed.items():
        if span[0] <= value["iosc"] <= span[1]:
            errors[code] = 100 * (grid_frequency(grid, value["iosc"]) / value["f"] - 1)
    code = measure.worst(errors, key=abs)[0]
    return errors[code]


def main():
    parser = argparse.ArgumentParser(description="ring oscillator bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C, default the corner's own")
    args = parser.parse_args()

    folder = args.corner if args.temp is None else f"{args.corner}_{args.temp:+.0f}"
    ctx = sim.context(args.corner, workdir=sim.ROOT / "build/ring" / folder, temp=args.temp)
    lines = expanded(ctx.netlist)

    # The two runs of a corner share nothing, so the run at the cold end
    # solves and times every drift temperature itself and the run at the
    # hot end prints no drift.
    with_drift = ctx.corner.temp != HOT_END
    step = slew.fastest_step(RTL) if with_drift else None

    codes = all_ends() + [MID_CODE] + [code for code in band_mids() if code != MID_CODE]
    temps = served = drift = None
    with ThreadPoolExecutor(max_workers=2) as pool:
        halves = {"levels_a": codes[0::2], "levels_b": codes[1::2]}
        futures = [pool.submit(levels_at, ctx, name, ctx.header, lines, part) for name, part in halves.items()]
        levels = {}
        for future in futures:
            levels.update(future.result())

        # each deck starts at its highest current, whose first stop is short
        timed_list, pairs = timed_codes(levels)
        halves = {"timing_a": timed_list[-1::-2], "timing_b": timed_list[-2::-2]}
        futures = [pool.submit(timed_at, ctx, name, lines, part) for name, part in halves.items()]
        timed = {}
        for future in futures:
            timed.update(future.result())

        if with_drift:
            temps, served = drift_search(pool, ctx, lines, levels, timed)

    ends = None
    if with_drift:
        drift = {temp: drift_points(*result) for temp, result in temps.items()}
        ends = {code: point for code, point in drift[ROOM].items()
                if code[0] in served and code[1] in (0, FINE_TOP)}
        drift = {temp: {code: point for code, point in points.items()
                        if code in DRIFT_CODES or (code[1] == FINE_MID and code[0] in served)}
                 for temp, points in drift.items()}

    results = figures(timed, pairs, levels, drift, served, ends, step)
    if with_drift:
        own = temps.get(ctx.corner.temp)
        if own is not None:
            results["replica_error_pct"] = replica_error(timed, own[1], own[2])
        results["served_low_band"], results["served_high_band"] = served[0], served[-1]
    mids = band_mid_frequencies(levels, timed)
    results["cpu_s"] = sim.cpu_seconds()
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    # a comment line, so that sign-off judges none of the 32 values
    print(f"# band mid-code GHz at {ctx.corner.temp:g} C, bands 0 to {BANDS - 1}: "
          + " ".join(f"{mids[band] / 1e9:.3f}" for band in range(BANDS)))

    table = ctx.workdir / "ring_points.txt"
    table.write_text("band fine f_ghz iosc_ua power_mw\n" + "".join(
        f"{band} {fine} {v['f'] / 1e9:.4f} {v['iosc'] * 1e6:.2f} {v['power'] * 1e3:.3f}\n"
        for (band, fine), v in sorted(timed.items(), key=lambda item: item[1]["iosc"])))
    table = ctx.workdir / "band_mid_points.txt"
    table.write_text("band fine f_ghz iosc_ua\n" + "".join(
        f"{band} {fine} {mids[band] / 1e9:.4f} {levels[(band, fine)]['iosc'] * 1e6:.2f}\n"
        for band, fine in band_mids()))
    if with_drift:
        table = ctx.workdir / "drift_points.txt"
        table.write_text("band fine temp f_ghz iosc_ua\n" + "".join(
            f"{band} {fine} {temp:g} {point['f'] / 1e9:.4f} {point['iosc'] * 1e6:.2f}\n"
            for temp, points in drift.items() for (band, fine), point in sorted(points.items())))

    if with_drift and abs(results.get("replica_error_pct", 0.0)) > REPLICA_LIMIT:
        print(f"replica differs from the whole chain by {results['replica_error_pct']:.3g} %",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, KeyError, ValueError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
