# ---------------------------------------------------------------------------
# test_measure.py    waveform measurements on signals with known answers
# ---------------------------------------------------------------------------

import itertools
import math

import numpy as np
import pytest
from scipy.special import jv

from watchlock import measure, transfer

VDD    = 0.7
LEVEL  = VDD / 2
F_REF  = 400e6
T_REF  = 1 / F_REF
F_OUT  = 6.4e9


# ---------------------------------------------------------------------------
# Signal sources
# ---------------------------------------------------------------------------

def sample_times(stop, step, seed=1, jitter=0.3):
    """A simulator-like time axis: a fixed step moved by up to +-30 %."""
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop - step / 2, step)
    times = grid + rng.uniform(-jitter, jitter, len(grid)) * step
    times[0] = 0.0
    return np.append(times, stop)


def clock(t, rises, duty, period, edge=20e-12):
    """Trapezoid clock from 0 to VDD whose mid-level rising edges are at rises."""
    corners_t, corners_v = [], []
    for rise in rises:
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners_t, corners_v)


def phase_modulated(t, index, f_carrier=F_OUT, shape="sine"):
    phase = 2 * np.pi * f_carrier * t + index * np.sin(2 * np.pi * F_REF * t)
    wave = np.sin(phase) if shape == "sine" else np.tanh(4 * np.sin(phase))
    return LEVEL + LEVEL * wave


def sideband_dbc(index):
    return 20 * math.log10(jv(1, index) / jv(0, index))


# ---------------------------------------------------------------------------
# Edges, period and duty cycle
# ---------------------------------------------------------------------------

@pytest.fixture
def reference():
    t = sample_times(20 * T_REF, T_REF / 100)
    rises = 0.3e-9 + T_REF * np.arange(21)
    return t, clock(t, rises, 0.3, T_REF, edge=200e-12), rises


def test_crossings_rise_and_fall(reference):
    t, v, rises = reference
    found = measure.crossings(t, v, LEVEL, "rise")
    assert np.allclose(found, rises[:len(found)], atol=1e-15, rtol=0)
    assert len(found) == 20
    falls = measure.crossings(t, v, LEVEL, "fall")
    assert np.allclose(falls, rises[:len(falls)] + 0.3 * T_REF, atol=1e-15, rtol=0)


def test_period_frequency_duty(reference):
    t, v, _ = reference
    assert measure.period(t, v, LEVEL) == pytest.approx(T_REF, rel=1e-9)
    assert measure.period(t, v, LEVEL, "fall") == pytest.approx(T_REF, rel=1e-9)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(F_REF, rel=1e-9)
    assert measure.duty_cycle(t, v, LEVEL) == pytest.approx(0.3, abs=1e-9)


def test_duty_cycle_of_inverted_clock(reference):
    t, v, _ = reference
    assert measure.duty_cycle(t, VDD - v, LEVEL) == pytest.approx(0.7, abs=1e-9)


def test_crossings_level_matters(reference):
    # at 20 % of the swing a 200 ps edge crosses 60 ps before its mid point
    t, v, rises = reference
    found = measure.crossings(t, v, 0.2 * VDD, "rise")
    assert np.allclose(found, rises[:len(found)] - 60e-12, atol=1e-15, rtol=0)


def test_hysteresis_ignores_ringing():
    t = sample_times(10 * T_REF, T_REF / 200)
    rises = 0.5e-9 + T_REF * np.arange(11)
    v = clock(t, rises, 0.5, T_REF, edge=100e-12)
    ringing = 0.05 * np.sin(2 * np.pi * 40e9 * t) * (v > 0.9 * VDD)
    v = np.where(v > 0.9 * VDD, LEVEL + 0.04 + ringing, v)
    assert len(measure.crossings(t, v, LEVEL + 0.04)) > 10
    found = measure.crossings(t, v, LEVEL, hysteresis=0.1)
    assert np.allclose(found, rises[:len(found)], atol=1e-15, rtol=0)
    assert len(found) == 10


# ---------------------------------------------------------------------------
# Phase error
# ---------------------------------------------------------------------------

def test_phase_error_sign_and_edges():
    t = sample_times(30 * T_REF, 5e-12, seed=3)
    rises = 0.4e-9 + T_REF * np.arange(31)
    error = 10e-12 * np.sin(2 * np.pi * np.arange(31) / 9) + 25e-12
    ref = clock(t, rises, 0.5, T_REF)
    div = clock(t, rises + error, 0.25, T_REF)

    edges, found = measure.phase_error(t, ref, div, LEVEL)
    assert len(edges) >= 29
    assert np.allclose(found, np.interp(edges, rises, error), atol=1e-15, rtol=0)

    # div early reads negative
    edges, flipped = measure.phase_error(t, div, ref, LEVEL)
    assert np.all(flipped < 0)
    assert np.allclose(flipped, np.interp(edges, rises + error, -error), atol=1e-15, rtol=0)


