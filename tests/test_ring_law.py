# ---------------------------------------------------------------------------
# test_ring_law.py    model oscillator law, drift and fine span
# ---------------------------------------------------------------------------

import copy
import math

import numpy as np
import pytest

from watchlock import ring_law

GAMMA   = 0.8
SPAN    = 0.33
I0      = 100.0      # uA at 7.2 GHz at -40 C
COLD    = 1.02       # frequency at -40 C over the law's
HOT     = 0.98       # at 125 C


def power_law(scale):
    currents = [30.0, 60.0, 120.0, 240.0, 480.0]
    return {"law_ua": currents, "law_ghz": [7.2 * scale * (i / I0) ** GAMMA for i in currents],
            "band_ua": [4.0 * (16 + band) for band in range(32)], "fine_span": SPAN}


def params(cold=COLD, hot=HOT):
    return {"ring": {"-40": power_law(cold), "125": power_law(hot)}}


def expected_ghz(scale, band, fine):
    """The same law worked by hand: f = 7.2 scale (I / I0)^gamma."""
    current = 4.0 * (16 + band) * (1 + SPAN * fine / 511)
    return 7.2 * scale * (current / I0) ** GAMMA


# ---------------------------------------------------------------------------
# Law
# ---------------------------------------------------------------------------

def test_ring_frequency_at_both_ends_and_between():
    p = params()
    for band, fine in ((0, 0), (22, 256), (31, 511)):
        assert ring_law.ring_ghz(p, -40, band, fine) == pytest.approx(expected_ghz(COLD, band, fine), rel=1e-9)
        assert ring_law.ring_ghz(p, 125, band, fine) == pytest.approx(expected_ghz(HOT, band, fine), rel=1e-9)
        # halfway in temperature is halfway in ln f
        middle = math.sqrt(expected_ghz(COLD, band, fine) * expected_ghz(HOT, band, fine))
        assert ring_law.ring_ghz(p, 42.5, band, fine) == pytest.approx(middle, rel=1e-9)
    assert ring_law.ring_ghz(p, -40, 22, 256, scale=2.0) == pytest.approx(
        2 * expected_ghz(COLD, 22, 256), rel=1e-9)


def test_law_grid_refuses_garbled_laws():
    law = power_law(1.0)
    law["law_ua"] = law["law_ua"][::-1]
    with pytest.raises(ValueError):
        ring_law.law_grid(law)
    law = power_law(1.0)
    law["law_ghz"] = law["law_ghz"][:-1]
    with pytest.raises(ValueError):
        ring_law.law_grid(law)
    law = power_law(1.0)
    law["law_ghz"][2] = -1.0
    with pytest.raises(ValueError):
        ring_law.law_grid(law)
    with pytest.raises(ValueError):
        ring_law.law_value(ring_law.law_grid(power_law(1.0)), -5.0)


# ---------------------------------------------------------------------------
# Drift, band step and fine span
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cold, hot", [(COLD, HOT), (HOT, COLD)])
def test_drift_sign_follows_the_faster_end(cold, hot):
    p = params(cold, hot)
    # the law is a power law, so the drift is the same on every band and code
    assert ring_law.drift(p, -40, 22) == pytest.approx((cold - hot) / cold, rel=1e-9)
    assert ring_law.drift(p, 125, 22) == pytest.approx((cold - hot) / hot, rel=1e-9)
    assert np.sign(ring_law.drift(p, 27, 5)) == np.sign(cold - hot)


def test_band_step_known_answer_and_top_band():
    p = params()
    assert ring_law.band_step(p, 27, 10) == pytest.approx((27 / 26) ** GAMMA - 1, rel=1e-9)
    assert ring_law.band_step(p, 27, 0) == pytest.approx((17 / 16) ** GAMMA - 1, rel=1e-9)
    # band 31 has no band above it and takes the step from 30
    assert ring_law.band_step(p, 27, 31) == pytest.approx((47 / 46) ** GAMMA - 1, rel=1e-9)
    with pytest.raises(ValueError):
        ring_law.band_step(p, 27, 32)


def hand_span_over_drift(cold, hot, temp_scale, band):
    span = ((1 + SPAN) ** GAMMA - 1) / (1 + SPAN * 256 / 511) ** GAMMA
    drift = (cold - hot) / temp_scale
    step = ((17 + min(band, 30)) / (16 + min(band, 30))) ** GAMMA - 1
    return span / (2 * abs(drift) + step)


@pytest.mark.parametrize("cold, hot", [(COLD, HOT), (HOT, COLD), (1.06, 0.94)])
def test_span_over_drift_known_answer(cold, hot):
    p = params(cold, hot)
    for band in (0, 22, 31):
        assert ring_law.span_over_drift(p, -40, band) == pytest.approx(
            hand_span_over_drift(cold, hot, cold, band), rel=1e-9)


