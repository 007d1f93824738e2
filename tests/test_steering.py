# ---------------------------------------------------------------------------
# test_steering.py    steering bench figures on known answers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from watchlock import steering
from watchlock.steering import SteeringError

PERIOD = 1 / 7.2e9
BASE   = 0.1e-9 + PERIOD * np.arange(40)


def shifted(shift, start=1.5e-9, settle=0.0):
    """The base edges, moved by shift after start, reaching it over settle seconds."""
    edges = BASE.copy()
    after = edges > start
    ramp = np.clip((edges[after] - start) / settle, 0, 1) if settle else 1.0
    edges[after] += shift * ramp
    return edges


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_edge_shift_and_beta_of_an_up_case():
    # 20 ps late divided clock, edges 2.2 ps early: beta 0.11
    shift, drift = steering.edge_shift(BASE, shifted(-2.2e-12), 2.0e-9)
    assert shift == pytest.approx(-2.2e-12, rel=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-18)
    assert steering.beta(shift, 20e-12) == pytest.approx(0.11)
    assert steering.direction(20e-12) == "up"


def test_beta_of_a_dn_case():
    shift, _ = steering.edge_shift(BASE, shifted(5.5e-12), 2.0e-9)
    assert steering.beta(shift, -50e-12) == pytest.approx(0.11)
    assert steering.direction(-50e-12) == "dn"


def test_wrong_way_correction_gives_a_negative_beta():
    assert steering.beta(1e-12, 20e-12) == pytest.approx(-0.05)


def test_drift_shows_an_unsettled_shift():
    _, drift = steering.edge_shift(BASE, shifted(-2e-12, start=1.5e-9, settle=3e-9), 1.6e-9)
    assert drift < -0.5e-12


def test_a_last_edge_past_the_stop_is_left_out():
    shift, _ = steering.edge_shift(BASE, shifted(-1e-12)[:-1], 2.0e-9)
    assert shift == pytest.approx(-1e-12, rel=1e-9)


def test_an_edge_moved_past_start_stays_with_its_base_edge():
    # the base edge 4 ps before start comes 5.5 ps late, after start
    start = BASE[18] + 4e-12
    shift, drift = steering.edge_shift(BASE, shifted(5.5e-12), start)
    assert shift == pytest.approx(5.5e-12, rel=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-18)


def test_an_edge_moved_before_start_stays_with_its_base_edge():
    # the base edge 3 ps after start comes 5.5 ps early, before start
    start = BASE[18] - 3e-12
    shift, _ = steering.edge_shift(BASE, shifted(-5.5e-12), start)
    assert shift == pytest.approx(-5.5e-12, rel=1e-9)


@pytest.mark.parametrize("shift", [5.5e-12, -5.5e-12])
def test_the_base_is_compared_in_both_orders(shift):
    start = BASE[18] + math.copysign(4e-12, shift)
    forward, _ = steering.edge_shift(BASE, shifted(shift), start)
    backward, _ = steering.edge_shift(shifted(shift), BASE, start)
    assert forward == pytest.approx(shift, rel=1e-9)
    assert backward == pytest.approx(-shift, rel=1e-9)


def test_charge_share():
    # 10 uA more for 20 ps over 100 uA and 20 ps is 0.1; dn removes charge
    assert steering.charge_share(3e-16, 1e-16, 20e-12, 100e-6) == pytest.approx(0.1)
    assert steering.charge_share(-1e-16, 1e-16, -20e-12, 100e-6) == pytest.approx(0.1)


def test_static_shares():
    shares = steering.static_shares(200e-6, 220e-6, 181e-6)
    assert shares["up"] == pytest.approx(0.1)
    assert shares["dn"] == pytest.approx(0.095)


def test_over_phases_gives_mean_and_spread():
    mean, spread = steering.over_phases([0.10, 0.12, 0.14, 0.12])
    assert mean == pytest.approx(0.12)
    assert spread == pytest.approx(0.04 / 0.12)


@pytest.mark.parametrize("values", [[0.12, 0.10, 0.14, 0.12], [0.14, 0.12, 0.12, 0.10]])
def test_over_phases_does_not_depend_on_order(values):
    assert steering.over_phases(values) == pytest.approx((0.12, 0.04 / 0.12))


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [[0.1, 0.2]], [0.1, -0.1]])
def test_over_phases_refuses_garbled_values(values):
    with pytest.raises(SteeringError):
        steering.over_phases(values)


