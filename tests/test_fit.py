# ---------------------------------------------------------------------------
# test_fit.py    model parameter fits on known answers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from watchlock import fit
from watchlock.fit import FitError

# f = 36 GHz (I / 1 mA)^1.1, a law with a known gamma
GAMMA    = 1.1
CURRENTS = [70e-6, 100e-6, 140e-6, 200e-6, 280e-6]
FREQS    = [36e9 * (i / 1e-3) ** GAMMA for i in CURRENTS]


# ---------------------------------------------------------------------------
# Ring law
# ---------------------------------------------------------------------------

def test_law_frequency_is_exact_for_a_power_law():
    for current in (70e-6, 123e-6, 170e-6, 280e-6):
        expected = 36e9 * (current / 1e-3) ** GAMMA
        assert fit.law_frequency(CURRENTS, FREQS, current) == pytest.approx(expected, rel=1e-9)


def test_law_gamma_and_inverse():
    assert fit.law_gamma(CURRENTS, FREQS, 150e-6) == pytest.approx(GAMMA, rel=1e-9)
    assert fit.law_gamma(CURRENTS, FREQS, 280e-6) == pytest.approx(GAMMA, rel=1e-9)
    assert fit.law_current(CURRENTS, FREQS, fit.law_frequency(CURRENTS, FREQS, 150e-6)) == \
        pytest.approx(150e-6, rel=1e-9)


def test_law_current_runs_on_past_the_ends():
    for frequency in (FREQS[0] / 1.4, FREQS[-1] * 1.4):
        expected = 1e-3 * (frequency / 36e9) ** (1 / GAMMA)
        assert fit.law_current(CURRENTS, FREQS, frequency) == pytest.approx(expected, rel=1e-9)
    for frequency in (FREQS[0] / 1.6, FREQS[-1] * 1.6):
        with pytest.raises(FitError):
            fit.law_current(CURRENTS, FREQS, frequency)


def test_law_gamma_follows_the_segment():
    # gamma 1 below 100 uA and 2 above it
    currents = [50e-6, 100e-6, 200e-6]
    freqs = [1e9, 2e9, 8e9]
    assert fit.law_gamma(currents, freqs, 70e-6) == pytest.approx(1.0)
    assert fit.law_gamma(currents, freqs, 150e-6) == pytest.approx(2.0)
    assert fit.law_frequency(currents, freqs, 150e-6) == pytest.approx(2e9 * 1.5 ** 2)


@pytest.mark.parametrize("currents, freqs", [
    ([], []),
    ([100e-6], [3e9]),
    ([100e-6, 200e-6], [3e9]),
    ([200e-6, 100e-6], [3e9, 6e9]),
    ([100e-6, 200e-6], [3e9, float("nan")]),
    ([0.0, 200e-6], [3e9, 6e9]),
    ([100e-6, 200e-6], [6e9, 3e9]),
    ("garbled", [3e9, 6e9]),
])
def test_law_rejects_bad_input(currents, freqs):
    with pytest.raises((FitError, ValueError)):
        fit.law_frequency(currents, freqs, 150e-6)


def test_law_rejects_a_current_outside():
    with pytest.raises(FitError):
        fit.law_frequency(CURRENTS, FREQS, 300e-6)
    with pytest.raises(FitError):
        fit.law_gamma(CURRENTS, FREQS, 60e-6)
    with pytest.raises(FitError):
        fit.law_gamma(CURRENTS, FREQS, 300e-6)


@pytest.mark.parametrize("frequency", [FREQS[0] / 1.6, 1.6 * FREQS[-1], 0.0, -1e9, float("nan")])
def test_law_current_rejects_a_frequency_outside(frequency):
    with pytest.raises(FitError):
        fit.law_current(CURRENTS, FREQS, frequency)


@pytest.mark.parametrize("call", [fit.law_frequency, fit.law_gamma])
@pytest.mark.parametrize("current", [0.0, -100e-6, float("inf"), "100e-6", None])
def test_law_rejects_a_current_that_is_no_positive_number(call, current):
    with pytest.raises(FitError):
        call(CURRENTS, FREQS, current)


