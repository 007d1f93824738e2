# ---------------------------------------------------------------------------
# model_fit.py    block measurements for the phase-domain model
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detectors
import divider
import ring
from watchlock import fit, kit, rawfile, sim
from watchlock import measure as waveform

TEMP_ENDS       = (-40.0, 125.0)
CURVE_TEMPS     = (-10.0, 25.0, 60.0, 95.0)   # the ring's mid codes between the ends
WORKERS         = 2

LAW_POINTS      = 7
LAW_MARGIN      = 0.03
SPAN_BAND       = 16
MID_CODE        = ring.MID_CODE

FIRST_EDGE      = 0.45e-9   # ring edges before this are left out
STEER_GUARD     = 0.50e-9   # edges left out after each pulse while ctl settles
STEER_CEILINGS  = (ring.STEP_CEILING, ring.STEP_CEILING / 2)
SHORT_EXTRAS    = (2e-12, 6e-12, 10e-12)   # longer pulse past the overlap, as near lock
SHORT_START     = 1.00e-9
SHORT_SPACING   = 1.25e-9

EXCESS_PS       = 50.0         # skew each side for the PFD's large-error excess
BBPD_SPAN       = (-3.0, 3.0)  # ps, its middle gives the PFD's zero-skew point
BISECTIONS      = 5
BBPD_NEAR       = 1.5          # ps each side of the first flip, for the second
NEAR_BISECTIONS = 4
BBPD_WIDEN      = 3            # spans tried beyond the first each way

LEG_SAMPLES     = (0, 7, 15)
CODE_GUESS      = {0: 1.0, 7: 1.4, 15: 1.7}   # stop-time guess over the code 0 rate
FIRST_GUESS     = {-40.0: (2.5e9, 1.9e9), 125.0: (1.9e9, 1.5e9)}   # code 0 at tt and ff, then at ss
CAL_TARGET      = divider.CAL_TARGET * 8 * divider.REF_CLOCK / divider.CAL_CYCLES
CHIRP_SETTLE    = 6         # input cycles at the start rate
CHIRP_LOW       = (5.3e9, 2.6e9, 0.04)   # start, stop, rate change a cycle
CHIRP_HIGH      = (7.6e9, 13.5e9, 0.025)

DUTY_INPUT      = 3.6e9
DUTY_SETTLE     = 10
DUTY_PERIODS    = 1
DUTY_STEPS      = 80        # 50 stopped the kit drivers at tt and at ff with a time step too small
RATIOS          = {14: (1, 0), 16: (0, 0), 18: (0, 1)}

KIT_CELLS       = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R"]


class FitRunError(RuntimeError):
    pass


def tag(temp):
    return f"{temp:+.0f}"


def folder(ctx, name):
    path = ctx.workdir / name
    path.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(ctx, workdir=path)


# ---------------------------------------------------------------------------
# Ring law and band table
# ---------------------------------------------------------------------------

def ring_end(ctx, lines, header, temp):
    """Band currents, fine span and the replica law at one temperature."""
    codes = [(band, 0) for band in range(ring.BANDS)] + [(SPAN_BAND, ring.FINE_TOP), MID_CODE,
                                                         (ring.BANDS - 1, ring.FINE_TOP)]
    levels = ring.levels_at(ctx, f"levels_{tag(temp)}", header, lines, codes)
    low = levels[(0, 0)]["iosc"] * (1 - LAW_MARGIN)
    high = levels[(ring.BANDS - 1, ring.FINE_TOP)]["iosc"] * (1 + LAW_MARGIN)
    currents = list(np.geomspace(high, low, LAW_POINTS))
    points = replica_law(ctx, lines, header, currents, f"law_{tag(temp)}")
    return {"levels": levels, "law": points}


def replica_law(ctx, lines, header, currents, name):
    text = ring.replica_deck(ring.circuit_text(header, ctx.netlist, lines, "replica"), currents, ctx.corner.vdd)
    log, deck = ring.run_deck(ctx, name, text)
    points = sorted(ring.replica_results(log, len(currents), deck))
    fit.law([i for i, _ in points], [f for _, f in points])
    return points


