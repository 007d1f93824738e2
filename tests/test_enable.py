# ---------------------------------------------------------------------------
# test_enable.py    first steered pulse pair on known waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from watchlock import enable
from watchlock.enable import EnableError

VDD   = 0.7
LEVEL = VDD / 2
EDGE  = 10e-12
T     = np.arange(0, 6e-9, 0.5e-12)


def gate(pulses, active_low, t=T):
    """Trapezoid gate waveform holding pulses given as (start, end) at mid level."""
    idle, on = (VDD, 0.0) if active_low else (0.0, VDD)
    times, values = [t[0]], [idle]
    for start, end in pulses:
        times += [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        values += [idle, on, on, idle]
    times.append(t[-1])
    values.append(idle)
    return np.interp(t, times, values)


def widths(up_pulses, dn_pulses, at, t=T):
    return enable.first_pulses(t, gate(up_pulses, True, t), gate(dn_pulses, False, t), LEVEL, at)


# ---------------------------------------------------------------------------
# Known widths
# ---------------------------------------------------------------------------

def test_up_first():
    # a pair before the enable and one after the measured pair are left out
    up = [(1.0e-9, 1.03e-9), (2.0e-9, 2.13e-9), (4.5e-9, 4.52e-9)]
    dn = [(0.9e-9, 1.031e-9), (2.095e-9, 2.13e-9), (4.4e-9, 4.521e-9)]
    found = widths(up, dn, 1.5e-9)
    assert found.up == pytest.approx(130e-12, abs=0.05e-12)
    assert found.dn == pytest.approx(35e-12, abs=0.05e-12)
    assert found.net == pytest.approx(95e-12, abs=0.05e-12)


# dn first, and a dn pulse already on at the enable, which counts from it
@pytest.mark.parametrize("up, dn, at, widths_ps", [
    ([(2.09e-9, 2.125e-9)], [(2.0e-9, 2.128e-9)], 1.5e-9, (35, 128, -93)),
    ([(3.1e-9, 3.128e-9)], [(0.7e-9, 3.13e-9)], 2.9e-9, (28, 230, -202)),
])
def test_dn_led_pairs(up, dn, at, widths_ps):
    found = widths(up, dn, at)
    assert (found.up, found.dn, found.net) == pytest.approx([w * 1e-12 for w in widths_ps], abs=0.05e-12)


def test_a_long_wrong_pulse_reads_its_whole_width():
    # reference 100 ps early, dn from the next divided edge to the next reference edge
    up = [(5.0e-9, 5.02e-9)]
    dn = [(2.6e-9, 5.025e-9)]
    found = widths(up, dn, 2.55e-9)
    assert found.net == pytest.approx(20e-12 - 2425e-12, abs=0.05e-12)


def test_a_factor_of_two_or_a_swapped_sign_is_seen():
    up = [(2.0e-9, 2.1e-9)]
    dn = [(2.075e-9, 2.1e-9)]
    found = widths(up, dn, 1.0e-9)
    assert found.net == pytest.approx(75e-12, abs=0.05e-12)
    assert abs(found.net - 150e-12) > 10e-12 and abs(found.net + 75e-12) > 10e-12
    swapped = widths(dn, up, 1.0e-9)
    assert swapped.net == pytest.approx(-75e-12, abs=0.05e-12)


def test_up_first_has_no_tail():
    found = widths([(2.0e-9, 2.13e-9)], [(2.095e-9, 2.13e-9)], 1.5e-9)
    assert found.tail is None


@pytest.mark.parametrize("side", ["up", "dn"])
def test_a_lone_pulse_at_the_enable_is_a_tail(side):
    # the end of a reset-overlap pulse whose partner ended before the enable
    lone = [(2.003e-9, 2.0095e-9)]
    short, long = [(4.5e-9, 4.52e-9)], [(2.1e-9, 4.525e-9)]
    if side == "up":
        found = widths(lone + short, long, 2.0e-9)
    else:
        found = widths(long, lone + short, 2.0e-9)
    sign = 1 if side == "up" else -1
    assert found.tail == pytest.approx(sign * 6.5e-12, abs=0.05e-12)
    assert found.net == pytest.approx(sign * (20e-12 - 2425e-12), abs=0.05e-12)


def test_a_lone_pulse_past_the_tail_window_fails():
    with pytest.raises(EnableError):
        widths([(2.06e-9, 2.07e-9), (4.5e-9, 4.52e-9)], [(2.1e-9, 4.525e-9)], 2.0e-9)


def test_a_tail_with_no_pair_after_it_fails():
    with pytest.raises(EnableError):
        widths([(2.003e-9, 2.0095e-9)], [(2.1e-9, 4.525e-9)], 2.0e-9)
    t = T[T < 4.51e-9]
    with pytest.raises(EnableError):
        widths([(2.003e-9, 2.0095e-9), (4.5e-9, 4.52e-9)], [(2.1e-9, 4.525e-9)], 2.0e-9, t)


# ---------------------------------------------------------------------------
# Missing or cut input
# ---------------------------------------------------------------------------

def test_no_pulse_after_the_enable_fails():
    with pytest.raises(EnableError):
        widths([(1.0e-9, 1.1e-9)], [(1.05e-9, 1.1e-9), (3.0e-9, 3.05e-9)], 2.0e-9)
    with pytest.raises(EnableError):
        widths([], [], 2.0e-9)


def test_a_record_cut_mid_pulse_fails():
    t = T[T < 2.05e-9]
    with pytest.raises(EnableError):
        widths([(2.0e-9, 2.1e-9)], [(2.03e-9, 2.1e-9)], 1.0e-9, t)


def test_an_enable_outside_the_record_fails():
    with pytest.raises(EnableError):
        widths([(2.0e-9, 2.1e-9)], [(2.03e-9, 2.1e-9)], 7.0e-9)


def test_pulses_of_two_cycles_fail():
    with pytest.raises(EnableError):
        widths([(4.5e-9, 4.52e-9)], [(2.0e-9, 2.1e-9), (4.4e-9, 4.52e-9)], 1.5e-9)


def test_garbled_waveform_fails():
    up, dn = gate([(2.0e-9, 2.1e-9)], True), gate([(2.03e-9, 2.1e-9)], False)
    up[100] = np.nan
    with pytest.raises(ValueError):
        enable.first_pulses(T, up, dn, LEVEL, 1.0e-9)
    with pytest.raises(ValueError):
        enable.first_pulses(T, up[:-1], dn, LEVEL, 1.0e-9)


# ---------------------------------------------------------------------------
# Enable time
# ---------------------------------------------------------------------------

def test_enable_time_of_one_rise():
    en = np.interp(T, [0, 3.0e-9, 3.02e-9, T[-1]], [0, 0, VDD, VDD])
    assert enable.enable_time(T, en, LEVEL) == pytest.approx(3.01e-9, abs=0.01e-12)


def test_enable_that_never_rises_or_falls_back_fails():
    with pytest.raises(EnableError):
        enable.enable_time(T, np.zeros_like(T), LEVEL)
    en = np.interp(T, [0, 3.0e-9, 3.02e-9, 4.0e-9, 4.02e-9, T[-1]], [0, 0, VDD, VDD, 0, 0])
    with pytest.raises(EnableError):
        enable.enable_time(T, en, LEVEL)


# ---------------------------------------------------------------------------
# Runs against the lead
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, lead, expected", [
    (100e-12, 100e-12, True), (50e-12, 100e-12, True), (150e-12, 100e-12, True),
    (49e-12, 100e-12, False), (151e-12, 100e-12, False), (200e-12, 100e-12, False),
    (-100e-12, 100e-12, False), (-100e-12, -100e-12, True), (100e-12, -100e-12, False),
    (-2.4e-9, 100e-12, False), (-45e-12, -100e-12, False),
])
def test_a_run_passes_within_half_of_the_lead(net, lead, expected):
    assert enable.passes(net, lead) is expected


def test_zero_lead_fails():
    with pytest.raises(EnableError):
        enable.net_ratio(100e-12, 0.0)


RUNS = {"p100_k0": (100e-12, 90e-12), "p100_k1": (100e-12, 130e-12),
        "m100_k0": (-100e-12, -40e-12), "m100_k1": (-100e-12, 220e-12)}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    runs = dict(list(RUNS.items())[::order])
    found = enable.summary(runs)
    assert found["misses"] == 2
    assert found["low_ratio"] == pytest.approx(-2.2)
    assert found["high_ratio"] == pytest.approx(1.3)
    assert found["worst"] == "m100_k1"
    assert found["worst_ratio"] == pytest.approx(-2.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_unequal_misses_in_both_orders(order):
    runs = dict(list({"a": (100e-12, 160e-12), "b": (100e-12, 30e-12)}.items())[::order])
    assert enable.summary(runs)["worst"] == "b"


def test_summary_of_nothing_fails():
    with pytest.raises(EnableError):
        enable.summary({})
    with pytest.raises(EnableError):
        enable.summary({"p100_k0": (100e-12, float("nan"))})
