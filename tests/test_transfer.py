# ---------------------------------------------------------------------------
# test_transfer.py    jitter transfer, ramp and settling measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from watchlock import transfer


def tone(cycles, period, amplitude=2.0, phase=0.0):
    k = np.arange(cycles)
    return amplitude * np.sin(2 * math.pi * k / period + phase)


# ---------------------------------------------------------------------------
# Lock-in
# ---------------------------------------------------------------------------

def test_lock_in_gain_and_phase():
    stimulus = tone(400, 40)
    response = tone(400, 40, amplitude=1.0, phase=-math.pi / 4) + 0.3
    gain = transfer.lock_in(response, stimulus, 40)
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(gain) == pytest.approx(-math.pi / 4, abs=1e-9)
    assert transfer.gain_db(gain) == pytest.approx(-6.0206, abs=1e-3)


def test_lock_in_sign_of_an_inverted_response():
    stimulus = tone(200, 20)
    gain = transfer.lock_in(-2 * stimulus, stimulus, 20)
    assert gain.real == pytest.approx(-2.0, rel=1e-9)


def test_lock_in_rejects_other_tones_and_noise():
    stimulus = tone(2000, 50)
    rng = np.random.default_rng(3)
    response = 1.5 * stimulus + tone(2000, 20, amplitude=3.0) + rng.normal(0, 0.5, 2000)
    assert abs(transfer.lock_in(response, stimulus, 50)) == pytest.approx(1.5, rel=0.03)


def test_lock_in_refuses_part_periods_and_bad_input():
    stimulus = tone(410, 40)
    with pytest.raises(ValueError):
        transfer.lock_in(stimulus, stimulus, 40)
    with pytest.raises(ValueError):
        transfer.lock_in(tone(400, 40)[:-40], tone(400, 40), 40)
    with pytest.raises(ValueError):
        transfer.lock_in(np.r_[tone(399, 40), np.nan], tone(400, 40), 40)
    with pytest.raises(ValueError):
        transfer.lock_in(tone(400, 40), np.zeros(400), 40)


# ---------------------------------------------------------------------------
# Bandwidth and peaking
# ---------------------------------------------------------------------------

def first_order(frequencies, corner):
    return [20 * math.log10(1 / math.sqrt(1 + (f / corner) ** 2)) for f in frequencies]


def test_bandwidth_of_a_first_order_response():
    frequencies = np.geomspace(1, 100, 41)
    assert transfer.bandwidth(frequencies, first_order(frequencies, 8.0)) == pytest.approx(8.0, rel=0.01)


def test_bandwidth_takes_the_first_crossing():
    frequencies = [1, 2, 4, 8, 16]
    gains = [0.0, 1.0, -4.0, -1.0, -10.0]
    # -3 dB is crossed between 2 and 4, at 1 + 3/5 of the way in dB
    expected = math.exp(math.log(2) + (4 / 5) * (math.log(4) - math.log(2)))
    assert transfer.bandwidth(frequencies, gains) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_refuses_what_it_cannot_read():
    with pytest.raises(ValueError):
        transfer.bandwidth([1, 2, 4], [0.0, -1.0, -2.0])
    with pytest.raises(ValueError):
        transfer.bandwidth([1, 2, 4], [-4.0, -5.0, -6.0])
    with pytest.raises(ValueError):
        transfer.bandwidth([4, 2, 1], [0.0, -1.0, -6.0])
    with pytest.raises(ValueError):
        transfer.bandwidth([1, 2, 4], [0.0, float("nan"), -6.0])
    with pytest.raises(ValueError):
        transfer.bandwidth([1, 2], [0.0])


def test_bandwidth_or_bound_gives_the_crossing_or_the_top_tone():
    frequencies = np.geomspace(1, 100, 41)
    found, bound = transfer.bandwidth_or_bound(frequencies, first_order(frequencies, 8.0))
    assert found == pytest.approx(8.0, rel=0.01) and not bound
    found, bound = transfer.bandwidth_or_bound([1, 2, 4, 8], first_order([1, 2, 4, 8], 20.0))
    assert found == 8 and bound
    with pytest.raises(ValueError):
        transfer.bandwidth_or_bound([1, 2, 4], [-4.0, -5.0, -6.0])
    with pytest.raises(ValueError):
        transfer.bandwidth_or_bound([1, 2, 4], [0.0, float("nan"), -1.0])


