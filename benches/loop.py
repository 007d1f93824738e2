#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py    loop locked from a preset code, transistors and settling run
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detectors as detector_bench
import divider as divider_bench
import model as phase_model
import model_fit
import ring as ring_bench
from model import build_logic
from watchlock import codes as code_map
from watchlock import fit, kit, measure, rawfile, settling, sim

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------

N              = 18
F_REF          = 400e6
T_REF          = 1 / F_REF
F_OUT          = N * F_REF
STEP_PS        = 2.0          # time-step ceiling of the transistor runs
SETTLING_PS    = 10.0         # and of the settling run, which has no ring waveform
SETTLE         = 2e-9         # open-loop settling before a frequency is read
RUN_CYCLES     = 80           # closed-loop reference cycles after tracking starts
START_ERROR    = -100e-12     # divided clock 100 ps early: the reference is late
JUDGED_CYCLES  = 40
LOCKED_CYCLES  = 20           # transistor run started in lock
CORRECTION     = 10           # its first cycles, printed
OFFSET         = -5e-12       # its start against the settling run's error
STEP_FROM_LOCK = 20e-12       # runs stepped each way from the settling run's error
STEPPED_CYCLES = 14           # 12 steered edges, where the joint fit holds
LEAST_SHARE    = 0.03         # least share of the error removed a cycle
SPUR_CYCLES    = 16
EDGE_WINDOW    = (-30e-12, 80e-12)  # stepped finely around each reference edge in the run from lock
WINDOW_STEP    = 3e-12        # breakpoint spacing inside that window
FINE_CODES     = (160, 352)   # open-loop fine codes around mid-scale
FRAC_BITS      = 10
LAW_SCALES     = (0.6, 0.8, 1.0, 1.2, 1.4)   # model law points over I0
MODEL_CYCLES   = RUN_CYCLES - JUDGED_CYCLES  # steered edges compared with the model

CODES = (code_map.band_ports() + code_map.fine_ports()
         + [f"leg{i}" for i in range(4)] + ["m7", "m9", "osc_en", "hold", "prop_en"])
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


@dataclass
class Preset:
    band: int
    fine: int
    frac: int
    lsb_hz: float
    miss_lsb: float
    current: float      # control current that gives F_OUT
    gamma: float        # d ln f / d ln I over the wide code pair
    leg: int = 0        # divider leg code trimmed at this corner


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

def node_values(plot, prefix=""):
    values = {}
    for name, trace in plot.vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1):
            values[prefix + match.group(1)] = float(trace[-1])
    return values


# Nets that the dynamic blocks drive, as named in tb_loop_dynamic.sp and in
# the whole loop
DRIVEN = {"Xdiv2": {"half": "xtop.half"}, "Xdiv789": {"div_clk": "div_clk"},
          "Xpfd": {"up": "xtop.up", "upb": "xtop.upb", "dn": "xtop.dn", "dnb": "xtop.dnb"},
          "Xbbpd": {"early": "early"}}


