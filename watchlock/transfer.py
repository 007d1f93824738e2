# ---------------------------------------------------------------------------
# transfer.py    jitter transfer, ramp error, slips and settling fits
# ---------------------------------------------------------------------------

import math

import numpy as np


def _finite(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < least:
        raise ValueError(f"{name}: need at least {least} values, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: not a number in the input")
    return array


# ---------------------------------------------------------------------------
# Jitter transfer
# ---------------------------------------------------------------------------

def lock_in(response, stimulus, period):
    """Complex gain of response against stimulus at one tone.

    Both are sampled once a reference cycle over whole tone periods of
    `period` cycles. Each is projected on sin and cos of the tone, so the
    ratio carries both gain and phase.
    """
    response = _finite(response, "response", 2)
    stimulus = _finite(stimulus, "stimulus", 2)
    if len(response) != len(stimulus):
        raise ValueError(f"lock_in: {len(response)} responses against {len(stimulus)} stimuli")
    cycles = len(stimulus) / period
    if period < 2 or abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise ValueError(f"lock_in: {len(stimulus)} samples are not whole periods of {period}")
    angle = 2 * math.pi * np.arange(len(stimulus)) / period
    basis = np.cos(angle) - 1j * np.sin(angle)
    drive = np.sum(stimulus * basis)
    if abs(drive) < 1e-12 * np.sqrt(np.sum(stimulus ** 2) * len(stimulus)) or abs(drive) == 0:
        raise ValueError("lock_in: the stimulus holds no tone at this period")
    return np.sum((response - response.mean()) * basis) / drive


def gain_db(gain):
    magnitude = abs(gain)
    if not magnitude > 0:
        raise ValueError("gain_db: zero gain")
    return 20 * math.log10(magnitude)


def bandwidth(frequencies, gains_db, level=-3.0):
    """First frequency where the gain falls through level, interpolated in log frequency."""
    found, bound = bandwidth_or_bound(frequencies, gains_db, level)
    if bound:
        raise ValueError(f"bandwidth: the gain never falls below {level} dB")
    return found


def bandwidth_or_bound(frequencies, gains_db, level=-3.0):
    """Bandwidth and False, or the top tone and True where the gain never falls through level.

    The top tone is then a lower bound of the bandwidth.
    """
    frequencies = _finite(frequencies, "frequencies", 2)
    gains_db = _finite(gains_db, "gains", 2)
    if len(frequencies) != len(gains_db):
        raise ValueError("bandwidth: frequencies and gains differ in length")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("bandwidth: frequencies must be positive and rising")
    if gains_db[0] < level:
        raise ValueError(f"bandwidth: the lowest tone is already below {level} dB")
    for index in range(1, len(gains_db)):
        if gains_db[index] < level:
            g0, g1 = gains_db[index - 1], gains_db[index]
            x0, x1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(x0 + (level - g0) * (x1 - x0) / (g1 - g0)), False
    return float(frequencies[-1]), True


def peaking(gains_db):
    """Largest gain in dB; a transfer that never rises above unity has none."""
    gains_db = _finite(gains_db, "gains", 1)
    return max(0.0, float(np.max(gains_db)))


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def cycle_counts(reference, divided):
    """Divided edges in each reference cycle, and the time each cycle's window opens.

    Each reference edge owns the window from half a period before it to half
    a period after it (the periods on either side of the first and last edge
    are taken as their neighbours'). A locked loop has exactly one divided
    edge in each window.
    """
    reference = _finite(reference, "reference edges", 2)
    divided = _finite(divided, "divided edges", 1)
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise ValueError("cycle_counts: edges must rise in time")
    half = 0.5 * np.diff(reference)
    low = np.r_[reference[0] - half[0], reference[1:] - half]
    high = np.r_[reference[:-1] + half, reference[-1] + half[-1]]
    counts = np.searchsorted(divided, high) - np.searchsorted(divided, low)
    return counts, low


def edge_errors(reference, divided):
    """Time error of the divided clock at each reference edge, and the slips.

    A cycle with no divided edge or more than one (cycle_counts) is a slip.
    The error is that edge less the reference edge (late is positive), so a
    missing edge is never read as a small error.
    """
    counts, low = cycle_counts(reference, divided)
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    slips = int(np.sum(counts != 1))
    index = np.clip(np.searchsorted(divided, low), 0, len(divided) - 1)
    errors = np.where(counts == 1, divided[index] - reference, np.nan)
    return errors, slips


def ramp_error(errors):
    """Peak absolute error; a gap in the errors is refused."""
    errors = _finite(errors, "errors", 1)
    return float(np.max(np.abs(errors)))


def window_exits(outside):
    """Times the divider's input leaves its window: rising edges of a 0/1 flag a cycle."""
    flags = _finite(outside, "outside", 1)
    if np.any((flags != 0) & (flags != 1)):
        raise ValueError("window_exits: flags must be 0 or 1")
    return int(flags[0] == 1) + int(np.sum((flags[1:] == 1) & (flags[:-1] == 0)))


def phase_wraps(errors, period):
    """Cycles where the wrapped error jumps by more than half a period."""
    errors = _finite(errors, "errors", 1)
    if not period > 0:
        raise ValueError("phase_wraps: period must be positive")
    return int(np.sum(np.abs(np.diff(errors)) > period / 2))


# ---------------------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------------------

def duty_cycle(rising, falling):
    """High time over period, from rising and falling edge lists."""
    rising = _finite(rising, "rising edges", 2)
    falling = _finite(falling, "falling edges", 1)
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise ValueError("duty_cycle: edges must rise in time")
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise ValueError(f"duty_cycle: {len(inside)} falling edges in the period at {start:g}")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))


