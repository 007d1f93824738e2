# ---------------------------------------------------------------------------
# steer.py    proportional share of the steering source
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring
from watchlock import kit, rawfile, sim, steering
from watchlock import measure as waveform

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# Codes at the ends of the control range, 5.6 and 7.2 GHz at the corner's own
# temperature. The 7.2 GHz codes are the loop bench's presets. The 5.6 GHz
# codes come from the ring bench's mid-code frequencies (tt from the drift
# points of the run at -40 C, ss from the run at 125 C, ff from the run at
# -40 C) with the fine span of 0.30 I_band.
CODES = {"tt": {"low": (14, 234), "high": (22, 274)},
         "ss": {"low": (12, 263), "high": (22, 243)},
         "ff": {"low": (13, 225), "high": (22, 193)}}

MEASURED     = 1.40e-9     # reference edge of the measured cycle, first phase
PHASES       = 4           # measured cycle placed at quarters of a ring period
END_GHZ      = {"low": 5.6, "high": 7.2}
CEILINGS     = (ring.STEP_CEILING, ring.STEP_CEILING / 2)
SHIFT_FROM   = 2.40e-9     # ring edges averaged from here, ctl settled
CHARGE_SPAN  = (-0.2e-9, 0.8e-9)   # steered charge integrated around the measured edge
ERRORS_PS    = (20, 50)
DRIFT_LIMIT  = 0.05e-12    # s, shift change over the averaged edges
WORKERS      = 2

KIT_CELLS    = ["INVx2_ASAP7_75t_R"]
QUIET        = "quiet"     # no edge in the measured cycle


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

