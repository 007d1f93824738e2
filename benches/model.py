#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py    phase-domain model runs: transfer, ramp and cold start
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from watchlock import model_figures as figures  # noqa: E402
from watchlock import sim, slew, transfer, wrdata  # noqa: E402
from watchlock.ring_law import (FINE_MAX, LAW_POINTS, band_step, curve_nodes, drift,  # noqa: E402
                                excursion, law_grid, node_bends, ring_ghz, span_over_drift)

# This file shadows the model folder for every bench that puts benches/ on
# the path first, so the logic builder is loaded by path and kept under its
# usual name (loop.py imports it from here as model.build_logic).
_spec = importlib.util.spec_from_file_location("build_logic", ROOT / "model/build_logic.py")
build_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(build_logic)

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

DECK          = ROOT / "benches/tb_model.sp"
LOGIC_DECK    = ROOT / "model/logic.sp"
VERILOG_A     = ROOT / "model/oscillator.va"
OSDI          = ROOT / "build/model/oscillator.osdi"
LOGIC_SOURCES = [ROOT / "model/model_logic.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
LOGIC_LIBRARY = ROOT / "build/model/model_logic.so"
NGSPICE       = shutil.which("ngspice") or "/usr/local/bin/ngspice"
VLNGGEN       = Path(NGSPICE).resolve().parent.parent / "share/ngspice/scripts/vlnggen"
FIT           = ROOT / "benches/model_fit.py"
TYPED         = ROOT / "tests/cases/model_params_{corner}.json"

F_REF_GHZ     = 0.4
T_REF         = 2.5e-9
T_REF_PS      = 2500.0
FRAC_BITS     = 10
EDGE          = 10e-12        # edge of ref_clk and of every gate
TRACK_EDGE    = 12            # first edge with steering on, after the straps are written
PULSE_MAX_PS  = 2000.0        # under the 2480 ps that tau reaches
STEP_MAX      = T_REF / 10    # cold start and transfer
STEP_TRACK    = T_REF / 3     # ramps, which track from the start
LEAD          = 1.5           # edge times from the logic's clock edge to the reference edge
LEAD_TRACK    = 2.5           # ramps, whose codes then move next to the first breakpoint of a cycle
XTRTOL        = 1000
XTRTOL_FINE   = 7             # transfer
SAMPLE_AT     = 0.5           # share of the cycle where held values are read
JOBS          = 3

AMPLITUDE_PS  = 2.0
SIGMAS_PS     = (1.0, 0.5)
TONE_PERIODS  = (400, 160, 100, 64, 50, 40, 32, 20)   # cycles a tone period, 1 to 20 MHz
TONE_CYCLES   = 1200          # measured cycles a tone, rounded to whole periods
TONE_SETTLE   = 150
FIRST_SETTLE  = 400
SEED          = 20261

RAMP_US       = 100.0
RAMP_HOLD     = 200           # cycles at each end of the ramp
RAMP_CASES    = ((18, -40.0, 125.0), (18, 125.0, -40.0), (14, -40.0, 125.0), (14, 125.0, -40.0))
CURVE_TEMPS   = (-10.0, 25.0, 60.0, 95.0)   # the oscillator's four bend nodes between the ends

COLD_RATIOS   = (14, 16, 18)
COLD_CYCLES   = 24000
BOOST_OFF     = 3             # CTRL boost step code for a step of one Ki
BOOST_KI      = {0: 8, 1: 4, 2: 2, 3: 1}
BOOST_RUN     = {0: 12, 1: 16, 2: 24, 3: 32}
RATIO_CODE    = {16: 0, 14: 1, 18: 2}

STATUS_FLAGS  = ("lock", "lost", "cal_fail", "search_fail")
COLUMNS = ("time", "v(eh)", "v(early)", "v(w_up)", "v(w_dn)", "v(freq)", "v(outside)",
           "v(band)", "v(fine)", "v(leg)", "v(lock)", "v(lost)", "v(cal_fail)", "v(search_fail)",
           "v(ph)", "v(temp)", "v(hold)", "v(osc_en)")


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

ENDS = ("-40", "125")


def check_params(params):
    """Refuse a parameter set with a missing, misshapen or non-finite entry."""
    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameters: {name} = {value!r} is not a number")
        return float(value)

    try:
        for key in ("vdd", "temp"):
            number(params[key], key)
        for end in ENDS:
            ring = params["ring"][end]
            law_ua = [number(v, "law_ua") for v in ring["law_ua"]]
            law_ghz = [number(v, "law_ghz") for v in ring["law_ghz"]]
            if len(law_ua) != len(law_ghz) or len(law_ua) < 2:
                raise ValueError(f"model parameters: ring {end} law lengths {len(law_ua)}, {len(law_ghz)}")
            if min(law_ua) <= 0 or min(law_ghz) <= 0 or np.any(np.diff(law_ua) <= 0):
                raise ValueError(f"model parameters: ring {end} law must be positive and ascending")
            if len(ring["band_ua"]) != 32 or min(number(v, "band_ua") for v in ring["band_ua"]) <= 0:
                raise ValueError(f"model parameters: ring {end} needs 32 positive band currents")
            if not 0 < number(ring["fine_span"], "fine_span") < 2:
                raise ValueError(f"model parameters: fine_span {ring['fine_span']}")
            free = [number(v, "free_ghz") for v in params["divider"]["free_ghz"][end]]
            if len(free) != 16 or min(free) <= 0:
                raise ValueError(f"model parameters: free_ghz {end} needs 16 positive rates")
            low, high = (number(v, "window_ghz") for v in params["divider"]["window_ghz"][end])
            if not 0 < low < high:
                raise ValueError(f"model parameters: window {end} = {low}, {high}")
        for key in ("share_up", "share_down"):
            if not 0 < number(params["steer"][key], key) < 1:
                raise ValueError(f"model parameters: {key}")
        number(params["pfd"]["overlap_ps"], "overlap_ps")
        number(params["pfd"]["gain_zero"], "gain_zero")
        for key in ("excess_early_ps", "excess_late_ps"):
            if key in params["pfd"] and number(params["pfd"][key], key) < 0:
                raise ValueError(f"model parameters: negative {key}")
        number(params["bbpd"]["offset_ps"], "offset_ps")
        if number(params["bbpd"]["hysteresis_ps"], "hysteresis_ps") < 0:
            raise ValueError("model parameters: negative hysteresis")
        leg = params["divider"]["leg"]
        if not isinstance(leg, int) or not 0 <= leg <= 15:
            raise ValueError(f"model parameters: leg {leg!r}")
        if params["divider"]["ratio_above"] not in (3, 4):
            raise ValueError(f"model parameters: ratio_above {params['divider']['ratio_above']!r}")
        for n in ("14", "16", "18"):
            if not 0 < number(params["duty"][n], "duty") < 1:
                raise ValueError(f"model parameters: duty {n}")
        if not isinstance(params["source"], str) or not params["source"]:
            raise ValueError("model parameters: no source line")
        if "ring_curve" in params and curve_nodes(params)[0][1:-1] != list(CURVE_TEMPS):
            raise ValueError(f"model parameters: ring_curve temperatures {params['ring_curve']['temps']},"
                             f" not {list(CURVE_TEMPS)}")
    except (KeyError, TypeError, IndexError) as exc:
        raise ValueError(f"model parameters: missing or misshapen {exc}") from exc
    return params


def load_params(ctx, path=None):
    """Stored file, else the fit bench at this corner, else the typed file."""
    if path:
        return check_params(json.loads(Path(path).read_text())), str(path)
    if FIT.exists():
        spec = importlib.util.spec_from_file_location("model_fit", FIT)
        fit = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(fit)
        return check_params(fit.measure(ctx)), "benches/model_fit.py"
    typed = Path(str(TYPED).format(corner=ctx.corner.name))
    return check_params(json.loads(typed.read_text())), str(typed.relative_to(ROOT))


# ---------------------------------------------------------------------------
# Codes from the ring law
# ---------------------------------------------------------------------------

def served_band(params, temp, n):
    """The band nearest the target at mid code, which the band search settles on."""
    target = n * F_REF_GHZ
    return min(range(32), key=lambda b: abs(math.log(ring_ghz(params, temp, b, 256) / target)))


def code_for(params, temp, band, target, scale=1.0):
    """Continuous fine code that gives target, by bisection; may fall outside 0..511."""
    low, high = -2048.0, 2559.0
    for _ in range(80):
        middle = (low + high) / 2
        if ring_ghz(params, temp, band, middle, scale) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def split_code(code):
    fine = math.floor(code)
    frac = int(round((code - fine) * 2 ** FRAC_BITS))
    if frac == 2 ** FRAC_BITS:
        fine, frac = fine + 1, 0
    if not 0 <= fine <= FINE_MAX:
        raise ValueError(f"fine code {code:.2f} is outside 0..{FINE_MAX}")
    return fine, frac


# ---------------------------------------------------------------------------
# Run description and deck files
# ---------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    ratio: int
    cycles: int
    temp_start: float
    temp_stop: float = None
    ramp_from: int = 0                      # cycle where the temperature ramp starts
    ramp_cycles: int = 0
    scale: float = 1.0                      # ring law scale
    preset: tuple = None                    # band, fine, frac, leg; None for a cold start
    boost_step: int = 0                     # CTRL[6:5]
    boost_run: int = 0                      # LOCK_CFG[2:1]
    lateness: np.ndarray = field(default=None, repr=False)   # reference lateness (ps) at each edge
    stop_on_status: bool = False
    start: float = 0.02                     # cycle where the ring's phase starts to count
    fine_step: bool = False                 # ceiling STEP_MAX and XTRTOL_FINE in a preset run


def rtl_defaults():
    """Reset values of the boost fields and B_START, read from the RTL."""
    text = (ROOT / "rtl/watchlock_logic.sv").read_text()
    found = {}
    for key, pattern in (("band_start", r"RESET_B_START\s*=\s*5'd(\d+)"),
                         ("boost_run", r"boost_run_reg\s*<=\s*2'd(\d)")):
        match = re.search(pattern, text)
        if not match:
            raise ValueError(f"rtl/watchlock_logic.sv: no reset value for {key}")
        found[key] = int(match.group(1))
    return {"boost_step": slew.reset_field(text), "boost_run": found["boost_run"],
            "band_start": found["band_start"]}


def strap_bytes(run, defaults):
    """CTRL and LOCK_CFG as the model's logic writes them after reset."""
    ctrl = build_logic.ENABLE | (RATIO_CODE[run.ratio] << 3) | (run.boost_step << 5)
    if run.preset is not None:
        ctrl |= build_logic.PRESET
    config = (defaults["band_start"] << 3) | (run.boost_run << 1)
    return ctrl, config


def pwl_lines(name, node, times, values):
    """A B-source pwl in time, held at its first value before its first point.

    A voltage source's PWL is searched from its first point at every load,
    which made up about a sixth of a transfer run, while a B-source's pwl is
    bisected. The B-source sets no breakpoints of its own, so every point
    must fall on one of the deck's.
    """
    pairs = [f"0, {values[0]:.6f}"] + [f"{t:.6e}, {v:.6f}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 V = pwl(time,"]
    for start in range(0, len(pairs), 8):
        last = start + 8 >= len(pairs)
        lines.append("+ " + ", ".join(pairs[start:start + 8]) + (")" if last else ","))
    return lines


def stop_time(run):
    return (run.cycles + SAMPLE_AT + 0.05) * T_REF


# Parameter files without the large-error excess keep the former rule, in
# which the gain near zero holds out to the overlap.
def pfd_excess(pfd):
    former = (pfd["gain_zero"] - 1) * pfd["overlap_ps"]
    return {key: pfd.get(key, former) for key in ("excess_early_ps", "excess_late_ps")}


def run_params(params, run, defaults):
    """Values of the .param lines of benches/tb_model.sp for one run, with the digits they always had."""
    cold, hot = law_grid(params["ring"]["-40"]), law_grid(params["ring"]["125"])
    window = params["divider"]["window_ghz"]
    tracking = run.preset and not run.fine_step
    values = {"vdd": params["vdd"], "f_ref": F_REF_GHZ,
              "overlap_ps": params["pfd"]["overlap_ps"], "gain_zero": params["pfd"]["gain_zero"],
              **{key: f"{value:.4f}" for key, value in pfd_excess(params["pfd"]).items()},
              "offset_ps": params["bbpd"]["offset_ps"], "hysteresis_ps": params["bbpd"]["hysteresis_ps"],
              "share_up": params["steer"]["share_up"], "share_down": params["steer"]["share_down"],
              "ratio_above": params["divider"]["ratio_above"],
              "low_cold": window["-40"][0], "high_cold": window["-40"][1],
              "low_hot": window["125"][0], "high_hot": window["125"][1]}
    for label, (x0, dx, ys) in (("cold", cold), ("hot", hot)):
        values[f"{label}_x0"], values[f"{label}_dx"] = f"{x0:.9f}", f"{dx:.9f}"
        values.update({f"{label}_y{k}": f"{ys[k]:.9f}" for k in range(LAW_POINTS)})
    for label, end in (("cold", "-40"), ("hot", "125")):
        ring = params["ring"][end]
        values[f"span_{label}"] = f"{ring['fine_span']:.6g}"
        values.update({f"band_{label}{code}": f"{value:.6g}" for code, value in enumerate(ring["band_ua"])})
        values.update({f"free_{label}{code}": f"{value:.6g}"
                       for code, value in enumerate(params["divider"]["free_ghz"][end])})

    values.update({"t_ref": f"{T_REF:.6e}", "t_ref_ps": T_REF_PS, "edge": f"{EDGE:.3e}",
                   "edge_ps": f"{EDGE * 1e12:.3f}", "start": f"{run.start * T_REF:.6e}",
                   "pulse_max_ps": PULSE_MAX_PS, "t_stop": f"{stop_time(run):.9e}",
                   "t_sample": f"{SAMPLE_AT * T_REF:.6e}",
                   "t_max": f"{STEP_TRACK if tracking else STEP_MAX:.6e}",
                   "clock_lead": LEAD_TRACK if tracking else LEAD,
                   "law_scale": f"{run.scale:.9f}", "ratio": run.ratio, "duty": params["duty"][str(run.ratio)]})

    ramp = run.temp_stop is not None and run.ramp_cycles != 0
    values.update({"temp_ramp": int(ramp), "temp_start": run.temp_start,
                   "temp_stop": run.temp_stop if ramp else run.temp_start,
                   "ramp_start": f"{run.ramp_from * T_REF:.6e}",
                   "ramp_stop": f"{(run.ramp_from + run.ramp_cycles) * T_REF:.6e}"})

    # bend of ln f at each node between the ends, by band; none without a curve
    values.update({f"bend_t{k}": temp for k, temp in enumerate(CURVE_TEMPS, 1)})
    for band in range(32):
        bends = node_bends(params, band)[1][1:-1] if "ring_curve" in params else [0.0] * len(CURVE_TEMPS)
        values.update({f"bend{k}_{band}": f"{bend:.7f}" for k, bend in enumerate(bends, 1)})

    ctrl, config = strap_bytes(run, defaults)
    band, fine, frac, leg = run.preset or (0, 0, 0, 0)
    straps = {"ctrl": (ctrl, 8), "cfg": (config, 8), "leg": (leg, 4), "band": (band, 5),
              "fine": (fine, 9), "frac": (frac >> 2, 8)}
    for name, (value, width) in straps.items():
        if not 0 <= value < 2 ** width:
            raise ValueError(f"strap {name} = {value} does not fit {width} bits")
        values[f"strap_{name}"] = value

    values.update({"hold_codes": int(run.preset is not None), "preset_band": band, "preset_leg": leg,
                   "stop_on_status": int(run.stop_on_status), "interpolate": int(not run.stop_on_status),
                   "truncation": XTRTOL_FINE if run.fine_step else XTRTOL})
    return values


def reference_text(run):
    """The reference's lateness on dref: none, one level, or a pwl of one value a cycle."""
    if run.lateness is None:
        return "Vdref dref 0 0\n"
    if np.all(run.lateness == run.lateness[0]):
        return f"Vdref dref 0 {run.lateness[0]:.6f}\n"
    # Each value stands from the sample of its edge, at one edge time,
    # where Vtau sets a breakpoint.
    times = np.arange(len(run.lateness)) * T_REF + EDGE
    return "\n".join(pwl_lines("Bdref", "dref", times, run.lateness)) + "\n"


def link(folder, name, target):
    path = Path(folder) / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)


