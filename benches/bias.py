# ---------------------------------------------------------------------------
# bias.py    unit current over temperature, spread and start-up
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from watchlock import sim

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/bias"

TEMPS = (-40.0, 125.0)
SPREAD_PROCESSES = ("tt", "ss", "ff")
SPREAD_RSCALES = (0.8, 1.2)
SETTLE_BAND = 0.02
RAMP = 1e-6
STOP = 8e-6
STEPS = (2e-9, 1e-9, 0.5e-9, 0.25e-9)    # s, largest step of each start-up try
LIVE_UA = (1.0, 20.0)
SUPPLY_RANGE = (0.665, 0.735)

# The first operating point starts with every branch off and ngspice reports a
# singular matrix before it solves the point by gmin stepping. That warning is
# accepted only beside the gmin note, and the sweep is checked for a live bias.
RECOVERED = ("Starting dynamic gmin stepping",)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def testbench(name, folder, header, netlist, supply, params=None):
    """benches/tb_NAME.sp at supply, written into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    return sim.testbench(name, folder, {"header.spice": header, "cells.spice": netlist},
                         {"supply": supply, **(params or {})})


def temperature_sweep(folder, header, netlist, supply, name="sweep"):
    """Unit currents, supply current and smallest device margin from -40 to 125 C."""
    folder = folder / name
    deck = testbench("bias", folder, header, netlist, supply)
    table = folder / "sweep.txt"
    table.unlink(missing_ok=True)
    sim.run(deck, allowed=RECOVERED)
    if not table.exists():
        raise sim.SimError(f"{deck.name}: no sweep table written")
    return sweep_table(np.loadtxt(table), f"{name}/{deck.name}")


def sweep_table(data, name):
    """Columns of the sweep table, written by wrdata as (temp, value) pairs."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 14:
        raise sim.SimError(f"{name}: sweep table of shape {data.shape}, need 14 columns")
    if not np.all(np.isfinite(data)):
        raise sim.SimError(f"{name}: sweep table holds NaN or inf")
    temps = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(temps[:, None], 7, axis=1)):
        raise sim.SimError(f"{name}: sweep table columns disagree on temperature")
    if data.shape[0] < 30 or temps[0] > -39 or temps[-1] < 124 or np.any(np.diff(temps) <= 0):
        raise sim.SimError(f"{name}: sweep incomplete")
    if not np.all((data[:, 1] > LIVE_UA[0] * 1e-6) & (data[:, 1] < LIVE_UA[1] * 1e-6)):
        raise sim.SimError(f"{name}: unit current outside {LIVE_UA} uA, bias not in its live state")
    margins = data[:, 7:14:2]
    return {"temp": temps, "source": data[:, 1], "sink": data[:, 3], "supply": data[:, 5],
            "headroom": margins.min(axis=1)}


def startup(folder, header, netlist, supply):
    """Nanoseconds from the start of the supply ramp until the unit source settles.

    The leg drains into vdd/2 here: with the stopped ring on ctl, the ramp
    stopped with a time step too small near a 0.42 V supply at ff at every
    step and integration method tried. The settled value is the operating
    point of the same circuit. A run that stops that way is repeated at the
    next smaller largest step.
    """
    folder = folder / "startup"
    table = folder / "startup.txt"
    for step in STEPS:
        deck = testbench("bias_startup", folder, header, netlist, supply,
                         {"ramp": RAMP, "step": step, "stop": STOP})
        table.unlink(missing_ok=True)
        try:
            log = sim.run(deck, allowed=RECOVERED)
            break
        except sim.SimError as error:
            if "imestep too small" not in str(error) or step == STEPS[-1]:
                raise
    match = re.search(r"^settled\s+(\S+)", log, re.MULTILINE)
    if not match:
        raise sim.SimError(f"{deck.name}: no settled current")
    final_ua = 1e6 * float(match.group(1))
    if not table.exists():
        raise sim.SimError(f"{deck.name}: no start-up table written")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2:
        raise sim.SimError(f"{deck.name}: start-up table of shape {data.shape}")
    time = data[:, 0]
    if time[-1] < 0.99 * STOP:
        raise sim.SimError(f"{deck.name}: transient stopped at {time[-1]:.3g} s")
    return settle_time(time, data[:, 1] * 1e6, final_ua)


