# ---------------------------------------------------------------------------
# fit.py    model parameters from block measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import PchipInterpolator


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _series(values, what, least=2, positive=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < least:
        raise FitError(f"{what} needs {least} or more values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds NaN or inf")
    if positive and np.any(array <= 0):
        raise FitError(f"{what} holds a value that is not positive")
    return array


def _ascending(values, what):
    if np.any(np.diff(values) <= 0):
        raise FitError(f"{what} is not in ascending order")
    return values


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise FitError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise FitError(f"{what} is not finite")
    return float(value)


# ---------------------------------------------------------------------------
# Ring law
# ---------------------------------------------------------------------------

def law(currents, frequencies):
    """Checked (log I, log f) arrays of a ring law, currents ascending."""
    currents = _ascending(_series(currents, "law currents", positive=True), "law currents")
    frequencies = _series(frequencies, "law frequencies", positive=True)
    if len(frequencies) != len(currents):
        raise FitError(f"{len(currents)} currents against {len(frequencies)} frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise FitError("law frequency does not rise with current")
    return np.log(currents), np.log(frequencies)


def _log_inside(value, axis, what, reach=1e-9):
    """ln value, which must lie on the law's log axis to within reach (rounding by default)."""
    value = _number(value, what)
    at = math.log(value) if value > 0 else -math.inf
    if not axis[0] - reach <= at <= axis[-1] + reach:
        raise FitError(f"{what} {value:.6g} lies outside the law, {math.exp(axis[0]):.6g} to {math.exp(axis[-1]):.6g}")
    return at


def law_frequency(currents, frequencies, current):
    """f at a current, linear in log f and log I between the law points."""
    x, y = law(currents, frequencies)
    at = _log_inside(current, x, "current")
    return float(math.exp(np.interp(at, x, y)))


def law_gamma(currents, frequencies, current):
    """d ln f / d ln I at a current, from the law segment that holds it."""
    x, y = law(currents, frequencies)
    at = _log_inside(current, x, "current")
    index = min(max(int(np.searchsorted(x, at, side="right")) - 1, 0), len(x) - 2)
    return float((y[index + 1] - y[index]) / (x[index + 1] - x[index]))


# A steered ring can run past the law's end codes, so the inverse runs on
# along the end segments, as the model's oscillator does, up to this ratio.
LAW_REACH = 1.5


def law_current(currents, frequencies, frequency):
    """The current at which the law gives frequency, log-log along the end segments outside it."""
    x, y = law(currents, frequencies)
    at = _log_inside(frequency, y, "frequency", reach=math.log(LAW_REACH))
    if at > y[-1]:
        return float(math.exp(x[-1] + (at - y[-1]) * (x[-1] - x[-2]) / (y[-1] - y[-2])))
    if at < y[0]:
        return float(math.exp(x[0] + (at - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))
    return float(math.exp(np.interp(at, y, x)))


def fine_span(bottom, top):
    """(I(band, top code) - I(band, 0)) / I(band, 0)."""
    bottom, top = _number(bottom, "bottom current"), _number(top, "top current")
    if bottom <= 0 or top <= bottom:
        raise FitError(f"fine span needs 0 < bottom < top, got {bottom:.6g} and {top:.6g}")
    return (top - bottom) / bottom


# ---------------------------------------------------------------------------
# Steering share
# ---------------------------------------------------------------------------

def edge_steps(edges, guards):
    """Phase steps of a clock at the given intervals.

    edges are the rising edges of a clock whose period holds outside the
    guard intervals (start, stop). One period, one starting time and one step
    for each guard are fitted to the edges outside the guards by least
    squares. A positive step means that the edges after the guard come late.
    """
    edges = _ascending(_series(edges, "edges", least=4), "edges")
    guards = [tuple(_number(value, "guard time") for value in guard) for guard in guards]
    if any(stop <= start for start, stop in guards):
        raise FitError("a guard must stop after it starts")
    if any(b[0] < a[1] for a, b in zip(guards, guards[1:])):
        raise FitError("guards must be in time order and must not overlap")

    # cycle count of each edge, from the median period
    period = float(np.median(np.diff(edges)))
    count = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise FitError("an edge is missing or doubled, so cycles can't be counted")

    outside = np.ones(len(edges), dtype=bool)
    columns = [np.ones(len(edges)), count]
    for start, stop in guards:
        outside &= ~((edges >= start) & (edges <= stop))
        columns.append((edges > stop).astype(float))
    for k, (start, stop) in enumerate(guards):
        before = outside & (edges < start)
        after = outside & (edges > stop)
        if k + 1 < len(guards):
            after &= edges < guards[k + 1][0]
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise FitError(f"guard {k} needs 2 or more edges on each side")

    matrix = np.column_stack(columns)[outside]
    solution, *_ = np.linalg.lstsq(matrix, edges[outside], rcond=None)
    return [float(step) for step in solution[2:]]


def steer_share(shift, width, currents, frequencies, current, direction):
    """Ip / I_osc from the edge shift that one steering pulse leaves.

    The ring runs at f(I (1 + s)) for up and f(I (1 - s)) for dn during a
    pulse of the given width, so the edge moves by width (f' / f - 1), early
    for up and late for dn. shift is the edge step of edge_steps, negative
    when the edges come early. The law is read log-log.
    """
    if direction not in ("up", "dn"):
        raise FitError(f"direction must be 'up' or 'dn', not {direction!r}")
    shift, width = _number(shift, "shift"), _number(width, "width")
    if width <= 0:
        raise FitError("pulse width must be positive")
    sign = 1 if direction == "up" else -1
    ratio = 1 - shift / width
    if (ratio - 1) * sign <= 0:
        raise FitError(f"a {direction} pulse moved the edge by {shift:.4g} s, the wrong way")
    base = law_frequency(currents, frequencies, current)
    steered = law_current(currents, frequencies, base * ratio)
    return sign * (steered / current - 1)


LEAD_FLOOR = 0.5e-12   # a pair whose pulses differ by less has no lead (s)


def _pulse_pairs(up_widths, dn_widths, shifts):
    """Checked arrays of the up and dn widths of pulse pairs and their edge shifts."""
    up = _series(up_widths, "up widths", least=4, positive=True)
    dn = _series(dn_widths, "dn widths", least=4, positive=True)
    shifts = _series(shifts, "shifts", least=4)
    if not len(up) == len(dn) == len(shifts):
        raise FitError(f"{len(up)} up and {len(dn)} dn widths against {len(shifts)} shifts")
    return up, dn, shifts


def pulse_slopes(up_widths, dn_widths, shifts):
    """Edge shift of overlapping up and dn pulses against the lead of the longer one.

    Each pair of pulses moved the clock edges by shifts[i]. The longer pulse
    leads the shorter by max(up - dn, 0) on the up side or max(dn - up, 0) on
    the dn side, and a line a + b_up lead_up + b_dn lead_dn is fitted to every
    pair, so a is the shift of the overlap alone. Returns (a, {"up": b_up,
    "dn": b_dn}), each b a shift per unit of lead. Each side needs two leads
    that differ by 1 ps or more.
    """
    up, dn, shifts = _pulse_pairs(up_widths, dn_widths, shifts)
    lead_up = np.maximum(up - dn, 0.0)
    lead_dn = np.maximum(dn - up, 0.0)
    for side, lead in (("up", lead_up), ("dn", lead_dn)):
        if np.ptp(lead) < 1e-12 or np.count_nonzero(lead > LEAD_FLOOR) < 2:
            raise FitError(f"the {side} leads span {np.ptp(lead) * 1e12:.3g} ps, too little for a slope")
    matrix = np.column_stack([np.ones(len(shifts)), lead_up, lead_dn])
    (both, slope_up, slope_dn), *_ = np.linalg.lstsq(matrix, shifts, rcond=None)
    return float(both), {"up": float(slope_up), "dn": float(slope_dn)}


def lead_slopes(up_widths, dn_widths, shifts):
    """Edge shift per unit of lead on each side, each side on a line of its own.

    As pulse_slopes, but the pairs that the up pulse leads and those that the
    dn pulse leads are fitted apart, as a_side + b_side lead, so a side whose
    first picoseconds alone move the edge more or less than its slope says
    does not tilt the other side's slope through a shared intercept. Pairs
    with no lead (both leads under LEAD_FLOOR) enter neither line. Returns
    ({"up": a_up, "dn": a_dn}, {"up": b_up, "dn": b_dn}). Each side needs two
    leads that differ by 1 ps or more.
    """
    up, dn, shifts = _pulse_pairs(up_widths, dn_widths, shifts)
    starts, slopes = {}, {}
    for side, lead in (("up", up - dn), ("dn", dn - up)):
        leading = lead > LEAD_FLOOR
        if np.count_nonzero(leading) < 2 or np.ptp(lead[leading]) < 1e-12:
            raise FitError(f"the {side} side has {np.count_nonzero(leading)} leading pairs, "
                           "too few or too close for a slope")
        slope, start = np.polyfit(lead[leading], shifts[leading], 1)
        starts[side], slopes[side] = float(start), float(slope)
    return starts, slopes


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def code_rates(measured, codes):
    """Rates at every code from 0 to codes - 1, measured ones kept, the rest monotone-cubic in code."""
    if not isinstance(measured, dict) or len(measured) < 2:
        raise FitError("rates need 2 or more measured codes")
    keys = sorted(measured)
    if any(isinstance(k, bool) or not isinstance(k, int) or not 0 <= k < codes for k in keys):
        raise FitError(f"codes must be integers from 0 to {codes - 1}, got {keys}")
    if keys[0] != 0 or keys[-1] != codes - 1:
        raise FitError("the first and last codes must be measured")
    rates = _series([measured[k] for k in keys], "rates", positive=True)
    if np.any(np.diff(rates) <= 0):
        raise FitError("rate does not rise with code")
    curve = PchipInterpolator(keys, rates)
    return [float(measured[k]) if k in measured else float(curve(k)) for k in range(codes)]


def trim_code(measured, target):
    """Leg code that start-up calibration picks: the nearer of the first code at target and the one below.

    measured maps codes to free-running rates, and must hold the code that
    first reaches target and the one below it. A rate at code 0 already at
    target, or no code at target, is a calibration failure.
    """
    target = _number(target, "target")
    if not measured:
        raise FitError("no measured rates")
    rates = {k: _number(v, f"rate at code {k}") for k, v in measured.items()}
    keys = sorted(rates)
    if any(rates[b] <= rates[a] for a, b in zip(keys, keys[1:])):
        raise FitError("rate does not rise with code")
    if 0 in rates and rates[0] >= target:
        raise FitError(f"code 0 already runs at {rates[0]:.6g}, at or above the target")
    above = [k for k in keys if rates[k] >= target]
    if not above:
        raise FitError(f"no measured code reaches {target:.6g}")
    first = above[0]
    if first == 0 or first - 1 not in rates:
        raise FitError(f"the code below {first}, the first at target, was not measured")
    below = first - 1
    return below if target - rates[below] < rates[first] - target else first


def chirp_edge(input_edges, output_edges, start):
    """Input rate where division by 2 first fails on a swept input, and the ratio there.

    Each output period after start counts the input edges inside it. The
    edge is the mean input rate over the last output period that held two,
    and the ratio is the count of the first period that did not, None if
    every period held two.
    """
    input_edges = _ascending(_series(input_edges, "input edges", least=3), "input edges")
    output_edges = _ascending(_series(output_edges, "output edges", least=3), "output edges")
    output_edges = output_edges[output_edges > _number(start, "start")]
    if len(output_edges) < 3:
        raise FitError("fewer than 3 output edges after the start")
    counts = np.searchsorted(input_edges, output_edges[1:]) - np.searchsorted(input_edges, output_edges[:-1])
    if counts[0] != 2:
        raise FitError(f"the first output period after the start holds {counts[0]} input periods, not 2")
    bad = np.flatnonzero(counts != 2)
    last = (bad[0] if len(bad) else len(counts)) - 1
    rate = 2.0 / (output_edges[last + 1] - output_edges[last])
    return float(rate), (int(counts[bad[0]]) if len(bad) else None)


# ---------------------------------------------------------------------------
# PFD
# ---------------------------------------------------------------------------

def pfd_gain(errors, nets, span=5.0):
    """Slope of net pulse (up less dn) against phase error over |error| <= span, both in ps."""
    errors = _series(errors, "errors", least=3)
    nets = _series(nets, "net pulses", least=3)
    if errors.shape != nets.shape:
        raise FitError(f"{len(errors)} errors against {len(nets)} net pulses")
    near = np.abs(errors) <= span
    if len(np.unique(errors[near])) < 3:
        raise FitError(f"fewer than 3 distinct errors within {span} ps of zero")
    if np.ptp(errors[near]) < 1.0:
        raise FitError("errors within the span cover less than 1 ps")
    return float(np.polyfit(errors[near], nets[near], 1)[0])


def pfd_excess(errors, nets, least=20.0):
    """Net pulse beyond the error at |error| >= least (ps), as (early, late).

    late is net - error where the divided clock is late (error > 0) and
    early is error - net where it is early, so both are positive for a PFD
    whose reset adds to the longer pulse.
    """
    errors = _series(errors, "errors", least=2)
    nets = _series(nets, "net pulses", least=2)
    if errors.shape != nets.shape:
        raise FitError(f"{len(errors)} errors against {len(nets)} net pulses")
    late, early = errors >= least, errors <= -least
    if not late.any() or not early.any():
        raise FitError(f"no error of {least} ps or more on each side")
    return float(np.mean(errors[early] - nets[early])), float(np.mean(nets[late] - errors[late]))
