# ---------------------------------------------------------------------------
# detectors.py    PFD, BBPD and output buffer bench
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from watchlock import kit, sim

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

REF_PERIOD   = 2.5e-9       # 400 MHz
EDGE         = 20e-12       # source edges ahead of the kit drivers
FIRST_EDGE   = 0.5e-9       # set-up cycle, after the power-up state has settled
SECOND_EDGE  = 3.0e-9       # measured cycle
TAIL         = 0.35e-9      # run time after the measured edge
PRESET_SKEW  = 60e-12       # set-up cycle skew, drives early to a known level
MAX_STEP     = 1e-12

SWEEP_PS     = [-200, -150, -100, -50, -20, -10, -5, -2, -1, 0,
                1, 2, 5, 10, 20, 50, 100, 150, 200]
ZERO_SPAN_PS = 5            # gain near zero is fitted over |e| <= 5 ps
DEAD_RATIO   = 0.5          # incremental gain below this share counts as dead

SEARCH_PS    = (-10.0, 10.0)
BISECTIONS   = 9
RESOLVE_PS   = (1.0, 0.1)   # skews from the BBPD zero for resolution time

OUT_FREQ     = 7.2e9
OUT_LOAD     = "20f"
OUT_SETTLE   = 4            # cycles dropped
OUT_CYCLES   = 10

KIT_CELLS    = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
WORKERS      = 2


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

# steer is the next stage. Its control nodes sit near the ring's bias behind
# 1 kOhm and 50 fF, about the ring's diode, because an ideal source right on
# ctlp stopped a run with a time step too small. 0.5 fF stands for each route
# from pfd to steer.
CTL_VOLTS    = 0.40
CTLP_DROP    = 0.40
BIAS_R       = "1k"
BIAS_C       = "50f"
ROUTE        = "0.5f"


def header(files, title):
    return [f"* {title}"] + [f".include {path}" for path in files] + [""]


