#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py    transistor loop locked from a preset code
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import build_logic
from watchlock import codes as code_map
from watchlock import kit, measure, rawfile, sim

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------

N              = 18
F_REF          = 400e6
T_REF          = 1 / F_REF
F_OUT          = N * F_REF
LEG_CODE       = 3            # divider trim found at tt, 25 C
STEP_PS        = 1.0          # time-step ceiling
SETTLE         = 2e-9         # open-loop settling before a frequency is read
OPEN_STOP      = 6e-9
RUN_CYCLES     = 80           # closed-loop reference cycles after tracking starts
START_ERROR    = -100e-12     # divided clock 100 ps early: the reference is late
JUDGED_CYCLES  = 40
FINE_CODES     = (160, 352)   # open-loop fine codes around mid-scale
FRAC_BITS      = 10
LOAD           = "20f"

CODES = (code_map.band_ports() + code_map.fine_ports()
         + [f"leg{i}" for i in range(4)] + ["m7", "m9", "osc_en", "hold", "prop_en"])
SAVED = ["ref", "div_clk", "clk_out", "early", "xtop.ctl", "xtop.prop_en"]


def bits(name, value, width):
    return {f"{name}{i}": (value >> i) & 1 for i in range(width)}


def static_codes(band, fine):
    """Active-low rails for the codes; osc_en falls after the operating point to start the ring."""
    levels = {**code_map.band_lines(band), **code_map.fine_lines(fine), **bits("leg", LEG_CODE, 4),
              "m7": 0, "m9": 1, "hold": 0, "prop_en": 0}
    return [("osc_en_n" if code == "osc_en" else "0" if levels[code] else "vdd") for code in CODES]


# ---------------------------------------------------------------------------
# Initial state
# ---------------------------------------------------------------------------

# The whole deck has no operating point that ngspice finds on its own: the
# dividers hold their state on floating nodes, and Newton steps diverge.
# Every node is therefore given its value by .ic, taken from two runs that
# converge: the operating point of the loop without its dividers (the ring
# stopped, as osc_en is low at time zero), and a short run of the dividers
# with the clock held high, as the stopped ring holds it. The operating
# point of the whole deck is then solved with these nodes held, and the
# transient starts from it with nothing out of balance.

def rails(value, width):
    return " ".join("vdd" if (value >> i) & 1 else "0" for i in range(width))


def node_values(plot, prefix=""):
    values = {}
    for name, trace in plot.vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1):
            values[prefix + match.group(1)] = float(trace[-1])
    return values


# Dynamic blocks: instance in the top level, and the nets they drive, as
# named in the deck (ports of the top level) or inside it
DYNAMIC = {"Xdiv2":   "Xdiv2   vdd 0 vdd 0 {legs} half div2",
           "Xdiv789": "Xdiv789 vdd 0 half 0 vdd div_clk div789",
           "Xpfd":    "Xpfd    vdd 0 0 div_clk up upb dn dnb pfd",
           "Xbbpd":   "Xbbpd   vdd 0 0 div_clk early bbpd"}
DRIVEN = {"half": "xtop.half", "div_clk": "div_clk", "up": "xtop.up", "upb": "xtop.upb",
          "dn": "xtop.dn", "dnb": "xtop.dnb", "early": "early"}