def initial_state(ctx, preset, top=None):
    """.ic lines for every node of the whole loop, or of the settling run's loop on the top level text top."""
    band, fine = preset.band, preset.fine
    behavioural = top is not None
    dynamic = ("Xpfd", "Xbbpd") if behavioural else tuple(DRIVEN)
    folder = ctx.workdir / f"state_b{band}_f{fine}_{len(dynamic)}"
    folder.mkdir(parents=True, exist_ok=True)
    files = {"header.spice": ctx.header, "cells.spice": ctx.netlist}

    # dynamic blocks, the divided clock held low where the model stands in for the dividers
    dynamic_deck = sim.testbench("loop_dynamic", folder, files,
                                 {"leg": preset.leg, "dividers": 0 if behavioural else 1}, deck="dynamic.sp")
    settled = node_values(simulate(dynamic_deck))
    values = {f"xtop.{node}": value for node, value in settled.items() if "." in node}
    driven = {net: name for instance in dynamic for net, name in DRIVEN[instance].items()}
    held = {net: settled[net] for net in driven}

    # The top level without its dynamic blocks, their outputs held
    top = top or (sim.CIRCUITS / "watchlock.sp").read_text()
    for instance in dynamic:
        top, count = re.subn(rf"^{instance}\b.*$", f"* {instance} left out", top, flags=re.MULTILINE)
        if count != 1:
            raise sim.SimError(f"the top level has {count} lines for {instance}")
    holds = "\n".join(f"Vheld_{net} {net} vss {level:.6f}" for net, level in held.items())
    top = top.replace(".ends watchlock", holds + "\n.ends watchlock")
    core_top = folder / "watchlock_core.spice"
    core_top.write_text(top)
    files.update({"watchlock_core.spice": core_top,
                  "kit_cells.spice": kit.write(KIT_CELLS, folder / "kit_cells.spice")})
    params = {"band": band, "fine": fine, "leg": preset.leg}

    # At -40 C the bias and DACs together may need a 10 Gohm shunt on every
    # node to converge. It moves I_osc by about 0.04 %, which the bias filter
    # then carries into the run, so it is used only where the plain point fails.
    # The settling run's core has failed its plain point at tt, ss and ff in
    # every run, after 45 to 48 s of CPU, so it goes to the shunt at once.
    solved = None
    if not behavioural:
        try:
            solved = simulate(sim.testbench("loop_core", folder, files, params, deck="core.sp"), "operating point")
        except sim.SimError:
            pass
    if solved is None:
        core = sim.testbench("loop_core", folder, files, params, deck="core.sp")
        core.write_text(core.read_text().replace(".control\n", ".options rshunt=1e10 noopiter\n.control\n", 1))
        solved = simulate(core, "operating point")
        print(f"# band {band}, fine {fine}: operating point solved with a 10 Gohm shunt")
    values.update(node_values(solved))
    values.update({driven[net]: level for net, level in held.items()})

    # Supplies and the code lines that the logic drives in the loop carry no .ic.
    tied = [f"{code}_n" for code in CODES if code not in ("m7", "m9", "osc_en", "hold", "prop_en")]
    for net in ("vdd", "vbench", *tied):
        values.pop(net, None)

    # The behavioural oscillator's nodes are left to the operating point.
    values = {node: value for node, value in values.items() if not node.startswith("xtop.xosc.")}
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(values.items()))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(ctx, name, stop, ref_delay, state, card, release=None, folder=None, law=None,
         step=STEP_PS * 1e-12, windows=()):
    """The whole loop from tb_loop.sp or, given the preset law, the settling run's loop from
    tb_loop_settling.sp on its ring law. Reset is released at release, else after the run."""
    folder = folder or ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    state_path = folder / f"{name}_state.spice"
    state_path.write_text(state + "\n")
    edges = []
    if windows:
        corners = [f"{time:.6e} 0" for time in windows]
        edges += ["* breakpoints only, on a net of its own", "Vedges   edges 0 pwl("]
        edges += ["+ " + " ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
        edges += ["+ )"]
    edges_path = folder / f"{name}_edges.spice"
    edges_path.write_text("".join(f"{line}\n" for line in edges))

    files = {"header.spice": ctx.header, "cells.spice": ctx.netlist,
             "kit_cells.spice": kit.write(KIT_CELLS, folder / "kit_cells.spice"),
             "logic.sp": sim.ROOT / "model/logic.sp", "logic_card.spice": card,
             "state.spice": state_path, "edges.spice": edges_path}
    params = {"ref_delay": f"{ref_delay:.6e}", "release": f"{1e-3 if release is None else release:.6e}",
              "tstep": f"{step:.1e}", "tstop": f"{stop:.6e}"}
    if law is None:
        files["watchlock.sp"] = sim.CIRCUITS / "watchlock.sp"
        return sim.testbench("loop", folder, files, params, deck=f"{name}.sp")
    params.update({"law_current": f"{law.current:.9e}", "law_gamma": f"{law.gamma:.6f}"})
    return sim.testbench("loop_settling", folder, files, params, deck=f"{name}.sp")


def simulate(path, kind="transient"):
    """Run a deck written from a testbench file; its rawfile is renamed after the deck."""
    sim.run(path)
    written = re.search(r"^write\s+(\S+\.raw)", path.read_text(), re.MULTILINE)
    if written is None:
        raise sim.SimError(f"{path.name} writes no rawfile")
    raw = path.with_suffix(".raw")
    (path.parent / written.group(1)).replace(raw)
    return rawfile.read_plot(raw, kind)


# ---------------------------------------------------------------------------
# Preset from open-loop runs
# ---------------------------------------------------------------------------

# The preset runs need only the oscillator and its tuning (tb_loop_open.sp):
# bias, DACs, the parked steering source, the ring and its loads. Its copies
# of block lines are checked against the blocks at each run.
def section(cell, title):
    """Device lines of one ruled section of a block netlist."""
    text = (sim.CIRCUITS / f"{cell}.sp").read_text()
    match = re.search(rf"^\*\s*-+\s*\n\*\s*{title}.*?\n\*\s*-+\s*\n(.*?)^\*\s*-+\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise sim.SimError(f"{cell}.sp has no section '{title}'")
    devices = [line for line in match.group(1).splitlines() if line.startswith("N")]
    if not devices:
        raise sim.SimError(f"section '{title}' of {cell}.sp holds no device")
    return devices


def local_loads(devices, ports):
    nets = sorted({net for line in devices for net in line.split()[1:4]} - set(ports) - {"vdd", "vss"})
    return [f"Cw_{net} {net} vss {{0.15f*wscale}}" for net in nets]


def elements(text):
    """Element lines of a netlist, continuation lines joined, comments and spacing dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return [" ".join(line.split()) for line in joined]


def subcircuit(text, name, source):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\s*$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise sim.SimError(f"{source} has no subcircuit {name}")
    return match.group(0)


def check_copy(testbench, name, expected):
    """Raise unless subcircuit name of testbench holds exactly the lines expected."""
    source = f"tb_{testbench}.sp"
    found = elements(subcircuit((sim.BENCHES / source).read_text(), name, source))
    if found != elements("\n".join(expected)):
        raise sim.SimError(f"{name} in {source} no longer matches the blocks it copies")


def clock_load():
    """The divide-by-2's clock driver as a subcircuit on clk and hold."""
    devices = section("div2", "Clock driver")
    return [".subckt div2_clock vdd vss clk hold", *devices,
            *local_loads(devices, ("clk", "hold")), ".ends div2_clock"]


def tuning_deck(ctx, band, fine, step, state=""):
    folder = ctx.workdir / f"open_b{band}_f{fine}"
    folder.mkdir(parents=True, exist_ok=True)
    check_copy("loop_open", "div2_clock", clock_load())
    files = {"header.spice": ctx.header, "cells.spice": ctx.netlist,
             "kit_cells.spice": kit.write(["INVx1_ASAP7_75t_R"], folder / "kit_cells.spice")}
    path = sim.testbench("loop_open", folder, files, {"band": band, "fine": fine, "tstep": f"{step:.1e}"},
                         deck="open.sp")
    if state:
        path.write_text(path.read_text().replace(".options method=trap", f"{state}\n.options method=trap", 1))
    return path


_open_runs = {}


def open_frequency(ctx, band, fine, step):
    """Ring output frequency and control current at fixed codes, run once a code in a bench run."""
    key = (str(ctx.workdir), ctx.corner.name, band, fine, step)
    if key not in _open_runs:
        _open_runs[key] = open_run(ctx, band, fine, step)
    return _open_runs[key]


def open_run(ctx, band, fine, step):
    """Ring output frequency and control current at fixed codes, after the start-up settles.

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
    current = measure.time_average(t, plot["i(vsense)"], SETTLE, t[-1])
    return measure.frequency(t[keep], v[keep], ctx.corner.vdd / 2), current


def preset_search(ctx, band, step):
    """Band, fine code and fraction for F_OUT, from open-loop runs on one band.

    Also returns the oscillator's law near the preset for the settling run:
    the control current that gives F_OUT, and gamma over the wide code pair.
    """
    tried = set()
    while True:
        if band in tried or not 0 <= band <= 31:
            raise sim.SimError(f"no band reaches {F_OUT / 1e9:.2f} GHz between the fine codes "
                               f"{FINE_CODES} (bands tried {sorted(tried)})")
        tried.add(band)
        (low, low_current), (high, high_current) = (open_frequency(ctx, band, code, step)
                                                    for code in FINE_CODES)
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
        jump = int(round(needed)) - band
        band += jump if jump else (1 if code > 447 else -1)
    gamma = math.log(high / low) / math.log(high_current / low_current)

    # The wide pair finds the code; the two codes around it then give the
    # fraction, so the DAC's bend between the wide codes drops out.
    refined = code
    for _ in range(3):
        fine = int(math.floor(refined))
        (below, below_current), (above, above_current) = (open_frequency(ctx, band, fine_code, step)
                                                          for fine_code in (fine, fine + 1))
        slope = above - below
        refined = fine + (F_OUT - below) / slope
        if fine <= refined <= fine + 1:
            break
    else:
        raise sim.SimError(f"no pair of adjacent fine codes brackets {F_OUT / 1e9:.2f} GHz")
    miss = refined - code
    share = refined - fine
    current = below_current + share * (above_current - below_current)
    fine = int(math.floor(refined))
    frac = int(round((refined - fine) * 2 ** FRAC_BITS))
    if frac == 2 ** FRAC_BITS:
        fine, frac = fine + 1, 0
    return Preset(band, fine, frac, slope, miss, current, gamma)


def leg_trim(ctx):
    """Leg code of the start-up calibration at this corner, from the divider bench's trim."""
    trim_ctx = replace(ctx, workdir=ctx.workdir / "trim")
    trim_ctx.workdir.mkdir(parents=True, exist_ok=True)
    kit_path = kit.write(divider_bench.KIT_CELLS, trim_ctx.workdir / "kit_cells.spice")
    bench = divider_bench.Bench(trim_ctx, ctx.netlist, kit_path)
    target = divider_bench.CAL_TARGET * 8 * divider_bench.REF_CLOCK / divider_bench.CAL_CYCLES
    code, rates = divider_bench.trim(bench, ctx.header, target)
    if divider_bench.trim_failed(rates, target):
        raise sim.SimError(f"leg trim does not reach {target / 1e9:.3f} GHz within the leg codes")
    return code


# ---------------------------------------------------------------------------
# Settling-run oscillator
# ---------------------------------------------------------------------------

# The settling run (tb_loop_settling.sp) keeps every block as transistors
# except the ring's three stages and the dividers, which ring_model stands in
# for. At the preset code at tt, ss and ff a 100 ps dn pulse moved the phase
# within 1 % of the transistor ring's shift, and an up pulse 3 to 5 % more.

def model_top(preset):
    """ring_model and the top level of tb_loop_settling.sp at the preset's law, checked against
    the blocks they copy."""
    devices = section("ring", "Control devices")
    sensed = []
    for line in devices:
        fields = line.split()
        if fields[1] == "ctl" and fields[2] == "ctl":
            fields[1] = "ctl_sense"
        sensed.append(" ".join(fields))
    if sensed == devices:
        raise sim.SimError("ring.sp has no diode-connected control device at ctl")
    text = (sim.BENCHES / "tb_loop_settling.sp").read_text()
    oscillator = subcircuit(text, "ring_model", "tb_loop_settling.sp")
    lines = elements(oscillator)
    if ([line for line in lines if line.startswith("N")] != elements("\n".join(sensed))
            or [line for line in lines if line.startswith("Cw_")] != local_loads(sensed, ("ctl", "ctlp"))):
        raise sim.SimError("ring_model in tb_loop_settling.sp no longer matches the ring's control devices")

    top = (sim.CIRCUITS / "watchlock.sp").read_text()
    for instance in ("Xring", "Xdiv2", "Xdiv789"):
        top, count = re.subn(rf"^{instance}\b.*$", "", top, flags=re.MULTILINE)
        if count != 1:
            raise sim.SimError(f"watchlock.sp has {count} lines for {instance}")
    top = top.replace(".ends watchlock", "Xosc vdd vss ctl ctlp clk div_clk ring_model\n.ends watchlock")
    check_copy("loop_settling", "watchlock", [top])

    law = {"{law_current}": f"{preset.current:.9e}", "{law_gamma}": f"{preset.gamma:.6f}"}
    for name, value in law.items():
        if oscillator.count(name) != 1:
            raise sim.SimError(f"ring_model in tb_loop_settling.sp uses {name} {oscillator.count(name)} times")
        oscillator = oscillator.replace(name, value)
    return oscillator + "\n\n" + subcircuit(text, "watchlock", "tb_loop_settling.sp") + "\n"


# ---------------------------------------------------------------------------
# Model from the preset
# ---------------------------------------------------------------------------

# The ring part of the model's parameters comes from the preset's own
# open-loop figures, identical at both temperature ends: the law
# f = 7.2 GHz (I / I0)^gamma, and a band table and fine span that put I0 at
# the preset code with one fine LSB worth lsb_hz. The other bands follow
# I_unit (16 + band), which the preset search also assumes.
#
# The divider's window and free-running rates do not act in a preset run
# that stays in lock, so the window is filled wide (1 to 20 GHz) and the
# free-running rates flat. The duty cycles are the counter's nominal ones,
# which the BBPD would only feel at errors near half a reference period.

def model_params(ctx, preset):
    """Model parameters at the preset: ring from the preset, steering and detectors measured."""
    folder = model_fit.folder(ctx, "model")
    lines = ring_bench.expanded(ctx.netlist)
    kit_path = kit.write(model_fit.KIT_CELLS, folder.workdir / "kit_cells.spice")
    law = [(preset.current * scale, F_OUT * scale ** preset.gamma) for scale in LAW_SCALES]
    detectors_at = detector_bench.Bench(model_fit.folder(folder, "detectors"), kit_path)
    # The short pulses take the PFD's overlap from its decks at 50 ps of skew.
    with ThreadPoolExecutor(2) as pool:
        decisions = pool.submit(model_fit.bbpd_both, detectors_at)
        excess, overlap = model_fit.pfd_excess(detectors_at, overlap=True)
        shares, detail = model_fit.steer_short_run(folder, preset.current, law,
                                                   (preset.band, preset.fine), overlap)
        detectors = model_fit.detector_params(*decisions.result())
        detectors["pfd"].update(excess)

    lsb_current = preset.lsb_hz * preset.current / (preset.gamma * F_OUT)
    code = preset.fine + preset.frac / 2 ** FRAC_BITS
    band_current = preset.current - lsb_current * code
    ring = {"law_ua": [round(i * 1e6, 6) for i, _ in law],
            "law_ghz": [round(f / 1e9, 7) for _, f in law],
            "band_ua": [round(band_current * 1e6 * (16 + band) / (16 + preset.band), 6)
                        for band in range(32)],
            "fine_span": round(511 * lsb_current / band_current, 7)}
    ends = [str(int(end)) for end in model_fit.TEMP_ENDS]
    params = {
        "corner": ctx.corner.name, "process": ctx.corner.process, "vdd": ctx.corner.vdd,
        "temp": ctx.corner.temp, "temps": [int(end) for end in ends],
        "ring": {end: dict(ring) for end in ends},
        "steer": {"share_up": round(shares["up"], 5), "share_down": round(shares["dn"], 5)},
        **detectors,
        "divider": {"leg": preset.leg,
                    "free_ghz": {end: [2.0] * 16 for end in ends},
                    "window_ghz": {end: [1.0, 20.0] for end in ends},
                    "ratio_above": 3},
        "duty": {"14": round(3 / 7, 4), "16": 0.5, "18": round(4 / 9, 4)},
        "source": ("loop bench preset: ring law, band and fine span from the open-loop runs; steering "
                   "from pulses of the overlap plus 2 to 10 ps on the ring fed by its DACs at the "
                   "preset code, and detector decks, of benches/model_fit.py; divider filled wide"),
    }
    detail["pfd_overlap_50ps"] = overlap * 1e12
    return phase_model.check_params(params), detail


def model_run(params, preset, cycles, start_error, folder):
    """Model errors (ps) at each steered edge, from the preset with the reference start_error
    before the divided clock at the first of them."""
    return phase_model.phase_errors(params, preset.band, preset.fine, preset.frac, preset.leg,
                                    -start_error * 1e12, cycles, folder)


def model_agreement(settling_ps, model_ps):
    return settling.model_agreement(settling_ps, model_ps, MODEL_CYCLES, T_REF, -START_ERROR * 1e12)


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

# The run from lock keeps the default chgtol, because at 1e-16 every divider
# net limits the step and the run costs as much as at a 1 ps ceiling. Its
# detector and steering edges fall within EDGE_WINDOW of a reference edge, so
# breakpoints there restart the step at 0.2 ps instead.
def edge_windows(ref_delay, stop):
    """Breakpoints every WINDOW_STEP in EDGE_WINDOW around each rising reference edge."""
    times = []
    edge = ref_delay + T_REF / 4
    while edge + EDGE_WINDOW[1] < stop:
        times += list(edge + np.arange(EDGE_WINDOW[0], EDGE_WINDOW[1], WINDOW_STEP))
        edge += T_REF
    return [time for time in times if time > 0]


@dataclass
class Aligned:
    state: str          # .ic lines
    div_edge: float     # first divided edge after SETTLE, logic held in reset
    ref_edge: float     # reference edge nearest to it, with the first reference edge at 1 ns
    step: float


FIRST_REF = 1e-9


def alignment(ctx, preset, name, step, behavioural=False):
    """Initial state, and where the divided clock lands in the same deck held in reset."""
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    law = preset if behavioural else None
    state = initial_state(ctx, preset, model_top(preset) if behavioural else None)
    card = build_logic.build(f"loop_{ctx.corner.name}_{name}", build_logic.preset_ctrl(N),
                             preset.band, preset.fine, preset.frac, preset.leg, folder=folder / "logic")
    plot = simulate(deck(ctx, f"{name}_align", SETTLE + 1.2 * T_REF, FIRST_REF, state, card, folder=folder,
                         law=law, step=step))
    t, level = plot.axis, ctx.corner.vdd / 2
    div_edges = measure.crossings(t, plot["v(div_clk)"], level, "rise")
    ref_edges = measure.crossings(t, plot["v(ref)"], level, "rise")
    div_edge = div_edges[div_edges >= SETTLE][0]
    ref_edge = ref_edges[np.argmin(np.abs(ref_edges - div_edge))]
    return Aligned(state, float(div_edge), float(ref_edge), step)


def closed_loop(ctx, preset, name, cycles, start_error, step, behavioural=False, windowed=False,
                aligned=None):
    """A run from the preset with the reference start_error after the divided clock, on the
    settling run's behavioural ring and dividers where behavioural.

    aligned, from alignment() at the same step, deck and preset, saves the
    run its own alignment.
    """
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    if aligned is None:
        aligned = alignment(ctx, preset, name, step, behavioural)
    if aligned.step != step:
        raise sim.SimError(f"{name}: aligned at a {aligned.step * 1e12:g} ps ceiling, run at {step * 1e12:g} ps")
    card = build_logic.build(f"loop_{ctx.corner.name}_{name}", build_logic.preset_ctrl(N),
                             preset.band, preset.fine, preset.frac, preset.leg, folder=folder / "logic")

    # The reference is placed start_error after the divided edge that the
    # alignment found.
    shift = (aligned.div_edge - start_error) - aligned.ref_edge
    ref_delay = FIRST_REF + shift % T_REF
    start = aligned.div_edge - start_error

    # Reset is released half a cycle before the reference edge that starts
    # tracking. prop_en follows on the falling edge after it, so the first
    # steered pulse is that of the next reference edge.
    release = start - T_REF / 2
    stop = start + cycles * T_REF
    windows = edge_windows(ref_delay, stop) if windowed else ()
    plot = simulate(deck(ctx, name, stop, ref_delay, aligned.state, card, release, folder,
                         preset if behavioural else None, step, windows))
    return plot, start


def stepped_run(ctx, preset, name, cycles, start_error, steps, behavioural=False, windowed=False,
                alignments=None):
    """A closed-loop run, again at the next finer step ceiling where ngspice stalls.

    A stall is a Newton solve that failed across a fast edge, after which
    ngspice cannot recover (doc/failures.rst, F19). alignments, a callable
    from the step ceiling to an Aligned, shares one alignment among runs.
    Returns the ceiling used too.
    """
    for step in steps:
        try:
            aligned = alignments(step) if alignments else None
            plot, start = closed_loop(ctx, preset, name, cycles, start_error, step, behavioural, windowed,
                                      aligned)
            return plot, start, step
        except sim.SimError as exc:
            if step == steps[-1] or "imestep too small" not in str(exc):
                raise
            print(f"# {name} run stalled at a {step * 1e12:g} ps ceiling, run again finer")


class Alignments:
    """One alignment a step ceiling, of the whole deck or of the settling run's deck where
    behavioural, shared by runs in parallel threads."""

    def __init__(self, ctx, preset, behavioural=False, name="align"):
        self.ctx, self.preset, self.behavioural, self.name = ctx, preset, behavioural, name
        self.lock = threading.Lock()
        self.found = {}

    def __call__(self, step):
        with self.lock:
            if step not in self.found:
                self.found[step] = alignment(self.ctx, self.preset, f"{self.name}_{step * 1e12:g}ps", step,
                                             self.behavioural)
            return self.found[step]


# ---------------------------------------------------------------------------
# Both signs of the step
# ---------------------------------------------------------------------------

# The settling run and the whole run start from the 100 ps step with either
# sign, since the reference may come first or last. The reference-late run
# (START_ERROR) alone feeds the model comparison and the runs from lock.
SIGNS       = {"ref_late": START_ERROR, "ref_early": -START_ERROR}
FOLDERS     = {"ref_late": "", "ref_early": "_early"}
SIGN_TITLES = {"ref_late": f"{-START_ERROR * 1e12:g} ps late", "ref_early": f"{-START_ERROR * 1e12:g} ps early"}


def both_signs(ctx, preset, name, cycles, steps, behavioural=False, windowed=False):
    """The run from each sign of the step in two threads, on one alignment a ceiling.

    Returns {sign: (plot, start, step, cpu)}; the reference-late run keeps
    the folder name, the other adds _early to it.
    """
    alignments = Alignments(ctx, preset, behavioural, f"{name}_align")
    alignments(steps[0])

    def one(sign):
        began = sim.thread_cpu()
        plot, start, step = stepped_run(ctx, preset, name + FOLDERS[sign], cycles, SIGNS[sign], steps,
                                        behavioural, windowed, alignments)
        return plot, start, step, sim.thread_cpu() - began

    with ThreadPoolExecutor(len(SIGNS)) as pool:
        jobs = {sign: pool.submit(one, sign) for sign in SIGNS}
        return {sign: job.result() for sign, job in jobs.items()}


def runs_from_lock(ctx, preset, settled, steps, jobs=3):
    """The whole deck from lock: the run at OFFSET and the runs stepped each way, in parallel.

    Returns {name: (plot, start, start_error, step, cpu)}.
    """
    errors = {"locked": settled + OFFSET, "above": settled + STEP_FROM_LOCK,
              "below": settled - STEP_FROM_LOCK}
    cycles = {"locked": LOCKED_CYCLES, "above": STEPPED_CYCLES, "below": STEPPED_CYCLES}
    alignments = Alignments(ctx, preset)
    alignments(steps[0])

    def one(name):
        began = sim.thread_cpu()
        plot, start, step = stepped_run(ctx, preset, name, cycles[name], errors[name], steps,
                                        windowed=True, alignments=alignments)
        return plot, start, errors[name], step, sim.thread_cpu() - began

    with ThreadPoolExecutor(jobs) as pool:
        jobs = {name: pool.submit(one, name) for name in errors}
        return {name: job.result() for name, job in jobs.items()}


def tracked_errors(ctx, plot, start, least):
    return settling.tracked_errors(plot.axis, plot["v(ref)"], plot["v(div_clk)"], ctx.corner.vdd / 2,
                                   start, T_REF, least)


def judge_settling(ctx, plot, start):
    """Held error, lock and decisions over the judged cycles."""
    return settling.judge_settling(plot.axis, plot["v(ref)"], plot["v(div_clk)"], plot["v(early)"],
                                   ctx.corner.vdd / 2, start, N, F_REF, JUDGED_CYCLES)


def output_figures(ctx, plot, first):
    """Power, reference spur and output frequency from the reference edge first on."""
    t, level = plot.axis, ctx.corner.vdd / 2
    judged = t >= first
    power = -measure.time_average(t, plot["i(vdd)"], first, t[-1]) * ctx.corner.vdd
    spur = measure.spur_dbc(t[judged], plot["v(clk_out)"][judged], F_OUT, F_REF)
    frequency = measure.frequency(t[judged], plot["v(clk_out)"][judged], level)
    offset, locked = measure.lock_offset(frequency, F_OUT)
    return {"power_mw": power * 1e3, "spur_dbc": spur, "locked_ghz": frequency / 1e9,
            "output_offset_pct": offset * 100, "output_locked": locked}


def judge_transistors(ctx, plot, start, settled):
    """Count, correction sign, spur and power of the run started in lock."""
    result = settling.judge_from_lock(plot.axis, plot["v(ref)"], plot["v(div_clk)"], ctx.corner.vdd / 2,
                                      start, F_REF, settled, CORRECTION, LEAST_SHARE, LOCKED_CYCLES - 1)
    result.update(output_figures(ctx, plot, result["ref_edges"][-SPUR_CYCLES - 1]))
    return result


STEERED_EDGES = STEPPED_CYCLES - 2   # the last tracked edge may fall past the stop


def stepped_errors(ctx, plot, start):
    """Phase errors (ps) from the first tracked edge, the cycles slipped, and the edges in cycles."""
    ref_edges, error = tracked_errors(ctx, plot, start, STEERED_EDGES + 1)
    div_edges = measure.crossings(plot.axis, plot["v(div_clk)"], ctx.corner.vdd / 2, "rise")
    return error * 1e12, measure.cycle_slips(ref_edges, div_edges), (ref_edges - start) / T_REF


def in_loop_steering(ctx, preset, from_lock):
    """Share and PFD lead read from the pulses of the runs stepped from lock.

    Over their steered edges, the change of error a cycle against the lead of
    the longer pulse gives each side's shift per ps of lead, as the short
    pulses of the model's fit do, and the lead at the first steered edge
    over its error gives the PFD's gain there.
    """
    up_widths, dn_widths, changes, gains = [], [], [], {}
    for side in ("above", "below"):
        plot, start = from_lock[side][:2]
        ref_edges, error = tracked_errors(ctx, plot, start, STEERED_EDGES + 1)
        up, dn = settling.cycle_pulses(plot.axis, plot["v(xtop.up)"], plot["v(xtop.dn)"],
                                       ctx.corner.vdd / 2, ref_edges, T_REF)
        steered = slice(1, STEERED_EDGES)
        up_widths += list(up[steered])
        dn_widths += list(dn[steered])
        changes += list(np.diff(error)[steered])
        gains[side] = (up[1] - dn[1]) / error[1]
    both, slopes = fit.pulse_slopes(up_widths, dn_widths, changes)
    law = [(preset.current * scale, F_OUT * scale ** preset.gamma) for scale in LAW_SCALES]
    shares = {side: fit.steer_share(slopes[side], 1.0, [i for i, _ in law], [f for _, f in law],
                                    preset.current, side) for side in ("up", "dn")}
    return {"in_loop_share_up": shares["up"], "in_loop_share_down": shares["dn"],
            "in_loop_pfd_gain_above": gains["above"], "in_loop_pfd_gain_below": gains["below"],
            "in_loop_drift_ps": both * 1e12}


def stepped_comparison(transistor, model):
    """Joint fits of both pairs of stepped runs, and the model's agreement on them.

    transistor and model map "above" and "below" to errors in ps. The
    transistor runs' first tracked edge is not steered, as in the settling
    run, so their fit starts one edge later than the model's.
    """
    fits = {"transistor": settling.stepped_shares(transistor["above"], transistor["below"], 1,
                                                  STEERED_EDGES),
            "model": settling.stepped_shares(model["above"], model["below"], 0, STEERED_EDGES)}
    shares = settling.share_agreement(fits["transistor"], fits["model"])

    # Each run's exponential fit, printed apart: a free end point reads a
    # pull toward the common point as correction (DR37).
    curves = {}
    for side in ("above", "below"):
        try:
            curves[side] = settling.model_agreement(transistor[side], model[side], STEERED_EDGES,
                                                    T_REF, STEP_FROM_LOCK * 1e12)
        except ValueError as exc:
            curves[side] = str(exc)
    return fits, shares, curves


def judge_full(ctx, plot, start):
    """The whole transistor run judged as the settling run, with its spur and power."""
    result = judge_settling(ctx, plot, start)
    result.update(output_figures(ctx, plot, result["judged_from"]))
    return result


def plot_lock(runs, wide, corner, path):
    """Phase error of each run against its reference cycles, one panel a run, the first wide
    of them three times as wide as the rest."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = [3] * wide + [1] * (len(runs) - wide)
    figure, panels = plt.subplots(1, len(runs), figsize=(2 * sum(ratios), 3.2), dpi=100,
                                  squeeze=False, gridspec_kw={"width_ratios": ratios})
    for axes, (title, result, judged) in zip(panels[0], runs):
        axes.plot(result["cycles"], result["error_ps"], marker=".", linewidth=0.8)
        axes.axvspan(result["cycles"][-judged], result["cycles"][-1], color="0.9")
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.set_xlabel("reference cycle")
        axes.set_title(title, fontsize=8)
    panels[0][0].set_ylabel("phase error (ps)")
    figure.suptitle(f"Lock transient, {corner}, N = {N}", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# Stage lines are comments without an equals sign, so no figure is read from them.
def stage(name):
    print(f"# stage: {name}", flush=True)


def print_figures(result, names, run):
    print(f"# {run}")
    for name in names:
        print(f"{name} = {result[name]:.4g}")


def signed(name, sign):
    """A figure's name with the sign of the step before its unit (held_error_ref_late_ps)."""
    stem, unit = re.fullmatch(r"(.+?)(_ps|_pct|_mw|_dbc)?", name).groups()
    return f"{stem}_{sign}{unit or ''}"


def print_signed(results, names, run):
    for sign in SIGNS:
        print(f"# {run}, reference {SIGN_TITLES[sign]}")
        for name in names:
            print(f"{signed(name, sign)} = {results[sign][name]:.4g}")


def main():
    parser = argparse.ArgumentParser(description="Loop locked from a preset code.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=22, help="first band tried")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--full", action="store_true",
                        help="whole transistor runs, one of each sign, in place of the settling and locked runs")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES,
                        help="reference cycles of the settling runs, or of the whole runs")
    parser.add_argument("--step-ps", type=float, default=STEP_PS,
                        help="time-step ceiling of the transistor runs")
    parser.add_argument("--settling-step-ps", type=float, default=SETTLING_PS,
                        help="time-step ceiling of the settling runs")
    parser.add_argument("--workdir", help="run folder, default build/loop/CORNER")
    parser.add_argument("--jobs", type=int, default=3, help="transistor runs from lock at once")
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve() if args.workdir else sim.ROOT / "build/loop" / args.corner
    ctx = sim.context(args.corner, workdir=workdir)
    step = args.step_ps * 1e-12
    began = sim.cpu_seconds()
    try:
        stage("preset")
        preset = replace(preset_search(ctx, args.band, step), leg=leg_trim(ctx))
        opened = sim.cpu_seconds()
        stage("model run")
        params, steering = model_params(ctx, preset)
        model_ps = model_run(params, preset, args.cycles, START_ERROR, ctx.workdir / "model" / "run")
        modelled = sim.cpu_seconds()
        if args.full:
            stage("whole transistor runs")
            judge, steps = judge_full, [step]
        else:
            stage("settling runs")
            ceiling = args.settling_step_ps * 1e-12
            judge = judge_settling
            steps = sorted({value for value in (ceiling, ceiling / 2, step, 1e-12) if value <= ceiling},
                           reverse=True)
        signed_runs = both_signs(ctx, preset, "full" if args.full else "settling", args.cycles, steps,
                                 behavioural=not args.full, windowed=args.full)
        results = {sign: judge(ctx, plot, start) for sign, (plot, start, _, _) in signed_runs.items()}
        sign_steps = {sign: run[2] for sign, run in signed_runs.items()}
        sign_cpu = {sign: run[3] for sign, run in signed_runs.items()}
        result = results["ref_late"]
        worse_sign, held_error = settling.worse_held({sign: results[sign]["held_error_ps"] for sign in SIGNS})
        settled = sim.cpu_seconds()
        if args.full:
            runs = [(f"whole transistor run (schematic), reference {SIGN_TITLES[sign]}, "
                     f"{args.step_ps:g} ps steps", results[sign], JUDGED_CYCLES) for sign in SIGNS]
        else:
            settling_step = sign_steps["ref_late"]
            settled_error = result["settled_error_ps"] * 1e-12

            stage("model runs stepped from lock")
            stepped_model = {side: model_run(params, preset, STEERED_EDGES,
                                             settled_error + sign * STEP_FROM_LOCK,
                                             ctx.workdir / "model" / side)
                             for side, sign in (("above", 1), ("below", -1))}
            stepped_modelled = sim.cpu_seconds()

            # Where the reference-late settling run stalled at the bench's ceiling, the runs
            # from lock stalled there too in every run so far (F19), so they
            # start at the finer one.
            first = min(step, settling_step)
            stage("runs from lock")
            from_lock = runs_from_lock(ctx, preset, settled_error, sorted({first, 1e-12}, reverse=True),
                                       args.jobs)
            plot, start, _, locked_step, _ = from_lock["locked"]
            locked = judge_transistors(ctx, plot, start, settled_error)
            stepped = {side: stepped_errors(ctx, from_lock[side][0], from_lock[side][1])
                       for side in ("above", "below")}
            runs = [(f"settling run (behavioural ring and dividers), reference {SIGN_TITLES[sign]}",
                     results[sign], JUDGED_CYCLES) for sign in SIGNS]
            runs += [("transistor run from lock", locked, SPUR_CYCLES)]
            runs += [(f"transistor run stepped {sign}{STEP_FROM_LOCK * 1e12:g} ps",
                      {"cycles": stepped[side][2], "error_ps": stepped[side][0]}, STEERED_EDGES)
                     for side, sign in (("above", "+"), ("below", "-"))]
        compared = sim.cpu_seconds()
        stage("model comparison")
        agreement = model_agreement(result["error_ps"], model_ps)
        if not args.full:
            fits, shares, curves = stepped_comparison({side: run[0] for side, run in stepped.items()},
                                                      stepped_model)
            worst_name, worst_pct = settling.worst_agreement({"settling": agreement["error_pct"],
                                                              "stepped": shares["error_pct"]})
    except (sim.SimError, rawfile.RawfileError, ValueError, KeyError, fit.FitError,
            model_fit.FitRunError, detector_bench.BenchError, divider_bench.BenchError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    finished = sim.cpu_seconds()

    plot_lock(runs, len(SIGNS), ctx.corner.name, ctx.workdir / "lock_transient.png")
    if args.plot:
        plot_lock(runs, len(SIGNS), ctx.corner.name, args.plot)

    # The preset lies between two adjacent codes measured in the same deck, so
    # its residual is under one LSB; the wide pair alone missed by this much.
    print("# preset, open-loop transistor runs")
    print(f"preset_band = {preset.band}")
    print(f"preset_fine = {preset.fine + preset.frac / 2 ** FRAC_BITS:.4f}")
    print(f"wide_pair_miss_lsb = {preset.miss_lsb:.3f}")
    print(f"lsb_mhz = {preset.lsb_hz / 1e6:.4g}")
    print(f"control_ua = {preset.current * 1e6:.4g}")
    print(f"gamma = {preset.gamma:.4g}")
    print(f"leg_code = {preset.leg}")
    print("# model steering, pulses of the overlap plus 2 to 10 ps")
    print(f"share_up = {params['steer']['share_up']:.4g}")
    print(f"share_down = {params['steer']['share_down']:.4g}")
    for name in ("short_overlap_ps", "pfd_overlap_50ps", "short_overlap_shift_ps", "share_static_up",
                 "share_static_dn"):
        print(f"{name} = {steering[name]:.4g}")
    failures = []
    names = ["held_error_ps", "start_error_ps", "settled_error_ps", "locked_offset_pct", "early_share",
             "early_longest_run", "slipped_cycles"]
    if args.full:
        print_signed(results, names + ["power_mw", "spur_dbc", "output_offset_pct"], "whole transistor run")
    else:
        print_signed(results, names, "settling run, behavioural ring and dividers")
    print(f"# larger held error of the two: reference {SIGN_TITLES[worse_sign]}")
    print(f"held_error_ps = {held_error:.4g}")
    if args.full:
        print_figures(result, ("power_mw", "spur_dbc", "output_offset_pct"),
                      f"whole transistor run, reference {SIGN_TITLES['ref_late']}")
    else:
        print_figures(locked, ("slipped_cycles", "correction_right", "offset_before_ps",
                               "offset_after_ps", "correction_ps", "loop_share", "locked_error_ps",
                               "power_mw", "spur_dbc", "output_offset_pct"),
                      "transistor run started in lock")
        if locked["slipped_cycles"] or not locked["correction_right"]:
            failures.append("the transistor run from lock slipped or corrected with the wrong sign")
        if not locked["output_locked"]:
            failures.append("the transistor run from lock is not at N f_ref")

        transistor, model = fits["transistor"], fits["model"]
        print(f"# transistor runs from lock stepped {STEP_FROM_LOCK * 1e12:g} ps each way, joint fit "
              f"over {STEERED_EDGES} steered edges")
        print(f"stepped_slipped_cycles = {stepped['above'][1] + stepped['below'][1]}")
        print(f"beta_up = {transistor['beta_up']:.4g}")
        print(f"beta_down = {transistor['beta_down']:.4g}")
        print(f"common_offset_ps = {transistor['common'] - result['settled_error_ps']:.4g}")
        print(f"stepped_fit_residual_ps = {transistor['residual']:.4g}")
        print("# model from the same state and steps, same fit")
        print(f"model_beta_up = {model['beta_up']:.4g}")
        print(f"model_beta_down = {model['beta_down']:.4g}")
        print(f"model_common_offset_ps = {model['common'] - result['settled_error_ps']:.4g}")
        print(f"model_stepped_residual_ps = {model['residual']:.4g}")
        print(f"stepped_up_diff_pct = {shares['up_pct']:.4g}")
        print(f"stepped_down_diff_pct = {shares['down_pct']:.4g}")
        print(f"stepped_error_pct = {shares['error_pct']:.5g}")
        print("# each stepped run fitted alone as e_inf + A exp(-t / tau), apart from the figure")
        for side, curve in curves.items():
            if isinstance(curve, str):
                print(f"# {side}: no exponential fit, {curve}")
                continue
            print(f"stepped_{side}_tau_diff_pct = {curve['tau_pct']:.4g}")
            print(f"stepped_{side}_curve_diff_pct = {curve['curve_pct']:.4g}")
            print(f"stepped_{side}_tau_ns = {curve['tau_schematic'] * 1e9:.4g}")
            print(f"model_stepped_{side}_tau_ns = {curve['tau_model'] * 1e9:.4g}")
        try:
            print("# steering read from the pulses of the stepped runs, apart from the figure")
            for name, value in in_loop_steering(ctx, preset, from_lock).items():
                print(f"{name} = {value:.4g}")
        except ValueError as exc:
            print(f"# no steering read from the stepped runs: {exc}")
        if stepped["above"][1] or stepped["below"][1]:
            failures.append("a transistor run stepped from lock slipped")
        if min(transistor["beta_up"], transistor["beta_down"]) < LEAST_SHARE:
            failures.append(f"the transistor runs stepped from lock remove under {LEAST_SHARE} of the "
                            "error a cycle on one side")

    compared_run = "whole transistor run" if args.full else "settling run"
    print(f"# model against the {compared_run}, {MODEL_CYCLES} edges from the first steered one")
    if args.full:
        print(f"model_error_pct = {agreement['error_pct']:.5g}")
    else:
        print(f"settling_error_pct = {agreement['error_pct']:.5g}")
    print(f"model_tau_diff_pct = {agreement['tau_pct']:.4g}")
    print(f"model_curve_diff_pct = {agreement['curve_pct']:.4g}")
    print(f"settling_tau_ns = {agreement['tau_schematic'] * 1e9:.4g}")
    print(f"model_tau_ns = {agreement['tau_model'] * 1e9:.4g}")
    print(f"settling_einf_ps = {agreement['e_inf_schematic']:.4g}")
    print(f"model_einf_ps = {agreement['e_inf_model']:.4g}")
    print(f"model_einf_diff_ps = {agreement['e_inf_diff']:.4g}")
    if not args.full:
        print(f"# larger of the settling and stepped comparisons: {worst_name}")
        print(f"model_error_pct = {worst_pct:.5g}")
    print(f"step_ps = {args.step_ps:g}")
    run = "full" if args.full else "settling"
    for sign in SIGNS:
        print(f"{run}_step_{sign}_ps = {sign_steps[sign] * 1e12:g}")
    for sign in SIGNS:
        print(f"cpu_{run}_{sign}_s = {sign_cpu[sign]:.1f}")
    if args.full:
        print(f"cpu_open_s = {opened - began:.1f}")
        print(f"cpu_model_s = {modelled - opened + finished - compared:.1f}")
        print(f"cpu_full_s = {settled - modelled:.1f}")
    else:
        print(f"locked_step_ps = {locked_step * 1e12:g}")
        print(f"above_step_ps = {from_lock['above'][3] * 1e12:g}")
        print(f"below_step_ps = {from_lock['below'][3] * 1e12:g}")
        print(f"cpu_open_s = {opened - began:.1f}")
        print(f"cpu_model_s = {modelled - opened + finished - compared:.1f}")
        print(f"cpu_model_stepped_s = {stepped_modelled - settled:.1f}")
        print(f"cpu_settling_s = {settled - modelled:.1f}")
        for name in ("locked", "above", "below"):
            print(f"cpu_{name}_run_s = {from_lock[name][4]:.1f}")
        print(f"cpu_locked_s = {compared - stepped_modelled:.1f}")
    print(f"cpu_s = {finished - began:.1f}")

    # A held error means nothing unless the loop runs at N f_ref.
    for sign in SIGNS:
        if not results[sign]["locked"]:
            failures.append(f"the {compared_run} with the reference {SIGN_TITLES[sign]} is not at N f_ref "
                            f"within {measure.LOCK_TOLERANCE:.2%}")
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