def test_law_ends_hold_within_rounding():
    low, high = CURRENTS[0] * (1 - 1e-12), CURRENTS[-1] * (1 + 1e-12)
    assert fit.law_frequency(CURRENTS, FREQS, low) == pytest.approx(FREQS[0], rel=1e-9)
    assert fit.law_frequency(CURRENTS, FREQS, high) == pytest.approx(FREQS[-1], rel=1e-9)
    assert fit.law_gamma(CURRENTS, FREQS, low) == pytest.approx(GAMMA, rel=1e-9)
    assert fit.law_gamma(CURRENTS, FREQS, high) == pytest.approx(GAMMA, rel=1e-9)
    assert fit.law_current(CURRENTS, FREQS, FREQS[0] * (1 - 1e-12)) == pytest.approx(CURRENTS[0], rel=1e-9)
    assert fit.law_current(CURRENTS, FREQS, FREQS[-1] * (1 + 1e-12)) == pytest.approx(CURRENTS[-1], rel=1e-9)


def test_fine_span():
    assert fit.fine_span(146.7e-6, 191.3e-6) == pytest.approx(0.304, abs=1e-3)
    with pytest.raises(FitError):
        fit.fine_span(191.3e-6, 146.7e-6)
    with pytest.raises(FitError):
        fit.fine_span(float("nan"), 146.7e-6)


# ---------------------------------------------------------------------------
# Steering share
# ---------------------------------------------------------------------------

def clock_edges(period, count, steps):
    """Edges of a clock at a fixed period, delayed by each (time, step) from that time on."""
    edges = np.arange(count) * period + 5e-12
    for time, step in steps:
        edges[edges > time] += step
    return edges


def test_edge_steps_known_answer():
    edges = clock_edges(160e-12, 20, [(0.8e-9, -10e-12), (1.9e-9, 12e-12)])
    steps = fit.edge_steps(edges, [(0.75e-9, 1.0e-9), (1.85e-9, 2.1e-9)])
    assert steps == pytest.approx([-10e-12, 12e-12], abs=1e-15)


def test_edge_steps_in_both_orders():
    edges = clock_edges(160e-12, 20, [(0.8e-9, 12e-12), (1.9e-9, -10e-12)])
    steps = fit.edge_steps(edges, [(0.75e-9, 1.0e-9), (1.85e-9, 2.1e-9)])
    assert steps == pytest.approx([12e-12, -10e-12], abs=1e-15)


def test_edge_steps_rejects_bad_input():
    edges = clock_edges(160e-12, 20, [])
    with pytest.raises(FitError):
        fit.edge_steps(edges[:3], [(0.1e-9, 0.2e-9)])
    with pytest.raises(FitError):
        fit.edge_steps(np.delete(edges, 8), [(0.1e-9, 0.2e-9)])
    with pytest.raises(FitError):
        fit.edge_steps(edges, [(0.1e-9, 0.05e-9)])
    with pytest.raises(FitError):
        fit.edge_steps(edges, [(0.0, 2.9e-9)])
    with pytest.raises(FitError):
        fit.edge_steps(edges[::-1], [(0.4e-9, 0.5e-9)])


def test_steer_share_known_answer():
    current, width, share = 170e-6, 100e-12, 0.1
    up = -width * ((1 + share) ** GAMMA - 1)
    dn = width * (1 - (1 - share) ** GAMMA)
    assert fit.steer_share(up, width, CURRENTS, FREQS, current, "up") == pytest.approx(share, rel=1e-6)
    assert fit.steer_share(dn, width, CURRENTS, FREQS, current, "dn") == pytest.approx(share, rel=1e-6)

    # gamma alone, without the law, would read 0.1 as 0.105 and 0.095
    assert abs(-up / width - share) > 0.004


def test_steer_share_rejects_the_wrong_sign():
    with pytest.raises(FitError):
        fit.steer_share(10e-12, 100e-12, CURRENTS, FREQS, 170e-6, "up")
    with pytest.raises(FitError):
        fit.steer_share(-10e-12, 100e-12, CURRENTS, FREQS, 170e-6, "dn")
    with pytest.raises(FitError):
        fit.steer_share(-10e-12, 100e-12, CURRENTS, FREQS, 170e-6, "both")
    with pytest.raises(FitError):
        fit.steer_share(float("nan"), 100e-12, CURRENTS, FREQS, 170e-6, "up")


OVERLAP = 19e-12