def support_files(folder, run=None):
    """The compiled oscillator and logic and the reference file that tb_model.sp finds in its folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link(folder, "oscillator.osdi", build_oscillator())
    link(folder, "model_logic.so", build_logic_library())
    reference = folder / "reference.spice"
    reference.write_text(reference_text(run) if run is not None else "Vdref dref 0 0\n")
    return {"logic.sp": LOGIC_DECK, "reference.spice": reference}


def write_deck(params, run, folder, **overrides):
    """benches/tb_model.sp for one run, with its support files, in folder."""
    includes = support_files(folder, run)
    values = {**run_params(params, run, rtl_defaults()), **overrides}
    # one thread a run, and the oscillator comes in through the deck's pre_osdi
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    return sim.testbench("model", folder, includes, values, deck="loop_model.sp")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

_build_lock = threading.Lock()


def stale(target, sources):
    return not target.exists() or any(p.stat().st_mtime > target.stat().st_mtime for p in sources)


def build_oscillator():
    """Compile the oscillator when its source is newer than the library."""
    with _build_lock:
        if stale(OSDI, [VERILOG_A]):
            OSDI.parent.mkdir(parents=True, exist_ok=True)
            # Compile beside the library and rename, because a bench at another
            # corner may be loading the library at the same time.
            built = OSDI.with_name(f"{OSDI.stem}.{os.getpid()}.osdi")
            proc = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(built)],
                                  capture_output=True, text=True)
            if proc.returncode != 0 or not built.exists():
                raise sim.SimError(f"openvaf: {proc.stdout[-400:]} {proc.stderr[-400:]}")
            built.replace(OSDI)
        return OSDI


def build_logic_library():
    """Verilate the logic for d_cosim when a source is newer than the library.

    vlnggen names its library after the first .v file and there is none, so
    it writes .so in its folder, which is renamed here.
    """
    with _build_lock:
        if stale(LOGIC_LIBRARY, LOGIC_SOURCES):
            work = LOGIC_LIBRARY.parent / "verilated"
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            # ngspice would take the options as its own without the "--".
            if not VLNGGEN.exists():
                raise sim.SimError(f"no vlnggen at {VLNGGEN}")
            command = ["ngspice", "--", str(VLNGGEN), "--Wno-fatal", "--top-module", "model_logic"]
            proc = subprocess.run(command + [str(p) for p in LOGIC_SOURCES], cwd=work,
                                  capture_output=True, text=True)
            built = work / ".so"
            if proc.returncode != 0 or not built.exists():
                raise sim.SimError(f"vlnggen: {proc.stdout[-600:]} {proc.stderr[-600:]}")
            built.replace(LOGIC_LIBRARY)
        return LOGIC_LIBRARY


def held_levels(run):
    """Logic outputs that stay at their preset levels in tracking (band, leg,
    counter ratio, enable and hold), by bit, as 0 or 1."""
    if run.preset is None:
        return {}
    band, _, _, leg = run.preset
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    levels.update({f"leg{bit}": (leg >> bit) & 1 for bit in range(4)})
    levels.update({"m7": int(run.ratio == 14), "m9": int(run.ratio == 18), "osc_en": 1, "hold": 0})
    return levels


def check_held(path, held, start):
    """The logic's own outputs from eprint must equal the held levels from start on."""
    names = list(held)
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        rows.append((time, fields[1:]))
    if not rows or rows[0][0] != 0:
        raise sim.SimError(f"{path}: no event table of the held outputs")
    expected = [f"{held[name]}s" for name in names]
    settled = [row for row in rows if row[0] <= start][-1:] + [row for row in rows if row[0] > start]
    for time, values in settled:
        wrong = [f"{name} = {value}" for name, value, want in zip(names, values, expected) if value != want]
        if wrong:
            raise sim.SimError(f"{path}: the logic drove {', '.join(wrong)} at {time:.4e} s, "
                               f"against the level held in the run")
    return True