def test_peaking_is_the_largest_gain_in_either_order():
    assert transfer.peaking([0.1, 1.4, 0.7, -3.5]) == pytest.approx(1.4)
    assert transfer.peaking([-3.5, 0.7, 1.4, 0.1]) == pytest.approx(1.4)
    assert transfer.peaking([-0.2, -1.0, -6.0]) == 0.0
    with pytest.raises(ValueError):
        transfer.peaking([])
    with pytest.raises(ValueError):
        transfer.peaking([0.5, float("inf")])


# ---------------------------------------------------------------------------
# Ramp error and slips
# ---------------------------------------------------------------------------

def test_edge_errors_sign_and_slips():
    reference = np.arange(10) * 2500.0
    divided = reference + 30.0
    errors, slips = transfer.edge_errors(reference, divided)
    assert slips == 0
    assert np.allclose(errors, 30.0)

    errors, slips = transfer.edge_errors(reference, reference - 12.0)
    assert np.allclose(errors, -12.0)

    # One divided edge lost and one extra: two slipped cycles
    divided = np.sort(np.r_[np.delete(reference, 4) + 5.0, reference[7] + 1000.0])
    errors, slips = transfer.edge_errors(reference, divided)
    assert slips == 2
    assert np.isnan(errors[4]) and np.isnan(errors[7])
    with pytest.raises(ValueError):
        transfer.ramp_error(errors)


def test_edge_errors_refuses_garbled_edges():
    with pytest.raises(ValueError):
        transfer.edge_errors([0.0, 2500.0, 2400.0], [10.0])
    with pytest.raises(ValueError):
        transfer.edge_errors([0.0], [10.0])


def test_ramp_error_is_the_peak_in_either_order():
    assert transfer.ramp_error([3.0, -41.5, 12.0]) == 41.5
    assert transfer.ramp_error([12.0, -41.5, 3.0]) == 41.5
    assert transfer.ramp_error([-2.0, 45.0, 3.0]) == 45.0
    with pytest.raises(ValueError):
        transfer.ramp_error([])


def test_window_exits_and_phase_wraps():
    assert transfer.window_exits([0, 0, 1, 1, 0, 1, 0]) == 2
    assert transfer.window_exits([1, 1, 0]) == 1
    assert transfer.window_exits([0, 0, 0]) == 0
    with pytest.raises(ValueError):
        transfer.window_exits([0, 0.5, 1])
    assert transfer.phase_wraps([1200.0, 1240.0, -1250.0, -1200.0], 2500.0) == 1
    assert transfer.phase_wraps([10.0, -10.0, 30.0], 2500.0) == 0
    with pytest.raises(ValueError):
        transfer.phase_wraps([1.0, 2.0], 0.0)


# ---------------------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------------------

def test_duty_cycle_of_four_ninths():
    period = 2500.0
    rising = np.arange(6) * period
    falling = rising[:-1] + period * 4 / 9
    assert transfer.duty_cycle(rising, falling) == pytest.approx(4 / 9, rel=1e-9)
    # Swapping the edges gives the low share
    assert transfer.duty_cycle(falling[:-1] + 0.0, rising[1:-1]) == pytest.approx(5 / 9, rel=1e-9)


def test_duty_cycle_refuses_missing_edges():
    rising = np.arange(4) * 2500.0
    with pytest.raises(ValueError):
        transfer.duty_cycle(rising, [1000.0, 3500.0])
    with pytest.raises(ValueError):
        transfer.duty_cycle(rising, [1000.0, 1100.0, 3500.0, 6000.0])


# ---------------------------------------------------------------------------
# Settling fit
# ---------------------------------------------------------------------------

def test_fit_settling_known_answer():
    t = np.arange(80) * 2.5
    error = 4.0 - 104.0 * np.exp(-t / 20.0)
    e_inf, amplitude, tau = transfer.fit_settling(t, error)
    assert e_inf == pytest.approx(4.0, abs=0.05)
    assert amplitude == pytest.approx(-104.0, rel=0.01)
    assert tau == pytest.approx(20.0, rel=0.01)


def test_fit_settling_from_a_later_start():
    t = 100.0 + np.arange(60) * 2.5
    error = -2.0 + 50.0 * np.exp(-(t - 100.0) / 10.0)
    e_inf, amplitude, tau = transfer.fit_settling(t, error)
    assert (e_inf, amplitude, tau) == pytest.approx((-2.0, 50.0, 10.0), rel=0.01)