def test_span_over_drift_falls_when_the_drift_doubles():
    small = ring_law.span_over_drift(params(1.01, 0.99), -40, 0)
    large = ring_law.span_over_drift(params(1.02, 0.98), -40, 0)
    assert small == pytest.approx(hand_span_over_drift(1.01, 0.99, 1.01, 0), rel=1e-9)
    assert large == pytest.approx(hand_span_over_drift(1.02, 0.98, 1.02, 0), rel=1e-9)
    assert large < 0.8 * small


def test_span_over_drift_refuses_missing_ends():
    p = params()
    del p["ring"]["125"]
    with pytest.raises((KeyError, ValueError)):
        ring_law.span_over_drift(p, 27, 22)
    p = copy.deepcopy(params())
    p["ring"]["-40"]["law_ua"][1] = float("nan")
    with pytest.raises(ValueError):
        ring_law.span_over_drift(p, 27, 22)


# ---------------------------------------------------------------------------
# Curve between the ends
# ---------------------------------------------------------------------------

NODES = [-10.0, 25.0, 60.0, 95.0]
LIFTS = [-0.010, -0.020, -0.025, -0.005]   # ln f at mid code less the straight law's


def straight_ln(cold, hot, temp, band, fine):
    x = (temp + 40) / 165
    return (1 - x) * math.log(expected_ghz(cold, band, fine)) + x * math.log(expected_ghz(hot, band, fine))


def curved(cold=COLD, hot=HOT, lifts=LIFTS):
    p = params(cold, hot)
    p["ring_curve"] = {"temps": NODES, "mid_ghz": [
        [math.exp(straight_ln(cold, hot, temp, band, 256) + lift) for band in range(32)]
        for temp, lift in zip(NODES, lifts)]}
    return p


def test_curve_passes_through_its_nodes_and_the_ends():
    p = curved()
    for band, fine in ((13, 256), (22, 256), (22, 0), (31, 511)):
        for temp, lift in zip(NODES, LIFTS):
            assert math.log(ring_law.ring_ghz(p, temp, band, fine)) == pytest.approx(
                straight_ln(COLD, HOT, temp, band, fine) + lift, abs=1e-12)
        for temp, scale in ((-40, COLD), (125, HOT)):
            assert ring_law.ring_ghz(p, temp, band, fine) == pytest.approx(expected_ghz(scale, band, fine), rel=1e-12)


def test_curve_is_linear_in_temperature_between_nodes():
    p = curved()
    # halfway from 60 to 95 C, and a third of the way from 95 to 125 C
    assert math.log(ring_law.ring_ghz(p, 77.5, 22, 256)) == pytest.approx(
        straight_ln(COLD, HOT, 77.5, 22, 256) + (LIFTS[2] + LIFTS[3]) / 2, abs=1e-12)
    assert math.log(ring_law.ring_ghz(p, 105, 22, 256)) == pytest.approx(
        straight_ln(COLD, HOT, 105, 22, 256) + LIFTS[3] * 2 / 3, abs=1e-12)
    assert ring_law.bend(p, -25, 22) == pytest.approx(LIFTS[0] / 2, abs=1e-12)


def test_excursion_sees_the_dip_that_the_drift_misses():
    # ends equal, so D is 0, and the dip at 60 C is 2.5 % in ln f
    p = curved(1.0, 1.0)
    assert ring_law.drift(p, 25, 22) == pytest.approx(0.0, abs=1e-12)
    expected = (1 - math.exp(-0.025)) / math.exp(-0.020)
    assert ring_law.excursion(p, 25, 22) == pytest.approx(expected, rel=1e-9)
    # and the fine span is judged on it
    span = ((1 + SPAN) ** GAMMA - 1) / (1 + SPAN * 256 / 511) ** GAMMA
    step = (39 / 38) ** GAMMA - 1
    assert ring_law.span_over_drift(p, 25, 22) == pytest.approx(span / (2 * expected + step), rel=1e-9)


def test_excursion_without_a_curve_is_the_drift():
    p = params(1.03, 0.98)
    assert ring_law.excursion(p, 25, 22) == pytest.approx(abs(ring_law.drift(p, 25, 22)), rel=1e-12)


def test_curve_refuses_garbled_tables():
    for damage in ("short row", "falling temps", "negative", "missing"):
        p = curved()
        curve = p["ring_curve"]
        if damage == "short row":
            curve["mid_ghz"][1] = curve["mid_ghz"][1][:31]
        elif damage == "falling temps":
            curve["temps"] = [-10.0, 60.0, 25.0, 95.0]
        elif damage == "negative":
            curve["mid_ghz"][2][22] = -7.2
        else:
            del curve["mid_ghz"]
        with pytest.raises(ValueError):
            ring_law.ring_ghz(p, 40, 22, 256)
    with pytest.raises(ValueError):
        ring_law.bend(curved(), 130, 22)
