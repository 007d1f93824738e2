# ---------------------------------------------------------------------------
# settling.py    loop bench judges: settling run and model agreement
# ---------------------------------------------------------------------------

import math

import numpy as np

from watchlock import measure, transfer


# ---------------------------------------------------------------------------
# Tracked cycles
# ---------------------------------------------------------------------------

def tracked_errors(t, ref, div, level, start, period, least):
    """Reference edges and phase errors (s, late positive) from the edge that starts tracking.

    The edge at start may fall up to a quarter period early and still count.
    Fewer than least tracked cycles is an error.
    """
    if not period > 0:
        raise ValueError(f"tracked_errors: period {period!r}")
    ref_edges, error = measure.phase_error(t, ref, div, level)
    tracking = ref_edges >= start - period / 4
    ref_edges, error = ref_edges[tracking], error[tracking]
    if len(error) < least:
        raise ValueError(f"only {len(error)} reference cycles were tracked, {least} needed")
    return ref_edges, error


# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------

def judge_settling(t, ref, div, early, level, start, ratio, f_ref, judged, least=None):
    """Held error, lock and BBPD decisions over the last judged reference cycles.

    The locked frequency is that of div over the judged cycles times ratio,
    against ratio f_ref. early is read at each judged reference edge plus half
    a period, after the detector has resolved. least is the tracked cycles
    needed, by default judged + 10. Slips are counted over every tracked cycle.
    """
    if not (f_ref > 0 and ratio > 0 and judged > 0):
        raise ValueError(f"judge_settling: ratio {ratio!r}, f_ref {f_ref!r}, judged {judged!r}")
    period = 1 / f_ref
    least = judged + 10 if least is None else least
    ref_edges, error = tracked_errors(t, ref, div, level, start, period, max(least, judged))
    t, div = np.asarray(t, dtype=float), np.asarray(div, dtype=float)
    first = ref_edges[-judged]
    kept = t >= first
    frequency = ratio * measure.frequency(t[kept], div[kept], level)
    offset, locked = measure.lock_offset(frequency, ratio * f_ref)

    # early is captured on the falling reference edge
    captures = ref_edges[-judged:] + period / 2
    bits = measure.decisions(t, early, captures[captures < t[-1]], level)
    div_edges = measure.crossings(t, div, level, "rise")
    return {"held_error_ps": measure.held_error(error, judged) * 1e12,
            "settled_error_ps": float(np.mean(error[-judged:])) * 1e12,
            "start_error_ps": error[0] * 1e12, "locked_offset_pct": offset * 100, "locked": locked,
            "early_share": float(np.mean(bits)), "early_longest_run": measure.longest_run(bits),
            "slipped_cycles": measure.cycle_slips(ref_edges, div_edges), "judged_from": float(first),
            "cycles": (ref_edges - start) / period, "error_ps": error * 1e12}


def worse_held(held):
    """Name and value of the larger held error (ps) of two or more settling runs, by name."""
    if not isinstance(held, dict) or len(held) < 2:
        raise ValueError(f"worse_held: {held!r} is not two or more runs by name")
    for name, value in held.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value < 0:
            raise ValueError(f"worse_held: {name} = {value!r}")
    return measure.worst(held)


# ---------------------------------------------------------------------------
# Model agreement
# ---------------------------------------------------------------------------

def model_agreement(settling_ps, model_ps, cycles, period, step_ps):
    """Agreement of the settling run with the model over cycles steered edges.

    The settling run's first tracked edge has no steered pulse, because
    prop_en rises on the falling edge after it, so its errors are taken from
    the second tracked edge on. The model's first tracked edge is already
    steered and is taken as it is.
    """
    settling = np.asarray(settling_ps, dtype=float)
    model = np.asarray(model_ps, dtype=float)
    if settling.ndim != 1 or model.ndim != 1:
        raise ValueError("model_agreement: errors must be one-dimensional")
    if len(settling) < cycles + 1 or len(model) < cycles:
        raise ValueError(f"model_agreement: {len(settling)} settling and {len(model)} model "
                         f"errors, {cycles} steered edges asked")
    if not period > 0:
        raise ValueError(f"model_agreement: period {period!r}")
    time = np.arange(cycles) * period
    return transfer.settling_agreement(time, settling[1:cycles + 1], model[:cycles], step_ps)


