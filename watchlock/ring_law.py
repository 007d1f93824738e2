# ---------------------------------------------------------------------------
# ring_law.py    model oscillator law, drift and fine span
# ---------------------------------------------------------------------------

import math

import numpy as np

LAW_POINTS = 16      # law samples uniform in ln I, as the oscillator reads them
FINE_MAX   = 511
MID_CODE   = 256


# ---------------------------------------------------------------------------
# Law, as the oscillator evaluates it
# ---------------------------------------------------------------------------

def law_grid(ring):
    """The law resampled on LAW_POINTS points uniform in ln I: (x0, dx, ln f)."""
    currents = np.asarray(ring["law_ua"], dtype=float)
    frequencies = np.asarray(ring["law_ghz"], dtype=float)
    if currents.ndim != 1 or len(currents) < 2 or currents.shape != frequencies.shape:
        raise ValueError(f"law_grid: {currents.shape} currents against {frequencies.shape} frequencies")
    values = np.r_[currents, frequencies]
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(np.diff(currents) <= 0):
        raise ValueError("law_grid: the law must be positive, finite and ascending in current")
    x, y = np.log(currents), np.log(frequencies)
    grid = np.linspace(x[0], x[-1], LAW_POINTS)
    return grid[0], grid[1] - grid[0], np.interp(grid, x, y)


def law_value(grid, current):
    """ln f (GHz) at current (uA), linear in ln I and extrapolated from the end segments."""
    x0, dx, ys = grid
    if not (current > 0 and math.isfinite(current)):
        raise ValueError(f"law_value: current {current!r}")
    u = (math.log(current) - x0) / dx
    k = min(max(math.floor(u), 0), LAW_POINTS - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (u - k)


def control_current(params, end, band, fine):
    ring = params["ring"][end]
    return ring["band_ua"][band] * (1 + ring["fine_span"] * fine / FINE_MAX)


def ring_ghz(params, temp, band, fine, scale=1.0):
    """Ring frequency (GHz), interpolated in ln f between the two temperature ends."""
    x = (temp + 40) / 165
    cold = law_value(law_grid(params["ring"]["-40"]), control_current(params, "-40", band, fine))
    hot = law_value(law_grid(params["ring"]["125"]), control_current(params, "125", band, fine))
    return scale * math.exp((1 - x) * cold + x * hot)


# ---------------------------------------------------------------------------
# Drift and fine span
# ---------------------------------------------------------------------------

def drift(params, temp, band, fine=MID_CODE):
    """Frequency fall from -40 to 125 C at fixed codes, over the frequency at temp."""
    return ((ring_ghz(params, -40, band, fine) - ring_ghz(params, 125, band, fine))
            / ring_ghz(params, temp, band, fine))


def band_step(params, temp, band):
    """Relative step at mid code from band to band + 1; band 31 takes the step below it."""
    if not 0 <= band <= 31:
        raise ValueError(f"band_step: band {band!r}")
    upper = min(band + 1, 31)
    lower = upper - 1
    return ring_ghz(params, temp, upper, MID_CODE) / ring_ghz(params, temp, lower, MID_CODE) - 1


def span_over_drift(params, temp, band):
    """Fine span over 2 |D| plus a band step, all relative to the mid-code frequency."""
    middle = ring_ghz(params, temp, band, MID_CODE)
    span = (ring_ghz(params, temp, band, FINE_MAX) - ring_ghz(params, temp, band, 0)) / middle
    return span / (2 * abs(drift(params, temp, band)) + band_step(params, temp, band))
