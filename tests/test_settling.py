# ---------------------------------------------------------------------------
# test_settling.py    settling-run judge and model agreement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from watchlock import settling

VDD     = 0.7
LEVEL   = VDD / 2
F_REF   = 400e6
T_REF   = 1 / F_REF
RATIO   = 18
JUDGED  = 40
CYCLES  = 60
FIRST   = 1e-9          # first reference edge
START   = 5             # reference edge that starts tracking
STEP    = 10e-12        # time step of the synthetic waves
EDGE    = 40e-12        # rise and fall time, so two samples always lie on a ramp


# ---------------------------------------------------------------------------
# Synthetic loop waves
# ---------------------------------------------------------------------------

def clock(t, rises, duty, period=T_REF):
    corners_t, corners_v = [], []
    for rise in rises:
        fall = rise + duty * period
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners_t, corners_v)


def loop_waves(error, bits=None, period=T_REF):
    """ref, div and early for phase errors (s) at each reference edge.

    early carries bits[k] from a quarter to three quarters of cycle k after
    its reference edge, and the opposite level elsewhere, so a capture at the
    wrong edge reads the inverse.
    """
    error = np.asarray(error, dtype=float)
    ref_edges = FIRST + T_REF * np.arange(len(error))

    # one more divided edge, so that an early last edge still has a pair
    div_edges = FIRST + period * np.arange(len(error) + 1) + np.r_[error, 0.0]
    t = np.arange(0.0, ref_edges[-1] + 1.75 * T_REF, STEP)
    ref = clock(t, ref_edges, 0.5)
    div = clock(t, div_edges, 4 / 9, period)
    bits = np.zeros(len(error), dtype=int) if bits is None else np.asarray(bits)
    early = np.full(len(t), 0.0)
    for edge, bit in zip(ref_edges, bits):
        inside = (t >= edge + T_REF / 4) & (t < edge + 3 * T_REF / 4)
        outside = (t >= edge - T_REF / 4) & (t < edge + T_REF / 4)
        early[inside] = VDD * bit
        early[outside] = VDD * (1 - bit)
    return t, ref, div, early, ref_edges


def judge(error, bits=None, period=T_REF, start_edge=START):
    t, ref, div, early, ref_edges = loop_waves(error, bits, period)
    return settling.judge_settling(t, ref, div, early, LEVEL, ref_edges[start_edge], RATIO, F_REF,
                                   JUDGED)


def settled_errors(tail=3e-12, wiggle=1.5e-12):
    """Errors that start 100 ps early and settle to tail, alternating by wiggle."""
    k = np.arange(CYCLES)
    return -100e-12 * np.exp(-k / 4) + tail + wiggle * (-1.0) ** k


# ---------------------------------------------------------------------------
# Settling judge
# ---------------------------------------------------------------------------

def test_settling_judge_known_answer():
    error = settled_errors()
    bits = np.tile([1, 0, 1, 1, 0, 0, 0], 9)[:CYCLES]
    result = judge(error, bits)
    judged = error[-JUDGED:]
    assert result["held_error_ps"] == pytest.approx(np.max(np.abs(judged)) * 1e12, abs=0.01)
    assert result["settled_error_ps"] == pytest.approx(np.mean(judged) * 1e12, abs=0.01)
    assert result["start_error_ps"] == pytest.approx(error[START] * 1e12, abs=0.01)
    assert result["locked"]
    assert abs(result["locked_offset_pct"]) < 0.005
    assert result["early_share"] == pytest.approx(np.mean(bits[-JUDGED:]))
    assert result["early_longest_run"] == 3
    assert len(result["error_ps"]) == CYCLES - START
    assert result["cycles"][0] == pytest.approx(0.0, abs=1e-6)
    assert result["judged_from"] == pytest.approx(FIRST + (CYCLES - JUDGED) * T_REF, abs=1e-13)