def ring_mids(ctx, lines, header, temp):
    """Ring frequency (Hz) at the mid code of every band, from the control currents and a law around them."""
    codes = [(band, ring.FINE_MID) for band in range(ring.BANDS)]
    levels = ring.levels_at(ctx, f"mids_{tag(temp)}", header, lines, codes)
    currents = [levels[code]["iosc"] for code in codes]
    span = list(np.geomspace(max(currents) * (1 + LAW_MARGIN), min(currents) * (1 - LAW_MARGIN), LAW_POINTS))
    points = replica_law(ctx, lines, header, span, f"law_mids_{tag(temp)}")
    law_i, law_f = [i for i, _ in points], [f for _, f in points]
    return [fit.law_frequency(law_i, law_f, current) for current in currents]


def ring_params(end):
    levels, points = end["levels"], end["law"]
    return {"law_ua": [round(i * 1e6, 4) for i, _ in points],
            "law_ghz": [round(f / 1e9, 5) for _, f in points],
            "band_ua": [round(levels[(band, 0)]["iosc"] * 1e6, 4) for band in range(ring.BANDS)],
            "fine_span": round(fit.fine_span(levels[(SPAN_BAND, 0)]["iosc"],
                                             levels[(SPAN_BAND, ring.FINE_TOP)]["iosc"]), 5)}


def corner_law(ctx, lines):
    """I(16, 256) and a short law around it at the corner's temperature, when that is no end."""
    levels = ring.levels_at(ctx, "levels_corner", ctx.header, lines, [MID_CODE])
    current = levels[MID_CODE]["iosc"]
    points = replica_law(ctx, lines, ctx.header, [current * 1.2, current, current / 1.2], "law_corner")
    return current, points


# ---------------------------------------------------------------------------
# Steering share
# ---------------------------------------------------------------------------

# The DACs feed ctl in the steering testbenches, as in the loop. Their output
# current rises as a dn pulse pulls ctl down, which takes 8 to 19 % off the
# share that an ideal control current gives (tt to ss, 100 ps pulses at the
# loop's preset code).
def short_pulses():
    """(side, extra) of each PFD-like pulse pair: both sources for the overlap,
    the side's own one longer by extra and rising first, and both falling together."""
    pairs = [(side, extra) for extra in SHORT_EXTRAS for side in ("up", "dn")]
    return [("up", 0.0)] + pairs


def short_params(overlap):
    """Rise times of up and dn and the common fall of each pair in short_pulses, and each pair's start.

    The times keep six digits, as the pulse sources always have.
    """
    params, starts = {}, []
    for index, (side, extra) in enumerate(short_pulses()):
        start = SHORT_START + index * SHORT_SPACING
        for name in ("up", "dn"):
            params[f"{name}_on{index}"] = f"{start if name == side else start + extra:.6g}"
        params[f"off{index}"] = f"{start + overlap + extra:.6g}"
        starts.append(start)
    params["stop"] = f"{starts[-1] + SHORT_SPACING:.4g}"
    return params, starts


def steer_testbench(ctx, name, code, params):
    includes = {"header.spice": ctx.header, "cells.spice": ctx.netlist}
    return sim.testbench(name, ctx.workdir, includes, {"band": code[0], "fine": code[1], **params})


def pulse_pairs(plot, vdd, count):
    """(start, stop) of every up and dn pulse, count of each."""
    found = {}
    for node in ("up", "dn"):
        rises = waveform.crossings(plot.axis, plot[f"v({node})"], vdd / 2, "rise")
        falls = waveform.crossings(plot.axis, plot[f"v({node})"], vdd / 2, "fall")
        if len(rises) != count or len(falls) != count or np.any(falls <= rises):
            raise FitRunError(f"steering input {node}: {len(rises)} rises and {len(falls)} falls, "
                              f"not {count} pulses")
        found[node] = list(zip(rises, falls))
    return found


def run_at_ceilings(make_deck):
    """Run the deck that make_deck writes at each of STEER_CEILINGS until one ends; return that ceiling.

    A run that stops with a time step too small is repeated at half the
    ceiling, as the ring bench does (met at ff and -40 C).
    """
    for ceiling in STEER_CEILINGS:
        try:
            sim.run(make_deck(ceiling))
            return ceiling
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or ceiling == STEER_CEILINGS[-1]:
                raise
    raise AssertionError("STEER_CEILINGS is empty")


