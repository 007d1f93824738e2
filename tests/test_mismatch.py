# ---------------------------------------------------------------------------
# test_mismatch.py    threshold draws and mismatch figures
# ---------------------------------------------------------------------------

import math
import random
import re

import numpy as np
import pytest

from watchlock import kit
from watchlock import mismatch
from watchlock.mismatch import MismatchError

SIGMA = 0.020
DRAW  = re.compile(r"delvtrand=(\S+)")


def draws_of(lines):
    return [float(DRAW.search(line).group(1)) for line in lines if DRAW.search(line)]


# ---------------------------------------------------------------------------
# Threshold draws
# ---------------------------------------------------------------------------

def test_sigma_falls_with_the_root_of_the_fin_count():
    assert mismatch.device_sigma(1, SIGMA) == pytest.approx(0.020)
    assert mismatch.device_sigma(4, SIGMA) == pytest.approx(0.010)
    assert mismatch.device_sigma(16, SIGMA) == pytest.approx(0.005)


@pytest.mark.parametrize("fins", [0, -2, 1.5, True, "3"])
def test_a_fin_count_that_is_no_positive_integer_fails(fins):
    with pytest.raises(MismatchError):
        mismatch.device_sigma(fins, SIGMA)


def test_drawn_spread_follows_the_fin_count():
    one = [f"Na{k} d g s b nmos_lvt l=20n nfin=1" for k in range(3000)]
    four = [f"Nb{k} d g s b pmos_lvt l=20n nfin=4   $ comment" for k in range(3000)]
    out, found = mismatch.with_mismatch(one + four, random.Random(5), SIGMA)
    values = draws_of(out)
    assert len(values) == len(found) == 6000
    assert np.std(values[:3000]) == pytest.approx(0.020, rel=0.05)
    assert np.std(values[3000:]) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_every_device_line_is_touched_and_nothing_else():
    lines = [".subckt cell vdd vss a y",
             "* Nfake in a comment nfin=2",
             "Nup   y a vdd vdd pmos_lvt l=20n nfin=2   $ pull-up",
             "Ndn   y a vss vss nmos_lvt l=20n nfin=3",
             "Cw    y vss {0.15f*wscale}",
             "Rrs   a y {15k*rscale}",
             "Xsub  a y other",
             ".ends cell"]
    out, found = mismatch.with_mismatch(lines, random.Random(1), SIGMA)
    touched = [line.split()[0] for line in out if "delvtrand" in line]
    assert touched == ["Nup", "Ndn"]
    assert [(name, fins) for name, fins, _ in found] == [("Nup", 2), ("Ndn", 3)]
    assert out[1] == lines[1] and out[4:] == lines[4:]
    assert "$" not in out[2]


def test_kit_cells_get_a_copy_an_instance_and_a_draw_a_device():
    deck = ["Xa 0 vdd in mid INVx1_ASAP7_75t_R", "Xb 0 vdd mid out INVx1_ASAP7_75t_R", "Vdd vdd 0 0.7"]
    renamed, copies = mismatch.instance_copies(deck, ["INVx1_ASAP7_75t_R"])
    assert renamed[0].endswith("INVx1_ASAP7_75t_R_xa") and renamed[1].endswith("INVx1_ASAP7_75t_R_xb")
    assert renamed[2] == deck[2]
    text = mismatch.kit_text(copies).splitlines()
    heads = [line.split()[1] for line in text if line.lower().startswith(".subckt invx1")]
    assert sorted(heads) == ["INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R_xa", "INVx1_ASAP7_75t_R_xb"]
    out, found = mismatch.with_mismatch(text, random.Random(2), SIGMA)
    devices = [line for line in text if re.match(r"^N", line)]
    assert len(devices) == 6 and len(found) == 6
    assert all("delvtrand" in line for line in out if re.match(r"^N", line))
    # the two copies draw apart
    values = draws_of(out)
    assert len(set(values)) == 6
    assert "nfin=3" in kit.cells(["INVx1_ASAP7_75t_R"])


def test_two_instances_of_one_name_fail():
    deck = ["Xa 0 vdd in mid INVx1_ASAP7_75t_R", "XA 0 vdd mid out INVx1_ASAP7_75t_R"]
    with pytest.raises(MismatchError):
        mismatch.instance_copies(deck, ["INVx1_ASAP7_75t_R"])