def test_fit_settling_refuses_what_is_not_a_settling():
    t = np.arange(40) * 2.5
    with pytest.raises(ValueError):
        transfer.fit_settling(t, np.zeros(40))
    with pytest.raises(ValueError):
        transfer.fit_settling(t, 30.0 * np.sin(t))
    with pytest.raises(ValueError):
        transfer.fit_settling(t[::-1], np.exp(-t / 10.0))
    with pytest.raises(ValueError):
        transfer.fit_settling(t[:3], [1.0, 0.5, 0.2])


# ---------------------------------------------------------------------------
# Model against schematic
# ---------------------------------------------------------------------------

CYCLES = np.arange(40) * 2.5


def settling(e_inf, tau, start=-100.0):
    return e_inf + (start - e_inf) * np.exp(-CYCLES / tau)


def test_agreement_of_equal_runs_is_zero():
    run = settling(-3.0, 20.0)
    result = transfer.settling_agreement(CYCLES, run, run.copy(), 100.0)
    assert result["error_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["tau_schematic"] == pytest.approx(20.0, rel=1e-3)


def test_agreement_tau_known_answer():
    # a model twice as slow is 100 % off, not 50 %
    result = transfer.settling_agreement(CYCLES, settling(0.0, 10.0), settling(0.0, 20.0), 100.0)
    assert result["tau_pct"] == pytest.approx(100.0, rel=1e-3)
    curve = 100.0 * np.max(np.exp(-CYCLES / 20.0) - np.exp(-CYCLES / 10.0))
    assert result["curve_pct"] == pytest.approx(curve, rel=1e-3)
    assert result["error_pct"] == pytest.approx(100.0, rel=1e-3)


def test_agreement_tau_in_share_of_the_schematic():
    forward = transfer.settling_agreement(CYCLES, settling(0.0, 20.0), settling(0.0, 25.0), 100.0)
    backward = transfer.settling_agreement(CYCLES, settling(0.0, 25.0), settling(0.0, 20.0), 100.0)
    assert forward["tau_pct"] == pytest.approx(25.0, rel=1e-3)
    assert backward["tau_pct"] == pytest.approx(20.0, rel=1e-3)
    assert forward["tau_model"] == pytest.approx(25.0, rel=1e-3)
    assert backward["tau_model"] == pytest.approx(20.0, rel=1e-3)


def test_agreement_final_error_kept_apart():
    # From the same start, a 12 ps higher e_inf leaves 12 ps in e - e_inf at the first edge.
    schematic, model = settling(-8.0, 20.0), settling(4.0, 20.0)
    result = transfer.settling_agreement(CYCLES, schematic, model, 100.0)
    assert result["e_inf_diff"] == pytest.approx(12.0, abs=0.02)
    assert result["tau_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["curve_pct"] == pytest.approx(12.0, abs=0.02)
    assert result["worst_index"] == 0
    swapped = transfer.settling_agreement(CYCLES, model, schematic, 100.0)
    assert swapped["e_inf_diff"] == pytest.approx(-12.0, abs=0.02)
    assert transfer.settling_agreement(CYCLES, schematic, model, -50.0)["curve_pct"] == pytest.approx(24.0, abs=0.05)


def test_agreement_wrong_sign_of_the_step():
    result = transfer.settling_agreement(CYCLES, settling(0.0, 20.0), settling(0.0, 20.0, start=100.0), 100.0)
    assert result["curve_pct"] == pytest.approx(200.0, rel=1e-3)
    assert result["error_pct"] == pytest.approx(200.0, rel=1e-3)


def test_agreement_picks_the_larger_term_either_way():
    tau_larger = transfer.settling_agreement(CYCLES, settling(0.0, 20.0), settling(0.0, 24.0), 100.0)
    assert tau_larger["tau_pct"] > tau_larger["curve_pct"]
    assert tau_larger["error_pct"] == tau_larger["tau_pct"]
    curve_larger = transfer.settling_agreement(CYCLES, settling(0.0, 20.0), settling(15.0, 20.0), 100.0)
    assert curve_larger["curve_pct"] > curve_larger["tau_pct"]
    assert curve_larger["error_pct"] == curve_larger["curve_pct"]


def test_agreement_refuses_bad_input():
    run = settling(0.0, 20.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, run[:-1], 100.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES[:-1], run[:-1], run, 100.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, np.where(CYCLES > 50, np.nan, run), 100.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, ["garbled"] * len(run), 100.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, [], 100.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, np.zeros(len(run)), 100.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, run, 0.0)
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, run, float("nan"))
    with pytest.raises(ValueError):
        transfer.settling_agreement(CYCLES, run, run, None)