def simulate(params, run, folder):
    """Run one case; returns the table of values read once a cycle."""
    folder = Path(folder)
    deck = write_deck(params, run, folder)
    held = held_levels(run)
    held_file = folder / "held_outputs.txt"
    held_file.unlink(missing_ok=True)
    edges = folder / "model_edges.txt"
    edges.unlink(missing_ok=True)
    code, text = sim.ngspice(deck.name, folder)
    log = folder / "loop_model.log"
    log.write_text(text)
    # A stop on a status line ends the run with this note, which is no error.
    hits = sim.log_errors(text, skipped=("doAnalyses: pause requested",) if run.stop_on_status else ())
    if code != 0 or hits or not edges.exists():
        raise sim.SimError(f"{run.name}: ngspice exit {code}, {hits[:3]}; see {log}")
    if held:
        check_held(held_file, held, run.start * T_REF)
    table = read_edges(edges, None if run.stop_on_status else stop_time(run))
    if run.stop_on_status:
        stopped = sim.measures(text).get("stopped")
        if stopped is None:
            raise sim.SimError(f"{run.name}: no stop time in {log}")
        keep = table["time"] <= stopped
        table = {key: values[keep] for key, values in table.items()}
        table["stopped"] = stopped
        table["stop_reason"] = re.findall(r"condition met: stop\s+when v\((\w+)\)", text)
    return table


