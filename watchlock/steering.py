# ---------------------------------------------------------------------------
# steering.py    proportional share figures of the steering bench
# ---------------------------------------------------------------------------

import math

import numpy as np

from watchlock import measure

DIRECTIONS = ("up", "dn")


class SteeringError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise SteeringError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise SteeringError(f"{what} is not finite")
    return float(value)


def _edges(values, what):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1:
        raise SteeringError(f"{what} must be one series, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise SteeringError(f"{what} hold NaN or inf")
    if np.any(np.diff(edges) <= 0):
        raise SteeringError(f"{what} are not in ascending order")
    return edges


# ---------------------------------------------------------------------------
# Edge shift and share of the error
# ---------------------------------------------------------------------------

def edge_shift(base, edges, start, least=6):
    """Mean shift of a clock's edges after start against a run without the error.

    The base edges after start are paired in order with the run's edges from
    the first one later than half a base period before the first of them, and
    the runs must hold the same count there within one (the last edge of
    either may fall past the other's stop). Returns (shift, drift), drift
    being the mean of the last third of the pairs less that of the first
    third, which is near zero once the steered current has settled. A
    positive shift means the edges come late.
    """
    base, edges = _edges(base, "base edges"), _edges(edges, "edges")
    start = _number(start, "start")
    base = base[base > start]
    if len(base) < 2:
        raise SteeringError(f"{len(base)} base edges after {start:.4g} s, {least} or more needed")

    # A base edge just before start can be moved past it by the error, so the
    # run's edges are cut by the base's own first edge and not by start.
    period = float(np.median(np.diff(base)))
    edges = edges[edges > base[0] - period / 2]
    if abs(len(base) - len(edges)) > 1:
        raise SteeringError(f"{len(base)} base edges against {len(edges)} after {start:.4g} s")
    count = min(len(base), len(edges))
    if count < least:
        raise SteeringError(f"{count} edges after {start:.4g} s, {least} or more needed")
    period = float(np.median(np.diff(base[:count])))
    differences = edges[:count] - base[:count]
    if np.any(np.abs(differences) > period / 2):
        raise SteeringError("an edge moved by more than half a period, so the runs can't be paired")
    third = count // 3
    drift = float(np.mean(differences[-third:]) - np.mean(differences[:third]))
    return float(np.mean(differences)), drift


def beta(shift, error):
    """Share of the error removed: edge advance over a late divided clock, delay over an early one.

    error is the divided clock's edge less the reference edge at the PFD,
    so an error > 0 turns the up path on and should bring the edges early
    (shift < 0). A correction of the wrong sign gives beta < 0.
    """
    shift, error = _number(shift, "shift"), _number(error, "error")
    if error == 0:
        raise SteeringError("beta needs a non-zero error")
    return -shift / error


def direction(error):
    error = _number(error, "error")
    if error == 0:
        raise SteeringError("a zero error has no direction")
    return "up" if error > 0 else "dn"


def charge_share(charge, base_charge, error, current):
    """Charge steered into ctl beyond the zero-error cycle, over the error and I_osc.

    The charge is that which the steering source drove into ctl over the
    measured cycle, so an up pulse adds charge and a dn pulse removes it, and
    both give a positive share.
    """
    charge, base_charge = _number(charge, "charge"), _number(base_charge, "base charge")
    error, current = _number(error, "error"), _number(current, "current")
    if error == 0:
        raise SteeringError("a share needs a non-zero error")
    if current <= 0:
        raise SteeringError(f"I_osc {current:.4g} A is not positive")
    return (charge - base_charge) / (error * current)


def static_shares(none, up, dn):
    """Up and dn shares of I_osc from the control diode's current with each held on."""
    values = {name: _number(value, f"diode current ({name})") for name, value in
              (("none", none), ("up", up), ("dn", dn))}
    if any(value <= 0 for value in values.values()):
        raise SteeringError(f"diode currents {values} must be positive")
    return {"up": values["up"] / values["none"] - 1, "dn": 1 - values["dn"] / values["none"]}


def over_phases(values):
    """Mean of a figure taken at several ring phases, and its spread (max - min) over the mean.

    A pulse moves the ring's edges by an amount that depends on where in the
    ring's cycle it falls, so each case is run at several phases.
    """
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 1:
        raise SteeringError(f"phases need one series of 1 or more values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise SteeringError("a phase value is NaN or inf")
    mean = float(np.mean(array))
    if mean == 0:
        raise SteeringError("the mean over the phases is zero")
    return mean, float(np.ptp(array) / abs(mean))


def mirror_ratio(steered, diode):
    """The steered current over the control diode's current at the same operating point."""
    steered, diode = _number(steered, "steered current"), _number(diode, "diode current")
    if diode <= 0:
        raise SteeringError(f"diode current {diode:.4g} A is not positive")
    return abs(steered) / diode


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------

def case_name(end, size, way):
    return f"{way}_{size}_{end}"


def summary(betas):
    """Worst figures over the cases.

    betas maps (end, size, direction) to beta, where size names the error
    group (for example "20" and "50"). Every (end, size) must hold both
    directions. Returns the smallest and largest beta with their cases, and
    the largest mismatch of up against dn, |up / dn - 1|, with its case.
    """
    if not betas:
        raise SteeringError("no beta to summarise")
    named = {}
    for key, value in betas.items():
        if not (isinstance(key, tuple) and len(key) == 3 and key[2] in DIRECTIONS):
            raise SteeringError(f"case {key!r} is not (end, size, 'up' or 'dn')")
        named[case_name(*key)] = _number(value, f"beta of {key}")

    groups = sorted({key[:2] for key in betas}, key=repr)
    mismatch = {}
    for end, size in groups:
        pair = [betas.get((end, size, way)) for way in DIRECTIONS]
        if any(value is None for value in pair):
            raise SteeringError(f"{end}, {size}: both directions are needed")
        up, dn = (float(value) for value in pair)
        if dn <= 0 or up <= 0:
            mismatch[f"{size}_{end}"] = math.inf
        else:
            mismatch[f"{size}_{end}"] = abs(up / dn - 1)

    low = measure.worst(named, sense="min")
    high = measure.worst(named, sense="max")
    worst_pair = measure.worst(mismatch, sense="max")
    return {"beta_min": low[1], "beta_min_case": low[0],
            "beta_max": high[1], "beta_max_case": high[0],
            "mismatch": worst_pair[1], "mismatch_case": worst_pair[0]}
