# ---------------------------------------------------------------------------
# ring_law.py    model oscillator law, drift and fine span
# ---------------------------------------------------------------------------

import math

import numpy as np

LAW_POINTS = 16      # law samples uniform in ln I, as the oscillator reads them
FINE_MAX   = 511
MID_CODE   = 256
COLD       = -40.0
HOT        = 125.0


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


def straight_ghz(params, temp, band, fine):
    """Ring frequency (GHz) with ln f linear in temperature between the two ends."""
    x = (temp - COLD) / (HOT - COLD)
    cold = law_value(law_grid(params["ring"]["-40"]), control_current(params, "-40", band, fine))
    hot = law_value(law_grid(params["ring"]["125"]), control_current(params, "125", band, fine))
    return math.exp((1 - x) * cold + x * hot)


def ring_ghz(params, temp, band, fine, scale=1.0):
    """Ring frequency (GHz): the straight law between the ends, bent by the curve at mid code."""
    return scale * straight_ghz(params, temp, band, fine) * math.exp(bend(params, temp, band))


# ---------------------------------------------------------------------------
# Curve between the ends
# ---------------------------------------------------------------------------

# params["ring_curve"] holds the ring's frequency at the mid code of every
# band at temperatures between the ends. A parameter file without it, such as
# one made at a single temperature, keeps the straight law.
def curve_nodes(params):
    """Temperatures of the curve, ends included, and the mid-code GHz of every band at each between."""
    curve = params.get("ring_curve")
    if curve is None:
        return [COLD, HOT], []
    try:
        temps = [float(t) for t in curve["temps"]]
        rows = [[float(f) for f in row] for row in curve["mid_ghz"]]
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"ring_curve: missing or misshapen {exc}") from exc
    nodes = [COLD] + temps + [HOT]
    if len(rows) != len(temps) or any(len(row) != 32 for row in rows):
        raise ValueError(f"ring_curve: {len(rows)} rows for {len(temps)} temperatures, 32 bands each")
    if np.any(np.diff(nodes) <= 0):
        raise ValueError(f"ring_curve: temperatures {temps} must rise strictly inside {COLD:g} to {HOT:g} C")
    values = np.asarray(rows)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("ring_curve: frequencies must be positive and finite")
    return nodes, rows


def node_bends(params, band):
    """ln f at each curve node less the straight law's, at band and mid code; 0 at both ends."""
    nodes, rows = curve_nodes(params)
    inner = [math.log(row[band] / straight_ghz(params, temp, band, MID_CODE))
             for temp, row in zip(nodes[1:-1], rows)]
    return nodes, [0.0] + inner + [0.0]


def bend(params, temp, band):
    """Bend of ln f at temp, linear in temperature between the nodes and in band between bands."""
    if not 0 <= band <= 31:
        raise ValueError(f"bend: band {band!r}")
    if not COLD <= temp <= HOT:
        raise ValueError(f"bend: {temp!r} C lies outside {COLD:g} to {HOT:g} C")
    lower = min(int(math.floor(band)), 30)
    share = band - lower
    values = []
    for whole in (lower, lower + 1):
        nodes, bends = node_bends(params, whole)
        values.append(float(np.interp(temp, nodes, bends)))
    return values[0] + share * (values[1] - values[0])


# ---------------------------------------------------------------------------
# Drift and fine span
# ---------------------------------------------------------------------------

def drift(params, temp, band, fine=MID_CODE):
    """Frequency fall from -40 to 125 C at fixed codes, over the frequency at temp."""
    return ((ring_ghz(params, -40, band, fine) - ring_ghz(params, 125, band, fine))
            / ring_ghz(params, temp, band, fine))


def excursion(params, temp, band, fine=MID_CODE):
    """Largest less smallest frequency from -40 to 125 C at fixed codes, over the frequency at temp.

    ln f is linear in temperature between the curve's nodes, so its
    extremes lie on them.
    """
    nodes, _ = curve_nodes(params)
    values = [ring_ghz(params, node, band, fine) for node in nodes]
    return (max(values) - min(values)) / ring_ghz(params, temp, band, fine)


def band_step(params, temp, band):
    """Relative step at mid code from band to band + 1; band 31 takes the step below it."""
    if not 0 <= band <= 31:
        raise ValueError(f"band_step: band {band!r}")
    upper = min(band + 1, 31)
    lower = upper - 1
    return ring_ghz(params, temp, upper, MID_CODE) / ring_ghz(params, temp, lower, MID_CODE) - 1


def span_over_drift(params, temp, band):
    """Fine span over twice the excursion plus a band step, all relative to the mid-code frequency."""
    middle = ring_ghz(params, temp, band, MID_CODE)
    span = (ring_ghz(params, temp, band, FINE_MAX) - ring_ghz(params, temp, band, 0)) / middle
    return span / (2 * excursion(params, temp, band) + band_step(params, temp, band))