def test_settling_judge_takes_the_last_cycles_only():
    # a 60 ps error just before the judged window must not be held
    error = settled_errors()
    error[CYCLES - JUDGED - 1] = 60e-12
    result = judge(error)
    assert result["held_error_ps"] < 5.0
    error[CYCLES - JUDGED] = 60e-12
    assert judge(error)["held_error_ps"] == pytest.approx(60.0, abs=0.01)


def test_settling_judge_starts_at_the_tracking_edge():
    error = settled_errors()
    assert judge(error, start_edge=8)["start_error_ps"] == pytest.approx(error[8] * 1e12, abs=0.01)
    assert len(judge(error, start_edge=8)["error_ps"]) == CYCLES - 8


@pytest.mark.parametrize("tail", [4e-12, -4e-12])
def test_settling_judge_sign_of_the_settled_error(tail):
    error = settled_errors(tail=tail, wiggle=0.5e-12)
    result = judge(error)
    # a late divided clock is a positive error
    assert result["settled_error_ps"] == pytest.approx(np.mean(error[-JUDGED:]) * 1e12, abs=0.01)
    assert np.sign(result["settled_error_ps"]) == np.sign(tail)
    assert result["held_error_ps"] == pytest.approx(np.max(np.abs(error[-JUDGED:])) * 1e12, abs=0.01)


def test_settling_judge_held_error_is_the_worst_in_either_order():
    error = settled_errors(wiggle=0.0)
    error[-JUDGED] = -9e-12
    error[-1] = 6e-12
    assert judge(error)["held_error_ps"] == pytest.approx(9.0, abs=0.01)
    error[-JUDGED], error[-1] = 6e-12, -9e-12
    assert judge(error)["held_error_ps"] == pytest.approx(9.0, abs=0.01)


def test_settling_judge_reads_decisions_half_a_cycle_after_the_edge():
    bits = np.zeros(CYCLES, dtype=int)
    bits[-JUDGED:][:10] = 1
    result = judge(settled_errors(), bits)
    assert result["early_share"] == pytest.approx(10 / JUDGED)
    assert result["early_longest_run"] == JUDGED - 10


@pytest.mark.parametrize("share, sign", [(1e-3, -1), (-1e-3, 1)])
def test_settling_judge_sees_a_frequency_offset(share, sign):
    # a divided period 0.1 % short is a loop running 0.1 % fast
    period = T_REF * (1 + share)
    error = np.zeros(CYCLES)
    result = judge(error, period=period)
    assert not result["locked"]
    assert result["locked_offset_pct"] == pytest.approx(sign * 0.1, rel=0.01)


def test_settling_judge_refuses_missing_or_garbled_waves():
    error = settled_errors()
    t, ref, div, early, ref_edges = loop_waves(error)
    with pytest.raises(ValueError):
        settling.judge_settling(t, ref, div, early, LEVEL, ref_edges[20], RATIO, F_REF, JUDGED)
    with pytest.raises(ValueError):
        settling.judge_settling(t, ref, div, early[:-5], LEVEL, ref_edges[START], RATIO, F_REF,
                                JUDGED)
    broken = div.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        settling.judge_settling(t, ref, broken, early, LEVEL, ref_edges[START], RATIO, F_REF,
                                JUDGED)
    with pytest.raises(ValueError):
        settling.judge_settling(t, ref, div, early, LEVEL, ref_edges[START], RATIO, 0.0, JUDGED)
    with pytest.raises(ValueError):
        settling.judge_settling(t, ref, np.zeros_like(div), early, LEVEL, ref_edges[START], RATIO,
                                F_REF, JUDGED)


def dropped_edges(error, dropped):
    """ref, div and early as loop_waves gives them, with the divided edges of cycles dropped left out."""
    t, ref, _, early, ref_edges = loop_waves(error)
    div_edges = FIRST + T_REF * np.arange(len(error) + 1) + np.r_[error, 0.0]
    div = clock(t, np.delete(div_edges, dropped), 4 / 9)
    return t, ref, div, early, ref_edges