def clock_pwl(vdd, edges):
    """Inverted source for a kit driver: one high pulse of half a period after each edge."""
    points = [(0.0, vdd)]
    for edge in edges:
        start = edge - EDGE / 2
        points += [(start, vdd), (start + EDGE, 0.0),
                   (start + REF_PERIOD / 2, 0.0), (start + REF_PERIOD / 2 + EDGE, vdd)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def detector_deck(files, vdd, skew, preset):
    """ref and div into pfd and bbpd, a set-up cycle at preset skew, then one at skew."""
    half = vdd / 2
    window = SECOND_EDGE - 0.45e-9
    stop = SECOND_EDGE + TAIL
    lines = header(files, "detectors bench, pfd and bbpd")
    lines += [f"Vdd       vdd      0  {vdd}",
              f"Vref_src  ref_src  0  pwl({clock_pwl(vdd, [FIRST_EDGE, SECOND_EDGE])})",
              f"Vdiv_src  div_src  0  pwl({clock_pwl(vdd, [FIRST_EDGE + preset, SECOND_EDGE + skew])})",
              "",
              "* sources behind kit inverters",
              "Xref_drv  0 vdd ref_src ref INVx2_ASAP7_75t_R",
              "Xdiv_drv  0 vdd div_src div INVx2_ASAP7_75t_R",
              "",
              "Xpfd      vdd 0 ref div up upb dn dnb pfd",
              "Xbbpd     vdd 0 ref div early bbpd",
              "",
              "* steer and the logic input",
              f"Vctl      ctl_src  0  {CTL_VOLTS}",
              f"Vctlp     ctlp_src 0  {vdd - CTLP_DROP:.4g}",
              f"Rctl      ctl_src  ctl  {BIAS_R}",
              f"Rctlp     ctlp_src ctlp {BIAS_R}",
              f"Cctl      ctl      0  {BIAS_C}",
              f"Cctlp     ctlp     0  {BIAS_C}",
              "Xsteer    vdd 0 ctl ctlp vdd up upb dn dnb steer",
              f"Croute_up  up  0 {ROUTE}",
              f"Croute_upb upb 0 {ROUTE}",
              f"Croute_dn  dn  0 {ROUTE}",
              f"Croute_dnb dnb 0 {ROUTE}",
              "Xearly    0 vdd early early_in INVx1_ASAP7_75t_R",
              f"Croute_early early 0 {ROUTE}",
              "",
              ".options method=trap",
              f".tran {MAX_STEP / 5:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
              ""]
    crossings = [("t_ref", "ref", "rise"), ("t_div", "div", "rise"),
                 ("up_on", "up", "rise"), ("up_off", "up", "fall"),
                 ("dn_on", "dn", "rise"), ("dn_off", "dn", "fall"),
                 ("upb_off", "upb", "fall"), ("upb_on", "upb", "rise"),
                 ("dnb_off", "dnb", "fall"), ("dnb_on", "dnb", "rise")]
    lines += [f".meas tran {name} when v({node})={half:.5g} {edge}=1 td={window:.4e}"
              for name, node, edge in crossings]
    lines += [f".meas tran early_end find v(early) at={stop - 0.02e-9:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def resolve_deck(files, vdd, skew, preset):
    """As detector_deck, with the time at which early changes in the measured cycle."""
    text = detector_deck(files, vdd, skew, preset)
    line = f".meas tran t_early when v(early)={vdd / 2:.5g} cross=1 td={SECOND_EDGE - 0.1e-9:.4e}\n"
    return text.replace(".end\n", line + ".end\n")


def outbuf_deck(files, vdd):
    period = 1 / OUT_FREQ
    start = (OUT_SETTLE + 0.25) * period
    stop = start + OUT_CYCLES * period
    low, high = 0.2 * vdd, 0.8 * vdd
    lines = header(files, "detectors bench, outbuf")
    lines += [f"Vdd       vdd      0  {vdd}",
              f"Vbuf      vdd_buf  0  {vdd}",
              f"Vsrc      src      0  pulse({vdd} 0 {period / 4:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
              "",
              "* ring clock stand-in, a kit inverter",
              "Xdrv      0 vdd src in INVx2_ASAP7_75t_R",
              "Xoutbuf   vdd_buf 0 in out outbuf",
              f"Cload     out 0 {OUT_LOAD}",
              "",
              ".options method=trap",
              f".tran {MAX_STEP / 5:.3e} {stop + 0.05e-9:.4e} 0 {MAX_STEP:.3e}",
              "",
              f".meas tran rise  trig v(out) val={low:.5g} rise=1 td={start:.4e} targ v(out) val={high:.5g} rise=1 td={start:.4e}",
              f".meas tran fall  trig v(out) val={high:.5g} fall=1 td={start:.4e} targ v(out) val={low:.5g} fall=1 td={start:.4e}",
              f".meas tran delay trig v(in) val={vdd / 2:.5g} rise=1 td={start:.4e} targ v(out) val={vdd / 2:.5g} rise=1 td={start:.4e}",
              f".meas tran supply avg i(Vbuf) from={start:.4e} to={stop:.4e}",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, ctx, kit_path):
        self.ctx = ctx
        self.vdd = ctx.corner.vdd
        self.files = [Path(path).resolve() for path in (ctx.header, ctx.netlist, kit_path)]

    def run(self, name, text, wanted):
        # One folder a deck, because sim.run rewrites .spiceinit in the deck's
        # folder and a parallel run could start on a half-written one.
        folder = self.ctx.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        values = sim.measures(sim.run(deck))
        missing = [key for key in wanted if key not in values]
        if missing:
            raise BenchError(f"{deck.name}: no value for {', '.join(missing)}")
        return {key: values[key] for key in wanted}


DETECTOR_KEYS = ["t_ref", "t_div", "up_on", "up_off", "dn_on", "dn_off",
                 "upb_off", "upb_on", "dnb_off", "dnb_on", "early_end"]


def deck_name(tag, skew_ps):
    sign = "m" if skew_ps < 0 else "p"
    return f"{tag}_{sign}{abs(skew_ps):07.3f}".replace(".", "p")


def sweep_point(bench, skew_ps, preset=PRESET_SKEW, tag="sweep"):
    name = deck_name(tag, skew_ps)
    text = detector_deck(bench.files, bench.vdd, skew_ps * 1e-12, preset)
    m = bench.run(name, text, DETECTOR_KEYS)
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
    text = resolve_deck(bench.files, bench.vdd, skew_ps * 1e-12, preset)
    m = bench.run(name, text, ["t_ref", "t_div", "t_early"])
    return (m["t_early"] - m["t_ref"]) * 1e12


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


def main():
    parser = argparse.ArgumentParser(description="PFD, BBPD and output buffer figures at one corner")
    sim.corner_arguments(parser)
    parser.add_argument("--workdir", type=Path, help="run folder, build/detectors/CORNER by default")
    args = parser.parse_args()

    ctx = sim.bench_context(args, "detectors", blocks=["pfd", "bbpd", "outbuf", "steer"], workdir=args.workdir)
    kit_path = kit.write(KIT_CELLS, ctx.workdir / "kit_cells.spice")
    bench = Bench(ctx, kit_path)
    figures = {}

    with ThreadPoolExecutor(WORKERS) as pool:
        # PFD transfer
        points = list(pool.map(lambda s: sweep_point(bench, s), SWEEP_PS))
        figures.update(pfd_figures(points))
        with open(ctx.workdir / "pfd_sweep.csv", "w") as table:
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
        m = bench.run("outbuf", outbuf_deck(bench.files, bench.vdd), ["rise", "fall", "delay", "supply"])
        figures["outbuf_rise_ps"] = m["rise"] * 1e12
        figures["outbuf_fall_ps"] = m["fall"] * 1e12
        figures["outbuf_delay_ps"] = m["delay"] * 1e12
        figures["outbuf_mw"] = -m["supply"] * bench.vdd * 1e3

    print(f"corner {ctx.corner.name}: {ctx.corner.process} {ctx.corner.vdd} V {ctx.corner.temp} C")
    print("PFD sweep (error, up width, dn width, net), ps")
    for p in sorted(points, key=lambda p: p["error"]):
        print(f"  {p['error']:9.3f} {p['up']:9.3f} {p['dn']:9.3f} {p['up'] - p['dn']:9.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, BenchError, ValueError) as error:
        print(f"detectors bench failed: {error}", file=sys.stderr)
        sys.exit(1)