# ---------------------------------------------------------------------------
# Settling fit
# ---------------------------------------------------------------------------

def fit_settling(time, error):
    """Fit e_inf + A exp(-(t - t0) / tau) from the first sample t0; returns (e_inf, A, tau)."""
    from scipy.optimize import curve_fit

    time = _finite(time, "time", 4)
    error = _finite(error, "error", 4)
    if len(time) != len(error) or np.any(np.diff(time) <= 0):
        raise ValueError("fit_settling: time must rise and match the errors")
    span = time[-1] - time[0]
    t = time - time[0]
    tail = float(np.mean(error[-max(2, len(error) // 10):]))
    amplitude = float(error[0] - tail)
    if amplitude == 0:
        raise ValueError("fit_settling: no step to fit")
    crossed = np.nonzero(np.abs(error - tail) < abs(amplitude) / math.e)[0]
    guess_tau = t[crossed[0]] if len(crossed) and t[crossed[0]] > 0 else span / 5

    def model(x, e_inf, a, tau):
        return e_inf + a * np.exp(-x / tau)

    try:
        values, _ = curve_fit(model, t, error, p0=(tail, amplitude, guess_tau),
                              bounds=([-np.inf, -np.inf, span * 1e-6], [np.inf, np.inf, span * 100]))
    except (RuntimeError, ValueError) as exc:
        raise ValueError(f"fit_settling: {exc}") from exc
    e_inf, a, tau = (float(v) for v in values)
    residual = np.sqrt(np.mean((model(t, e_inf, a, tau) - error) ** 2))
    if residual > 0.2 * abs(amplitude):
        raise ValueError(f"fit_settling: residual {residual:g} against a step of {amplitude:g}")
    return e_inf, a, tau


# ---------------------------------------------------------------------------
# Model against schematic
# ---------------------------------------------------------------------------

def settling_agreement(time, schematic, model, step):
    """Agreement of two settling runs sampled at the same edges, in % of the step.

    Each run is fitted as e_inf + A exp(-t / tau). The figure is the larger of
    the tau difference in % of the schematic's tau and the largest difference
    of e - e_inf in % of |step|. The e_inf difference, which a frequency
    error moves, is returned apart and does not enter it.
    """
    time = _finite(time, "time", 4)
    schematic = _finite(schematic, "schematic errors", 4)
    model = _finite(model, "model errors", 4)
    if not len(time) == len(schematic) == len(model):
        raise ValueError(f"settling_agreement: {len(time)} times, {len(schematic)} schematic "
                         f"and {len(model)} model errors")
    try:
        step = float(step)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"settling_agreement: step {step!r}") from exc
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"settling_agreement: step {step!r}")

    fits = {}
    for name, error in (("schematic", schematic), ("model", model)):
        e_inf, amplitude, tau = fit_settling(time, error)
        fits[name] = {"e_inf": e_inf, "amplitude": amplitude, "tau": tau, "settling": error - e_inf}
    tau_pct = 100 * abs(fits["model"]["tau"] - fits["schematic"]["tau"]) / fits["schematic"]["tau"]
    curve = fits["model"]["settling"] - fits["schematic"]["settling"]
    curve_pct = 100 * float(np.max(np.abs(curve))) / abs(step)
    return {"error_pct": max(tau_pct, curve_pct), "tau_pct": tau_pct, "curve_pct": curve_pct,
            "tau_schematic": fits["schematic"]["tau"], "tau_model": fits["model"]["tau"],
            "e_inf_schematic": fits["schematic"]["e_inf"], "e_inf_model": fits["model"]["e_inf"],
            "e_inf_diff": fits["model"]["e_inf"] - fits["schematic"]["e_inf"],
            "worst_index": int(np.argmax(np.abs(curve)))}
