# ---------------------------------------------------------------------------
# divider.py    divide-by-2 window after trim, counter margin
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from watchlock import kit, measure, rawfile, sim
from watchlock.divider import TrimError, WindowError, leg_search, walk_window

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/divider"

TEMP_ENDS        = (-40.0, 125.0)
WINDOW_CENTRE    = 6.35      # GHz, geometric mean of 5.3 and 7.6, where the walk starts
LEG_CODES        = 16

# CAL_TARGET counts the core at /8 over 128 reference cycles. 162 (4.05 GHz)
# balances the ff margins: the cold low edge after a hot trim and the hot high
# edge after a cold trim.
CAL_TARGET       = 162
CAL_CYCLES       = 128
REF_CLOCK        = 400e6

FREE_PERIODS     = 6         # of the guessed rate, the first quarter dropped
FREE_GUESS       = 1.2e9     # under code 0 at ss and 125 C (1.63 GHz)
LEG_STEP         = 0.15      # rise of code 1 over code 0 (a 1-fin leg on the 6-fin base)
# The last wrong period after power-up starts within 1.4 input cycles at every
# corner and temperature end. One more cycle is kept for loads and mismatch
# that those runs do not cover.
SETTLE_CYCLES    = 3         # input cycles dropped after power-up
CHECK_CYCLES     = 20
COUNTER_SETTLE   = 12        # the chain may need ten input cycles to self-correct
COUNTER_PERIODS  = 5
COUNTER_CAP      = 2.0       # search stops here, so the margin reads as a floor
STEPS_A_CYCLE    = 50
MAX_STEP         = 2e-12     # 3 ps stopped a run with a time step too small

WINDOW_STEP      = 1.08      # frequency ratio of the window walk
EDGE_BISECTIONS  = 2
WALK_LIMITS      = (4.0e9, 10.1e9)   # six steps each way, then the edge reads as a bound
COARSE_STEP      = 1.12      # frequency ratio of the counter search
BISECTIONS       = 3
SWEEP_LIMIT      = (1.5e9, 30e9)

KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Waveform checks
# ---------------------------------------------------------------------------

def rising_edges(plot, node, vdd):
    return measure.crossings(plot.axis, plot[f"v({node})"], vdd / 2, "rise", hysteresis=0.2 * vdd)


def checked_edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} edges are not a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} edges are not in increasing order")
    return edges


def division_ratios(input_edges, output_edges, start):
    """Input rising edges inside each whole output period that begins after start."""
    input_edges = checked_edges(input_edges, "input")
    output_edges = checked_edges(output_edges, "output")
    output_edges = output_edges[output_edges > start]
    if len(output_edges) < 2:
        return np.empty(0, dtype=int)
    counts = np.searchsorted(input_edges, output_edges[1:]) - np.searchsorted(input_edges, output_edges[:-1])
    return counts.astype(int)


def divides_by(counts, ratio, least_periods):
    if least_periods < 1:
        raise ValueError("at least one output period must be checked")
    return len(counts) >= least_periods and bool(np.all(counts == ratio))