@pytest.mark.parametrize("dropped, slips", [((), 0), ((10,), 1), ((8, 14), 2)])
def test_settling_judge_counts_slips(dropped, slips):
    t, ref, div, early, ref_edges = dropped_edges(settled_errors(), list(dropped))
    result = settling.judge_settling(t, ref, div, early, LEVEL, ref_edges[START], RATIO, F_REF, JUDGED)
    assert result["slipped_cycles"] == slips
    assert result["held_error_ps"] < 5.0
    assert result["locked"]


def test_settling_judge_counts_no_slip_before_tracking():
    t, ref, div, early, ref_edges = dropped_edges(settled_errors(), [2])
    result = settling.judge_settling(t, ref, div, early, LEVEL, ref_edges[START], RATIO, F_REF, JUDGED)
    assert result["slipped_cycles"] == 0


def test_settling_judge_step_with_the_reference_early():
    # the divided clock 100 ps late is a positive start error
    error = -settled_errors(tail=-3e-12)
    result = judge(error)
    assert result["start_error_ps"] == pytest.approx(error[START] * 1e12, abs=0.01)
    assert result["start_error_ps"] > 0
    assert result["settled_error_ps"] == pytest.approx(np.mean(error[-JUDGED:]) * 1e12, abs=0.01)
    assert result["slipped_cycles"] == 0


# ---------------------------------------------------------------------------
# Worse of the two settling runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("late, early, expected", [(4.2, 37.5, ("ref_early", 37.5)),
                                                   (37.5, 4.2, ("ref_late", 37.5))])
def test_worse_held_takes_the_larger_in_either_order(late, early, expected):
    assert settling.worse_held({"ref_late": late, "ref_early": early}) == expected
    assert settling.worse_held({"ref_early": early, "ref_late": late}) == expected


def test_worse_held_takes_numpy_values():
    assert settling.worse_held({"ref_late": np.float64(2.5), "ref_early": 1}) == ("ref_late", 2.5)


@pytest.mark.parametrize("held", [{}, {"ref_late": 4.2}, [("ref_late", 4.2), ("ref_early", 37.5)], None,
                                  {"ref_late": 4.2, "ref_early": float("nan")},
                                  {"ref_late": 4.2, "ref_early": float("inf")},
                                  {"ref_late": -4.2, "ref_early": 1.0},
                                  {"ref_late": 4.2, "ref_early": "37.5"},
                                  {"ref_late": 4.2, "ref_early": None},
                                  {"ref_late": True, "ref_early": 1.0}])
def test_worse_held_refuses_garbled_input(held):
    with pytest.raises(ValueError):
        settling.worse_held(held)


# ---------------------------------------------------------------------------
# Model agreement
# ---------------------------------------------------------------------------

STEERED = 40
STEP_PS = 100.0


def settling_curve(tau_cycles, tail_ps=3.0, count=STEERED + 1):
    k = np.arange(count)
    return tail_ps - (STEP_PS + tail_ps) * np.exp(-k / tau_cycles)


def with_unsteered_edge(model):
    """The settling run's errors: one unsteered edge at the start error, then the model's."""
    return np.r_[-STEP_PS, model]


def test_agreement_known_answer():
    model = settling_curve(8.0)
    result = settling.model_agreement(with_unsteered_edge(model), model, STEERED, T_REF, STEP_PS)
    assert result["error_pct"] < 0.01
    assert result["tau_schematic"] == pytest.approx(8 * T_REF, rel=1e-4)
    assert result["e_inf_diff"] == pytest.approx(0.0, abs=1e-3)


def test_agreement_drops_the_unsteered_edge():
    # compared from the unsteered edge, the same runs sit one edge apart
    model = settling_curve(8.0)
    result = settling.model_agreement(np.r_[-STEP_PS, -STEP_PS, model[:-1]], model, STEERED, T_REF,
                                      STEP_PS)
    assert result["curve_pct"] > 5.0


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_agreement_sign_of_the_final_error(offset):
    model = settling_curve(8.0, tail_ps=3.0 + offset)
    result = settling.model_agreement(with_unsteered_edge(settling_curve(8.0)), model, STEERED, T_REF,
                                      STEP_PS)
    assert result["e_inf_diff"] == pytest.approx(offset, abs=0.05)
    assert result["e_inf_model"] - result["e_inf_schematic"] == pytest.approx(offset, abs=0.05)


