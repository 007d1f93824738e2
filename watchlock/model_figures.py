# ---------------------------------------------------------------------------
# model_figures.py    transfer, ramp and cold-start figures of the model
# ---------------------------------------------------------------------------

import math

import numpy as np

from watchlock import transfer


def _column(table, name, rows=None):
    try:
        values = np.asarray(table[name], dtype=float)
    except KeyError as exc:
        raise ValueError(f"model table: no column {name}") from exc
    if values.ndim != 1 or (rows is not None and len(values) != rows):
        raise ValueError(f"model table: column {name} has shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"model table: column {name} holds NaN or inf")
    return values


def high(values, vdd):
    return np.asarray(values) > vdd / 2


# ---------------------------------------------------------------------------
# Tracked edges
# ---------------------------------------------------------------------------

def tracked(table, vdd, track_edge=None):
    """Rows of edges sampled with steering on.

    A preset run's phase counts from half a cycle before its first tracked
    edge, so that edge must be track_edge where one is given.
    """
    edge = np.asarray(table["edge"]) if "edge" in table else None
    if edge is None or edge.ndim != 1 or len(edge) == 0:
        raise ValueError("model table: no edge column")
    on = high(_column(table, "v(ph)", len(edge)), vdd)
    if not np.any(on):
        raise ValueError("the loop never tracked")
    first = edge[np.argmax(on)]
    if track_edge is not None and first != track_edge:
        raise ValueError(f"steering started at edge {first}, not {track_edge}")
    return on


# ---------------------------------------------------------------------------
# Jitter transfer
# ---------------------------------------------------------------------------

def transfer_figures(table, plan, modulation, lateness, vdd, f_ref_ghz, track_edge):
    """Gain (dB) of the divided clock's phase against the reference modulation at each tone.

    plan holds (period, start, settled, stop) in cycles for each tone, and the
    gain is taken over settled..stop. v(eh) is the divided edge against the
    reference edge, so the reference's own lateness is added back to give the
    divided clock's phase. Returns frequencies (MHz) and gains, rising in
    frequency.
    """
    on = tracked(table, vdd, track_edge)
    edge = np.asarray(table["edge"])
    lateness = np.asarray(lateness, dtype=float)
    modulation = np.asarray(modulation, dtype=float)
    if edge.max() >= min(len(lateness), len(modulation)) or edge.min() < 0:
        raise ValueError(f"transfer_figures: edges up to {edge.max()} against "
                         f"{len(lateness)} lateness and {len(modulation)} modulation values")
    divided = _column(table, "v(eh)", len(edge)) + lateness[edge]
    frequencies, gains = [], []
    for period, _, settled, stop in plan:
        rows = (edge >= settled) & (edge < stop)
        if np.sum(rows) != stop - settled or not np.all(on[rows]):
            raise ValueError(f"tone of {period} cycles: {np.sum(rows)} tracked edges, "
                             f"{stop - settled} expected")
        frequencies.append(f_ref_ghz * 1e3 / period)
        gains.append(transfer.gain_db(transfer.lock_in(divided[rows], modulation[edge[rows]], period)))
    if not frequencies:
        raise ValueError("transfer_figures: no tone in the plan")
    order = np.argsort(frequencies)
    return np.asarray(frequencies)[order], np.asarray(gains)[order]


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def ramp_figures(table, vdd, period_ps, track_edge):
    """Slips (window exits plus phase wraps), peak error (ps), exits and wraps of a ramp run."""
    on = tracked(table, vdd, track_edge)
    first = np.argmax(on)
    rows = np.arange(len(on)) >= first
    if not np.all(on[rows]):
        raise ValueError("steering fell during the ramp")
    errors = _column(table, "v(eh)", len(on))[rows]
    exits = transfer.window_exits(np.round(_column(table, "v(outside)", len(on))[rows]))
    wraps = transfer.phase_wraps(errors, period_ps)
    return exits + wraps, transfer.ramp_error(errors), exits, wraps


# ---------------------------------------------------------------------------
# Cold start
# ---------------------------------------------------------------------------

def cold_figures(table, vdd, period):
    """Cycles from reset to LOCK (None without LOCK), and the failure flags.

    The run stops on the first status flag, so cycles are counted only where
    LOCK alone stopped it.
    """
    try:
        reasons, stopped = list(table["stop_reason"]), float(table["stopped"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"cold_figures: no stop time or reason ({exc})") from exc
    if not (math.isfinite(stopped) and stopped > 0 and period > 0):
        raise ValueError(f"cold_figures: stop time {stopped!r}, period {period!r}")
    cal_fail = "cal_fail" in reasons or bool(np.any(high(_column(table, "v(cal_fail)"), vdd)))
    search_fail = "search_fail" in reasons or bool(np.any(high(_column(table, "v(search_fail)"), vdd)))
    cycles = math.ceil(stopped / period) if reasons == ["lock"] else None
    return cycles, cal_fail, search_fail