# ---------------------------------------------------------------------------
# Run from lock
# ---------------------------------------------------------------------------

def judge_from_lock(t, ref, div, level, start, f_ref, settled, correction, least_share, least):
    """Slips and the sign of the correction in a run started near lock.

    The run settles some ps from settled (s) on either side of its start, so
    the correction is judged by the share of the error that each cycle
    removes toward wherever it settles (measure.loop_share), which must be
    at least least_share. The offsets before and after are taken at the
    first tracked edge and correction edges later.
    """
    if not f_ref > 0 or not 0 < correction:
        raise ValueError(f"judge_from_lock: f_ref {f_ref!r}, correction {correction!r}")
    period = 1 / f_ref
    ref_edges, error = tracked_errors(t, ref, div, level, start, period, max(least, correction + 1))
    div_edges = measure.crossings(t, div, level, "rise")
    share, settles_at = measure.loop_share(error)
    return {"slipped_cycles": measure.cycle_slips(ref_edges, div_edges),
            "correction_right": int(share >= least_share),
            "offset_before_ps": (error[0] - settled) * 1e12,
            "offset_after_ps": (error[correction] - settled) * 1e12,
            "correction_ps": (error[correction] - error[0]) * 1e12, "loop_share": share,
            "locked_error_ps": settles_at * 1e12, "ref_edges": ref_edges,
            "cycles": (ref_edges - start) / period, "error_ps": error * 1e12}


# ---------------------------------------------------------------------------
# Runs stepped both ways
# ---------------------------------------------------------------------------

GRID = 400     # trial common points across the errors, before the fine search


def _stepped_window(errors, first, edges, what):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError(f"stepped_shares: {what} errors must be one-dimensional")
    if not (isinstance(first, (int, np.integer)) and isinstance(edges, (int, np.integer))):
        raise ValueError(f"stepped_shares: first {first!r} and edges {edges!r} must be whole numbers")
    if first < 0 or edges < 4:
        raise ValueError(f"stepped_shares: first {first}, edges {edges}; 4 or more edges needed")
    if len(errors) < first + edges:
        raise ValueError(f"stepped_shares: {len(errors)} {what} errors, {first + edges} needed")
    window = errors[first:first + edges]
    if not np.all(np.isfinite(window)):
        raise ValueError(f"stepped_shares: a {what} error is NaN or inf")
    if np.ptp(window) == 0:
        raise ValueError(f"stepped_shares: the {what} errors do not move")
    return window


def _hinge_fit(now, change, common):
    """Least-squares shares on each side of common; returns (up, down, squared residual)."""
    offset = now - common
    above = offset > 0
    columns = np.column_stack([np.where(above, offset, 0.0), np.where(above, 0.0, offset)])
    solution, *_ = np.linalg.lstsq(columns, -change, rcond=None)
    residual = change + columns @ solution
    return float(solution[0]), float(solution[1]), float(residual @ residual)