def test_phase_error_large_lag_stays_nearest():
    t = sample_times(12 * T_REF, 5e-12, seed=4)
    rises = 0.4e-9 + T_REF * np.arange(13)
    ref = clock(t, rises, 0.5, T_REF)
    div = clock(t, rises + 0.4 * T_REF, 0.5, T_REF)
    _, found = measure.phase_error(t, ref, div, LEVEL)
    assert np.allclose(found, 0.4 * T_REF, atol=1e-15, rtol=0)
    div = clock(t, rises + 0.6 * T_REF, 0.5, T_REF)
    _, found = measure.phase_error(t, ref, div, LEVEL)
    assert np.allclose(found, -0.4 * T_REF, atol=1e-15, rtol=0)


# ---------------------------------------------------------------------------
# Spur
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shape", ["sine", "clock"])
@pytest.mark.parametrize("index", [0.02, 0.04, 0.2])
def test_spur_reads_known_sideband(shape, index):
    t = sample_times(32 * T_REF, 1 / (F_OUT * 50), seed=5)
    v = phase_modulated(t, index, shape=shape)
    assert measure.spur_dbc(t, v, F_OUT, F_REF) == pytest.approx(sideband_dbc(index), abs=1.0)


def test_spur_carrier_between_bins():
    # 0.4 bin off the grid of a 32-cycle record
    f_carrier = F_OUT + 0.4 * F_REF / 32
    t = sample_times(32 * T_REF, 1 / (F_OUT * 50), seed=6)
    v = phase_modulated(t, 0.04, f_carrier=f_carrier, shape="clock")
    assert measure.spur_dbc(t, v, f_carrier, F_REF) == pytest.approx(sideband_dbc(0.04), abs=1.0)


def test_spur_carrier_off_nominal():
    # the carrier drifts 1.3 bins from the frequency given to spur_dbc
    actual = F_OUT + 1.3 * F_REF / 32
    t = sample_times(32 * T_REF, 1 / (F_OUT * 50), seed=10)
    v = phase_modulated(t, 0.04, f_carrier=actual, shape="clock")
    assert measure.spur_dbc(t, v, F_OUT, F_REF) == pytest.approx(sideband_dbc(0.04), abs=1.0)


def test_spur_floor_without_modulation():
    t = sample_times(32 * T_REF, 1 / (F_OUT * 50), seed=7)
    v = phase_modulated(t, 0.0, shape="clock")
    assert measure.spur_dbc(t, v, F_OUT, F_REF) < -70


def test_spur_uses_settled_tail():
    # a large spur in the first 10 cycles is left out of the last 32
    t = sample_times(42 * T_REF, 1 / (F_OUT * 50), seed=8)
    index = np.where(t < 10 * T_REF, 0.5, 0.02)
    v = LEVEL + LEVEL * np.sin(2 * np.pi * F_OUT * t + index * np.sin(2 * np.pi * F_REF * t))
    assert measure.spur_dbc(t[t >= 10 * T_REF], v[t >= 10 * T_REF], F_OUT, F_REF) == \
        pytest.approx(sideband_dbc(0.02), abs=1.0)


def test_spur_refuses_coarse_steps():
    t = sample_times(32 * T_REF, 1 / (F_OUT * 50), seed=9)
    t = np.sort(np.concatenate([t[:5000], t[5100:]]))
    v = phase_modulated(t, 0.02)
    with pytest.raises(ValueError, match="time step"):
        measure.spur_dbc(t, v, F_OUT, F_REF)


def test_spur_refuses_short_record():
    t = sample_times(8 * T_REF, 1 / (F_OUT * 50))
    with pytest.raises(ValueError, match="cycles"):
        measure.spur_dbc(t, phase_modulated(t, 0.02), F_OUT, F_REF)


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

HELD_ERROR = [{"corner": "tt", "error": 3e-12},
              {"corner": "ss", "error": -9e-12},
              {"corner": "ff", "error": 7e-12}]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_any_order(order):
    items = [HELD_ERROR[i] for i in order]
    item, value = measure.worst(items, "error", "max")
    assert (item["corner"], value) == ("ff", 7e-12)
    item, value = measure.worst(items, "error", "min")
    assert (item["corner"], value) == ("ss", -9e-12)
    item, value = measure.worst(items, lambda entry: abs(entry["error"]))
    assert (item["corner"], value) == ("ss", 9e-12)