def read_edges(path, stop=None):
    """Rows of the run's output, one a reference cycle.

    With interp, ngspice also writes the stop time itself, which is dropped
    when stop is given.
    """
    table = wrdata.read_columns(path, COLUMNS)
    if stop is not None and abs(table["time"][-1] - stop) < 1e-3 * T_REF:
        table = {name: values[:-1] for name, values in table.items()}
    cycles = table["time"] / T_REF - SAMPLE_AT
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-3):
        raise ValueError(f"{path}: rows are not one a reference cycle")
    table["edge"] = np.round(cycles).astype(int)
    return table


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def preset_run(params, name, ratio, temp, cycles, **extra):
    band = served_band(params, temp, ratio)
    code = code_for(params, temp, band, ratio * F_REF_GHZ)
    fine, frac = split_code(code)
    leg = params["divider"]["leg"]
    return Run(name, ratio, cycles, temp, preset=(band, fine, frac, leg), start=TRACK_EDGE - 0.5, **extra)


def tone_plan(periods=TONE_PERIODS):
    """Start, settling end and stop of each tone, in cycles."""
    plan, start = [], FIRST_SETTLE
    for period in periods:
        measured = max(1, round(TONE_CYCLES / period)) * period
        plan.append((period, start, start + TONE_SETTLE, start + TONE_SETTLE + measured))
        start += TONE_SETTLE + measured
    return plan, start