def pulse_pairs(both=0.2e-12, up=-0.094, dn=0.093, leads=(0.0, 2e-12, 6e-12, 10e-12)):
    """Widths and edge shifts of pulse pairs on a line: up leads, then dn leads."""
    up_widths, dn_widths, shifts = [], [], []
    for side in ("up", "dn"):
        for lead in leads:
            up_widths.append(OVERLAP + (lead if side == "up" else 0.0))
            dn_widths.append(OVERLAP + (lead if side == "dn" else 0.0))
            shifts.append(both + (up * lead if side == "up" else dn * lead))
    return up_widths, dn_widths, shifts


def test_pulse_slopes_known_answer():
    both, slopes = fit.pulse_slopes(*pulse_pairs())
    assert both == pytest.approx(0.2e-12, abs=1e-18)
    assert slopes["up"] == pytest.approx(-0.094, rel=1e-9)
    assert slopes["dn"] == pytest.approx(0.093, rel=1e-9)


def test_pulse_slopes_keep_the_sides_apart():
    # a weak up side must not borrow from the dn side, in either order
    _, slopes = fit.pulse_slopes(*pulse_pairs(up=-0.047))
    assert slopes["up"] == pytest.approx(-0.047, rel=1e-9)
    assert slopes["dn"] == pytest.approx(0.093, rel=1e-9)
    _, slopes = fit.pulse_slopes(*pulse_pairs(dn=0.186))
    assert slopes["up"] == pytest.approx(-0.094, rel=1e-9)
    assert slopes["dn"] == pytest.approx(0.186, rel=1e-9)


def test_pulse_slopes_give_the_share_through_the_law():
    current, share = 170e-6, 0.08
    slope = -((1 + share) ** GAMMA - 1)
    _, slopes = fit.pulse_slopes(*pulse_pairs(up=slope))
    assert fit.steer_share(slopes["up"], 1.0, CURRENTS, FREQS, current, "up") == pytest.approx(share, rel=1e-6)
    with pytest.raises(FitError):
        fit.steer_share(slopes["dn"], 1.0, CURRENTS, FREQS, current, "up")


@pytest.mark.parametrize("both", [0.3e-12, -0.3e-12])
def test_pulse_slopes_sign_of_the_overlap_shift(both):
    assert fit.pulse_slopes(*pulse_pairs(both=both))[0] == pytest.approx(both, abs=1e-18)


def test_pulse_slopes_refuse_too_little_or_garbled_input():
    up_widths, dn_widths, shifts = pulse_pairs()
    with pytest.raises(FitError):
        fit.pulse_slopes(*pulse_pairs(leads=(0.0, 0.0, 0.0, 0.0)))
    with pytest.raises(FitError):
        fit.pulse_slopes(up_widths[:4] * 2, dn_widths[:4] * 2, shifts)
    with pytest.raises(FitError):
        fit.pulse_slopes(up_widths, dn_widths, shifts[:-1])
    with pytest.raises(FitError):
        fit.pulse_slopes(up_widths, dn_widths, shifts[:-1] + [float("nan")])
    with pytest.raises(FitError):
        fit.pulse_slopes(up_widths, [-w for w in dn_widths], shifts)


def side_pairs(starts=(-0.09e-12, 0.08e-12), up=-0.095, dn=0.106, leads=(2e-12, 6e-12, 10e-12),
               order=("up", "dn")):
    """Pulse pairs whose sides lie on lines of their own, after one pair with no lead."""
    start = dict(zip(("up", "dn"), starts))
    slope = {"up": up, "dn": dn}
    up_widths, dn_widths, shifts = [OVERLAP], [OVERLAP], [0.135e-12]
    for side in order:
        for lead in leads:
            up_widths.append(OVERLAP + (lead if side == "up" else 0.0))
            dn_widths.append(OVERLAP + (lead if side == "dn" else 0.0))
            shifts.append(0.135e-12 + start[side] + slope[side] * lead)
    return up_widths, dn_widths, shifts


def test_lead_slopes_known_answer():
    starts, slopes = fit.lead_slopes(*side_pairs())
    assert slopes["up"] == pytest.approx(-0.095, rel=1e-9)
    assert slopes["dn"] == pytest.approx(0.106, rel=1e-9)
    assert starts["up"] == pytest.approx(0.045e-12, abs=1e-18)
    assert starts["dn"] == pytest.approx(0.215e-12, abs=1e-18)