def stepped_shares(above, below, first, edges, least=3):
    """Shares of the error removed a cycle above and below a common point.

    above and below are the phase errors of two runs from the same state,
    stepped one above and one below the point where the loop settles. Their
    edges first to first + edges - 1, the steered ones, are fitted together as

        e[k+1] - e[k] = -beta_up (e[k] - e_c)      where e[k] > e_c
                      = -beta_down (e[k] - e_c)    elsewhere

    with e_c common to both runs, so a pull toward e_c that a single run would
    count as correction cancels. Each side needs least pairs.
    """
    runs = [_stepped_window(above, first, edges, "upper"), _stepped_window(below, first, edges, "lower")]
    if not runs[0][0] > runs[1][0]:
        raise ValueError(f"stepped_shares: the upper run starts at {runs[0][0]:.4g}, "
                         f"not above the lower one at {runs[1][0]:.4g}")
    now = np.concatenate([run[:-1] for run in runs])
    change = np.concatenate([np.diff(run) for run in runs])

    # Coarse grid, then a golden-section search around its best point
    ordered = np.sort(now)
    if len(ordered) < 2 * least or ordered[least - 1] >= ordered[-least]:
        raise ValueError("stepped_shares: the errors do not spread on both sides of a common point")
    low, high = ordered[least - 1], ordered[-least]
    trials = np.linspace(low, high, GRID)
    costs = [_hinge_fit(now, change, common)[2] for common in trials]
    best = int(np.argmin(costs))
    left, right = trials[max(best - 1, 0)], trials[min(best + 1, GRID - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner = right - ratio * (right - left)
        outer = left + ratio * (right - left)
        if _hinge_fit(now, change, inner)[2] <= _hinge_fit(now, change, outer)[2]:
            right = outer
        else:
            left = inner
    common = (left + right) / 2
    beta_up, beta_down, squared = _hinge_fit(now, change, common)
    return {"beta_up": beta_up, "beta_down": beta_down, "common": float(common),
            "residual": math.sqrt(squared / len(now)),
            "pairs_up": int(np.count_nonzero(now > common)),
            "pairs_down": int(np.count_nonzero(now <= common))}


def share_agreement(schematic, model):
    """Largest difference of the model's shares from the schematic's, in % of the schematic's.

    Each argument holds beta_up and beta_down, as stepped_shares gives them.
    A schematic share that is not positive has no agreement to give.
    """
    differences = {}
    for side in ("beta_up", "beta_down"):
        reference, value = float(schematic[side]), float(model[side])
        if not (math.isfinite(reference) and math.isfinite(value)):
            raise ValueError(f"share_agreement: {side} is NaN or inf")
        if reference <= 0:
            raise ValueError(f"share_agreement: schematic {side} {reference:.4g} is not positive")
        differences[side] = 100 * abs(value - reference) / reference
    side, worst = measure.worst(differences)
    return {"error_pct": worst, "worst": side, "up_pct": differences["beta_up"],
            "down_pct": differences["beta_down"]}


def worst_agreement(figures):
    """Name and value of the largest of several model_error_pct figures, each a number."""
    if not isinstance(figures, dict) or not figures:
        raise ValueError("worst_agreement: no figures")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value < 0:
            raise ValueError(f"worst_agreement: {name} = {value!r}")
    return measure.worst(figures)


# ---------------------------------------------------------------------------
# Steering pulses in the loop
# ---------------------------------------------------------------------------

def cycle_pulses(t, up, dn, level, ref_edges, period):
    """Widths (s) of the up and dn pulses that start in each reference cycle.

    A cycle owns the pulses that rise from half a period before its
    reference edge to half a period after it. A cycle with no pulse of one
    kind gets NaN there, and one with two fails.
    """
    if not period > 0:
        raise ValueError(f"cycle_pulses: period {period!r}")
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or len(ref_edges) < 1 or not np.all(np.isfinite(ref_edges)):
        raise ValueError("cycle_pulses: reference edges must be one-dimensional and finite")
    widths = {}
    for name, wave in (("up", up), ("dn", dn)):
        rises = measure.crossings(t, wave, level, "rise")
        falls = measure.crossings(t, wave, level, "fall")
        found = np.full(len(ref_edges), np.nan)
        for k, edge in enumerate(ref_edges):
            inside = rises[(rises >= edge - period / 2) & (rises < edge + period / 2)]
            if len(inside) > 1:
                raise ValueError(f"cycle_pulses: {len(inside)} {name} pulses in the cycle of edge {k}")
            if len(inside) == 1:
                after = falls[falls > inside[0]]
                if len(after):
                    found[k] = after[0] - inside[0]
        widths[name] = found
    return widths["up"], widths["dn"]
