# ---------------------------------------------------------------------------
# measure.py    edge, phase and spur measurements on waveforms
# ---------------------------------------------------------------------------

import math
from collections.abc import Mapping

import numpy as np

from watchlock import transfer

SPUR_LOBE       = 4     # Blackman-Harris main lobe half width, bins
SPUR_MIN_CYCLES = 16    # keeps the spur bins clear of the carrier lobe
SPUR_OVERSAMPLE = 64    # resampled points per carrier cycle
SPUR_MAX_STEP   = 1/20  # largest input time step, carrier cycles


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _waveform(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError(f"time needs at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        bad = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise ValueError(f"time is not increasing at index {bad + 1}")

    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise ValueError(f"signal length {signal.shape} does not match time {t.shape}")
        if not np.all(np.isfinite(signal)):
            raise ValueError("signal contains NaN or inf")
        checked.append(signal)
    return (t, *checked)


def _need(edges, count, what):
    if len(edges) < count:
        raise ValueError(f"{what}: found {len(edges)} edges, need at least {count}")


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def _plain_crossings(t, v, level, edge):
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return index, t[index] + fraction * (t[index + 1] - t[index])


def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Times where v crosses level, linearly interpolated between samples.

    With hysteresis h > 0 an edge counts only once v has swung from below
    level - h/2 to above level + h/2 (or the reverse for edge='fall'), and the
    reported time is the last crossing of level itself before that swing ends.
    A signal with no edge gives an empty array, so a stopped clock can be
    checked; the measurements built on this raise ValueError instead.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    t, v = _waveform(t, v)
    index, times = _plain_crossings(t, v, level, edge)
    if hysteresis == 0:
        return times

    # Schmitt state, carried forward through the band
    state = np.where(v >= level + hysteresis / 2, 1, np.where(v <= level - hysteresis / 2, -1, 0))
    known = np.flatnonzero(state)
    if len(known) < 2:
        return np.empty(0)
    settled = state[known]
    target = 1 if edge == "rise" else -1
    switch = known[1:][(settled[1:] == target) & (settled[:-1] == -target)]

    # last crossing of level before each switch
    return times[np.searchsorted(index, switch, side="left") - 1]


def period(t, v, level, edge="rise"):
    """Mean period over the whole cycles between the first and last edge."""
    times = crossings(t, v, level, edge)
    _need(times, 2, "period")
    return (times[-1] - times[0]) / (len(times) - 1)


def frequency(t, v, level, edge="rise"):
    return 1.0 / period(t, v, level, edge)


def duty_cycle(t, v, level):
    """High time over period, taken over whole cycles from the first to the last rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    _need(rises, 2, "duty_cycle")

    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ValueError(f"duty_cycle: {len(inside)} falling edges between rising edges "
                             f"at {start:.6g} and {stop:.6g}")
        high += inside[0] - start
    return high / (rises[-1] - rises[0])


# ---------------------------------------------------------------------------
# Phase error
# ---------------------------------------------------------------------------

def phase_error(t, ref, div, level):
    """Time error of div against ref at every rising edge of ref.

    Returns (ref_edges, error). error[k] is the time of the div rising edge
    nearest to ref_edges[k], minus ref_edges[k], so a positive error means div
    is late. Ref edges before the first or after the last div edge are left
    out, since their nearest div edge may lie outside the record.
    """
    t, ref, div = _waveform(t, ref, div)
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise")
    _need(div_edges, 2, "phase_error (div)")

    inside = ref_edges[(ref_edges >= div_edges[0]) & (ref_edges <= div_edges[-1])]
    _need(inside, 1, "phase_error (ref within div edges)")
    after = np.clip(np.searchsorted(div_edges, inside, side="left"), 1, len(div_edges) - 1)
    late = div_edges[after] - inside
    early = div_edges[after - 1] - inside
    error = np.where(np.abs(early) <= np.abs(late), early, late)
    return inside, error


# ---------------------------------------------------------------------------
# Spur
# ---------------------------------------------------------------------------

def _blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def spur_dbc(t, v, f_carrier, f_offset):
    """Larger sideband at f_carrier +- f_offset against the carrier, in dBc.

    The last whole number of f_offset cycles in the record is resampled
    uniformly and weighted by a periodic 4-term Blackman-Harris window.
    Because the record holds whole f_offset cycles, a spur sits as far from
    its bin as the carrier does, so scalloping cancels in the ratio. Carrier
    and spur powers are also summed over the window's main lobe (+-4 bins),
    which keeps their full energy when the carrier lies between bins or a
    bin or two from f_carrier. At least 16 offset cycles are needed, and no
    input time step may exceed 1/20 of a carrier cycle.
    """
    t, v = _waveform(t, v)
    if not (f_carrier > 0 and f_offset > 0 and f_offset < f_carrier):
        raise ValueError("need 0 < f_offset < f_carrier")
    cycles = math.floor((t[-1] - t[0]) * f_offset * (1 + 1e-9))
    if cycles < SPUR_MIN_CYCLES:
        raise ValueError(f"spur_dbc: record holds {cycles} cycles of f_offset, "
                         f"need {SPUR_MIN_CYCLES}")

    # Linear interpolation across a long time step adds a noise floor that
    # can pass for a spur, so coarse records are refused rather than read.
    span = cycles / f_offset
    used = t >= t[-1] - span
    longest = np.diff(t[max(int(np.argmax(used)) - 1, 0):]).max()
    if longest * f_carrier > SPUR_MAX_STEP:
        raise ValueError(f"spur_dbc: time step of {longest:.3g} s exceeds "
                         f"{SPUR_MAX_STEP:.3g} of a carrier cycle")

    # uniform grid over whole offset cycles
    per_cycle = math.ceil(SPUR_OVERSAMPLE * f_carrier / f_offset)
    count = cycles * per_cycle
    grid = t[-1] - span + np.arange(count) * (span / count)
    samples = np.interp(grid, t, v)
    samples -= samples.mean()

    # windowed power spectrum
    power = np.abs(np.fft.rfft(samples * _blackman_harris(count))) ** 2
    resolution = 1.0 / span

    def lobe(frequency):
        centre = int(round(frequency / resolution))
        if centre - SPUR_LOBE < 1 or centre + SPUR_LOBE >= len(power):
            raise ValueError(f"spur_dbc: {frequency:.6g} Hz lies outside the spectrum")
        return power[centre - SPUR_LOBE:centre + SPUR_LOBE + 1].sum()

    carrier = lobe(f_carrier)
    if carrier <= 0:
        raise ValueError("spur_dbc: no carrier power")
    sideband = max(lobe(f_carrier - f_offset), lobe(f_carrier + f_offset))
    return 10 * math.log10(max(sideband, 1e-300) / carrier)


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

def worst(items, key=None, sense="max"):
    """The worst item and its value, as (item, value).

    items is a sequence, or a mapping, in which case its values are ranked and
    the name is returned as the item. key is a callable, an index or key into
    each value, or None for the value itself. Ties go to the item with the
    smallest repr, so the answer never depends on the order of items.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if isinstance(items, Mapping):
        names, entries = list(items.keys()), list(items.values())
    else:
        entries = list(items)
        names = entries
    if not entries:
        raise ValueError("worst: no items")

    if key is None:
        values = [float(entry) for entry in entries]
    elif callable(key):
        values = [float(key(entry)) for entry in entries]
    else:
        values = [float(entry[key]) for entry in entries]
    if any(math.isnan(value) for value in values):
        raise ValueError("worst: a value is NaN")

    sign = -1.0 if sense == "max" else 1.0
    best = min(range(len(entries)), key=lambda i: (sign * values[i], repr(names[i])))
    return names[best], values[best]


# ---------------------------------------------------------------------------
# Loop figures
# ---------------------------------------------------------------------------

LOCK_TOLERANCE = 5e-4   # locked frequency against N f_ref


def time_average(t, y, start, stop):
    """Mean of y over start..stop, weighted by time (trapezoids)."""
    t, y = _waveform(t, y)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"time_average: {start:.6g} to {stop:.6g} is not inside "
                         f"{t[0]:.6g} to {t[-1]:.6g}")
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def held_error(errors, cycles):
    """Peak magnitude of the last cycles phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not 0 < cycles <= len(errors):
        raise ValueError(f"held_error: {len(errors)} errors, {cycles} cycles asked")
    if not np.all(np.isfinite(errors[-cycles:])):
        raise ValueError("held_error: an error is NaN or inf")
    return float(np.max(np.abs(errors[-cycles:])))


def lock_offset(frequency_measured, frequency_target):
    """Relative frequency offset, and whether it is within LOCK_TOLERANCE."""
    if not (math.isfinite(frequency_measured) and frequency_target > 0):
        raise ValueError(f"lock_offset: {frequency_measured} against {frequency_target}")
    offset = frequency_measured / frequency_target - 1
    return offset, abs(offset) <= LOCK_TOLERANCE


def decisions(t, early, times, level):
    """Level of early at each of times, as 1 (high) or 0."""
    t, early = _waveform(t, early)
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("decisions: sample times outside the record")
    return (np.interp(times, t, early) > level).astype(int)


def longest_run(bits):
    """Length of the longest run of equal values."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise ValueError("longest_run: no values")
    changes = np.flatnonzero(np.diff(bits) != 0)
    edges = np.concatenate(([-1], changes, [len(bits) - 1]))
    return int(np.max(np.diff(edges)))


def cycle_slips(ref_edges, div_edges):
    """Reference cycles that hold no divided edge or more than one.

    Each reference edge owns the window from half a period before it to half
    a period after it (transfer.cycle_counts), so one missing and one extra
    edge count as two slips, not as none.
    """
    counts, _ = transfer.cycle_counts(ref_edges, div_edges)
    return int(np.count_nonzero(counts != 1))


def loop_share(errors):
    """Share of the phase error removed a cycle, and the error it settles to.

    Fits e[k+1] - e[k] = -beta (e[k] - e_settled) over the whole record, so a
    loop that corrects with the right sign gives beta > 0 wherever it settles,
    and one with the wrong sign gives beta < 0.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 4:
        raise ValueError(f"loop_share: {errors.shape} errors, need 4 or more")
    if not np.all(np.isfinite(errors)):
        raise ValueError("loop_share: an error is NaN or inf")
    if np.ptp(errors[:-1]) == 0:
        raise ValueError("loop_share: the errors do not move")
    slope, offset = np.polyfit(errors[:-1], np.diff(errors), 1)
    return float(-slope), float(-offset / slope)