STATIC = re.compile(r"^static\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


def case_label(error):
    if error == QUIET:
        return QUIET
    return f"{'p' if error >= 0 else 'm'}{abs(error) * 1e12:03.0f}"


def run_testbench(ctx, name, testbench, params, kit_path=None):
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    includes = {"header.spice": ctx.header, "cells.spice": ctx.netlist}
    if kit_path:
        includes["kit_cells.spice"] = kit_path
    deck = sim.testbench(testbench, folder, includes, params, deck=f"{name}.sp")
    return sim.run(deck), folder


def static_run(ctx, end, code):
    log, _ = run_testbench(ctx, f"{end}_static", "steer_static", {"band": code[0], "fine": code[1]})
    found = {m.group(1): [float(m.group(k)) for k in (2, 3, 4, 5)] for m in STATIC.finditer(log)}
    missing = [name for name in ("none", "up", "dn") if name not in found]
    if missing:
        raise sim.SimError(f"{end} static deck: no operating point for {missing}")
    shares = steering.static_shares(found["none"][0], found["up"][0], found["dn"][0])
    # the steered current over the diode current of the same point, the mirror ratio itself
    source = {f"source_{way}": steering.mirror_ratio(found[way][3], found[way][0]) for way in steering.DIRECTIONS}
    return {"iosc": found["none"][0], "ctl": found["none"][1], "ctlp": found["none"][2], **shares, **source}


def pulse_run(ctx, kit_path, end, code, error, ceiling, phase):
    """Clock edges, the measured error and the charge steered into ctl, for one case."""
    measured = MEASURED + phase / (PHASES * END_GHZ[end] * 1e9)
    name = f"{end}_{case_label(error)}_q{phase}_{ceiling * 1e12:.1f}ps".replace(".", "p")
    params = {"band": code[0], "fine": code[1], "measured": repr(measured), "ceiling": repr(ceiling),
              "error": repr(0.0 if error == QUIET else error), "quiet": int(error == QUIET)}
    _, folder = run_testbench(ctx, name, "steer_pulse", params, kit_path)
    plot = rawfile.read_plot(folder / "pulse.raw", "transient")
    half = ctx.corner.vdd / 2
    t = plot.axis
    edges = waveform.crossings(t, plot["v(clk)"], half, "rise", hysteresis=0.2 * ctx.corner.vdd)

    window = (t >= measured + CHARGE_SPAN[0]) & (t <= measured + CHARGE_SPAN[1])
    current = plot["i(vsteer_i)"]
    charge = float(np.trapezoid(current[window], t[window]))
    result = {"edges": edges, "charge": charge}
    if error != QUIET:
        after = measured - 0.2e-9
        ref = waveform.crossings(t[t > after], plot["v(ref)"][t > after], half, "rise")
        div = waveform.crossings(t[t > after], plot["v(div)"][t > after], half, "rise")
        if len(ref) != 1 or len(div) != 1:
            raise sim.SimError(f"{end} {case_label(error)}: {len(ref)} ref and {len(div)} div edges in the measured cycle")
        result["error"] = float(div[0] - ref[0])
    return result


def end_figures(end, static, runs):
    """Beta, charge share and settling of every case at one end of the range.

    runs maps (error, phase) to a run. Each phase's cases are taken against
    that phase's zero-error run, and beta is the mean over the phases.
    """
    phases = sorted({phase for _, phase in runs})
    base = runs[(0.0, 0)]
    figures = {f"ctl_{end}_v": static["ctl"], f"iosc_{end}_ua": static["iosc"] * 1e6,
               f"share_up_static_{end}": static["up"], f"share_dn_static_{end}": static["dn"],
               f"source_up_{end}": static["source_up"], f"source_dn_{end}": static["source_dn"],
               f"f_{end}_ghz": 1e-9 / float(np.median(np.diff(base["edges"][base["edges"] > SHIFT_FROM])))}
    betas, drifts = {}, []
    for error in sorted({error for error, _ in runs if error not in (0.0, QUIET)}):
        values, shares = [], []
        for phase in phases:
            run, zero = runs[(error, phase)], runs[(0.0, phase)]
            shift, drift = steering.edge_shift(zero["edges"], run["edges"], SHIFT_FROM)
            values.append(steering.beta(shift, run["error"]))
            shares.append(steering.charge_share(run["charge"], zero["charge"], run["error"], static["iosc"]))
            drifts.append(abs(drift))
        way = steering.direction(error)
        size = f"{abs(error) * 1e12:.0f}"
        mean, spread = steering.over_phases(values)
        betas[(end, size, way)] = mean
        figures[f"beta_{way}_{size}ps_{end}"] = mean
        figures[f"beta_{way}_{size}ps_{end}_spread_pct"] = 100 * spread
        figures[f"share_{way}_{size}ps_{end}"] = steering.over_phases(shares)[0]
        figures[f"error_{way}_{size}ps_{end}"] = runs[(error, 0)]["error"] * 1e12

    # edge advance and net charge of one zero-error cycle, against none
    quiet = runs[(QUIET, 0)]
    shift, drift = steering.edge_shift(quiet["edges"], base["edges"], SHIFT_FROM)
    drifts.append(abs(drift))
    ip = static["iosc"] * (static["up"] + static["dn"]) / 2
    figures[f"zero_cycle_shift_{end}_ps"] = shift * 1e12
    figures[f"zero_cycle_ip_{end}_ps"] = (base["charge"] - quiet["charge"]) / ip * 1e12
    figures[f"drift_{end}_ps"] = max(drifts) * 1e12
    return figures, betas


def main():
    parser = argparse.ArgumentParser(description="steering source driven by the PFD at both ends of the control range")
    sim.corner_arguments(parser)
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--steer", type=Path, help="a candidate steering netlist in place of circuits/steer.sp")
    parser.add_argument("--workdir", type=Path, help="run folder, default build/steer/<corner>")
    parser.add_argument("--half-ceiling", action="store_true",
                        help="start every end at half the step ceiling, where the full one is known to stop")
    args = parser.parse_args()

    ctx = sim.bench_context(args, "steer", workdir=args.workdir)
    if args.steer is not None:
        if ctx.under_signoff:
            raise sim.SimError("a candidate steering netlist can't replace the signed-off one")
        cells = ctx.netlist.read_text().replace(str(sim.CIRCUITS / "steer.sp"), str(args.steer.resolve()))
        if str(args.steer.resolve()) not in cells:
            raise sim.SimError(f"no steering cell to replace in {ctx.netlist}")
        ctx.netlist.write_text(cells)
    if ctx.corner.name not in CODES:
        raise sim.SimError(f"no control-range codes for corner {ctx.corner.name}")
    kit_path = kit.write(KIT_CELLS, ctx.workdir / "kit_cells.spice")
    errors = [0.0] + [sign * size * 1e-12 for size in ERRORS_PS for sign in (1, -1)]
    cases = [(QUIET, 0)] + [(error, phase) for phase in range(PHASES) for error in errors]

    # Every case of an end runs at one step ceiling, since edges compared
    # across ceilings would carry the ceiling's own frequency error. An end
    # with a run stopped by a time step too small (met at ff, -40 C) is run
    # again whole at half the ceiling.
    ends = CODES[ctx.corner.name]
    ceilings = {end: int(args.half_ceiling) for end in ends}
    pulses = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        statics = {end: pool.submit(static_run, ctx, end, code) for end, code in ends.items()}
        while len(pulses) < len(ends):
            jobs = {end: {case: pool.submit(pulse_run, ctx, kit_path, end, ends[end], case[0],
                                            CEILINGS[ceilings[end]], case[1]) for case in cases}
                    for end in ends if end not in pulses}
            for end, end_jobs in jobs.items():
                try:
                    pulses[end] = {case: job.result() for case, job in end_jobs.items()}
                except sim.SimError as failure:
                    if "Timestep too small" not in str(failure) or ceilings[end] + 1 == len(CEILINGS):
                        raise
                    ceilings[end] += 1
        statics = {end: job.result() for end, job in statics.items()}

    figures, betas = {}, {}
    for end in ends:
        end_values, end_betas = end_figures(end, statics[end], pulses[end])
        end_values[f"ceiling_{end}_ps"] = CEILINGS[ceilings[end]] * 1e12
        figures.update(end_values)
        betas.update(end_betas)
    worst = steering.summary(betas)

    print(f"corner {ctx.corner.name}: {ctx.corner.process} {ctx.corner.vdd} V {ctx.corner.temp} C")
    for end, code in CODES[ctx.corner.name].items():
        print(f"# {end} end: band {code[0]}, fine {code[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"beta_min = {worst['beta_min']:.4g}")
    print(f"beta_max = {worst['beta_max']:.4g}")
    print(f"beta_mismatch_pct = {100 * worst['mismatch']:.4g}")
    print(f"# smallest {worst['beta_min_case']}, largest {worst['beta_max_case']}, "
          f"widest up and dn gap {worst['mismatch_case']}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    drift = max(value for name, value in figures.items() if name.startswith("drift_"))
    if drift > DRIFT_LIMIT * 1e12:
        print(f"edge shift still moving by {drift:.3g} ps over the averaged edges", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, steering.SteeringError, rawfile.RawfileError, KeyError, ValueError) as exc:
        print(f"steer bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