def steer_short_run(ctx, current, points, code, overlap):
    """Shares from pulse pairs of the overlap plus SHORT_EXTRAS, as the PFD makes them near lock.

    The slope of the edge shift against the extra width, each side on a line
    of its own, gives that side's share, and the pair with no extra width the
    shift of the overlap alone.
    """
    ctx = folder(ctx, "steer_short")
    params, _ = short_params(overlap)
    ceiling = run_at_ceilings(lambda ceiling: steer_testbench(ctx, "steer_pairs", code,
                                                              {**params, "ceiling": f"{ceiling:.3g}"}))
    plot = rawfile.read_plot(ctx.workdir / "steer_pairs.raw", "transient")
    vdd = ctx.corner.vdd

    pulses = short_pulses()
    pairs = pulse_pairs(plot, vdd, len(pulses))
    edges = waveform.crossings(plot.axis, plot["v(clk)"], vdd / 2, "rise", hysteresis=0.2 * vdd)
    edges = edges[edges > FIRST_EDGE]
    guards = [(min(up[0], dn[0]) - 20e-12, max(up[1], dn[1]) + STEER_GUARD)
              for up, dn in zip(pairs["up"], pairs["dn"])]
    steps = fit.edge_steps(edges, guards)
    up_widths = [stop - start for start, stop in pairs["up"]]
    dn_widths = [stop - start for start, stop in pairs["dn"]]
    overlaps = [min(up[1], dn[1]) - max(up[0], dn[0]) for up, dn in zip(pairs["up"], pairs["dn"])]
    # Each side on its own line: a shared intercept tilted the dn slope by 7 %
    # at tt, because a lone pulse's first picoseconds move the edge more than
    # its slope says (doc/failures.rst, F45).
    starts, slopes = fit.lead_slopes(up_widths, dn_widths, steps)

    currents = [i for i, _ in points]
    freqs = [f for _, f in points]
    shares = {side: fit.steer_share(slopes[side], 1.0, currents, freqs, current, side)
              for side in ("up", "dn")}
    alone = [step for up, dn, step in zip(up_widths, dn_widths, steps) if abs(up - dn) <= fit.LEAD_FLOOR]
    if len(alone) != 1:
        raise FitRunError(f"steering pairs: {len(alone)} pairs with no lead, not one")
    detail = {"short_overlap_ps": float(np.mean(overlaps)) * 1e12,
              "short_overlap_shift_ps": alone[0] * 1e12,
              "short_up_start_ps": starts["up"] * 1e12, "short_dn_start_ps": starts["dn"] * 1e12,
              "short_up_slope": slopes["up"], "short_dn_slope": slopes["dn"],
              "steer_short_ceiling_ps": ceiling * 1e12}
    detail.update({f"short_lead_{k}_ps": (up - dn) * 1e12 for k, (up, dn) in enumerate(zip(up_widths, dn_widths))})
    detail.update({f"short_step_{k}_ps": step * 1e12 for k, step in enumerate(steps)})
    detail.update({f"share_static_{name}": value for name, value in static_shares(ctx, code).items()})
    return shares, detail


def static_shares(ctx, code):
    """Control diode current with up, then dn, held high, for a check of the share."""
    deck = steer_testbench(ctx, "steer_pairs_static", code, {})
    found = dict(re.findall(r"^static\s+(\w+)\s+(\S+)", sim.run(deck), re.MULTILINE))
    try:
        values = {name: float(found[name]) for name in ("none", "up", "dn")}
    except (KeyError, ValueError) as error:
        raise FitRunError(f"static steering deck: no diode current for {error}") from error
    if not all(math.isfinite(v) and v > 0 for v in values.values()):
        raise FitRunError(f"static steering deck: diode currents {values}")
    return {"up": values["up"] / values["none"] - 1, "dn": 1 - values["dn"] / values["none"]}


# ---------------------------------------------------------------------------
# Detectors
# ---------------------------------------------------------------------------