def transfer_run(params, sigma_ps, boost_step, seed, periods=TONE_PERIODS):
    plan, cycles = tone_plan(periods)
    rng = np.random.default_rng(seed)
    modulation = np.zeros(cycles + 2)
    for period, start, _, stop in plan:
        k = np.arange(start, stop)
        modulation[start:stop] = AMPLITUDE_PS * np.sin(2 * math.pi * (k - start) / period)
    jitter = rng.normal(0.0, sigma_ps, cycles + 2)
    name = f"transfer_s{sigma_ps:g}_b{boost_step}"
    run = preset_run(params, name, 18, params["temp"], cycles, boost_step=boost_step,
                     lateness=modulation + jitter, fine_step=True)
    return run, plan, modulation


def ramp_run(params, ratio, temp_start, temp_stop, cycles_hold=RAMP_HOLD):
    """Preset on the band that serves the target, the code half a band step and
    one code from mid on the side to which the drift moves it furthest."""
    band = served_band(params, temp_start, ratio)
    target = ratio * F_REF_GHZ
    start = code_for(params, temp_start, band, target)
    # The curve can move the code one way and then the other, and its
    # extremes lie on the curve's nodes.
    codes = [code_for(params, temp, band, target) for temp in curve_nodes(params)[0]]
    side = 1 if max(codes) - start >= start - min(codes) else -1
    codes_a_band = band_step(params, temp_start, band) * ring_ghz(params, temp_start, band, 256) \
        / ((ring_ghz(params, temp_start, band, FINE_MAX) - ring_ghz(params, temp_start, band, 0)) / FINE_MAX)
    code = 256 + side * (codes_a_band / 2 + 1)
    scale = target / ring_ghz(params, temp_start, band, code)
    fine, frac = split_code(code)
    ramp_cycles = int(round(RAMP_US * 1e-6 / T_REF))
    name = f"ramp_n{ratio}_{temp_start:+.0f}_{temp_stop:+.0f}"
    run = Run(name, ratio, ramp_cycles + 2 * cycles_hold, temp_start, temp_stop,
              ramp_from=cycles_hold, ramp_cycles=ramp_cycles, scale=scale,
              preset=(band, fine, frac, params["divider"]["leg"]), start=TRACK_EDGE - 0.5)
    return run


