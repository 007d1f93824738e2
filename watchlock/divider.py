# ---------------------------------------------------------------------------
# divider.py    leg trim search and division window walk
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass


class WindowError(ValueError):
    pass


class TrimError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Window from tried points
# ---------------------------------------------------------------------------

def _points(tried):
    if isinstance(tried, dict):
        tried = tried.items()
    points = {}
    for entry in tried:
        try:
            frequency, passed = entry
        except (TypeError, ValueError):
            raise WindowError(f"a tried point must be (frequency, passed), not {entry!r}") from None
        if isinstance(frequency, bool) or not isinstance(frequency, (int, float)):
            raise WindowError(f"frequency {frequency!r} is not a number")
        if not (math.isfinite(frequency) and frequency > 0):
            raise WindowError(f"frequency {frequency!r} is not a finite positive rate")
        if not isinstance(passed, bool):
            raise WindowError(f"result {passed!r} at {frequency:.6g} Hz is not True or False")
        if points.get(frequency, passed) != passed:
            raise WindowError(f"{frequency:.6g} Hz both passed and failed")
        points[float(frequency)] = passed
    if not points:
        raise WindowError("no tried points")
    return points


def window_edges(tried, centre):
    """Contiguous passing run around centre, as (low, high, below, above).

    tried holds (frequency, passed) pairs in any order, or a mapping of them.
    low and high are the outermost passing points of the run, and below and
    above the nearest failing points outside it, None where none was tried.
    """
    points = _points(tried)
    if points.get(centre) is not True:
        state = "was not tried" if centre not in points else "failed"
        raise WindowError(f"the centre {centre:.6g} Hz {state}")

    order = sorted(points)
    index = order.index(centre)
    low = high = index
    while low > 0 and points[order[low - 1]]:
        low -= 1
    while high < len(order) - 1 and points[order[high + 1]]:
        high += 1
    below = order[low - 1] if low > 0 else None
    above = order[high + 1] if high < len(order) - 1 else None
    return order[low], order[high], below, above


# ---------------------------------------------------------------------------
# Walk
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    low: float
    high: float
    low_at_limit: bool
    high_at_limit: bool
    centre_failed: bool = False


def _check_settings(centre, step, limits, bisections):
    if not step > 1:
        raise WindowError(f"step ratio {step!r} must be above 1")
    if bisections < 0:
        raise WindowError(f"bisections must not be negative, got {bisections}")
    floor, ceiling = limits
    if not floor <= centre <= ceiling:
        raise WindowError(f"centre {centre:.6g} Hz is outside the limits {floor:.6g} to {ceiling:.6g} Hz")


def walk_points(centre, direction, step, limits, required=None):
    """Rates of one walk in order, the steps from centre and required among them."""
    floor, ceiling = limits
    points = []
    frequency = centre * step ** direction
    while floor <= frequency <= ceiling:
        points.append(frequency)
        frequency = frequency * step ** direction
    if required is None:
        return points

    if isinstance(required, bool) or not isinstance(required, (int, float)) or not math.isfinite(required):
        raise WindowError(f"required rate {required!r} is not a finite number")
    if not (required - centre) * direction > 0:
        raise WindowError(f"required rate {required:.6g} Hz is not on the walk's side of {centre:.6g} Hz")
    if not floor <= required <= ceiling:
        raise WindowError(f"required rate {required:.6g} Hz is outside the limits {floor:.6g} to {ceiling:.6g} Hz")
    points = [point for point in points if not math.isclose(point, required, rel_tol=1e-9)]
    return sorted(points + [float(required)], key=lambda point: (point - centre) * direction)


def walk_edge(check, centre, direction, step, limits, bisections, tried=None, required=None):
    """One edge of the window, walked from centre in frequency ratios of step.

    check(frequency) returns True where the division is correct. The walk
    stops at the first failing point, so a hole ends the window there, and the
    edge is then bisected between the last passing and that failing point.
    required, a rate that the window must hold on this side, is checked itself
    in its place among the steps, so a window that fails there or in a hole
    between the last step inside and it ends short of it. A walk that passes
    its last point inside limits stops there and returns that point, flagged,
    as a bound on the edge. tried may carry points already checked, the centre
    among them. Returns (edge, at_limit).
    """
    if direction not in (1, -1):
        raise WindowError(f"direction must be 1 or -1, not {direction!r}")
    _check_settings(centre, step, limits, bisections)
    points = walk_points(centre, direction, step, limits, required)

    tried = dict(tried or {})
    if centre not in tried:
        tried[centre] = bool(check(centre))
    if not tried[centre]:
        raise WindowError(f"no correct division at the centre, {centre:.6g} Hz")

    # walk out
    last = centre
    for frequency in points:
        tried[frequency] = bool(check(frequency))
        if not tried[frequency]:
            break
        last = frequency
    else:
        return last, True

    # bisection
    for _ in range(bisections):
        low, high, below, above = window_edges(tried, centre)
        good, bad = (high, above) if direction > 0 else (low, below)
        trial = math.sqrt(good * bad)
        tried[trial] = bool(check(trial))

    low, high, _, _ = window_edges(tried, centre)
    return (high if direction > 0 else low), False