def test_worst_mapping_both_orders():
    forward = {"tt": 5.41, "ss": 5.12, "ff": 5.93}
    backward = dict(reversed(list(forward.items())))
    for ranges in (forward, backward):
        assert measure.worst(ranges, sense="min") == ("ss", 5.12)
        assert measure.worst(ranges, sense="max") == ("ff", 5.93)


def test_worst_tie_does_not_follow_order():
    items = [("ss", 2.0), ("ff", 2.0), ("tt", 1.0)]
    picks = {measure.worst(list(order), 1)[0] for order in itertools.permutations(items)}
    assert picks == {("ff", 2.0)}


@pytest.mark.parametrize("items, key, sense", [
    ([], None, "max"),
    ([1.0, float("nan"), 2.0], None, "max"),
    ([1.0, 2.0], None, "worst"),
])
def test_worst_rejects(items, key, sense):
    with pytest.raises(ValueError):
        measure.worst(items, key, sense)


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def _good():
    t = sample_times(20 * T_REF, T_REF / 50)
    return t, clock(t, 0.3e-9 + T_REF * np.arange(21), 0.5, T_REF)


def _calls(t, v):
    return {
        "crossings": lambda: measure.crossings(t, v, LEVEL),
        "period": lambda: measure.period(t, v, LEVEL),
        "frequency": lambda: measure.frequency(t, v, LEVEL),
        "duty_cycle": lambda: measure.duty_cycle(t, v, LEVEL),
        "phase_error": lambda: measure.phase_error(t, v, v, LEVEL),
        "spur_dbc": lambda: measure.spur_dbc(t, v, 4 * F_REF, F_REF / 8),
    }


def _damaged(kind):
    t, v = _good()
    if kind == "lengths":
        return t, v[:-1]
    if kind == "time_backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
        return t, v
    if kind == "time_repeated":
        t = t.copy()
        t[101] = t[100]
        return t, v
    if kind == "nan_signal":
        v = v.copy()
        v[200] = np.nan
        return t, v
    if kind == "nan_time":
        t = t.copy()
        t[200] = np.nan
        return t, v
    if kind == "one_point":
        return t[:1], v[:1]
    raise KeyError(kind)


@pytest.mark.parametrize("function", sorted(_calls(None, None)))
@pytest.mark.parametrize("kind", ["lengths", "time_backwards", "time_repeated",
                                  "nan_signal", "nan_time", "one_point"])
def test_bad_input_raises(function, kind):
    with pytest.raises(ValueError):
        _calls(*_damaged(kind))[function]()


@pytest.mark.parametrize("function", ["period", "frequency", "duty_cycle", "phase_error"])
def test_too_few_edges_raises(function):
    t = sample_times(2 * T_REF, T_REF / 50)
    v = clock(t, [0.5e-9], 0.5, T_REF)
    with pytest.raises(ValueError, match="edges"):
        _calls(t, v)[function]()


def test_flat_signal_has_no_edges():
    t = sample_times(4 * T_REF, T_REF / 50)
    assert len(measure.crossings(t, np.full_like(t, LEVEL), LEVEL)) == 0
    with pytest.raises(ValueError, match="edges"):
        measure.period(t, np.zeros_like(t), LEVEL)


def test_bad_edge_name():
    t, v = _good()
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, LEVEL, "both")


# ---------------------------------------------------------------------------
# Loop figures
# ---------------------------------------------------------------------------

def test_time_average_ignores_uneven_sampling():
    # dense samples on a low level, sparse on a high one: the sample mean is wrong
    t = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)))
    y = np.where(t <= 1e-9, 1.0, 3.0)
    assert measure.time_average(t, y, 0, 2e-9) == pytest.approx(2.0, rel=0.05)
    assert np.mean(y) < 1.1


