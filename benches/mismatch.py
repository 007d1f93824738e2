# ---------------------------------------------------------------------------
# mismatch.py    seeded threshold mismatch: spur and fine DNL
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dac
import detectors
import model
import model_fit
import ring
from watchlock import kit, measure, sim, wrdata
from watchlock import mismatch as draws

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

SIGMA_ONE_FIN  = 0.020        # V, threshold sigma of one fin
SEEDS          = 20
SEED_BASE      = dac.MISMATCH_SEED
WORKERS        = 2

# One set-up cycle and one measured edge, 1 ns apart, in place of the
# detector bench's 2.5 ns, which halves each deck.
SET_EDGE       = 0.30e-9
MEASURED_EDGE  = 1.30e-9
HIGH_TIME      = 0.50e-9
TAIL           = 0.35e-9      # run time after the measured edge
EDGE           = 20e-12       # source edges ahead of the kit drivers
MAX_STEP       = 1e-12

# the detector bench's loads on ctl, ctlp and the PFD and BBPD outputs
CTL_VOLTS      = 0.40
CTLP_DROP      = 0.40
BIAS_R         = "1k"
BIAS_C         = "50f"
ROUTE          = "{0.5f*wscale}"
WIRE           = "{0.15f*wscale}"
CHARGE_FROM    = 0.10e-9      # before the measured edge
QUIET_SPAN     = 0.20e-9      # ahead of that, for the standing current
CHARGE_SKEWS   = (-20.0, 20.0)
FLIP_SPAN      = (-6.0, 6.0)  # ps, nominal netlist
FLIP_BISECTIONS = 5
SEED_SPAN      = 3.0          # ps round the nominal flip, on the same 0.375 ps grid
SEED_BISECTIONS = 3
SEED_MOVES     = 3
NEAR_SPAN      = 1.5
NEAR_BISECTIONS = 4
RESUME_AT      = 0.95e-9      # after the set-up cycle, ahead of every measured edge
KIT_CELLS      = detectors.KIT_CELLS

RATIO          = 18
SETTLE_CYCLES  = 400          # coarse run from the preset, integral path walks to its share
SETTLE_TRIES   = 3            # doubled each time the decisions have not turned yet
SETTLE_MEAN    = 100          # last cycles averaged for the settled code and error
TRACK_CYCLES   = 20           # fine run, settling from the settled state
JUDGED_CYCLES  = 40
SPUR_STEP      = 5e-12        # under 1/20 of a 7.2 GHz cycle


# ---------------------------------------------------------------------------
# Detector decks
# ---------------------------------------------------------------------------

