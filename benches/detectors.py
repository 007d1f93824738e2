# ---------------------------------------------------------------------------
# detectors.py    PFD, BBPD and output buffer bench
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from watchlock import enable, kit, rawfile, sim

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

PRESET_SKEW  = 60e-12       # set-up cycle skew, drives early to a known level

SWEEP_PS     = [-200, -150, -100, -50, -20, -10, -5, -2, -1, 0,
                1, 2, 5, 10, 20, 50, 100, 150, 200]
ZERO_SPAN_PS = 5            # gain near zero is fitted over |e| <= 5 ps
DEAD_RATIO   = 0.5          # incremental gain below this share counts as dead

SEARCH_PS    = (-10.0, 10.0)
BISECTIONS   = 9
RESOLVE_PS   = (1.0, 0.1)   # skews from the BBPD zero for resolution time

ENABLE_SKEWS_PS = [100, -100]   # div after ref, so +100 ps is the reference early
ENABLE_PHASES   = 8             # enable times a reference period
ENABLE_PERIOD   = 2.5e-9        # 400 MHz, N = 18 at 7.2 GHz
ENABLE_FIRST    = 2.75e-9       # first reference edge
ENABLE_CYCLE    = 0             # reference edge whose cycle holds the enable times

KIT_CELLS    = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
WORKERS      = 2


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, ctx, kit_path):
        self.ctx = ctx
        self.vdd = ctx.corner.vdd
        self.files = [Path(path).resolve() for path in (ctx.header, ctx.netlist, kit_path)]

    def run(self, name, text, wanted):
        """Values of wanted from the deck text, run in a folder of its own."""
        # One folder a deck, because sim.run rewrites .spiceinit in the deck's
        # folder and a parallel run could start on a half-written one.
        folder = self.ctx.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        return self.values(deck, wanted)

    def deck(self, name, testbench, params):
        """benches/tb_TESTBENCH.sp at params, written into a folder of its own."""
        folder = self.ctx.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        includes = dict(zip(("header.spice", "cells.spice", "kit_cells.spice"), self.files))
        return sim.testbench(testbench, folder, includes, params, deck=f"{name}.sp")

    def testbench(self, name, testbench, params, wanted):
        """Values of wanted from benches/tb_TESTBENCH.sp at params."""
        return self.values(self.deck(name, testbench, params), wanted)

    def waveforms(self, name, testbench, params):
        """Transient plot of benches/tb_TESTBENCH.sp at params."""
        deck = self.deck(name, testbench, params)
        sim.run(deck)
        return rawfile.read_plot(deck.parent / f"tb_{testbench}.raw", "transient")

    def values(self, deck, wanted):
        values = sim.measures(sim.run(deck))
        missing = [key for key in wanted if key not in values]
        if missing:
            raise BenchError(f"{deck.name}: no value for {', '.join(missing)}")
        return {key: values[key] for key in wanted}


def skew_params(skew_ps, preset, resolve=False):
    return {"skew": repr(skew_ps * 1e-12), "preset": repr(preset), "resolve": int(resolve)}


DETECTOR_KEYS = ["t_ref", "t_div", "up_on", "up_off", "dn_on", "dn_off",
                 "upb_off", "upb_on", "dnb_off", "dnb_on", "early_end"]


def deck_name(tag, skew_ps):
    sign = "m" if skew_ps < 0 else "p"
    return f"{tag}_{sign}{abs(skew_ps):07.3f}".replace(".", "p")


def sweep_point(bench, skew_ps, preset=PRESET_SKEW, tag="sweep"):
    name = deck_name(tag, skew_ps)
    m = bench.testbench(name, "detectors", skew_params(skew_ps, preset), DETECTOR_KEYS)
    ps = lambda seconds: seconds * 1e12
    return {"skew": skew_ps,
            "error": ps(m["t_div"] - m["t_ref"]),
            "up": ps(m["up_off"] - m["up_on"]),
            "dn": ps(m["dn_off"] - m["dn_on"]),
            "overlap": ps(min(m["up_off"], m["dn_off"]) - max(m["up_on"], m["dn_on"])),
            "delay": ps(m["up_on"] - m["t_ref"]),
            "complement": ps(max(abs(m["upb_off"] - m["up_on"]), abs(m["upb_on"] - m["up_off"]),
                                 abs(m["dnb_off"] - m["dn_on"]), abs(m["dnb_on"] - m["dn_off"]))),
            "early": m["early_end"] > bench.vdd / 2}


def resolve_point(bench, skew_ps, preset):
    name = deck_name("resolve_from_low" if preset > 0 else "resolve_from_high", skew_ps)
    m = bench.testbench(name, "detectors", skew_params(skew_ps, preset, resolve=True),
                        ["t_ref", "t_div", "t_early"])
    return (m["t_early"] - m["t_ref"]) * 1e12