def bbpd_search(bench, preset, name, span, bisections):
    """Skew at which the decision flips from one previous decision, and every point tried.

    An end of span is tried only if the search never left it. A flip
    outside the span is searched again in the span's width beyond that end,
    at most BBPD_WIDEN times, since doubled wire loads move it past 3 ps
    at ss; the search then fails.
    """
    points = []

    def early(skew):
        result = detectors.sweep_point(bench, skew, preset, name)
        points.append(result)
        return result["early"]

    width = span[1] - span[0]
    for _ in range(BBPD_WIDEN + 1):
        low, high = span
        for _ in range(bisections):
            middle = (low + high) / 2
            if early(middle):
                low = middle
            else:
                high = middle
        if low == span[0] and not early(low):
            span = (span[0] - width, span[0])
        elif high == span[1] and early(high):
            span = (span[1], span[1] + width)
        else:
            return (low + high) / 2, points
    raise FitRunError(f"bbpd ({name}) does not flip within {BBPD_WIDEN} spans of {width:g} ps beyond"
                      f" the first, last span {span[0]:g} to {span[1]:g} ps")


def bbpd_both(bench):
    """Both flips, the one from a high decision searched close to the one from a low decision."""
    from_low = bbpd_search(bench, detectors.PRESET_SKEW, "from_low", BBPD_SPAN, BISECTIONS)
    span = (from_low[0] - BBPD_NEAR, from_low[0] + BBPD_NEAR)
    from_high = bbpd_search(bench, -detectors.PRESET_SKEW, "from_high", span, NEAR_BISECTIONS)
    return from_low, from_high


def pfd_excess(bench, overlap=False):
    """Long pulse less the error, from one deck each side at EXCESS_PS of skew.

    With overlap, the mean overlap of both decks (s) is returned as well.
    """
    points = [detectors.sweep_point(bench, skew, tag="excess") for skew in (-EXCESS_PS, EXCESS_PS)]
    early, late = fit.pfd_excess([p["error"] for p in points], [p["up"] - p["dn"] for p in points])
    excess = {"excess_early_ps": round(early, 3), "excess_late_ps": round(late, 3)}
    if not overlap:
        return excess
    return excess, float(np.mean([p["overlap"] for p in points])) * 1e-12


def detector_params(from_low, from_high):
    (flip_low, points_low), (flip_high, points_high) = from_low, from_high
    points = sorted({p["skew"]: p for p in points_high + points_low}.values(), key=lambda p: p["error"])
    shift = float(np.mean([p["error"] - p["skew"] for p in points]))
    centre = [p for p in points if p["skew"] == 0]
    if not centre:
        raise FitRunError("the detector decks hold no zero-skew point")
    gain = fit.pfd_gain([p["error"] for p in points], [p["up"] - p["dn"] for p in points])
    decision = (flip_low + flip_high) / 2 + shift
    return {"pfd": {"overlap_ps": round(centre[0]["overlap"], 3), "gain_zero": round(gain, 4)},
            "bbpd": {"offset_ps": round(-decision, 3),
                     "hysteresis_ps": round(abs(flip_low - flip_high), 3)}}


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def leg_rates(bench, header, temp):
    """Free-running rates at LEG_SAMPLES."""
    # A stop time from too high a guess leaves too few edges, and that run
    # is repeated from the lower guess.
    fast, slow = FIRST_GUESS[temp]
    try:
        measured = {0: bench.free_rate(header, 0, fast)}
    except divider.BenchError:
        measured = {0: bench.free_rate(header, 0, slow)}
    for code in LEG_SAMPLES[1:]:
        measured[code] = bench.free_rate(header, code, CODE_GUESS[code] * measured[0])
    return measured


def trim(bench, header, estimate, measured=None):
    """Leg code by the start-up rule, measuring the codes on each side of the target.

    estimate holds a rate for every code, to start the search near the target.
    """
    measured = dict(measured or {})
    rates = lambda: [measured.get(k, estimate[k]) for k in range(divider.LEG_CODES)]
    first = next((k for k, rate in enumerate(rates()) if rate >= CAL_TARGET), divider.LEG_CODES - 1)
    for _ in range(divider.LEG_CODES):
        first = min(max(first, 1), divider.LEG_CODES - 1)
        for code in (first - 1, first):
            if code not in measured:
                measured[code] = bench.free_rate(header, code, 0.9 * estimate[code])
        if measured[first] < CAL_TARGET and first < divider.LEG_CODES - 1:
            first += 1
        elif measured[first - 1] >= CAL_TARGET and first > 1:
            first -= 1
        else:
            return fit.trim_code(measured, CAL_TARGET), measured
    raise FitRunError("trim search did not settle")