def test_agreement_tau_twice_as_long():
    run = with_unsteered_edge(settling_curve(6.0))
    result = settling.model_agreement(run, settling_curve(12.0), STEERED, T_REF, STEP_PS)
    assert result["tau_pct"] == pytest.approx(100.0, rel=0.01)
    assert result["tau_model"] == pytest.approx(2 * result["tau_schematic"], rel=0.01)
    result = settling.model_agreement(with_unsteered_edge(settling_curve(12.0)), settling_curve(6.0),
                                      STEERED, T_REF, STEP_PS)
    assert result["tau_pct"] == pytest.approx(50.0, rel=0.01)


def test_agreement_refuses_short_or_garbled_runs():
    model = settling_curve(8.0)
    run = with_unsteered_edge(model)
    with pytest.raises(ValueError):
        settling.model_agreement(run[:STEERED], model, STEERED, T_REF, STEP_PS)
    with pytest.raises(ValueError):
        settling.model_agreement(run, model[:STEERED - 1], STEERED, T_REF, STEP_PS)
    broken = run.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        settling.model_agreement(broken, model, STEERED, T_REF, STEP_PS)
    with pytest.raises(ValueError):
        settling.model_agreement(run, model, STEERED, 0.0, STEP_PS)
    with pytest.raises(ValueError):
        settling.model_agreement(run, model, STEERED, T_REF, 0.0)


# ---------------------------------------------------------------------------
# Run from lock
# ---------------------------------------------------------------------------

LOCKED      = 20
CORRECTION  = 10
LEAST_SHARE = 0.03


def from_lock_errors(beta, start=-8e-12, settles_at=-3e-12):
    k = np.arange(LOCKED)
    return settles_at + (start - settles_at) * (1 - beta) ** k


def judge_lock(error, div_edges=None, settled=-3e-12, correction=CORRECTION):
    error = np.asarray(error, dtype=float)
    ref_edges = FIRST + T_REF * np.arange(len(error))
    if div_edges is None:
        div_edges = np.r_[ref_edges + error, ref_edges[-1] + T_REF]
    t = np.arange(0.0, ref_edges[-1] + 1.75 * T_REF, STEP)
    ref = clock(t, ref_edges, 0.5)
    div = clock(t, div_edges, 4 / 9)
    return settling.judge_from_lock(t, ref, div, LEVEL, ref_edges[0], F_REF, settled, correction,
                                    LEAST_SHARE, LOCKED - 1)


def test_from_lock_known_answer():
    error = from_lock_errors(0.2)
    result = judge_lock(error)
    assert result["slipped_cycles"] == 0
    assert result["correction_right"] == 1
    assert result["loop_share"] == pytest.approx(0.2, abs=0.002)
    assert result["locked_error_ps"] == pytest.approx(-3.0, abs=0.02)
    assert result["offset_before_ps"] == pytest.approx(-5.0, abs=0.01)
    assert result["offset_after_ps"] == pytest.approx(-5.0 * 0.8 ** CORRECTION, abs=0.01)
    assert result["correction_ps"] == pytest.approx(5.0 * (1 - 0.8 ** CORRECTION), abs=0.01)
    assert len(result["ref_edges"]) == LOCKED


def test_from_lock_offsets_at_the_correction_edge():
    error = from_lock_errors(0.2)
    result = judge_lock(error, correction=5)
    assert result["offset_after_ps"] == pytest.approx(-5.0 * 0.8 ** 5, abs=0.01)


@pytest.mark.parametrize("beta", [0.1, 0.2])
def test_from_lock_share_follows_the_loop(beta):
    assert judge_lock(from_lock_errors(beta))["loop_share"] == pytest.approx(beta, abs=0.002)