# ---------------------------------------------------------------------------
# First steered pulse after the enable
# ---------------------------------------------------------------------------

def enable_at(skew_ps, phase):
    """Enable source time, the midpoint of a cycle's two edges plus phase eighths of a period."""
    middle = ENABLE_FIRST + ENABLE_CYCLE * ENABLE_PERIOD + skew_ps * 1e-12 / 2
    return middle + phase * ENABLE_PERIOD / ENABLE_PHASES


def enable_params(skew_ps, phase):
    return {"skew": repr(skew_ps * 1e-12), "enable": f"{enable_at(skew_ps, phase):.6e}",
            "period": repr(ENABLE_PERIOD), "first": repr(ENABLE_FIRST)}


def enable_name(skew_ps, phase):
    sign = "m" if skew_ps < 0 else "p"
    return f"enable_{sign}{abs(skew_ps)}_k{phase}"


def enable_point(bench, skew_ps, phase):
    plot = bench.waveforms(enable_name(skew_ps, phase), "pfd_enable", enable_params(skew_ps, phase))
    level = bench.vdd / 2
    t = plot.axis
    rise = enable.enable_time(t, plot["v(en)"], level)
    pulses = enable.first_pulses(t, plot["v(xsteer.upon)"], plot["v(xsteer.dnon)"], level, rise)
    tail = None if pulses.tail is None else pulses.tail * 1e12
    return {"skew": skew_ps, "phase": phase, "enable": rise * 1e12,
            "up": pulses.up * 1e12, "dn": pulses.dn * 1e12, "net": pulses.net * 1e12, "tail": tail}


def enable_case(pool, bench):
    cases = [(skew, phase) for skew in ENABLE_SKEWS_PS for phase in range(ENABLE_PHASES)]
    points = list(pool.map(lambda case: enable_point(bench, *case), cases))
    found = enable.summary({enable_name(p["skew"], p["phase"]): (p["skew"], p["net"]) for p in points})
    figures = {"enable_misses": found["misses"],
               "enable_net_low_ratio": found["low_ratio"],
               "enable_net_high_ratio": found["high_ratio"]}
    return points, found, figures