def chirp_edge(bench, header, code, start, stop, rate):
    """Edge of the window met by a sine held at start for CHIRP_SETTLE cycles and then swept toward stop.

    The phase over the sweep is -ln(1 - c f0 t) / c, which changes the rate by
    the share c (rate) every cycle.
    """
    vdd = bench.vdd
    step = rate if stop > start else -rate
    hold = CHIRP_SETTLE / start
    end = hold + (1 - start / stop) / (step * start)
    tstep = min(1 / max(start, stop) / divider.STEPS_A_CYCLE, divider.MAX_STEP)
    params = {"leg_code": code, "start": f"{start:.6e}", "step": step, "slope": f"{step * start:.6e}",
              "hold": f"{hold:.6e}", "tstep": f"{tstep:.4e}", "tstop": f"{end:.4e}"}
    plot = bench.testbench("divider_chirp", header, params, "chirp")
    clk = divider.rising_edges(plot, "clk", vdd)
    dout = divider.rising_edges(plot, "dout", vdd)
    return fit.chirp_edge(clk, dout, 0.5 * hold)


def window_end(bench, header, code):
    low, below = chirp_edge(bench, header, code, *CHIRP_LOW)
    high, above = chirp_edge(bench, header, code, *CHIRP_HIGH)
    return {"low": low, "high": high, "below": below, "above": above}