@pytest.mark.parametrize("line", ["Nup y a vdd vdd pmos_lvt l=20n",
                                  "Nup y a vdd vdd pmos_lvt l=20n nfin=2 nfin=3",
                                  "Nup y a vdd vdd pmos_lvt l=20n nfin=two",
                                  "Nup y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0.01"])
def test_a_device_line_that_cannot_be_read_fails(line):
    with pytest.raises(MismatchError):
        mismatch.with_mismatch([line], random.Random(0), SIGMA)


def test_a_continued_device_line_fails():
    with pytest.raises(MismatchError):
        mismatch.with_mismatch(["Nup y a vdd vdd pmos_lvt l=20n nfin=2", "+ nf=1"], random.Random(0), SIGMA)


# ---------------------------------------------------------------------------
# Detector figures
# ---------------------------------------------------------------------------

def pulse_pairs(i_up, i_dn, fixed, errors_ps, overlap_ps=16.0):
    up = [overlap_ps + max(e, 0) for e in errors_ps]
    dn = [overlap_ps + max(-e, 0) for e in errors_ps]
    charge = [i_up * u * 1e-12 - i_dn * d * 1e-12 + fixed for u, d in zip(up, dn)]
    return [u * 1e-12 for u in up], [d * 1e-12 for d in dn], charge


def test_steering_currents_of_a_known_pair():
    up, dn, charge = pulse_pairs(20e-6, 18e-6, 1e-17, [-20, -1, 0, 2, 20])
    i_up, i_dn, fixed = mismatch.steering_currents(up, dn, charge)
    assert i_up == pytest.approx(20e-6, rel=1e-6)
    assert i_dn == pytest.approx(18e-6, rel=1e-6)
    assert fixed == pytest.approx(1e-17, rel=1e-4)


def test_steering_currents_follow_the_side():
    up, dn, charge = pulse_pairs(18e-6, 20e-6, 0.0, [-20, 0, 20])
    i_up, i_dn, _ = mismatch.steering_currents(up, dn, charge)
    assert (i_up, i_dn) == (pytest.approx(18e-6), pytest.approx(20e-6))


@pytest.mark.parametrize("case", ["short", "nan", "unequal", "one_side", "negative"])
def test_steering_currents_of_bad_input_fail(case):
    up, dn, charge = pulse_pairs(20e-6, 18e-6, 0.0, [-20, 0, 20])
    if case == "short":
        up, dn, charge = up[:2], dn[:2], charge[:2]
    elif case == "nan":
        charge[1] = math.nan
    elif case == "unequal":
        charge = charge[:2]
    elif case == "one_side":
        up, dn, charge = pulse_pairs(20e-6, 18e-6, 0.0, [0, 0, 0])
    else:
        charge = [-q for q in charge]
    with pytest.raises(MismatchError):
        mismatch.steering_currents(up, dn, charge)


def test_overlap_mismatch_of_a_known_pair():
    # 2 uA more up than dn on a 19 uA mean, over 19 ps: 2 ps
    assert mismatch.overlap_mismatch_ps(20e-6, 18e-6, 19.0) == pytest.approx(2.0)
    assert mismatch.overlap_mismatch_ps(18e-6, 20e-6, 19.0) == pytest.approx(-2.0)
    with pytest.raises(MismatchError):
        mismatch.overlap_mismatch_ps(-1e-6, 20e-6, 19.0)


def test_decision_point_adds_the_skew_to_error_shift():
    points = [{"skew": 0.0, "error": 0.4}, {"skew": 20.0, "error": 20.6}]
    assert mismatch.decision_point(1.0, points) == pytest.approx(1.5)
    assert mismatch.decision_point(-1.0, points) == pytest.approx(-0.5)


@pytest.mark.parametrize("points", [[], [{"skew": 0.0, "error": 0.0}, {"skew": 20.0, "error": 21.0}],
                                    [{"skew": 0.0, "error": math.nan}], [{"skew": 0.0}]])
def test_decision_point_of_bad_decks_fails(points):
    with pytest.raises((MismatchError, KeyError)):
        mismatch.decision_point(0.0, points)