def print_enable(points, found):
    print("# first steered pulse pair after the enable, ps, and a lone pulse at the enable (tail, up positive)")
    print("#   skew  k        up        dn       net      tail")
    for p in points:
        verdict = "pass" if enable.passes(p["net"], p["skew"]) else "miss"
        tail = "-" if p["tail"] is None else f"{p['tail']:.2f}"
        print(f"#   {p['skew']:+4d} {p['phase']:2d} {p['up']:9.2f} {p['dn']:9.2f} {p['net']:9.2f} {tail:>9}  {verdict}")
    print(f"# worst {found['worst']}, net over lead {found['worst_ratio']:.3f}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def zero_crossing(x, y):
    """x where y first changes sign, linearly interpolated; x ascending."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise BenchError(f"zero crossing needs two equal series of 2 or more points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("zero crossing of a series holding NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise BenchError("zero crossing needs x in increasing order")
    for k in range(len(x) - 1):
        if y[k] == 0:
            return float(x[k])
        if y[k] * y[k + 1] < 0:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if y[-1] == 0:
        return float(x[-1])
    raise BenchError("the PFD net pulse never changes sign over the sweep")


PFD_KEYS = ("skew", "error", "up", "dn", "overlap", "delay", "complement")


def pfd_figures(points):
    for point in points:
        values = [point[key] for key in PFD_KEYS]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"sweep point at {point['skew']} ps holds NaN or inf")
    points = sorted(points, key=lambda p: p["error"])
    error = np.array([p["error"] for p in points])
    net = np.array([p["up"] - p["dn"] for p in points])
    if len(points) < 3 or np.any(np.diff(error) <= 0):
        raise BenchError("the PFD sweep needs 3 or more points of distinct phase error")

    gain, intercept = np.polyfit(error, net, 1)
    near = np.abs(error) <= ZERO_SPAN_PS + 0.5
    if np.count_nonzero(near) < 2:
        raise BenchError(f"fewer than 2 sweep points within {ZERO_SPAN_PS} ps of zero error")
    gain_zero = np.polyfit(error[near], net[near], 1)[0]

    # dead zone, summed over the intervals near zero whose gain drops
    slopes = np.diff(net) / np.diff(error)
    small = (np.abs(error[:-1]) <= 2 * ZERO_SPAN_PS) & (np.abs(error[1:]) <= 2 * ZERO_SPAN_PS)
    dead = float(np.sum(np.diff(error)[small & (slopes < DEAD_RATIO * gain)]))

    centre = min(points, key=lambda p: abs(p["skew"]))
    if centre["skew"] != 0:
        raise BenchError("the sweep has no zero-skew point")
    return {"pfd_gain": gain,
            "pfd_gain_zero": gain_zero,
            "pfd_nonlinearity_ps": float(np.max(np.abs(net - (gain * error + intercept)))),
            "pfd_deadzone_ps": dead,
            "pfd_offset_ps": zero_crossing(error, net),
            "pfd_overlap_ps": centre["overlap"],
            "pfd_delay_ps": centre["delay"],
            "pfd_complement_skew_ps": max(p["complement"] for p in points)}


def bbpd_flip(bench, preset):
    """Source skew at which the decision flips, by bisection, from one early level."""
    low, high = SEARCH_PS
    tag = "search_from_low" if preset > 0 else "search_from_high"
    ends = [sweep_point(bench, skew, preset, tag) for skew in (low, high)]
    if not ends[0]["early"] or ends[1]["early"]:
        raise BenchError(f"bbpd does not flip between {low} and {high} ps of skew")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if sweep_point(bench, middle, preset, tag)["early"]:
            low = middle
        else:
            high = middle
    flip = (low + high) / 2
    return flip, sweep_point(bench, flip, preset, tag)["error"] - flip


def detector_figures(pool, bench, workdir):
    """PFD sweep points, and the PFD, BBPD and output buffer figures."""
    figures = {}

    # PFD transfer
    points = list(pool.map(lambda s: sweep_point(bench, s), SWEEP_PS))
    figures.update(pfd_figures(points))
    with open(workdir / "pfd_sweep.csv", "w") as table:
        table.write("skew_ps,error_ps,up_ps,dn_ps,net_ps\n")
        for p in points:
            table.write(f"{p['skew']},{p['error']:.3f},{p['up']:.3f},{p['dn']:.3f},{p['up'] - p['dn']:.3f}\n")

    # BBPD zero, from early low and from early high
    (from_low, shift), (from_high, _) = pool.map(lambda preset: bbpd_flip(bench, preset),
                                             [PRESET_SKEW, -PRESET_SKEW])
    figures["bbpd_offset_ps"] = (from_low + from_high) / 2 + shift
    figures["bbpd_hysteresis_ps"] = abs(from_low - from_high)
    figures["pd_offset_ps"] = figures["bbpd_offset_ps"] - figures["pfd_offset_ps"]

    # BBPD resolution, each case leaving early at the other level
    cases = ([(from_low - d, PRESET_SKEW) for d in RESOLVE_PS]
             + [(from_high + d, -PRESET_SKEW) for d in RESOLVE_PS])
    times = list(pool.map(lambda case: resolve_point(bench, *case), cases))
    half = len(RESOLVE_PS)
    to_early, to_late = times[:half], times[half:]
    figures["bbpd_resolve_ps"] = max(to_early[0], to_late[0])
    ratio = math.log(RESOLVE_PS[0] / RESOLVE_PS[1])
    figures["bbpd_tau_ps"] = ((to_early[1] - to_early[0]) + (to_late[1] - to_late[0])) / (2 * ratio)

    # output buffer
    m = bench.testbench("outbuf", "outbuf", {}, ["rise", "fall", "delay", "supply"])
    figures["outbuf_rise_ps"] = m["rise"] * 1e12
    figures["outbuf_fall_ps"] = m["fall"] * 1e12
    figures["outbuf_delay_ps"] = m["delay"] * 1e12
    figures["outbuf_mw"] = -m["supply"] * bench.vdd * 1e3
    return points, figures


def main():
    parser = argparse.ArgumentParser(description="PFD, BBPD and output buffer figures at one corner")
    sim.corner_arguments(parser)
    parser.add_argument("--workdir", type=Path, help="run folder, build/detectors/CORNER by default")
    parser.add_argument("--enable-only", action="store_true",
                        help="run only the first steered pulse after the enable")
    args = parser.parse_args()

    ctx = sim.bench_context(args, "detectors", blocks=["pfd", "bbpd", "outbuf", "steer"], workdir=args.workdir)
    kit_path = kit.write(KIT_CELLS, ctx.workdir / "kit_cells.spice")
    bench = Bench(ctx, kit_path)
    points, figures = [], {}

    with ThreadPoolExecutor(WORKERS) as pool:
        if not args.enable_only:
            points, figures = detector_figures(pool, bench, ctx.workdir)
        enabled, found, enable_figures = enable_case(pool, bench)
        figures.update(enable_figures)

    print(f"corner {ctx.corner.name}: {ctx.corner.process} {ctx.corner.vdd} V {ctx.corner.temp} C")
    if points:
        print("PFD sweep (error, up width, dn width, net), ps")
        for p in sorted(points, key=lambda p: p["error"]):
            print(f"  {p['error']:9.3f} {p['up']:9.3f} {p['dn']:9.3f} {p['up'] - p['dn']:9.3f}")
    print_enable(enabled, found)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, BenchError, ValueError) as error:
        print(f"detectors bench failed: {error}", file=sys.stderr)
        sys.exit(1)