def duty_run(bench):
    vdd = bench.vdd
    stop = (DUTY_SETTLE + 9 * (DUTY_PERIODS + 1) + 1) / DUTY_INPUT
    step = 1 / DUTY_INPUT / DUTY_STEPS
    params = {"frequency": f"{DUTY_INPUT:.6e}", "tstep": f"{step:.4e}", "tstop": f"{stop:.4e}"}
    plot = bench.testbench("divider_duty", bench.ctx.header, params, "duty")

    duty = {}
    start = DUTY_SETTLE / DUTY_INPUT
    for n in RATIOS:
        inside = plot.axis >= start
        value = waveform.duty_cycle(plot.axis[inside], plot[f"v(dclk{n})"][inside], vdd / 2)
        rises = waveform.crossings(plot.axis[inside], plot[f"v(dclk{n})"][inside], vdd / 2, "rise")
        ratio = round(DUTY_INPUT * float(np.mean(np.diff(rises))))
        if ratio != n // 2:
            raise FitRunError(f"counter at N = {n} divides by {ratio}, not {n // 2}")
        duty[str(n)] = round(value, 4)
    return duty


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure_corner(ctx):
    """Parameters as the model's JSON schema, and further figures to print."""
    cpu_start = sim.cpu_seconds()
    lines = ring.expanded(ctx.netlist)
    kit_path = kit.write(KIT_CELLS, ctx.workdir / "kit_cells.spice")
    temp = float(ctx.corner.temp)
    headers = {end: (ctx.header if end == temp else sim.corner_header(ctx, temp=end, name=f"header_{tag(end)}")[0])
               for end in TEMP_ENDS + CURVE_TEMPS}

    detector_bench = detectors.Bench(folder(ctx, "detectors"), kit_path)
    divider_benches = {end: divider.Bench(folder(ctx, f"divider_{tag(end)}"), ctx.netlist, kit_path)
                       for end in TEMP_ENDS}
    trim_bench = divider_benches.get(temp) or divider.Bench(folder(ctx, "divider_corner"), ctx.netlist, kit_path)
    ring_ctx = folder(ctx, "ring")

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {"detectors": pool.submit(bbpd_both, detector_bench),
                "excess": pool.submit(pfd_excess, detector_bench, True)}
        jobs.update({f"legs_{end}": pool.submit(leg_rates, divider_benches[end], headers[end], end) for end in TEMP_ENDS})
        jobs.update({f"ring_{end}": pool.submit(ring_end, ring_ctx, lines, headers[end], end) for end in TEMP_ENDS})
        jobs.update({f"mids_{t}": pool.submit(ring_mids, ring_ctx, lines, headers[t], t) for t in CURVE_TEMPS})
        if temp not in TEMP_ENDS:
            jobs["ring_corner"] = pool.submit(corner_law, ring_ctx, lines)
        jobs["duty"] = pool.submit(duty_run, divider_benches[TEMP_ENDS[0]])

        # leg code at the corner's temperature, from the ends' rates
        legs = {end: jobs[f"legs_{end}"].result() for end in TEMP_ENDS}
        ends = {end: fit.code_rates(legs[end], divider.LEG_CODES) for end in TEMP_ENDS}
        cold, hot = TEMP_ENDS
        share = (temp - cold) / (hot - cold)
        estimate = [a + share * (b - a) for a, b in zip(ends[cold], ends[hot])]
        code, trimmed = pool.submit(trim, trim_bench, ctx.header, estimate, legs.get(temp)).result()
        if temp in TEMP_ENDS:
            legs[temp] = trimmed

        # windows with that code, and the steering share
        windows = {end: pool.submit(window_end, divider_benches[end], headers[end], code) for end in TEMP_ENDS}
        if temp in TEMP_ENDS:
            current = jobs[f"ring_{temp}"].result()["levels"][MID_CODE]["iosc"]
            points = jobs[f"ring_{temp}"].result()["law"]
        else:
            current, points = jobs["ring_corner"].result()
        # The pulse pairs take the PFD's overlap from its decks at 50 ps of
        # skew, as in the loop bench's model (doc/failures.rst, F37 and F45).
        excess, overlap = jobs["excess"].result()
        shares = pool.submit(steer_short_run, ctx, current, points, MID_CODE, overlap)
        done = {name: job.result() for name, job in jobs.items()}
        windows = {end: job.result() for end, job in windows.items()}
        shares, steer_detail = shares.result()

    # ratio above the window, from the end whose sweep left it
    above = [windows[end]["above"] for end in sorted(TEMP_ENDS, reverse=True) if windows[end]["above"]]
    if not above:
        raise FitRunError("no swept input left the divider window at its high side")

    params = {
        "corner": ctx.corner.name, "process": ctx.corner.process, "vdd": ctx.corner.vdd,
        "temp": ctx.corner.temp,
        "temps": [int(end) for end in TEMP_ENDS],
        "ring": {str(int(end)): ring_params(done[f"ring_{end}"]) for end in TEMP_ENDS},
        "ring_curve": {"temps": [int(t) for t in CURVE_TEMPS],
                       "mid_ghz": [[round(f / 1e9, 5) for f in done[f"mids_{t}"]] for t in CURVE_TEMPS]},
        "steer": {"share_up": round(shares["up"], 5), "share_down": round(shares["dn"], 5)},
        **detector_params(*done["detectors"]),
        "divider": {"leg": code,
                    "free_ghz": {str(int(end)): [round(r / 1e9, 4) for r in fit.code_rates(legs[end], divider.LEG_CODES)]
                                 for end in TEMP_ENDS},
                    "window_ghz": {str(int(end)): [round(windows[end]["low"] / 1e9, 3), round(windows[end]["high"] / 1e9, 3)]
                                   for end in TEMP_ENDS},
                    "ratio_above": above[0]},
        "duty": done["duty"],
        "source": ("schematic block runs of benches/model_fit.py: replica ring and DC points of bias, DACs and "
                   "control diode at -40, -10, 25, 60, 95 and 125 C, steering on the ring fed by its DACs, "
                   "detector decks, divider free-running, swept-input and counter decks"),
    }
    params["pfd"].update(excess)
    detail = dict(steer_detail)
    detail["mid_current_ua"] = current * 1e6
    detail["trim_codes_measured"] = sorted(trimmed)
    for end in TEMP_ENDS:
        levels, law = done[f"ring_{end}"]["levels"], done[f"ring_{end}"]["law"]
        for band, fine in ((0, 0), MID_CODE, (ring.BANDS - 1, ring.FINE_TOP)):
            detail[f"f_b{band}_f{fine}_{tag(end)}_ghz"] = fit.law_frequency(
                [i for i, _ in law], [f for _, f in law], levels[(band, fine)]["iosc"]) / 1e9
    for end in TEMP_ENDS:
        detail[f"legs_measured_{tag(end)}"] = sorted(legs[end])
        detail[f"window_high_bound_{tag(end)}"] = windows[end]["above"] is None
        detail[f"window_low_bound_{tag(end)}"] = windows[end]["below"] is None
    params["cpu_s"] = round(sim.cpu_seconds() - cpu_start, 1)
    return params, detail