def test_from_lock_wrong_sign_is_caught():
    # a loop that pushes the error away from where it would settle
    result = judge_lock(from_lock_errors(-0.05))
    assert result["loop_share"] < 0
    assert result["correction_right"] == 0
    # the same loop from the other side still corrects
    assert judge_lock(from_lock_errors(0.2, start=2e-12))["correction_right"] == 1


def test_from_lock_counts_a_missing_and_an_extra_edge():
    error = from_lock_errors(0.2)
    ref_edges = FIRST + T_REF * np.arange(LOCKED)
    div_edges = np.r_[ref_edges + error, ref_edges[-1] + T_REF]
    div_edges = np.sort(np.r_[np.delete(div_edges, 6), ref_edges[13] + T_REF / 3])
    assert judge_lock(error, div_edges)["slipped_cycles"] == 2


def test_from_lock_refuses_short_or_garbled_runs():
    with pytest.raises(ValueError):
        judge_lock(from_lock_errors(0.2)[:LOCKED - 3])
    with pytest.raises(ValueError):
        judge_lock(from_lock_errors(0.2), correction=0)
    t, ref, div, _, ref_edges = loop_waves(from_lock_errors(0.2))
    div[200] = np.nan
    with pytest.raises(ValueError):
        settling.judge_from_lock(t, ref, div, LEVEL, ref_edges[0], F_REF, -3e-12, CORRECTION,
                                 LEAST_SHARE, LOCKED - 1)


# ---------------------------------------------------------------------------
# Runs stepped both ways
# ---------------------------------------------------------------------------

STEPPED  = 18
COMMON   = 4.0        # ps, where both runs settle
BETA_UP  = 0.079
BETA_DN  = 0.102


def stepped_run(start, beta_up=BETA_UP, beta_dn=BETA_DN, common=COMMON, count=STEPPED + 1,
                unsteered=True, wiggle=0.0):
    """Errors (ps) of a run from start, the first edge unsteered when unsteered is set."""
    errors = [start]
    for k in range(count - 1):
        e = errors[-1]
        if unsteered and k == 0:
            errors.append(e + 0.3)
            continue
        beta = beta_up if e > common else beta_dn
        errors.append(e - beta * (e - common) + wiggle * (-1) ** k)
    return np.array(errors)


def test_stepped_shares_known_answer():
    result = settling.stepped_shares(stepped_run(20.0), stepped_run(-20.0), 1, STEPPED)
    assert result["beta_up"] == pytest.approx(BETA_UP, abs=1e-4)
    assert result["beta_down"] == pytest.approx(BETA_DN, abs=1e-4)
    assert result["common"] == pytest.approx(COMMON, abs=0.05)
    assert result["residual"] < 1e-3
    assert result["pairs_up"] == result["pairs_down"] == STEPPED - 1


def test_stepped_shares_with_a_wiggle():
    result = settling.stepped_shares(stepped_run(20.0, wiggle=0.3), stepped_run(-20.0, wiggle=0.3),
                                     1, STEPPED)
    assert result["beta_up"] == pytest.approx(BETA_UP, abs=0.01)
    assert result["beta_down"] == pytest.approx(BETA_DN, abs=0.01)


def test_stepped_shares_skip_the_unsteered_edge():
    # a large jump before the first steered edge, and garbage after the window
    above, below = stepped_run(20.0), stepped_run(-20.0)
    above[0], below[0] = 35.0, -35.0
    above, below = np.r_[above, 400.0, -400.0], np.r_[below, 400.0, -400.0]
    result = settling.stepped_shares(above, below, 1, STEPPED)
    assert result["beta_up"] == pytest.approx(BETA_UP, abs=1e-4)
    assert result["beta_down"] == pytest.approx(BETA_DN, abs=1e-4)
    # taken from the unsteered edge, the answer moves
    moved = settling.stepped_shares(above, below, 0, STEPPED)
    assert abs(moved["beta_up"] - BETA_UP) > 0.01