def test_static_offset_is_decision_less_charge_zero():
    assert mismatch.static_offset_ps(2.0, 0.5) == pytest.approx(1.5)
    assert mismatch.static_offset_ps(0.5, 2.0) == pytest.approx(-1.5)
    with pytest.raises(MismatchError):
        mismatch.static_offset_ps(math.nan, 0.0)


def threshold(flip, calls):
    def early(skew):
        calls.append(skew)
        return skew < flip
    return early


def test_flip_search_of_a_known_flip():
    calls = []
    found, tried = mismatch.flip_search(threshold(-1.3, calls), (-3.0, 0.0), 3)
    assert found == pytest.approx(-1.3125)
    assert tried == calls == [-1.5, -0.75, -1.125]


@pytest.mark.parametrize("flip, expected", [(0.2, 0.1875), (-4.0, -3.9375), (7.9, 8.0625)])
def test_flip_search_follows_a_flip_outside_the_span(flip, expected):
    calls = []
    found, _ = mismatch.flip_search(threshold(flip, calls), (-3.0, 0.0), 3, moves=3)
    assert found == pytest.approx(expected)
    assert len(calls) == len(set(calls))


def test_flip_search_resolution_is_that_of_the_span():
    wide, _ = mismatch.flip_search(threshold(0.2, []), (-6.0, 6.0), 5)
    narrow, _ = mismatch.flip_search(threshold(0.2, []), mismatch.grid_span(-1.3, 3.0, 0.375), 3)
    assert wide == narrow == pytest.approx(0.1875)


@pytest.mark.parametrize("span, bisections", [((0.0, 0.0), 3), ((1.0, -1.0), 3), ((math.nan, 1.0), 3),
                                              ((-1.0, 1.0), 0), ((-1.0, 1.0), 2.0)])
def test_flip_search_of_a_bad_span_fails(span, bisections):
    with pytest.raises(MismatchError):
        mismatch.flip_search(threshold(0.0, []), span, bisections)


def test_flip_search_beyond_its_moves_or_with_no_answer_fails():
    with pytest.raises(MismatchError):
        mismatch.flip_search(threshold(9.0, []), (-3.0, 0.0), 3, moves=2)
    with pytest.raises(MismatchError):
        mismatch.flip_search(threshold(-9.0, []), (-3.0, 0.0), 3)
    with pytest.raises(MismatchError):
        mismatch.flip_search(lambda skew: None, (-3.0, 0.0), 3)


def test_grid_span_is_centred_on_the_grid():
    assert mismatch.grid_span(-1.3125, 3.0, 0.375) == pytest.approx((-2.625, 0.375))
    assert mismatch.grid_span(1.3125, 3.0, 0.375) == pytest.approx((-0.0, 3.0))
    with pytest.raises(MismatchError):
        mismatch.grid_span(math.inf, 3.0, 0.375)


# ---------------------------------------------------------------------------
# Worst seeds
# ---------------------------------------------------------------------------

def test_worst_seeds_in_both_orders():
    first = {0: {"spur_dbc": -48.0, "fine_dnl_lsb": -0.2}, 1: {"spur_dbc": -40.0, "fine_dnl_lsb": -0.6}}
    second = {1: first[1], 0: {"spur_dbc": -38.0, "fine_dnl_lsb": -0.1}}
    assert mismatch.worst_seeds(first) == {"spur_dbc": (1, -40.0), "fine_dnl_lsb": (1, -0.6)}
    assert mismatch.worst_seeds(dict(reversed(list(first.items())))) == {"spur_dbc": (1, -40.0),
                                                                        "fine_dnl_lsb": (1, -0.6)}
    assert mismatch.worst_seeds(second) == {"spur_dbc": (0, -38.0), "fine_dnl_lsb": (1, -0.6)}


@pytest.mark.parametrize("results", [{}, {0: {"spur_dbc": -40.0}}, {0: {"spur_dbc": math.nan, "fine_dnl_lsb": 0.0}},
                                     {0: {"spur_dbc": "-40", "fine_dnl_lsb": 0.0}}, {0: None}])
def test_worst_seeds_of_missing_or_garbled_figures_fail(results):
    with pytest.raises(MismatchError):
        mismatch.worst_seeds(results)