def edge_rate(edges, start, least=4):
    """Mean rate of the edges after start, from the first to the last of them."""
    edges = checked_edges(edges, "rate")
    edges = edges[edges > start]
    if len(edges) < least:
        raise BenchError(f"{len(edges)} edges after {start:.3g} s, need {least}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, ctx, netlist, kit_path):
        self.ctx = ctx
        self.netlist = netlist
        self.kit_path = kit_path
        self.vdd = ctx.corner.vdd
        self.numbers = itertools.count(1)
        self.count = 0

    def testbench(self, name, header, params, tag):
        """Plot of benches/tb_<name>.sp run at params, in a folder of its own."""
        number = next(self.numbers)
        self.count = max(self.count, number)
        folder = self.ctx.workdir / f"{tag}_{number:03d}"
        folder.mkdir(exist_ok=True)
        includes = {"header.spice": header, "cells.spice": self.netlist, "kit_cells.spice": self.kit_path}
        deck = sim.testbench(name, folder, includes, params)
        sim.run(deck)
        return rawfile.read_plot(folder / f"tb_{name}.raw", "transient")

    def free_rate(self, header, code, guess=FREE_GUESS):
        stop = FREE_PERIODS / guess
        params = {"leg_code": code, "tstep": f"{MAX_STEP:.4e}", "tstop": f"{stop:.4e}"}
        plot = self.testbench("divider_free", header, params, "free")
        try:
            return edge_rate(rising_edges(plot, "dout", self.vdd), 0.25 * stop)
        except BenchError as error:
            raise BenchError(f"free-running core at code {code}: {error}") from error

    def divide_check(self, header, code, frequency):
        period = 1.0 / frequency
        stop = (SETTLE_CYCLES + CHECK_CYCLES + 3) * period
        step = min(period / STEPS_A_CYCLE, MAX_STEP)
        params = {"leg_code": code, "frequency": f"{frequency:.6e}", "tstep": f"{step:.4e}", "tstop": f"{stop:.4e}"}
        plot = self.testbench("divider", header, params, "window")
        clk = rising_edges(plot, "clk", self.vdd)
        counts = division_ratios(clk, rising_edges(plot, "dout", self.vdd), SETTLE_CYCLES * period)
        return divides_by(counts, 2, CHECK_CYCLES // 2), counts

    def counter_check(self, header, frequency):
        period = 1.0 / frequency
        stop = (COUNTER_SETTLE + 8 * (COUNTER_PERIODS + 1)) * period
        step = min(period / STEPS_A_CYCLE, MAX_STEP)
        params = {"frequency": f"{frequency:.6e}", "tstep": f"{step:.4e}", "tstop": f"{stop:.4e}"}
        plot = self.testbench("divider_counter", header, params, "counter")
        counts = division_ratios(rising_edges(plot, "din", self.vdd), rising_edges(plot, "dclk", self.vdd),
                                 COUNTER_SETTLE * period)
        return divides_by(counts, 8, COUNTER_PERIODS), counts


# ---------------------------------------------------------------------------
# Trim, window and margin
# ---------------------------------------------------------------------------

def trim_failed(rates, target):
    """CAL_FAIL: already above target at code 0, or still below it at the highest code tried."""
    return rates[0] >= target or rates[max(rates)] < target


def trim(bench, header, target):
    """Leg code of the start-up rule, and the rates measured on the way by code."""
    try:
        found = leg_search(lambda code, guess: bench.free_rate(header, code, guess), target, LEG_CODES,
                           FREE_GUESS, LEG_STEP)
    except TrimError as error:
        raise BenchError(f"leg trim: {error}") from error
    if found.failed:
        print(f"calibration would flag CAL_FAIL: {len(found.rates)} codes tried")
    return found.code, found.rates


def ratio_text(counts):
    if len(counts) == 0:
        return "no output"
    values = sorted(set(int(c) for c in counts))
    return "/" + ",".join(str(v) for v in values)


def geometric(low, high):
    if not (low > 0 and high > 0):
        raise ValueError(f"geometric mean of {low} and {high} needs two positive rates")
    return math.sqrt(low * high)


def edge_search(check, inside, guess, label):
    """Last passing rate on the way from inside (passing) past guess, by walk and bisection."""
    direction = 1 if guess > inside else -1

    def test(frequency):
        ok, counts = check(frequency)
        print(f"{label} point {frequency / 1e9:.3f} GHz: {ratio_text(counts)}")
        return ok

    # coarse walk from the guess
    if test(guess):
        good, bad = guess, guess * COARSE_STEP ** direction
        while True:
            if not SWEEP_LIMIT[0] < bad < SWEEP_LIMIT[1]:
                raise BenchError(f"{label} edge beyond {bad / 1e9:.2f} GHz")
            if not test(bad):
                break
            good, bad = bad, bad * COARSE_STEP ** direction
    else:
        good, bad = guess / COARSE_STEP ** direction, guess
        while (good - inside) * direction > 0 and not test(good):
            good, bad = good / COARSE_STEP ** direction, good
        if (good - inside) * direction <= 0:
            good = inside

    # bisection
    for _ in range(BISECTIONS):
        trial = geometric(good, bad)
        good, bad = (trial, bad) if test(trial) else (good, trial)
    return good


def row_limits(path=sim.LIMITS):
    """The rates that the window must hold, from the rows divider_low and divider_high."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        low, high = rows["divider_low"]["max"], rows["divider_high"]["min"]
        units = {row["unit"] for row in (rows["divider_low"], rows["divider_high"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"no window limits in {path}: {error!r}") from error
    if units != {"GHz"}:
        raise BenchError(f"window limits in {path} are in {sorted(units)}, not GHz")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (low, high)):
        raise BenchError(f"window limits in {path} are not numbers: {low!r}, {high!r}")
    return low * 1e9, high * 1e9


def window(bench, header, code, required):
    """Contiguous window of division by 2, walked outward from the centre rate.

    The rates in required are checked themselves. A failing point gives a
    narrower window, never an error, so only a run that can't be simulated
    stops the bench.
    """
    def check(frequency):
        ok, counts = bench.divide_check(header, code, frequency)
        print(f"window point {frequency / 1e9:.3f} GHz: {ratio_text(counts)}")
        return ok

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = walk_window(check, WINDOW_CENTRE * 1e9, WINDOW_STEP, WALK_LIMITS, EDGE_BISECTIONS,
                                mapper=pool.map, required=required)
    except WindowError as error:
        raise BenchError(f"window with leg code {code}: {error}") from error
    if found.centre_failed:
        print(f"no division by 2 at the centre, {found.low / 1e9:.3f} GHz, so both edges read as the centre")
    if found.low_at_limit:
        print(f"window walk stopped at {found.low / 1e9:.3f} GHz, so low_ghz is an upper bound")
    if found.high_at_limit:
        print(f"window walk stopped at {found.high / 1e9:.3f} GHz, so high_ghz is a lower bound")
    return found.low, found.high


def counter_limit(bench, header, free):
    """Highest input rate at which the counter divides by 8, searched up to the cap."""
    check = lambda f: bench.counter_check(header, f)
    cap = COUNTER_CAP * free
    ok, counts = check(cap)
    print(f"counter point {cap / 1e9:.3f} GHz: {ratio_text(counts)}")
    if ok:
        print(f"counter divides by 8 at the cap of {COUNTER_CAP} times the free-running rate")
        return cap
    ok, counts = check(free)
    print(f"counter point {free / 1e9:.3f} GHz: {ratio_text(counts)}")
    if not ok:
        print("counter fails at the free-running rate, so counter_margin reads 1 as an upper bound")
        return free
    return edge_search(check, free, cap / COARSE_STEP, "counter")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def other_end(temp):
    return TEMP_ENDS[1] if temp <= sum(TEMP_ENDS) / 2 else TEMP_ENDS[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="bench temperature when run outside sign-off")
    parser.add_argument("--code", type=int, help="skip the trim and use this leg code")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the run folders outside sign-off")
    args = parser.parse_args()
    required = row_limits()

    workdir = args.runs.resolve() / (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}")
    ctx = sim.context(args.corner, workdir=workdir, temp=args.temp)
    if ctx.under_signoff:
        netlist = ctx.netlist
    else:
        netlist = ctx.workdir / "blocks.spice"
        netlist.write_text(sim.netlist_text(["div2", "div789", "pfd", "bbpd"]))
    kit_path = kit.write(KIT_CELLS, ctx.workdir / "kit_cells.spice")
    bench = Bench(ctx, netlist, kit_path)

    temp = ctx.corner.temp
    trim_temp = other_end(temp)
    trim_header, _ = sim.corner_header(ctx, temp=trim_temp, name="header_trim")
    target = CAL_TARGET * 8 * REF_CLOCK / CAL_CYCLES

    # trim at the other end
    if args.code is None:
        code, rates = trim(bench, trim_header, target)
        steps = " ".join(f"{k}:{r / 1e9:.2f}" for k, r in sorted(rates.items()))
        print(f"trim at {trim_temp:g} C toward {target / 1e9:.3f} GHz, code:GHz {steps}")
        if trim_failed(rates, target):
            raise BenchError(f"trim at {trim_temp:g} C does not reach {target / 1e9:.3f} GHz within the leg codes")
        guess = 0.7 * rates[code]
    else:
        code, guess = args.code, FREE_GUESS

    # window at the bench temperature
    free = bench.free_rate(ctx.header, code, guess)
    low, high = window(bench, ctx.header, code, required)
    counter = counter_limit(bench, ctx.header, free)

    print(f"leg_code = {code}")
    print(f"free_ghz = {free / 1e9:.3f}")
    print(f"low_ghz = {low / 1e9:.3f}")
    print(f"high_ghz = {high / 1e9:.3f}")
    print(f"counter_margin = {counter / free:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    print(f"{bench.count} ngspice runs")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, rawfile.RawfileError, BenchError, ValueError) as exc:
        print(f"divider bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
