# ---------------------------------------------------------------------------
# settling.py    loop bench judges: settling run and model agreement
# ---------------------------------------------------------------------------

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
    needed, by default judged + 10.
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
    return {"held_error_ps": measure.held_error(error, judged) * 1e12,
            "settled_error_ps": float(np.mean(error[-judged:])) * 1e12,
            "start_error_ps": error[0] * 1e12, "locked_offset_pct": offset * 100, "locked": locked,
            "early_share": float(np.mean(bits)), "early_longest_run": measure.longest_run(bits),
            "judged_from": float(first),
            "cycles": (ref_edges - start) / period, "error_ps": error * 1e12}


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
