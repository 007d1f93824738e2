# ---------------------------------------------------------------------------
# bias.py    unit current over temperature, spread and start-up
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from watchlock import sim

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/bias"

LOAD_STACKS = 47
TEMPS = (-40.0, 125.0)
SPREAD_PROCESSES = ("tt", "ss", "ff")
SPREAD_RSCALES = (0.8, 1.2)
SETTLE_BAND = 0.02
RAMP = 1e-6
STOP = 8e-6
LIVE_UA = (1.0, 20.0)
SUPPLY_RANGE = (0.665, 0.735)

# The first operating point starts with every branch off and ngspice reports a
# singular matrix before it solves the point by gmin stepping. That warning is
# accepted only beside the gmin note, and the sweep is checked for a live bias.
RECOVERED = ("Starting dynamic gmin stepping",)


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def testbench(header, netlist, supply, ramp=False):
    """Bias, its band DAC gate load and one measured unit stack of each kind."""
    def level(value):
        return f"PWL(0 0 {RAMP} {value})" if ramp else f"{value}"

    lines = [f".include {header}",
             f".include {netlist}",
             "",
             "* supplies",
             f"Vbias     vdd          0   {level(supply)}",
             f"Vload     vload        0   {level(supply)}",
             f"Vmid      mid          0   {level(supply / 2)}",
             "",
             "Xbias vdd 0 nbias pbias bias",
             "",
             "* measured unit source and sink",
             "Vsense_p  source_drain mid 0",
             "Nsrc1     source_stack pbias vload        vload pmos_lvt l=20n nfin=2",
             "Nsrc2     source_drain pbias source_stack vload pmos_lvt l=20n nfin=2",
             "Vsense_n  mid          sink_drain 0",
             "Nsnk1     sink_drain   nbias sink_stack   0     nmos_lvt l=20n nfin=2",
             "Nsnk2     sink_stack   nbias 0            0     nmos_lvt l=20n nfin=2",
             "",
             f"* band DAC gate load, {LOAD_STACKS} more stacks"]
    for index in range(LOAD_STACKS):
        lines.append(f"Nload{index}a  load_stack{index} pbias vload             vload pmos_lvt l=20n nfin=2")
        lines.append(f"Nload{index}b  mid          pbias load_stack{index} vload pmos_lvt l=20n nfin=2")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def temperature_sweep(folder, header, netlist, supply, name="sweep"):
    """Unit currents, supply current and smallest device margin from -40 to 125 C."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{name}.txt"
    deck = folder / f"{name}.spice"
    deck.write_text(f"* bias temperature sweep\n"
                    + testbench(header, netlist, supply)
                    + ".options reltol=1e-5\n"
                    + ".control\n"
                    + "dc temp -40 125 5\n"
                    + "let source = i(Vsense_p)\n"
                    + "let sink = i(Vsense_n)\n"
                    + "let supply = -i(Vbias)\n"
                    + "let ctat_load = v(vdd) - v(xbias.ctat_drain)\n"
                    + "let follower = v(xbias.ctat_pgate) - v(xbias.ctat_gate)\n"
                    + "let ptat_pair = v(xbias.ptat_pgate) - v(xbias.ptat_source)\n"
                    + "let summing = v(vdd) - v(xbias.nbias_diode)\n"
                    + f"wrdata {table.name} source sink supply ctat_load follower ptat_pair summing\n"
                    + ".endc\n.end\n")
    if table.exists():
        table.unlink()
    sim.run(deck, allowed=RECOVERED)
    if not table.exists():
        raise sim.SimError(f"{deck.name}: no sweep table written")
    return sweep_table(np.loadtxt(table), deck.name)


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


def startup(folder, header, netlist, supply, final_ua):
    """Nanoseconds from the start of the supply ramp until the unit source settles."""
    deck = folder / "startup.spice"
    table = folder / "startup.txt"
    deck.write_text("* bias start-up\n"
                    + testbench(header, netlist, supply, ramp=True)
                    + ".options method=trap\n"
                    + ".control\n"
                    + f"tran 2n {STOP} 0 2n uic\n"
                    + "let source = i(Vsense_p)\n"
                    + f"wrdata {table.name} source\n"
                    + ".endc\n.end\n")
    if table.exists():
        table.unlink()
    sim.run(deck)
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


def corner_figures(sweep, ends, temp):
    """Figures at the corner temperature from the sweep and the two supply-end sweeps."""
    unit_ua = 1e6 * at_temp(sweep, "source", temp)
    low, high = (1e6 * at_temp(end, "source", temp) for end in ends)
    source = sweep["source"]
    return {"unit_ua":     unit_ua,
            "sink_ua":     1e6 * at_temp(sweep, "sink", temp),
            "unit_tc_pct": 100.0 * (source.max() - source.min()) / at_temp(sweep, "source", 25.0),
            "supply_ua":   1e6 * at_temp(sweep, "supply", temp),
            "headroom_mv": 1e3 * sweep["headroom"].min(),
            "line_pct":    100.0 * (high - low) / unit_ua}


def netlist_for(ctx):
    """Signoff's netlist when it runs the bench, else the bias alone."""
    if ctx.under_signoff:
        return ctx.netlist
    path = ctx.workdir / "bias_cells.spice"
    path.write_text(sim.netlist_text(["bias"]))
    return path