def clock_pwl(vdd, edges):
    points = [(0.0, vdd)]
    for edge in edges:
        start = edge - EDGE / 2
        points += [(start, vdd), (start + EDGE, 0.0),
                   (start + HIGH_TIME, 0.0), (start + HIGH_TIME + EDGE, vdd)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck_lines(files, vdd, skew, preset):
    """The detector bench's circuit, with one short set-up cycle and the steered charge."""
    half = vdd / 2
    window = MEASURED_EDGE - 0.45e-9
    stop = MEASURED_EDGE + TAIL
    lines = ["* mismatch bench, pfd, bbpd and steer"] + [f".include {path}" for path in files] + [""]
    lines += [f"Vdd       vdd      0  {vdd}",
              f"Vref_src  ref_src  0  pwl({clock_pwl(vdd, [SET_EDGE, MEASURED_EDGE])})",
              f"Vdiv_src  div_src  0  pwl({clock_pwl(vdd, [SET_EDGE + preset, MEASURED_EDGE + skew])})",
              "Xref_drv  0 vdd ref_src ref INVx2_ASAP7_75t_R",
              "Xdiv_drv  0 vdd div_src div INVx2_ASAP7_75t_R",
              f"Cw_ref    ref  0 {WIRE}",
              f"Cw_div    div  0 {WIRE}",
              "Xpfd      vdd 0 ref div vdd up upb dn dnb pfd",
              "Xbbpd     vdd 0 ref div early bbpd",
              f"Vctl      ctl_src  0  {CTL_VOLTS}",
              f"Vctlp     ctlp_src 0  {vdd - CTLP_DROP:.4g}",
              f"Rctl      ctl_src  ctl  {BIAS_R}",
              f"Rctlp     ctlp_src ctlp {BIAS_R}",
              f"Cctl      ctl      0  {BIAS_C}",
              f"Cctlp     ctlp     0  {BIAS_C}",
              "Xsteer    vdd 0 ctl ctlp vdd up upb dn dnb steer",
              *(f"Croute_{node} {node} 0 {ROUTE}" for node in ("up", "upb", "dn", "dnb", "early")),
              "Xearly    0 vdd early early_in INVx1_ASAP7_75t_R",
              # The PFD starts idle. Under some draws its operating point
              # holds dn asserted with up unable to rise, which the set-up
              # cycle does not clear (seed 11).
              f".ic v(xpfd.up_low)={vdd} v(xpfd.dn_low)={vdd} v(xpfd.up_charge)={vdd} v(xpfd.dn_charge)={vdd}"
              f" v(xpfd.reset)=0 v(xpfd.released)={vdd} v(xpfd.hold)=0",
              ".options method=trap",
              f".tran {MAX_STEP / 5:.3e} {stop:.4e} 0 {MAX_STEP:.3e}"]
    crossings = [("t_ref", "ref", "rise"), ("t_div", "div", "rise"),
                 ("up_on", "up", "rise"), ("up_off", "up", "fall"),
                 ("dn_on", "dn", "rise"), ("dn_off", "dn", "fall"),
                 ("upb_off", "upb", "fall"), ("upb_on", "upb", "rise"),
                 ("dnb_off", "dnb", "fall"), ("dnb_on", "dnb", "rise")]
    lines += [f".meas tran {name} when v({node})={half:.5g} {edge}=1 td={window:.4e}"
              for name, node, edge in crossings]
    start = MEASURED_EDGE - CHARGE_FROM
    lines += [f".meas tran early_end find v(early) at={stop - 0.02e-9:.4e}",
              f".meas tran i_quiet avg i(vctl) from={start - QUIET_SPAN:.4e} to={start:.4e}",
              f".meas tran q_ctl integ i(vctl) from={start:.4e} to={stop:.4e}",
              ".end"]
    return lines


def detector_deck(files, vdd, skew, preset):
    lines, _ = draws.instance_copies(deck_lines(files, vdd, skew, preset), KIT_CELLS)
    return "\n".join(lines) + "\n"


DECK_KEYS = detectors.DETECTOR_KEYS + ["i_quiet", "q_ctl"]


# Every deck of one netlist and preset is the same circuit up to the
# measured edge, so the set-up cycle runs once to RESUME_AT and is saved with
# snsave, and each deck resumes from that snapshot with its own measured edge.
_snapshots = {}


def snapshot(bench, preset):
    key = (bench.ctx.workdir, preset)
    if key not in _snapshots:
        name = detectors.deck_name("setup", preset * 1e12)
        folder = bench.ctx.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        saved = (folder / "setup.snapshot").resolve()
        saved.unlink(missing_ok=True)
        lines = [line for line in detector_deck(bench.files, bench.vdd, 0.0, preset).splitlines()
                 if not line.startswith((".meas", ".end"))]
        lines += [".control", f"stop when time > {RESUME_AT:.4e}", "run", f"snsave {saved}", "quit", ".endc", ".end"]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        # ngspice reports the pause at the stop as doAnalyses failing to converge.
        log = sim.run(deck, allowed=("condition met: stop",))
        if "condition met" not in log or not saved.exists():
            raise sim.SimError(f"{deck}: the set-up run did not stop at {RESUME_AT:.3e} s and save its state")
        _snapshots[key] = saved
    return _snapshots[key]


def resumed_deck(bench, skew, preset, name):
    if MEASURED_EDGE + skew - EDGE <= RESUME_AT:
        raise draws.MismatchError(f"a skew of {skew:.3e} s moves the measured edge ahead of the snapshot")
    text = detector_deck(bench.files, bench.vdd, skew, preset)
    circuit = (bench.ctx.workdir / name / f"{name}_circuit.sp").resolve()
    circuit.parent.mkdir(parents=True, exist_ok=True)
    circuit.write_text(text)
    lines = [line for line in text.splitlines() if line != ".end"]
    lines += [".control", "remcirc", f"snload {circuit} {snapshot(bench, preset)}", "resume",
              *(line[1:] for line in text.splitlines() if line.startswith(".meas")), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point(bench, skew_ps, preset, tag):
    name = detectors.deck_name(tag, skew_ps)
    m = bench.run(name, resumed_deck(bench, skew_ps * 1e-12, preset, name), DECK_KEYS)
    window = TAIL + CHARGE_FROM
    ps = lambda seconds: seconds * 1e12
    return {"skew": skew_ps,
            "error": ps(m["t_div"] - m["t_ref"]),
            "up": ps(m["up_off"] - m["up_on"]),
            "dn": ps(m["dn_off"] - m["dn_on"]),
            "overlap": ps(min(m["up_off"], m["dn_off"]) - max(m["up_on"], m["dn_on"])),
            "charge": m["q_ctl"] - m["i_quiet"] * window,
            "early": m["early_end"] > bench.vdd / 2}


def flip(bench, preset, tag, span, bisections, points, moves=0):
    """Source skew at which early flips from the previous decision that preset leaves."""
    def early(skew):
        result = point(bench, skew, preset, tag)
        points.append(result)
        return result["early"]

    try:
        return draws.flip_search(early, span, bisections, moves)[0]
    except draws.MismatchError as exc:
        raise draws.MismatchError(f"bbpd ({tag}): {exc}") from exc


def detector_figures(bench, nominal_flip=None):
    """Decision, PFD zeros and steering currents of one netlist.

    The seeds search the flip from a low previous decision only, over a
    short span round the nominal flip (nominal_flip) with the nominal
    search's resolution, and the half hysteresis of the nominal netlist
    (nominal_flip None) moves it to the middle of the two flips.
    """
    points = []
    if nominal_flip is None:
        from_low = flip(bench, detectors.PRESET_SKEW, "from_low", FLIP_SPAN, FLIP_BISECTIONS, points)
    else:
        span = draws.grid_span(nominal_flip, SEED_SPAN, SEED_SPAN / 2 ** SEED_BISECTIONS)
        from_low = flip(bench, detectors.PRESET_SKEW, "from_low", span, SEED_BISECTIONS, points, SEED_MOVES)
    found = {"flip_low_ps": from_low}
    if nominal_flip is None:
        span = (from_low - NEAR_SPAN, from_low + NEAR_SPAN)
        found["flip_high_ps"] = flip(bench, -detectors.PRESET_SKEW, "from_high", span, NEAR_BISECTIONS, points)
    points += [point(bench, skew, detectors.PRESET_SKEW, "charge") for skew in CHARGE_SKEWS]

    points = sorted({p["skew"]: p for p in points}.values(), key=lambda p: p["error"])
    errors = [p["error"] for p in points]
    found["decision_low_ps"] = draws.decision_point(from_low, points)
    found["width_zero_ps"] = detectors.zero_crossing(errors, [p["up"] - p["dn"] for p in points])
    found["charge_zero_ps"] = detectors.zero_crossing(errors, [p["charge"] for p in points])
    i_up, i_dn, fixed = draws.steering_currents([p["up"] * 1e-12 for p in points],
                                                [p["dn"] * 1e-12 for p in points],
                                                [p["charge"] for p in points])
    centre = min(points, key=lambda p: abs(p["skew"]))
    found.update({"i_up": i_up, "i_dn": i_dn, "fixed_charge": fixed, "overlap_ps": centre["overlap"],
                  "decks": len(points)})
    return found


# ---------------------------------------------------------------------------
# Model from lock
# ---------------------------------------------------------------------------

# The divider never acts while the loop stays in lock, so its fields are
# filled wide (window 1 to 20 GHz, flat free-running rates, ideal duty) as
# in the loop bench's model, and its leg code is only a held level.
LOCK_LEG       = 8


def lock_params(ctx, beside):
    """Model parameters for runs from lock at the corner's own temperature, and what beside returns.

    The ring law, band table and fine span are measured at the corner's
    temperature and serve both temperature ends. Detector parameters,
    the PFD excess and the steering shares come from the model fit's own
    decks. beside runs in the second thread after the flip searches.
    """
    lines = ring.expanded(ctx.netlist)
    kit_path = kit.write(model_fit.KIT_CELLS, ctx.workdir / "kit_cells.spice")
    detector_bench = detectors.Bench(model_fit.folder(ctx, "detectors"), kit_path)
    temp = float(ctx.corner.temp)

    # flip searches, then beside, in a second thread
    with ThreadPoolExecutor(1) as pool:
        decisions = pool.submit(model_fit.bbpd_both, detector_bench)
        other = pool.submit(beside)
        excess, overlap = model_fit.pfd_excess(detector_bench, overlap=True)
        measured = model_fit.ring_end(model_fit.folder(ctx, "ring"), lines, ctx.header, temp)
        current = measured["levels"][model_fit.MID_CODE]["iosc"]
        shares, _ = model_fit.steer_short_run(ctx, current, measured["law"], model_fit.MID_CODE, overlap)
        detector = model_fit.detector_params(*decisions.result())
        other = other.result()
    detector["pfd"].update(excess)

    ends = [str(int(end)) for end in model_fit.TEMP_ENDS]
    corner_ring = model_fit.ring_params(measured)
    params = {
        "corner": ctx.corner.name, "process": ctx.corner.process, "vdd": ctx.corner.vdd,
        "temp": ctx.corner.temp, "temps": [int(end) for end in ends],
        "ring": {end: dict(corner_ring) for end in ends},
        "steer": {"share_up": round(shares["up"], 5), "share_down": round(shares["dn"], 5)},
        **detector,
        "divider": {"leg": LOCK_LEG,
                    "free_ghz": {end: [2.0] * 16 for end in ends},
                    "window_ghz": {end: [1.0, 20.0] for end in ends},
                    "ratio_above": 3},
        "duty": {"14": round(3 / 7, 4), "16": 0.5, "18": round(4 / 9, 4)},
        "source": ("mismatch bench, runs from lock: ring law, band table and fine span at the corner's "
                   "temperature, steering pulses and detector decks of benches/model_fit.py; divider filled wide"),
    }
    return model.check_params(params), other


def seed_params(params, nominal, seed):
    """The fitted parameters moved by the seed's detector and steering shifts."""
    moved = copied(params)
    shift = (seed["decision_ps"] - seed["width_zero_ps"]) - (nominal["decision_ps"] - nominal["width_zero_ps"])
    moved["bbpd"]["offset_ps"] = round(params["bbpd"]["offset_ps"] - shift, 4)
    moved["steer"]["share_up"] = round(params["steer"]["share_up"] * seed["i_up"] / nominal["i_up"], 6)
    moved["steer"]["share_down"] = round(params["steer"]["share_down"] * seed["i_dn"] / nominal["i_dn"], 6)
    return model.check_params(moved)


def copied(params):
    return {key: (dict(value) if isinstance(value, dict) else value) for key, value in params.items()}


def settle_run(params, folder):
    """Settled fine code (fraction included) and phase error of a coarse run from the preset.

    A seed whose offset lies far from the preset can need longer to walk
    there, so a run whose last decisions have not turned is made again twice
    as long, SETTLE_TRIES times at most.
    """
    defaults = model.rtl_defaults()
    tail = slice(-SETTLE_MEAN, None)
    for attempt in range(SETTLE_TRIES):
        cycles = SETTLE_CYCLES * 2 ** attempt
        run = replace(model.preset_run(params, "settle", RATIO, params["temp"], cycles),
                      boost_step=defaults["boost_step"], boost_run=defaults["boost_run"])
        table = model.simulate(params, run, Path(folder) if attempt == 0 else Path(f"{folder}_{cycles}"))
        decisions = (table["v(early)"][tail] > params["vdd"] / 2).astype(int)
        if decisions.min() != decisions.max():
            return run.preset, float(np.mean(table["v(fine)"][tail])), float(np.mean(table["v(eh)"][tail]))
    raise draws.MismatchError(f"{folder}: the decisions of the last {SETTLE_MEAN} of {cycles} cycles never change")


SPUR_COLUMNS = ("time", "v(out)", "v(eh)", "v(early)", "v(fine)")


def spur_run(params, preset, code, error_ps, folder):
    """Reference spur of the model's output, preset at the settled state.

    The run steps at SPUR_STEP throughout and writes every point of its
    last JUDGED_CYCLES cycles, where out is the oscillator's sine.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, _, _, leg = preset
    fine, frac = model.split_code(code)
    defaults = model.rtl_defaults()
    cycles = model.TRACK_EDGE + TRACK_CYCLES + JUDGED_CYCLES
    run = model.Run("spur", RATIO, cycles, params["temp"], preset=(band, fine, frac, leg),
                    boost_step=defaults["boost_step"], boost_run=defaults["boost_run"],
                    lateness=np.full(cycles + 2, -error_ps), start=model.TRACK_EDGE - 0.5, fine_step=True)

    record = (cycles - JUDGED_CYCLES) * model.T_REF
    f_ref = model.F_REF_GHZ * 1e9
    held = model.held_levels(run)
    # The preset run's fine ceiling is replaced by SPUR_STEP, and the
    # truncation tolerance stays the coarse one that the spur was read at.
    deck_path = model.write_deck(params, run, folder, t_max=f"{SPUR_STEP:.3e}", t_sample=f"{record:.6e}",
                                 interpolate=0, truncation=model.XTRTOL)
    deck = deck_path.read_text()
    edits = [(".tran {t_ref} {t_stop} {t_sample} {t_max} uic",
              f"Bout out 0 V = sin(2*pi*{RATIO}*({f_ref:.6e}*time - v(phi)*1e-12*{f_ref:.6e}))\n"
              ".tran {t_ref} {t_stop} {t_sample} {t_max} uic"),
             ("\nsave v(eh)", "\nsave v(out) v(eh)")]
    for old, new in edits:
        if deck.count(old) != 1:
            raise sim.SimError(f"{model.DECK}: {old.strip()!r} is not found once")
        deck = deck.replace(old, new)
    deck, count = re.subn(r"^wrdata model_edges\.txt .*$", "wrdata model_edges.txt " + " ".join(SPUR_COLUMNS[1:]),
                          deck, flags=re.MULTILINE)
    if count != 1:
        raise sim.SimError(f"{model.DECK}: no single wrdata line")
    deck_path.write_text(deck)

    table_file = folder / "model_edges.txt"
    table_file.unlink(missing_ok=True)
    code_exit, log = sim.ngspice("loop_model.sp", folder)
    (folder / "loop_model.log").write_text(log)
    hits = sim.log_errors(log)
    if code_exit != 0 or hits or not table_file.exists():
        raise sim.SimError(f"spur run: ngspice exit {code_exit}, {hits[:3]}; see {folder / 'loop_model.log'}")
    model.check_held(folder / "held_outputs.txt", held, run.start * model.T_REF)
    table = wrdata.read_columns(table_file, SPUR_COLUMNS)
    spur = measure.spur_dbc(table["time"], table["v(out)"], RATIO * f_ref, f_ref)
    return spur, table


# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------

class Seeded:
    """Header, netlist and kit cells of one seed, drawn once for all its decks."""

    def __init__(self, ctx, lines, seed):
        self.seed = seed
        self.folder = ctx.workdir / ("nominal" if seed is None else f"seed{seed:03d}")
        self.folder.mkdir(parents=True, exist_ok=True)
        _, copies = draws.instance_copies(deck_lines([], 0.7, 0.0, 0.0), KIT_CELLS)
        kit_lines = draws.kit_text(copies).splitlines()
        self.devices = 0
        if seed is not None:
            rng = random.Random(SEED_BASE + seed)
            lines, cell_draws = draws.with_mismatch(lines, rng, SIGMA_ONE_FIN)
            kit_lines, kit_draws = draws.with_mismatch(kit_lines, rng, SIGMA_ONE_FIN)
            self.devices = len(cell_draws) + len(kit_draws)
        self.netlist = self.folder / "cells_mismatch.spice"
        self.netlist.write_text("\n".join(lines) + "\n")
        kit_path = self.folder / "kit_cells.spice"
        kit_path.write_text("\n".join(kit_lines) + "\n")
        self.ctx = dataclasses.replace(ctx, workdir=self.folder, netlist=self.netlist)
        self.bench = detectors.Bench(self.ctx, kit_path)
        self.lines = lines


def fine_dnl(seeded):
    """Worst DNL of the fine DAC from its leg currents at one all-on point.

    A walk of 512 codes for each seed costs far more than the 5 minutes
    the bench may take, and the legs add in the mirror's input, so the
    transfer is summed from the leg currents as the DAC bench does.
    """
    found = dac.point(seeded.ctx, seeded.folder, dac.LOW_BAND, dac.FINE_CODES - 1, netlist=seeded.netlist)
    dnl, inl = dac.linearity(dac.summed_transfer(found))
    return dnl, inl


def one_seed(ctx, lines, params, nominal, seed):
    seeded = Seeded(ctx, lines, seed)
    found = detector_figures(seeded.bench, nominal["flip_low_ps"])
    found["decision_ps"] = found["decision_low_ps"] + nominal["half_hysteresis_ps"]
    found["static_offset_ps"] = draws.static_offset_ps(found["decision_ps"], found["charge_zero_ps"])
    found["steer_mismatch_pct"] = 200 * (found["i_up"] - found["i_dn"]) / (found["i_up"] + found["i_dn"])
    found["overlap_mismatch_ps"] = draws.overlap_mismatch_ps(found["i_up"], found["i_dn"], found["overlap_ps"])
    found["fine_dnl_lsb"], found["fine_inl_lsb"] = fine_dnl(seeded)

    moved = seed_params(params, nominal, found)
    found["model_offset_ps"] = moved["bbpd"]["offset_ps"]
    found["share_up"], found["share_down"] = moved["steer"]["share_up"], moved["steer"]["share_down"]
    preset, code, error = settle_run(moved, seeded.folder / "model_settle")
    found["settled_code"], found["settled_error_ps"] = code, error
    found["spur_dbc"], _ = spur_run(moved, preset, code, error, seeded.folder / "model_spur")
    found["devices"] = seeded.devices
    return seed, found


def nominal_figures(ctx, lines):
    found = detector_figures(Seeded(ctx, lines, None).bench)
    found["half_hysteresis_ps"] = (found["flip_high_ps"] - found["flip_low_ps"]) / 2
    found["decision_ps"] = found["decision_low_ps"] + found["half_hysteresis_ps"]
    return found


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

SEED_COLUMNS = (("static_offset_ps", "offset (ps)", "+.2f"), ("steer_mismatch_pct", "up-dn (%)", "+.2f"),
                ("overlap_mismatch_ps", "over ovl (ps)", "+.3f"), ("fine_dnl_lsb", "DNL (LSB)", "+.3f"),
                ("fine_inl_lsb", "INL (LSB)", ".3f"), ("model_offset_ps", "model off (ps)", "+.2f"),
                ("settled_error_ps", "settled (ps)", "+.2f"), ("spur_dbc", "spur (dBc)", ".1f"))


def main():
    parser = argparse.ArgumentParser(description="seeded threshold mismatch at one corner")
    sim.corner_arguments(parser)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--workdir", type=Path, help="run folder, build/mismatch/CORNER by default")
    args = parser.parse_args()

    ctx = sim.bench_context(args, "mismatch", blocks=sim.cells(), workdir=args.workdir)
    lines = dac.expanded_netlist(ctx.netlist)
    for cell in ("bias", "band_dac", "fine_dac", "steer", "pfd", "bbpd", "ring"):
        if not dac.has_subckt(lines, cell):
            raise sim.SimError(f"netlist has no {cell}")

    # corner parameters and nominal detector figures, once
    params, nominal = lock_params(model_fit.folder(ctx, "fit"), lambda: nominal_figures(ctx, lines))
    cpu_fit = sim.cpu_seconds()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(lambda seed: one_seed(ctx, lines, params, nominal, seed), range(args.seeds)))

    print(f"# corner {ctx.corner.name}, {args.seeds} seeds from {SEED_BASE}, sigma {1e3 * SIGMA_ONE_FIN:g} mV"
          f" for one fin over the root of nfin, {results[0]['devices']} devices drawn a seed")
    print(f"# nominal: decision {nominal['decision_ps']:+.2f} ps, PFD width zero {nominal['width_zero_ps']:+.2f} ps,"
          f" charge zero {nominal['charge_zero_ps']:+.2f} ps, hysteresis {2 * nominal['half_hysteresis_ps']:.2f} ps,"
          f" up {1e6 * nominal['i_up']:.2f} uA, dn {1e6 * nominal['i_dn']:.2f} uA, overlap {nominal['overlap_ps']:.1f} ps")
    print(f"# fit: bbpd offset {params['bbpd']['offset_ps']:+.3f} ps, shares {params['steer']['share_up']:.4f} up,"
          f" {params['steer']['share_down']:.4f} down, overlap {params['pfd']['overlap_ps']:.2f} ps")
    print("# seed  " + "  ".join(f"{label:>14}" for _, label, _ in SEED_COLUMNS))
    for seed, found in sorted(results.items()):
        print(f"# {seed:4d}  " + "  ".join(format(found[key], form).rjust(14) for key, _, form in SEED_COLUMNS))

    worst = draws.worst_seeds(results)
    print(f"# worst spur at seed {worst['spur_dbc'][0]}, worst DNL at seed {worst['fine_dnl_lsb'][0]}")
    print(f"spur_dbc = {worst['spur_dbc'][1]:.2f}")
    print(f"fine_dnl_lsb = {worst['fine_dnl_lsb'][1]:.4f}")
    print(f"cpu_fit_s = {cpu_fit:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, detectors.BenchError, draws.MismatchError, model_fit.FitRunError,
            wrdata.WrdataError, ValueError, KeyError) as exc:
        print(f"mismatch bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