def cold_run(params, ratio, boost_step=0):
    """From reset, with the noise budget's random jitter at the reference.

    The model's devices are silent, and without jitter the BBPD's hysteresis
    alone can hold runs of equal decisions past the 32 cycles that LOCK allows.
    """
    rng = np.random.default_rng(SEED + ratio)
    return Run(f"cold_n{ratio}", ratio, COLD_CYCLES, params["temp"], boost_step=boost_step,
               stop_on_status=True, lateness=rng.normal(0.0, SIGMAS_PS[0], COLD_CYCLES + 2))


# ---------------------------------------------------------------------------
# Model from a preset, for the loop bench
# ---------------------------------------------------------------------------

def phase_errors(params, band, fine, frac, leg, late_ps, cycles, folder, temp=None, ctrl=None):
    """Time error (ps, late positive) at each tracked reference edge, N = 18, from a
    preset with the reference late_ps late at the first tracked edge.

    The boost step is taken from ctrl, by default the CTRL byte that
    build_logic gives a transistor run's preset, so both runs use the same.
    """
    temp = params["temp"] if temp is None else temp
    ctrl = build_logic.preset_ctrl(18) if ctrl is None else ctrl
    run = Run("preset", 18, TRACK_EDGE + cycles + 2, temp, preset=(band, fine, frac, leg),
              boost_step=(ctrl >> 5) & 3, boost_run=rtl_defaults()["boost_run"],
              lateness=np.full(TRACK_EDGE + cycles + 4, float(late_ps)), start=TRACK_EDGE - 0.5,
              fine_step=True)
    table = simulate(params, run, folder)
    on = figures.tracked(table, params["vdd"], TRACK_EDGE)
    errors = table["v(eh)"][np.argmax(on):]
    if len(errors) < cycles:
        raise ValueError(f"preset run: {len(errors)} tracked edges, {cycles} asked")
    return errors[:cycles]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Phase-domain model of the loop.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--params", help="stored parameter file (JSON) in place of the fit")
    parser.add_argument("--workdir", type=lambda text: Path(text).resolve())
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--only", choices=("transfer", "ramp", "cold"), action="append")
    parser.add_argument("--boost-step", type=int, choices=range(4),
                        help="CTRL boost step code in place of the RTL's reset value")
    parser.add_argument("--boost-run", type=int, choices=range(4),
                        help="LOCK_CFG boost run code in place of the RTL's reset value")
    args = parser.parse_args()
    started = sim.cpu_seconds()

    try:
        ctx = sim.context(args.corner, workdir=args.workdir)
        params, source = load_params(ctx, args.params)
    except (OSError, ValueError, KeyError, sim.SimError) as exc:
        print(f"model: parameters: {exc}", file=sys.stderr)
        return 1
    folder = Path(args.workdir or ctx.workdir) / "model"
    try:
        defaults = rtl_defaults()
    except (OSError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    step = defaults["boost_step"] if args.boost_step is None else args.boost_step
    run_code = defaults["boost_run"] if args.boost_run is None else args.boost_run
    vdd = params["vdd"]
    temp = params["temp"]
    parts = args.only or ("transfer", "ramp", "cold")

    # Runs
    runs = []
    if "transfer" in parts:
        for sigma in SIGMAS_PS:
            for boost in (step, BOOST_OFF):
                run, plan, modulation = transfer_run(params, sigma, boost, SEED)
                runs.append(("transfer", (sigma, boost, plan, modulation), replace(run, boost_run=run_code)))
    if "ramp" in parts and "ring_curve" not in params:
        print(f"model: {source} holds the ring at the two ends only, and the ramp needs its curve",
              file=sys.stderr)
        return 1
    if "ramp" in parts:
        for ratio, t0, t1 in RAMP_CASES:
            run = ramp_run(params, ratio, t0, t1)
            runs.append(("ramp", (ratio, t0, t1), replace(run, boost_step=step, boost_run=run_code)))
    if "cold" in parts:
        for ratio in COLD_RATIOS:
            runs.append(("cold", ratio, replace(cold_run(params, ratio), boost_step=step, boost_run=run_code)))

    model_before = children_cpu()
    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run.name: pool.submit(simulate, params, run, folder / run.name) for _, _, run in runs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (sim.SimError, ValueError, OSError, subprocess.SubprocessError) as exc:
                failed.append(f"{name}: {exc}")
    cpu_model = children_cpu() - model_before

    print(f"# parameters: {source} ({params['source']})")
    print(f"# boost default: {BOOST_KI[step]} Ki after {BOOST_RUN[run_code]} equal decisions")
    status = 0
    cold_failures = 0
    for line in failed:
        print(f"model: {line}", file=sys.stderr)
        status = 1

    # Fine span against drift
    for ratio in (14, 18):
        band = served_band(params, temp, ratio)
        print(f"# fine span over 2 E plus a band step, band {band} serving {ratio * F_REF_GHZ:.1f} GHz,"
              f" E = {100 * excursion(params, temp, band):.2f} %, D = {100 * drift(params, temp, band):.2f} %,"
              f" band step {100 * band_step(params, temp, band):.2f} %")
        print(f"span_over_drift = {span_over_drift(params, temp, band):.3f}")

    for kind, info, run in runs:
        table = results.get(run.name)
        if table is None:
            continue
        try:
            if kind == "transfer":
                sigma, boost, plan, modulation = info
                frequencies, gains = figures.transfer_figures(table, plan, modulation, run.lateness, vdd,
                                                             F_REF_GHZ, TRACK_EDGE)
                label = ("boost disabled" if boost == BOOST_OFF
                         else f"boost of {BOOST_KI[boost]} Ki after {BOOST_RUN[run.boost_run]} equal decisions")
                print(f"# jitter transfer, sigma_t = {sigma:g} ps, {label}, band {run.preset[0]},"
                      f" gains (dB) at " + ", ".join(f"{f:.2f}" for f in frequencies) + " MHz: "
                      + ", ".join(f"{g:+.2f}" for g in gains))
                found, bound = transfer.bandwidth_or_bound(frequencies, gains)
                if bound:
                    print(f"# the gain stays above -3 dB up to the top tone, so the bandwidth is at least"
                          f" {found:.2f} MHz and is printed as that bound")
                print(f"bandwidth_mhz = {found:.2f}")
                print(f"peaking_db = {transfer.peaking(gains):.2f}")
            elif kind == "ramp":
                ratio, t0, t1 = info
                slips, error, exits, wraps = figures.ramp_figures(table, vdd, T_REF_PS, TRACK_EDGE)
                band, fine, frac, _ = run.preset
                print(f"# ramp {t0:+.0f} to {t1:+.0f} C in {RAMP_US:g} us, N = {ratio}, band {band},"
                      f" preset fine {fine} + {frac}/1024, window exits {exits}, phase wraps {wraps},"
                      f" fine code {table['v(fine)'][-1]:.0f} at the end")
                print(f"ramp_slips = {slips}")
                print(f"ramp_error_ps = {error:.2f}")
            else:
                ratio = info
                cycles, cal_fail, search_fail = figures.cold_figures(table, vdd, T_REF)
                print(f"# cold start from reset at N = {ratio}, {temp:g} C, sigma_t = {SIGMAS_PS[0]:g} ps:"
                      f" band {table['v(band)'][-1]:.0f}, fine {table['v(fine)'][-1]:.0f},"
                      f" leg {table['v(leg)'][-1]:.0f}")
                # A start that fails is a result of the design, not of the run,
                # so it is counted in a figure that a row of its own judges.
                if cycles is None:
                    print(f"# no LOCK within {COLD_CYCLES} cycles")
                print(f"cal_fail_n{ratio} = {int(cal_fail)}")
                print(f"search_fail_n{ratio} = {int(search_fail)}")
                if cycles is None or cal_fail or search_fail:
                    cold_failures += 1
                if cycles is not None:
                    print(f"cycles_to_lock_n{ratio} = {cycles}")
        except ValueError as exc:
            print(f"model: {run.name}: {exc}", file=sys.stderr)
            status = 1

    if "cold" in parts:
        print(f"cold_failures = {cold_failures}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_s = {sim.cpu_seconds() - started:.1f}")
    return status


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