def walk_window(check, centre, step, limits, bisections, mapper=map, required=(None, None)):
    """Window that holds centre, both edges walked out from it.

    required holds the lowest and the highest rate that the window must hold,
    either None, and each is checked itself. A failing centre gives an empty
    window, both edges at the centre and centre_failed set, so it reads as
    failing both. mapper runs the two walks, for example the map of a thread
    pool.
    """
    _check_settings(centre, step, limits, bisections)
    below, above = required
    for direction, rate in ((-1, below), (1, above)):
        walk_points(centre, direction, step, limits, rate)

    tried = {centre: bool(check(centre))}
    if not tried[centre]:
        return Window(centre, centre, False, False, centre_failed=True)
    walk = lambda direction: walk_edge(check, centre, direction, step, limits, bisections, tried,
                                       below if direction < 0 else above)
    (low, low_at_limit), (high, high_at_limit) = mapper(walk, (-1, 1))
    return Window(low, high, low_at_limit, high_at_limit)


# ---------------------------------------------------------------------------
# Leg trim
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Trim:
    code: int
    rates: dict
    failed: bool


def _next_code(rates, low, high, target, codes, first_step):
    """Secant guess of the first code at target, strictly between low and high."""
    if high is None:
        lower = sorted(rates)[-2:]
        if len(lower) < 2:
            if first_step is None:
                return low + 1
            slope = first_step * rates[low]
        else:
            slope = (rates[lower[1]] - rates[lower[0]]) / (lower[1] - lower[0])
        if slope <= 0:
            return codes - 1
        return min(low + math.ceil((target - rates[low]) / slope), codes - 1)
    share = (target - rates[low]) / (rates[high] - rates[low])
    return min(max(low + math.ceil(share * (high - low)), low + 1), high - 1)


def leg_search(rate, target, codes, first_guess, first_step=None):
    """Leg code of the start-up calibration, from few free-running rates.

    The calibration steps up from code 0 to the first code at target and keeps
    the nearer of it and the code below. Because the rate rises with the code,
    secant jumps from code 0 find the same two codes. rate(code, guess) returns
    the rate at code, where guess is the rate of the nearest lower code measured
    (first_guess at code 0), so a run is never shorter than the stepped one.
    first_step, the expected rise of one code as a share of the rate at code 0,
    sets the first jump, and without it code 1 is measured next. It moves only
    the codes tried, never the code found. A rate that does not rise with the
    code raises TrimError.
    """
    if not target > 0:
        raise TrimError(f"target {target!r} must be a positive rate")
    if codes < 2:
        raise TrimError(f"a trim needs at least two codes, not {codes}")
    if first_step is not None and not first_step > 0:
        raise TrimError(f"first step {first_step!r} must be a positive share")
    rates = {}

    def measure(code):
        lower = [k for k in rates if k < code]
        value = rate(code, rates[max(lower)] if lower else first_guess)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise TrimError(f"rate {value!r} at code {code} is not a finite positive rate")
        for k, known in rates.items():
            if (k < code and known >= value) or (k > code and known <= value):
                raise TrimError(f"rate at code {code} ({value:.6g}) does not rise with the code "
                                f"against code {k} ({known:.6g})")
        rates[code] = float(value)
        return rates[code]

    if measure(0) >= target:
        return Trim(0, rates, True)

    low, high = 0, None
    while high is None or high - low > 1:
        if high is None and low == codes - 1:
            return Trim(low, rates, True)
        code = _next_code(rates, low, high, target, codes, first_step)
        if measure(code) >= target:
            high = code
        else:
            low = code

    code = low if target - rates[low] < rates[high] - target else high
    return Trim(code, rates, False)