def test_lead_slopes_where_a_shared_intercept_tilts_the_slopes():
    # the pairs of the loop bench's fit at tt: a shared intercept reads the dn
    # slope about 7 % steep and the up slope steep the other way
    pairs = side_pairs()
    _, shared = fit.pulse_slopes(*pairs)
    _, own = fit.lead_slopes(*pairs)
    assert abs(shared["dn"] / 0.106 - 1) > 0.03
    assert own["dn"] == pytest.approx(0.106, rel=1e-9)
    assert own["up"] == pytest.approx(-0.095, rel=1e-9)


def test_lead_slopes_in_either_order():
    forward = fit.lead_slopes(*side_pairs(order=("up", "dn")))
    backward = fit.lead_slopes(*side_pairs(order=("dn", "up")))
    for a, b in zip(forward, backward):
        assert a == pytest.approx(b, rel=1e-9)


def test_lead_slopes_sign_and_factor_of_two():
    _, slopes = fit.lead_slopes(*side_pairs(up=0.05, dn=-0.212))
    assert slopes["up"] == pytest.approx(0.05, rel=1e-9)
    assert slopes["dn"] == pytest.approx(-0.212, rel=1e-9)


def test_lead_slopes_refuse_too_little_or_garbled_input():
    up_widths, dn_widths, shifts = side_pairs()
    with pytest.raises(FitError):
        fit.lead_slopes(*side_pairs(leads=(2e-12,)))
    with pytest.raises(FitError):
        fit.lead_slopes(*side_pairs(leads=(2e-12, 2e-12)))
    with pytest.raises(FitError):
        fit.lead_slopes(up_widths, dn_widths, shifts[:-1])
    with pytest.raises(FitError):
        fit.lead_slopes(up_widths, dn_widths, shifts[:-1] + [float("nan")])
    with pytest.raises(FitError):
        fit.lead_slopes(up_widths, [-w for w in dn_widths], shifts)


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def test_code_rates_keeps_measured_and_fills_between():
    truth = [2.0e9 + 0.15e9 * k for k in range(16)]
    measured = {k: truth[k] for k in (0, 5, 10, 15)}
    rates = fit.code_rates(measured, 16)
    assert len(rates) == 16
    assert rates[5] == truth[5]
    assert rates == pytest.approx(truth, rel=1e-9)


def test_code_rates_rejects_bad_input():
    with pytest.raises(FitError):
        fit.code_rates({0: 2e9}, 16)
    with pytest.raises(FitError):
        fit.code_rates({0: 2e9, 10: 3e9}, 16)
    with pytest.raises(FitError):
        fit.code_rates({0: 3e9, 15: 2e9}, 16)
    with pytest.raises(FitError):
        fit.code_rates({0: 2e9, 15: float("nan")}, 16)
    with pytest.raises(FitError):
        fit.code_rates([2e9, 3e9], 16)


def test_trim_code_picks_the_nearer():
    # 4.05 GHz target between codes 4 (4.00) and 5 (4.20)
    rates = {0: 2.6e9, 3: 3.7e9, 4: 4.00e9, 5: 4.20e9, 15: 6e9}
    assert fit.trim_code(rates, 4.05e9) == 4
    rates[4] = 3.80e9
    assert fit.trim_code(rates, 4.05e9) == 5


def test_trim_code_fails_loudly():
    with pytest.raises(FitError):
        fit.trim_code({0: 4.1e9, 1: 4.5e9}, 4.05e9)
    with pytest.raises(FitError):
        fit.trim_code({0: 2e9, 15: 4.0e9}, 4.05e9)
    with pytest.raises(FitError):
        fit.trim_code({0: 2e9, 15: 5.0e9}, 4.05e9)
    with pytest.raises(FitError):
        fit.trim_code({}, 4.05e9)


def divider_edges(rates, counts):
    """Input edges at the given rates, and an output edge every counts[k] input edges."""
    inputs = np.cumsum([1 / r for r in rates])
    outputs, index = [inputs[0]], 0
    for count in counts:
        index += count
        if index >= len(inputs):
            break
        outputs.append(inputs[index])
    return inputs, np.array(outputs)