def initial_state(ctx, band, fine):
    folder = ctx.workdir / f"state_b{band}_f{fine}"
    folder.mkdir(parents=True, exist_ok=True)

    dynamic = folder / "dynamic.sp"
    dynamic.write_text("\n".join(
        ["* dynamic blocks with the ring stopped and the reference low",
         f".include {ctx.header}",
         *(f".include {sim.CIRCUITS / block}.sp" for block in ("div2", "div789", "pfd", "bbpd")),
         "Vdd vdd 0 {vdd}",
         *(line.format(legs=rails(LEG_CODE, 4)) for line in DYNAMIC.values()),
         *(f"Cload_{net} {net} 0 1f" for net in ("up", "upb", "dn", "dnb", "early")),
         ".options method=trap",
         ".tran 1p 1n uic",
         ".control", "set filetype=binary", "run", "write dynamic.raw", ".endc", ".end"]) + "\n")
    settled = node_values(simulate(dynamic))
    values = {f"xtop.{node}": value for node, value in settled.items() if "." in node}
    held = {net: settled[net] for net in DRIVEN}

    # The top level without its dynamic blocks, their outputs held
    top = (sim.CIRCUITS / "watchlock.sp").read_text()
    for instance in DYNAMIC:
        top = re.sub(rf"^{instance}\b.*$", f"* {instance} left out", top, flags=re.MULTILINE)
    holds = "\n".join(f"Vheld_{net} {net} vss {level:.6f}" for net, level in held.items())
    top = top.replace(".ends watchlock", holds + "\n.ends watchlock")
    (folder / "watchlock_core.sp").write_text(top)
    core = deck(ctx, "core", None, 0, "", static_codes(band, fine), folder=folder,
                top=folder / "watchlock_core.sp")

    # At -40 C the bias and DACs together may need a 10 Gohm shunt on every
    # node to converge. It moves I_osc by about 0.04 %, which the bias filter
    # then carries into the run, so it is used only where the plain point fails.
    try:
        solved = simulate(core, "operating point")
    except sim.SimError:
        text = core.read_text().replace(".control\n", ".options rshunt=1e10 noopiter\n.control\n", 1)
        core.write_text(text)
        solved = simulate(core, "operating point")
        print(f"# band {band}, fine {fine}: operating point solved with a 10 Gohm shunt")
    values.update(node_values(solved))
    values.update({DRIVEN[net]: level for net, level in held.items()})
    for supply in ("vdd", "vbench"):
        values.pop(supply, None)
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(values.items()))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(ctx, name, stop, ref_delay, state, codes=None, card=None, release=None, folder=None,
         top=None, step=STEP_PS * 1e-12):
    """The loop deck: static codes tie the code nets to rails, else the logic drives them.

    With stop None it is an operating point, for the top level without its
    dividers.
    """
    folder = folder or ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = kit.write(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"], folder / "kit.spice")
    lines = [f"* watchlock loop {name}",
             f".include {ctx.header}",
             f".include {ctx.netlist}",
             f".include {top or sim.CIRCUITS / 'watchlock.sp'}",
             f".include {kit_cells}"]
    if codes is None:
        lines += [f".include {sim.ROOT / 'model/logic.sp'}", f".include {card}"]
        code_nets = [f"{code}_n" for code in CODES]
    else:
        code_nets = codes

    # The sine starts at its minimum and is held there until ref_delay, so
    # the reference is low at the operating point and has no breakpoint.
    lines += ["",
              "* supplies: the IP on vdd, the reference driver on its own rail",
              "Vdd      vdd    0 {vdd}",
              "Vbench   vbench 0 {vdd}",
              "",
              "* reference: a sine squared up by two kit inverters, since pulse",
              "* breakpoints can stop a long run with a time step too small",
              f"Vref     ref_sine 0 sin({{vdd/2}} {{vdd/2}} {F_REF:.6e} {ref_delay:.6e} 0 -90)",
              "Xrefinv1 0 vbench ref_sine ref_bar INVx2_ASAP7_75t_R",
              "Xrefinv2 0 vbench ref_bar ref INVx2_ASAP7_75t_R",
              "",
              "Xtop vdd 0 ref div_clk early clk_out " + " ".join(code_nets) + " watchlock",
              f"Cload    clk_out 0 {LOAD}",
              "",
              state]
    if codes is not None:
        lines += ["Vosc_en  osc_en_n 0 pwl(0 {vdd} 20p {vdd} 35p 0)"]
    if codes is None:
        release_at = 1e-3 if release is None else release
        lines += ["",
                  "* logic: rst_n starts high so that the power-on pulse loads the straps,",
                  "* then holds the logic in reset until tracking must start",
                  f"Vrst     rst_n 0 pwl(0 {{vdd}} 40p {{vdd}} 50p 0 {release_at:.6e} 0 "
                  f"{release_at + 10e-12:.6e} {{vdd}})",
                  "Xlogic   vdd 0 ref rst_n div_clk early " + " ".join(code_nets)
                  + " logic_cosim high=0 low={vdd}"]

    if stop is None:
        lines += ["", ".control", "set filetype=binary", "op", f"write {name}.raw", ".endc", ".end"]
    else:
        saved = " ".join(f"v({net})" for net in SAVED)
        lines += ["",
                  ".options method=trap",
                  f".tran {step:.1e} {stop:.6e} 0 {step:.1e}",
                  f".save {saved} i(vdd)",
                  ".control",
                  "set filetype=binary",
                  "run",
                  f"write {name}.raw",
                  ".endc",
                  ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path, kind="transient"):
    sim.run(path)
    return rawfile.read_plot(path.with_suffix(".raw"), kind)


# ---------------------------------------------------------------------------
# Preset from open-loop runs
# ---------------------------------------------------------------------------

# The preset runs need only the oscillator and its tuning: bias, DACs, the
# parked steering source, the ring and its loads. The divide-by-2 loads the
# ring's clock through its clock driver alone, which is copied from the cell,
# so the ring runs as it does in the whole deck at a third of the devices.
CLOCK_DRIVER = re.compile(r"^\*\s*-+\s*\n\*\s*Clock driver.*?\n\*\s*-+\s*\n(.*?)^\*\s*-+\s*$",
                          re.MULTILINE | re.DOTALL)


def clock_load():
    """The divide-by-2's clock driver as a subcircuit on clk and hold."""
    match = CLOCK_DRIVER.search((sim.CIRCUITS / "div2.sp").read_text())
    if match is None:
        raise sim.SimError("div2.sp has no clock driver section to copy as the ring's load")
    devices = [line for line in match.group(1).splitlines() if line.startswith("N")]
    nets = sorted({net for line in devices for net in line.split()[1:4]} - {"vdd", "vss", "clk", "hold"})
    return "\n".join([".subckt div2_clock vdd vss clk hold", *devices,
                      *(f"Cw_{net} {net} vss {{0.15f*wscale}}" for net in nets),
                      ".ends div2_clock"])


def tuning_deck(ctx, band, fine, step, state=""):
    folder = ctx.workdir / f"open_b{band}_f{fine}"
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = kit.write(["INVx1_ASAP7_75t_R"], folder / "kit.spice")
    levels = {**code_map.band_lines(band), **code_map.fine_lines(fine)}
    lines = [f"* watchlock oscillator, band {band}, fine {fine}",
             f".include {ctx.header}",
             f".include {ctx.netlist}",
             f".include {kit_cells}",
             clock_load(),
             "",
             "Vdd      vdd    0 {vdd}",
             *(f"V{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items()),
             "Vosc_en  osc_en_n 0 pwl(0 {vdd} 20p {vdd} 35p 0)",
             "Xinv_osc 0 vdd osc_en_n osc_en INVx1_ASAP7_75t_R",
             "",
             "Xbias    vdd 0 nbias pbias bias",
             f"Xband    vdd 0 pbias {' '.join(code_map.band_ports())} ctl bandref band_dac",
             f"Xfine    vdd 0 bandref {' '.join(code_map.fine_ports())} ctl fine_dac",
             "Xsteer   vdd 0 ctl ctlp 0 0 vdd 0 vdd steer",
             "Xring    vdd 0 ctl ctlp osc_en clk ring",
             "Xoutbuf  vdd 0 clk clk_out outbuf",
             "Xclock   vdd 0 clk 0 div2_clock",
             f"Cload    clk_out 0 {LOAD}",
             *(f"Cw_{net} {net} 0 {{0.15f*wscale}}" for net in ("nbias", "pbias", "bandref", "ctl", "ctlp", "clk")),
             "",
             state,
             ".options method=trap",
             f".tran {step:.1e} {OPEN_STOP:.6e} 0 {step:.1e}",
             ".save v(clk_out)",
             ".control", "set filetype=binary", "run", "write open.raw", ".endc", ".end"]
    path = folder / "open.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def open_frequency(ctx, band, fine, step):
    """Ring output frequency at fixed codes, after the start-up settles.

    At -40 C the bias and DACs may find no operating point. The point is then
    solved with a 10 Gohm shunt on every node and given to the run by .ic, as
    the closed-loop state is.
    """
    path = tuning_deck(ctx, band, fine, step)
    try:
        plot = simulate(path)
    except sim.SimError:
        text = path.read_text()
        solve = path.with_name("open_op.sp")
        solve.write_text(text.replace(".options method=trap", ".options rshunt=1e10 noopiter")
                         .replace("run\nwrite open.raw", "op\nwrite open_op.raw"))
        values = node_values(simulate(solve, "operating point"))
        for supply in ("vdd", "osc_en_n", *code_map.band_ports(), *code_map.fine_ports()):
            values.pop(supply, None)
        state = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(values.items()))
        print(f"# band {band}, fine {fine}: open-loop point solved with a 10 Gohm shunt")
        plot = simulate(tuning_deck(ctx, band, fine, step, state))
    t, v = plot.axis, plot["v(clk_out)"]
    keep = t >= SETTLE
    return measure.frequency(t[keep], v[keep], ctx.corner.vdd / 2)


def preset(ctx, band, step):
    """Band, fine code and fraction for F_OUT, from two open-loop runs on one band."""
    tried = set()
    while True:
        if band in tried or not 0 <= band <= 31:
            raise sim.SimError(f"no band reaches {F_OUT / 1e9:.2f} GHz between the fine codes "
                               f"{FINE_CODES} (bands tried {sorted(tried)})")
        tried.add(band)
        low, high = (open_frequency(ctx, band, code, step) for code in FINE_CODES)
        slope = (high - low) / (FINE_CODES[1] - FINE_CODES[0])
        code = FINE_CODES[0] + (F_OUT - low) / slope
        print(f"# band {band}: {low / 1e9:.4f} GHz at {FINE_CODES[0]}, {high / 1e9:.4f} GHz at "
              f"{FINE_CODES[1]}, {F_OUT / 1e9:.2f} GHz at code {code:.2f}")
        if 64 <= code <= 447:
            break

        # Next band from the current law f ~ I^gamma seen between the two codes,
        # with I_band = I_unit (16 + band) and I_fine = 0.3 I_band code / 512
        share = [1 + 0.3 * fine_code / 512 for fine_code in FINE_CODES]
        gamma = math.log(high / low) / math.log(share[1] / share[0])
        needed = (16 + band) * share[0] * (F_OUT / low) ** (1 / gamma) / (1 + 0.3 * 256 / 512) - 16
        step = int(round(needed)) - band
        band += step if step else (1 if code > 447 else -1)

    # The wide pair finds the code; the two codes around it then give the
    # fraction, so the DAC's bend between the wide codes drops out.
    refined = code
    for _ in range(3):
        fine = int(math.floor(refined))
        below, above = (open_frequency(ctx, band, fine_code, step) for fine_code in (fine, fine + 1))
        slope = above - below
        refined = fine + (F_OUT - below) / slope
        if fine <= refined <= fine + 1:
            break
    else:
        raise sim.SimError(f"no pair of adjacent fine codes brackets {F_OUT / 1e9:.2f} GHz")
    miss = refined - code
    fine = int(math.floor(refined))
    frac = int(round((refined - fine) * 2 ** FRAC_BITS))
    if frac == 2 ** FRAC_BITS:
        fine, frac = fine + 1, 0
    return band, fine, frac, slope, miss


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

def closed_loop(ctx, band, fine, frac, step, run_stop=RUN_CYCLES * T_REF):
    state = initial_state(ctx, band, fine)
    card = build_logic.build(f"loop_{ctx.corner.name}", build_logic.preset_ctrl(N), band, fine,
                             frac, LEG_CODE, folder=ctx.workdir / "logic")

    # Alignment: the same deck held in reset, to find where the divided clock
    # lands, so that the reference can be placed 100 ps after it.
    first_ref = 1e-9
    plot = simulate(deck(ctx, "align", SETTLE + 2 * T_REF, first_ref, state, card=card, step=step))
    t, level = plot.axis, ctx.corner.vdd / 2
    div_edges = measure.crossings(t, plot["v(div_clk)"], level, "rise")
    ref_edges = measure.crossings(t, plot["v(ref)"], level, "rise")
    div_edge = div_edges[div_edges >= SETTLE][0]
    ref_edge = ref_edges[np.argmin(np.abs(ref_edges - div_edge))]
    shift = (div_edge - START_ERROR) - ref_edge
    ref_delay = first_ref + shift % T_REF
    start = div_edge - START_ERROR

    # Reset is released half a cycle before the reference edge that starts
    # tracking; the logic asserts prop_en on that edge.
    release = start - T_REF / 2
    plot = simulate(deck(ctx, "closed", start + run_stop, ref_delay, state, card=card,
                         release=release, step=step))
    return plot, start


def judge(ctx, plot, start):
    t = plot.axis
    level = ctx.corner.vdd / 2
    ref_edges, error = measure.phase_error(t, plot["v(ref)"], plot["v(div_clk)"], level)
    tracking = ref_edges >= start - T_REF / 4
    ref_edges, error = ref_edges[tracking], error[tracking]
    if len(error) < JUDGED_CYCLES + 10:
        raise sim.SimError(f"only {len(error)} reference cycles were tracked")

    # The judged cycles run from the first judged reference edge to the end.
    first = ref_edges[-JUDGED_CYCLES]
    settled = t >= first
    power = -measure.time_average(t, plot["i(vdd)"], first, t[-1]) * ctx.corner.vdd
    spur = measure.spur_dbc(t[settled], plot["v(clk_out)"][settled], F_OUT, F_REF)
    frequency = measure.frequency(t[settled], plot["v(clk_out)"][settled], level)
    offset, locked = measure.lock_offset(frequency, F_OUT)

    # early is captured half a cycle after the detector resolves
    captures = ref_edges[-JUDGED_CYCLES:] + T_REF / 2
    bits = measure.decisions(t, plot["v(early)"], captures[captures < t[-1]], level)
    return {"held_error_ps": measure.held_error(error, JUDGED_CYCLES) * 1e12,
            "start_error_ps": error[0] * 1e12, "power_mw": power * 1e3, "spur_dbc": spur,
            "locked_ghz": frequency / 1e9, "locked_offset_pct": offset * 100, "locked": locked,
            "early_share": float(np.mean(bits)), "early_longest_run": measure.longest_run(bits),
            "cycles": (ref_edges - start) / T_REF, "error_ps": error * 1e12}


def plot_lock(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(result["cycles"], result["error_ps"], marker=".", linewidth=0.8)
    axes.axvspan(result["cycles"][-JUDGED_CYCLES], result["cycles"][-1], color="0.9")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"Lock transient, transistor loop (schematic), {corner}, N = {N}", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Transistor loop run from a preset code.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=22, help="first band tried")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES,
                        help="closed-loop reference cycles after tracking starts")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="time-step ceiling")
    parser.add_argument("--workdir", help="run folder, default build/loop/CORNER")
    args = parser.parse_args()

    workdir = args.workdir or sim.ROOT / "build/loop" / args.corner
    ctx = sim.context(args.corner, workdir=workdir)
    step = args.step_ps * 1e-12
    began = sim.cpu_seconds()
    try:
        band, fine, frac, slope, miss = preset(ctx, args.band, step)
        print(f"# preset band {band}, fine {fine} + {frac}/{2 ** FRAC_BITS}, "
              f"{slope / 1e6:.3f} MHz an LSB")
        opened = sim.cpu_seconds()
        plot, start = closed_loop(ctx, band, fine, frac, step, args.cycles * T_REF)
        result = judge(ctx, plot, start)
    except (sim.SimError, rawfile.RawfileError, ValueError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    finished = sim.cpu_seconds()

    plot_lock(result, ctx.corner.name, ctx.workdir / "lock_transient.png")
    if args.plot:
        plot_lock(result, ctx.corner.name, args.plot)
    for name in ("held_error_ps", "start_error_ps", "power_mw", "spur_dbc", "locked_ghz",
                 "locked_offset_pct", "early_share", "early_longest_run"):
        print(f"{name} = {result[name]:.4g}")
    # The preset lies between two adjacent codes measured in this deck, so its
    # residual is under one LSB; the wide pair alone missed by this much.
    print(f"wide_pair_miss_lsb = {miss:.3f}")
    print(f"lsb_mhz = {slope / 1e6:.4g}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine + frac / 2 ** FRAC_BITS:.4f}")
    print(f"step_ps = {args.step_ps:g}")
    print(f"cpu_open_s = {opened - began:.1f}")
    print(f"cpu_closed_s = {finished - opened:.1f}")
    print(f"cpu_s = {finished - began:.1f}")

    # A held error means nothing unless the loop runs at N f_ref.
    if not result["locked"]:
        print(f"loop: output at {result['locked_ghz']:.5f} GHz is not {F_OUT / 1e9:.2f} GHz "
              f"within {measure.LOCK_TOLERANCE:.2%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