def test_mirror_ratio_takes_either_sign():
    assert steering.mirror_ratio(25e-6, 200e-6) == pytest.approx(0.125)
    assert steering.mirror_ratio(-25e-6, 200e-6) == pytest.approx(0.125)


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------

BETAS = {("low", "20", "up"): 0.118, ("low", "20", "dn"): 0.121,
         ("low", "50", "up"): 0.101, ("low", "50", "dn"): 0.104,
         ("high", "20", "up"): 0.094, ("high", "20", "dn"): 0.120,
         ("high", "50", "up"): 0.097, ("high", "50", "dn"): 0.106}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_same_worst_in_both_orders(order):
    betas = dict(list(BETAS.items())[::order])
    worst = steering.summary(betas)
    assert worst["beta_min"] == pytest.approx(0.094)
    assert worst["beta_min_case"] == "up_20_high"
    assert worst["beta_max"] == pytest.approx(0.121)
    assert worst["beta_max_case"] == "dn_20_low"
    assert worst["mismatch"] == pytest.approx(abs(0.094 / 0.120 - 1))
    assert worst["mismatch_case"] == "20_high"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_ties_do_not_depend_on_order(order):
    betas = {("low", "20", "up"): 0.1, ("low", "20", "dn"): 0.1,
             ("high", "20", "up"): 0.1, ("high", "20", "dn"): 0.1}
    worst = steering.summary(dict(list(betas.items())[::order]))
    assert worst["beta_min_case"] == "dn_20_high"
    assert worst["mismatch_case"] == "20_high"


def test_summary_counts_a_wrong_way_case_as_the_widest_gap():
    betas = dict(BETAS)
    betas[("low", "50", "up")] = -0.01
    worst = steering.summary(betas)
    assert worst["beta_min"] == pytest.approx(-0.01)
    assert math.isinf(worst["mismatch"])


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("base, edges", [
    (BASE, np.append(shifted(0.0), [BASE[-1] + PERIOD, BASE[-1] + 2 * PERIOD])),
    (BASE, shifted(0.0)[::-1]),
    (BASE, np.where(BASE > 3e-9, np.nan, BASE)),
    (BASE, 0.002e-9 + BASE * 1.02),
    (BASE[:12], shifted(0.0)[:12]),
    (BASE.reshape(4, 10), BASE.reshape(4, 10)),
    (BASE, np.delete(shifted(0.0), 30)),
    (BASE, BASE[BASE < 1.9e-9]),
    (BASE[BASE < 2.01e-9], BASE),
])
def test_edge_shift_refuses_garbled_edges(base, edges):
    with pytest.raises(SteeringError):
        steering.edge_shift(base, edges, 2.0e-9)


@pytest.mark.parametrize("shift, error", [
    (1e-12, 0.0), (float("nan"), 20e-12), (1e-12, float("inf")), ("1e-12", 20e-12), (True, 20e-12),
])
def test_beta_refuses_garbled_values(shift, error):
    with pytest.raises(SteeringError):
        steering.beta(shift, error)


@pytest.mark.parametrize("args", [
    (3e-16, 1e-16, 0.0, 100e-6), (3e-16, 1e-16, 20e-12, 0.0), (float("nan"), 1e-16, 20e-12, 100e-6),
])
def test_charge_share_refuses_garbled_values(args):
    with pytest.raises(SteeringError):
        steering.charge_share(*args)


@pytest.mark.parametrize("currents", [(0.0, 1e-4, 1e-4), (1e-4, float("nan"), 1e-4), (1e-4, None, 1e-4)])
def test_static_shares_refuse_garbled_currents(currents):
    with pytest.raises(SteeringError):
        steering.static_shares(*currents)


@pytest.mark.parametrize("args", [(25e-6, 0.0), (25e-6, -1e-4), (float("nan"), 1e-4), ("25e-6", 1e-4)])
def test_mirror_ratio_refuses_garbled_currents(args):
    with pytest.raises(SteeringError):
        steering.mirror_ratio(*args)


@pytest.mark.parametrize("betas", [
    {},
    {("low", "20", "up"): 0.1},
    {("low", "20", "sideways"): 0.1, ("low", "20", "dn"): 0.1},
    {("low", "20"): 0.1},
    {("low", "20", "up"): float("nan"), ("low", "20", "dn"): 0.1},
])
def test_summary_refuses_garbled_cases(betas):
    with pytest.raises(SteeringError):
        steering.summary(betas)