def test_chirp_edge_up_known_answer():
    rates = np.geomspace(6e9, 12e9, 80)
    counts = [2] * 25 + [3] * 5 + [4] * 5
    inputs, outputs = divider_edges(rates, counts)
    edge, ratio = fit.chirp_edge(inputs, outputs, 0.0)
    assert ratio == 3
    expected = 2 / (inputs[50] - inputs[48])
    assert edge == pytest.approx(expected, rel=1e-9)
    assert 8.5e9 < edge < 9.5e9


def test_chirp_edge_down_and_no_failure():
    rates = np.geomspace(6.35e9, 3.5e9, 60)
    inputs, outputs = divider_edges(rates, [2] * 20 + [1] * 10)
    edge, ratio = fit.chirp_edge(inputs, outputs, 0.0)
    assert ratio == 1
    assert edge == pytest.approx(2 / (inputs[40] - inputs[38]), rel=1e-9)

    inputs, outputs = divider_edges(rates, [2] * 30)
    edge, ratio = fit.chirp_edge(inputs, outputs, 0.0)
    assert ratio is None
    assert edge == pytest.approx(2 / (outputs[-1] - outputs[-2]), rel=1e-9)


def test_chirp_edge_rejects_bad_input():
    rates = np.geomspace(6e9, 12e9, 80)
    inputs, outputs = divider_edges(rates, [3] * 20)
    with pytest.raises(FitError):
        fit.chirp_edge(inputs, outputs, 0.0)
    inputs, outputs = divider_edges(rates, [2] * 30)
    with pytest.raises(FitError):
        fit.chirp_edge(inputs, outputs, outputs[-2])
    with pytest.raises(FitError):
        fit.chirp_edge(inputs[::-1], outputs, 0.0)
    with pytest.raises(FitError):
        fit.chirp_edge(inputs, [math.nan] * 5, 0.0)


# ---------------------------------------------------------------------------
# PFD
# ---------------------------------------------------------------------------

def test_pfd_gain_known_answer():
    errors = [-2.0, -1.5, -0.75, 0.0, 40.0]
    nets = [1.15 * e - 0.2 for e in errors[:-1]] + [40.0]
    assert fit.pfd_gain(errors, nets) == pytest.approx(1.15, rel=1e-9)
    assert fit.pfd_gain([-e for e in errors], [-n for n in nets]) == pytest.approx(1.15, rel=1e-9)


def test_pfd_excess_known_answer():
    errors = [-50.0, -5.0, 0.0, 5.0, 50.0]
    nets = [-53.8, -6.5, -0.3, 6.4, 52.2]
    early, late = fit.pfd_excess(errors, nets)
    assert early == pytest.approx(3.8, abs=1e-9)
    assert late == pytest.approx(2.2, abs=1e-9)

    # sides swapped with the sign of both series
    early, late = fit.pfd_excess([-e for e in errors], [-n for n in nets])
    assert early == pytest.approx(2.2, abs=1e-9)
    assert late == pytest.approx(3.8, abs=1e-9)

    # a PFD that shortens the long pulse reads negative
    early, late = fit.pfd_excess([-100.0, 100.0], [-98.0, 97.0])
    assert (early, late) == (pytest.approx(-2.0), pytest.approx(-3.0))


def test_pfd_excess_rejects_bad_input():
    with pytest.raises(FitError):
        fit.pfd_excess([-50.0, 5.0], [-53.8, 6.4])
    with pytest.raises(FitError):
        fit.pfd_excess([-50.0, 50.0], [-53.8, float("nan")])
    with pytest.raises(FitError):
        fit.pfd_excess([-50.0, 50.0], [-53.8])


def test_pfd_gain_rejects_bad_input():
    with pytest.raises(FitError):
        fit.pfd_gain([-1.0, 0.0], [-1.2, 0.0])
    with pytest.raises(FitError):
        fit.pfd_gain([-0.2, -0.1, 0.0, 30.0], [0.1, 0.2, 0.3, 30.0])
    with pytest.raises(FitError):
        fit.pfd_gain([-1.0, 0.0, 1.0], [-1.0, float("nan"), 1.0])
    with pytest.raises(FitError):
        fit.pfd_gain([-1.0, 0.0, 1.0], [-1.0, 1.0])