def test_time_average_window_matters():
    t = np.linspace(0, 4e-9, 401)
    y = t / 4e-9
    assert measure.time_average(t, y, 0, 2e-9) == pytest.approx(0.25)
    assert measure.time_average(t, y, 2e-9, 4e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("window", [(-1e-9, 1e-9), (1e-9, 5e-9), (2e-9, 1e-9)])
def test_time_average_refuses_bad_window(window):
    t = np.linspace(0, 4e-9, 41)
    with pytest.raises(ValueError):
        measure.time_average(t, np.ones_like(t), *window)


def test_held_error_takes_last_cycles_and_magnitude():
    errors = np.array([100, 50, -30, 2, -3, 1]) * 1e-12
    assert measure.held_error(errors, 3) == pytest.approx(3e-12)
    assert measure.held_error(errors[::-1], 3) == pytest.approx(100e-12)
    assert measure.held_error(errors, 4) == pytest.approx(30e-12)


@pytest.mark.parametrize("cycles", [0, 7])
def test_held_error_refuses_bad_count(cycles):
    with pytest.raises(ValueError):
        measure.held_error(np.zeros(6), cycles)


def test_held_error_refuses_nan():
    with pytest.raises(ValueError):
        measure.held_error(np.array([0.0, np.nan, 1e-12]), 2)


def test_lock_offset_sign_and_bound():
    offset, locked = measure.lock_offset(7.2e9 * (1 + 4e-4), 7.2e9)
    assert offset == pytest.approx(4e-4) and locked
    offset, locked = measure.lock_offset(7.2e9 * (1 - 6e-4), 7.2e9)
    assert offset == pytest.approx(-6e-4) and not locked
    # a divider dividing by 3 in place of 2 reads far off
    assert not measure.lock_offset(7.2e9 * 2 / 3, 7.2e9)[1]
    with pytest.raises(ValueError):
        measure.lock_offset(float("nan"), 7.2e9)


def test_decisions_and_runs():
    t = np.linspace(0, 10e-9, 1001)
    early = np.where((t // 1e-9) % 2 == 0, VDD, 0.0)
    bits = measure.decisions(t, early, 0.5e-9 + 1e-9 * np.arange(10), LEVEL)
    assert list(bits) == [1, 0] * 5
    assert measure.longest_run(bits) == 1
    assert measure.longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert measure.longest_run([1, 1, 1, 0, 0, 1]) == 3
    with pytest.raises(ValueError):
        measure.decisions(t, early, [11e-9], LEVEL)
    with pytest.raises(ValueError):
        measure.longest_run([])


def test_cycle_slips_counts_missing_and_extra_edges():
    ref = 1e-9 + T_REF * np.arange(20)
    assert measure.cycle_slips(ref, ref + 30e-12) == 0
    assert measure.cycle_slips(ref, ref - 30e-12) == 0
    assert measure.cycle_slips(ref, np.delete(ref, 7) + 5e-12) == 1
    assert measure.cycle_slips(ref, np.sort(np.append(ref, ref[3] + T_REF / 3))) == 1
    # a divider dividing by 3 for a while drops a third of the edges there
    assert measure.cycle_slips(ref, ref[::2]) == 10


def test_cycle_slips_counts_a_missing_and_an_extra_edge_apart():
    # the net edge count is right, but two cycles hold none and two edges
    ref = 1e-9 + T_REF * np.arange(20)
    div = np.sort(np.append(np.delete(ref, 7), ref[12] + T_REF / 3) + 5e-12)
    assert measure.cycle_slips(ref, div) == 2
    div = np.sort(np.append(np.delete(ref, 12), ref[7] - T_REF / 3) + 5e-12)
    assert measure.cycle_slips(ref, div) == 2


def test_cycle_slips_agrees_with_the_ramp_count():
    ref = 1e-9 + T_REF * np.arange(20)
    div = np.sort(np.r_[np.delete(ref, [3, 4]), ref[9] + T_REF / 4, ref[15] - T_REF / 4] + 5e-12)
    _, slips = transfer.edge_errors(ref, div)
    assert measure.cycle_slips(ref, div) == slips == 4


def test_cycle_slips_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.cycle_slips([1e-9], [1e-9])
    with pytest.raises(ValueError):
        measure.cycle_slips([1e-9, 2e-9], [np.nan])


@pytest.mark.parametrize("beta, settled, start", [(0.12, 3e-12, -5e-12), (0.2, -9e-12, -5e-12)])
def test_loop_share_finds_beta_on_either_side(beta, settled, start):
    k = np.arange(20)
    errors = settled + (start - settled) * (1 - beta) ** k
    found, level = measure.loop_share(errors)
    assert found == pytest.approx(beta, rel=1e-6)
    assert level == pytest.approx(settled, rel=1e-6)


def test_loop_share_sign_of_a_diverging_loop():
    errors = 1e-12 * 1.1 ** np.arange(20)
    assert measure.loop_share(errors)[0] == pytest.approx(-0.1, rel=1e-6)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12, 3e-12], [0, np.nan, 1e-12, 2e-12], [1e-12] * 6])
def test_loop_share_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        measure.loop_share(errors)