def settle_time(time, current_ua, final_ua):
    """Nanoseconds until the current stays within the settling band, None if it never does."""
    time, current_ua = np.asarray(time, dtype=float), np.asarray(current_ua, dtype=float)
    if time.ndim != 1 or time.shape != current_ua.shape or len(time) < 2:
        raise sim.SimError(f"start-up record of shapes {time.shape} and {current_ua.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current_ua))):
        raise sim.SimError("start-up record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise sim.SimError("start-up record is not in time order")
    if not (math.isfinite(final_ua) and final_ua > 0):
        raise sim.SimError(f"final unit current of {final_ua} uA")
    outside = np.abs(current_ua - final_ua) > SETTLE_BAND * final_ua
    if outside[-1]:
        return None
    last = np.nonzero(outside)[0]
    return 0.0 if last.size == 0 else time[last[-1] + 1] * 1e9


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def at_temp(sweep, key, temp):
    """Column value at temp, interpolated; temp must lie within 1 C of the sweep."""
    temps = sweep["temp"]
    if not temps[0] - 1 <= temp <= temps[-1] + 1:
        raise sim.SimError(f"{temp} C lies outside the sweep, {temps[0]:g} to {temps[-1]:g} C")
    return float(np.interp(temp, temps, sweep[key]))


def slope_pct(sweep):
    """Rise of the unit current from -40 to 125 C, in percent of its value at 25 C."""
    cold, hot = (at_temp(sweep, "source", temp) for temp in TEMPS)
    return 100.0 * (hot - cold) / at_temp(sweep, "source", 25.0)


def corner_figures(sweep, ends, temp):
    """Figures at the corner temperature from the sweep and the two supply-end sweeps."""
    unit_ua = 1e6 * at_temp(sweep, "source", temp)
    low, high = (1e6 * at_temp(end, "source", temp) for end in ends)
    source = sweep["source"]
    return {"unit_ua":     unit_ua,
            "sink_ua":     1e6 * at_temp(sweep, "sink", temp),
            "unit_tc_pct": 100.0 * (source.max() - source.min()) / at_temp(sweep, "source", 25.0),
            "unit_slope_pct": slope_pct(sweep),
            "supply_ua":   1e6 * at_temp(sweep, "supply", temp),
            "headroom_mv": 1e3 * sweep["headroom"].min(),
            "line_pct":    100.0 * (high - low) / unit_ua}


def netlist_for(ctx):
    """Signoff's netlist when it runs the bench, else the bias alone."""
    if ctx.under_signoff:
        return ctx.netlist
    path = ctx.workdir / "bias_cells.spice"
    path.write_text(sim.netlist_text(["bias", "ring"]))
    return path


def corner_bench(args):
    ctx = sim.bench_context(args, "bias", workdir=args.workdir)
    netlist = netlist_for(ctx)
    supply = ctx.corner.vdd

    sweep = temperature_sweep(ctx.workdir, ctx.header, netlist, supply)
    ends = [temperature_sweep(ctx.workdir, ctx.header, netlist, level, name=f"sweep_{level:g}")
            for level in SUPPLY_RANGE]
    figures = corner_figures(sweep, ends, ctx.corner.temp)

    settle_ns = startup(ctx.workdir, ctx.header, netlist, supply)

    print(f"unit_ua = {figures['unit_ua']:.4f}")
    print(f"sink_ua = {figures['sink_ua']:.4f}")
    print(f"unit_tc_pct = {figures['unit_tc_pct']:.3f}")
    print(f"unit_slope_pct = {figures['unit_slope_pct']:.3f}")
    print(f"supply_ua = {figures['supply_ua']:.3f}")
    print(f"headroom_mv = {figures['headroom_mv']:.1f}")
    print(f"line_pct = {figures['line_pct']:.3f}")
    if settle_ns is None:
        print("bias did not start: unit current outside its band at the end of the run")
        return 1
    print(f"startup_ns = {settle_ns:.1f}")
    return 0


def nominal_table(corners):
    """Unit current of each process with nominal R at -40, 25 and 125 C."""
    print(f"{'process':<8}{'vdd':>7}{'-40 C':>9}{'25 C':>9}{'125 C':>9}{'slope %':>9}{'supply uA':>11}")
    for process in SPREAD_PROCESSES:
        corner = corners[process].at(rscale=1.0, cscale=1.0)
        folder = RUNS / "spread" / f"{process}_r1"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(sim.header_text(corner))
        netlist = folder / "bias_cells.spice"
        netlist.write_text(sim.netlist_text(["bias", "ring"]))
        sweep = temperature_sweep(folder, header, netlist, corner.vdd)
        source = sweep["source"] * 1e6
        units = [float(np.interp(temp, sweep["temp"], source)) for temp in (-40.0, 25.0, 125.0)]
        supply_ua = float(np.interp(25.0, sweep["temp"], sweep["supply"] * 1e6))
        print(f"{process:<8}{corner.vdd:>7.3f}" + "".join(f"{unit:>9.3f}" for unit in units)
              + f"{slope_pct(sweep):>9.2f}{supply_ua:>11.2f}")
    print()


def inverse_r_pct(rows):
    """Worst departure of the unit current from 1/R between the two R ends, in percent."""
    unit = {(row[0], row[2], row[3]): row[4] for row in rows}
    low, high = SPREAD_RSCALES
    return max(abs(100.0 * (unit[(process, temp, low)] * low / (unit[(process, temp, high)] * high) - 1))
               for process in SPREAD_PROCESSES for temp in TEMPS)


def spread_bench():
    """Unit current at the six corner and temperature pairs, R at both ends."""
    corners = sim.corners()
    nominal_table(corners)
    rows = []
    for process in SPREAD_PROCESSES:
        for rscale in SPREAD_RSCALES:
            corner = corners[process].at(rscale=rscale, cscale=rscale)
            folder = RUNS / "spread" / f"{process}_r{rscale:g}"
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(sim.header_text(corner))
            netlist = folder / "bias_cells.spice"
            netlist.write_text(sim.netlist_text(["bias", "ring"]))
            sweep = temperature_sweep(folder, header, netlist, corner.vdd)
            source = sweep["source"] * 1e6
            for temp in TEMPS:
                unit = float(np.interp(temp, sweep["temp"], source))
                end = folder / f"t{temp:g}"
                end.mkdir(exist_ok=True)
                end_header = end / "header.spice"
                end_header.write_text(sim.header_text(corner.at(temp=temp)))
                settle_ns = startup(end, end_header, netlist, corner.vdd)
                rows.append((process, corner.vdd, temp, rscale, unit, slope_pct(sweep),
                             1e3 * sweep["headroom"].min(), settle_ns))

    print(f"{'process':<8}{'vdd':>7}{'temp':>7}{'rscale':>8}{'unit uA':>10}{'slope %':>9}"
          f"{'margin mV':>11}{'start ns':>10}")
    for process, vdd, temp, rscale, unit, slope, margin, settle_ns in rows:
        start = "none" if settle_ns is None else f"{settle_ns:.0f}"
        print(f"{process:<8}{vdd:>7.3f}{temp:>7.0f}{rscale:>8.1f}{unit:>10.3f}{slope:>9.2f}"
              f"{margin:>11.1f}{start:>10}")
    units = [row[4] for row in rows]
    print(f"unit_spread = {max(units) / min(units):.4f}")
    print(f"slope_min_pct = {min(row[5] for row in rows):.3f}")
    print(f"slope_max_pct = {max(row[5] for row in rows):.3f}")
    print(f"inverse_r_pct = {inverse_r_pct(rows):.3f}")
    print(f"worst_headroom_mv = {min(row[6] for row in rows):.1f}")
    failed = [row for row in rows if row[7] is None]
    if failed:
        print(f"bias did not start at {len(failed)} of {len(rows)} points")
        return 1
    print(f"worst_startup_ns = {max(row[7] for row in rows):.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    sim.corner_arguments(parser)
    parser.add_argument("--spread", action="store_true")
    parser.add_argument("--workdir", type=Path, help="run folder, build/bias/CORNER by default")
    args = parser.parse_args()
    try:
        return spread_bench() if args.spread else corner_bench(args)
    except sim.SimError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