def corner_bench(corner_name):
    workdir = RUNS / corner_name
    ctx = sim.context(corner_name, workdir=workdir)
    netlist = netlist_for(ctx)
    supply = ctx.corner.vdd

    sweep = temperature_sweep(ctx.workdir, ctx.header, netlist, supply)
    ends = [temperature_sweep(ctx.workdir, ctx.header, netlist, level, name=f"sweep_{level:g}")
            for level in SUPPLY_RANGE]
    figures = corner_figures(sweep, ends, ctx.corner.temp)

    settle_ns = startup(ctx.workdir, ctx.header, netlist, supply, figures["unit_ua"])

    print(f"unit_ua = {figures['unit_ua']:.4f}")
    print(f"sink_ua = {figures['sink_ua']:.4f}")
    print(f"unit_tc_pct = {figures['unit_tc_pct']:.3f}")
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
    print(f"{'process':<8}{'vdd':>7}{'-40 C':>9}{'25 C':>9}{'125 C':>9}{'tc %':>8}{'supply uA':>11}")
    for process in SPREAD_PROCESSES:
        corner = corners[process].at(rscale=1.0, cscale=1.0)
        folder = RUNS / "spread" / f"{process}_r1"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(sim.header_text(corner))
        netlist = folder / "bias_cells.spice"
        netlist.write_text(sim.netlist_text(["bias"]))
        sweep = temperature_sweep(folder, header, netlist, corner.vdd)
        source = sweep["source"] * 1e6
        units = [float(np.interp(temp, sweep["temp"], source)) for temp in (-40.0, 25.0, 125.0)]
        tc_pct = 100.0 * (source.max() - source.min()) / units[1]
        supply_ua = float(np.interp(25.0, sweep["temp"], sweep["supply"] * 1e6))
        print(f"{process:<8}{corner.vdd:>7.3f}" + "".join(f"{unit:>9.3f}" for unit in units)
              + f"{tc_pct:>8.2f}{supply_ua:>11.2f}")
    print()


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
            netlist.write_text(sim.netlist_text(["bias"]))
            sweep = temperature_sweep(folder, header, netlist, corner.vdd)
            source = sweep["source"] * 1e6
            room = float(np.interp(25.0, sweep["temp"], source))
            for temp in TEMPS:
                unit = float(np.interp(temp, sweep["temp"], source))
                end = folder / f"t{temp:g}"
                end.mkdir(exist_ok=True)
                end_header = end / "header.spice"
                end_header.write_text(sim.header_text(corner.at(temp=temp)))
                settle_ns = startup(end, end_header, netlist, corner.vdd, unit)
                rows.append((process, corner.vdd, temp, rscale, unit,
                             100.0 * (source.max() - source.min()) / room,
                             1e3 * sweep["headroom"].min(), settle_ns))

    print(f"{'process':<8}{'vdd':>7}{'temp':>7}{'rscale':>8}{'unit uA':>10}{'tc %':>8}"
          f"{'margin mV':>11}{'start ns':>10}")
    for process, vdd, temp, rscale, unit, tc_pct, margin, settle_ns in rows:
        start = "none" if settle_ns is None else f"{settle_ns:.0f}"
        print(f"{process:<8}{vdd:>7.3f}{temp:>7.0f}{rscale:>8.1f}{unit:>10.3f}{tc_pct:>8.2f}"
              f"{margin:>11.1f}{start:>10}")
    units = [row[4] for row in rows]
    print(f"unit_spread = {max(units) / min(units):.4f}")
    print(f"worst_tc_pct = {max(row[5] for row in rows):.3f}")
    print(f"worst_headroom_mv = {min(row[6] for row in rows):.1f}")
    failed = [row for row in rows if row[7] is None]
    if failed:
        print(f"bias did not start at {len(failed)} of {len(rows)} points")
        return 1
    print(f"worst_startup_ns = {max(row[7] for row in rows):.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--spread", action="store_true")
    args = parser.parse_args()
    try:
        return spread_bench() if args.spread else corner_bench(args.corner)
    except sim.SimError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