def test_stepped_shares_swapped_runs_are_refused():
    with pytest.raises(ValueError):
        settling.stepped_shares(stepped_run(-20.0), stepped_run(20.0), 1, STEPPED)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_stepped_shares_follow_a_factor_of_two(factor):
    result = settling.stepped_shares(stepped_run(20.0, beta_up=factor * BETA_UP),
                                     stepped_run(-20.0, beta_dn=factor * BETA_DN), 1, STEPPED)
    assert result["beta_up"] == pytest.approx(factor * BETA_UP, rel=1e-3)
    assert result["beta_down"] == pytest.approx(factor * BETA_DN, rel=1e-3)


def test_stepped_shares_sign_of_a_wrong_correction():
    # the up path pushes the error away from the common point
    above = stepped_run(6.0, beta_up=-0.05)
    result = settling.stepped_shares(above, stepped_run(-20.0), 1, STEPPED)
    assert result["beta_up"] < 0
    assert result["beta_down"] == pytest.approx(BETA_DN, abs=0.01)


@pytest.mark.parametrize("common", [-6.0, 6.0])
def test_stepped_shares_sign_of_the_common_point(common):
    result = settling.stepped_shares(stepped_run(common + 20.0, common=common),
                                     stepped_run(common - 20.0, common=common), 1, STEPPED)
    assert result["common"] == pytest.approx(common, abs=0.05)


def test_stepped_shares_refuse_short_or_garbled_runs():
    above, below = stepped_run(20.0), stepped_run(-20.0)
    with pytest.raises(ValueError):
        settling.stepped_shares(above[:STEPPED], below, 1, STEPPED)
    broken = above.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        settling.stepped_shares(broken, below, 1, STEPPED)
    with pytest.raises(ValueError):
        settling.stepped_shares(above, below, 1, 3)
    with pytest.raises(ValueError):
        settling.stepped_shares(above, below, 1.0, STEPPED)
    with pytest.raises(ValueError):
        settling.stepped_shares(above.reshape(1, -1), below, 1, STEPPED)
    with pytest.raises(ValueError):
        settling.stepped_shares(np.full(STEPPED + 1, 5.0), np.full(STEPPED + 1, 4.0), 1, STEPPED)


# ---------------------------------------------------------------------------
# Model against the stepped runs
# ---------------------------------------------------------------------------

def test_share_agreement_known_answer():
    result = settling.share_agreement({"beta_up": 0.079, "beta_down": 0.102},
                                      {"beta_up": 0.107, "beta_down": 0.113})
    assert result["up_pct"] == pytest.approx(100 * 0.028 / 0.079)
    assert result["down_pct"] == pytest.approx(100 * 0.011 / 0.102)
    assert result["error_pct"] == pytest.approx(result["up_pct"])
    assert result["worst"] == "beta_up"


def test_share_agreement_is_relative_to_the_schematic():
    # a model at twice the schematic reads 100 %, at half 50 %
    assert settling.share_agreement({"beta_up": 0.05, "beta_down": 0.1},
                                    {"beta_up": 0.1, "beta_down": 0.1})["error_pct"] == pytest.approx(100.0)
    assert settling.share_agreement({"beta_up": 0.1, "beta_down": 0.1},
                                    {"beta_up": 0.05, "beta_down": 0.1})["error_pct"] == pytest.approx(50.0)


def test_share_agreement_worst_side_in_either_order():
    schematic = {"beta_up": 0.1, "beta_down": 0.1}
    assert settling.share_agreement(schematic, {"beta_up": 0.1, "beta_down": 0.13})["worst"] == "beta_down"
    assert settling.share_agreement(schematic, {"beta_up": 0.13, "beta_down": 0.1})["worst"] == "beta_up"
    assert settling.share_agreement(schematic, {"beta_up": 0.07, "beta_down": 0.1})["error_pct"] == \
        pytest.approx(30.0)