def measure(ctx):
    """Model parameters of ctx's corner from transistor runs of the blocks.

    Every run goes through the corner's header and netlist, at the corner's
    own temperature or at -40 and 125 C. What is measured, and how finely:

    - ring law: the ring on an ideal control current at 7 currents,
      geometric from 3 % under I(0, 0) to 3 % over I(31, 511), at each
      temperature end (steps of about 25 %, read log-log between them,
      which read 0.04 to 0.07 % under replica runs at the middles of the
      segments up to 7.3 GHz and 0.12 % under at 9.2 GHz, tt and -40 C);
    - ring curve: the ring's frequency at the mid code of every band at
      -10, 25, 60 and 95 C, from the control currents of operating points
      and a law of 7 replica currents around them at each temperature;
    - band table: DC operating points of the bias, both DACs and the ring's
      control diode at fine code 0 of every band, and fine_span from band
      16 at codes 0 and 511, at each temperature end;
    - steering share: one transient of the ring fed by the bias and both
      DACs at band 16, fine 256 and the corner's temperature (control
      current I(16, 256)), with pulse pairs as the PFD makes them near
      lock (both sources on for the PFD's overlap at 50 ps of skew, one of
      them rising 2, 6 or 10 ps earlier), each side's edge shift fitted on a
      line of its own against the lead and read through the law (at 25 C a
      law of three currents 20 % apart); the static share from operating
      points with up or dn held high is printed beside it;
    - BBPD decision point and hysteresis from the detector bench's decks,
      bisected 5 times over -3 to 3 ps from a low previous decision and 4
      times over 1.5 ps each side of that from a high one (0.19 ps each);
    - PFD overlap at zero skew and gain near zero error, from the same decks,
      and the long pulse less the error from one deck each side at 50 ps;
    - divider: free-running rates at codes 0, 7 and 15 at each temperature
      end, the others filled monotone-cubic in code; the leg code by the
      start-up trim rule at the corner's temperature, from the two codes
      around the target, searched from the rates at the ends; the window
      from swept inputs with that code at each end (4 % of frequency a
      cycle from 5.3 down to 2.6 GHz, 2.5 % from 7.6 up to 13.5 GHz, an
      edge not met given as the sweep's end) and the ratio just above it;
    - div_clk duty at N = 14, 16 and 18 from the counter alone at 3.6 GHz.

    The window is the one a running divider keeps. Started at a fixed rate
    above about 8.6 GHz (tt, 125 C, code 4) the divider settles to /3, while
    a swept input keeps /2 up to 9.7 GHz, so the high edge here lies above
    the divider bench's.
    """
    return measure_corner(ctx)[0]


def main():
    parser = argparse.ArgumentParser(description="model parameters from block runs at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    ctx = sim.context(args.corner, workdir=sim.ROOT / "build/model_fit" / args.corner)
    params, detail = measure_corner(ctx)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(params, indent=1) + "\n")

    figures = {"leg_code": params["divider"]["leg"], "ratio_above": params["divider"]["ratio_above"]}
    for group in ("steer", "pfd", "bbpd"):
        figures.update({f"{group}_{name}": value for name, value in params[group].items()})
    for end, (low, high) in params["divider"]["window_ghz"].items():
        figures[f"window_low_ghz_{end}"], figures[f"window_high_ghz_{end}"] = low, high
    for end, values in params["ring"].items():
        figures[f"fine_span_{end}"] = values["fine_span"]
    figures.update({f"duty_{n}": value for n, value in params["duty"].items()})
    figures.update({name: value for name, value in detail.items() if not isinstance(value, (list, bool))})
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in detail.items():
        if isinstance(value, list):
            print(f"{name}: {' '.join(str(v) for v in value)}")
        elif value is True:
            print(f"{name}: the sweep ended inside the window, so the edge is a bound")
    print(f"cpu_s = {params['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, rawfile.RawfileError, divider.BenchError, detectors.BenchError,
            fit.FitError, FitRunError, KeyError, ValueError) as exc:
        print(f"model fit failed: {exc}", file=sys.stderr)
        sys.exit(1)