def test_share_agreement_refuses_a_wrong_sign_or_garbage():
    with pytest.raises(ValueError):
        settling.share_agreement({"beta_up": -0.02, "beta_down": 0.1}, {"beta_up": 0.1, "beta_down": 0.1})
    with pytest.raises(ValueError):
        settling.share_agreement({"beta_up": 0.1, "beta_down": 0.1}, {"beta_up": float("nan"), "beta_down": 0.1})
    with pytest.raises(KeyError):
        settling.share_agreement({"beta_up": 0.1}, {"beta_up": 0.1, "beta_down": 0.1})


def test_worst_agreement_in_both_orders():
    assert settling.worst_agreement({"settling": 14.5, "stepped": 35.4}) == ("stepped", 35.4)
    assert settling.worst_agreement({"stepped": 35.4, "settling": 14.5}) == ("stepped", 35.4)
    assert settling.worst_agreement({"stepped": 4.0, "settling": 14.5}) == ("settling", 14.5)
    assert settling.worst_agreement({"settling": 14.5, "stepped": 4.0}) == ("settling", 14.5)


def test_worst_agreement_refuses_garbage():
    for figures in ({}, {"settling": float("nan")}, {"settling": -1.0}, {"settling": "14"},
                    {"settling": True}, [14.5]):
        with pytest.raises(ValueError):
            settling.worst_agreement(figures)


# ---------------------------------------------------------------------------
# Steering pulses in the loop
# ---------------------------------------------------------------------------

def pulse_wave(t, starts, widths):
    corners_t, corners_v = [], []
    for start, width in zip(starts, widths):
        corners_t += [start - 2e-12, start + 2e-12, start + width - 2e-12, start + width + 2e-12]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners_t, corners_v, left=0.0, right=0.0)


def test_cycle_pulses_known_answer():
    t = np.arange(0.0, 12 * T_REF, 0.5e-12)
    ref_edges = FIRST + T_REF * np.arange(10)
    up = pulse_wave(t, ref_edges - 30e-12, [50e-12] * 10)
    dn = pulse_wave(t, ref_edges, [20e-12] * 10)
    up_widths, dn_widths = settling.cycle_pulses(t, up, dn, LEVEL, ref_edges, T_REF)
    assert up_widths == pytest.approx([50e-12] * 10, abs=0.1e-12)
    assert dn_widths == pytest.approx([20e-12] * 10, abs=0.1e-12)


def test_cycle_pulses_keep_each_to_its_cycle():
    # no up pulse in cycle 3, and dn pulses swapped in width between cycles
    t = np.arange(0.0, 12 * T_REF, 0.5e-12)
    ref_edges = FIRST + T_REF * np.arange(10)
    starts = np.delete(ref_edges, 3)
    up = pulse_wave(t, starts, [40e-12] * 9)
    dn_widths_in = [20e-12, 30e-12] * 5
    dn = pulse_wave(t, ref_edges + 10e-12, dn_widths_in)
    up_widths, dn_widths = settling.cycle_pulses(t, up, dn, LEVEL, ref_edges, T_REF)
    assert np.isnan(up_widths[3])
    assert np.count_nonzero(np.isnan(up_widths)) == 1
    assert dn_widths == pytest.approx(dn_widths_in, abs=0.1e-12)


def test_cycle_pulses_refuse_two_pulses_in_a_cycle():
    t = np.arange(0.0, 12 * T_REF, 0.5e-12)
    ref_edges = FIRST + T_REF * np.arange(10)
    up = pulse_wave(t, np.sort(np.r_[ref_edges, ref_edges[4] + 0.3 * T_REF]), [20e-12] * 11)
    dn = pulse_wave(t, ref_edges, [20e-12] * 10)
    with pytest.raises(ValueError):
        settling.cycle_pulses(t, up, dn, LEVEL, ref_edges, T_REF)
    with pytest.raises(ValueError):
        settling.cycle_pulses(t, up, dn, LEVEL, ref_edges, 0.0)
    with pytest.raises(ValueError):
        settling.cycle_pulses(t, up, dn[:-4], LEVEL, ref_edges, T_REF)
