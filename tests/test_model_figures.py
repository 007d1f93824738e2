# ---------------------------------------------------------------------------
# test_model_figures.py    transfer, ramp and cold-start figures of the model
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from watchlock import model_figures as figures

VDD        = 0.7
F_REF_GHZ  = 0.4
T_REF      = 2.5e-9
T_REF_PS   = 2500.0
TRACK_EDGE = 12


def table(count, track_edge=TRACK_EDGE, **columns):
    """Rows of a model run, one a reference cycle, steering on from track_edge."""
    rows = {"edge": np.arange(count), "v(ph)": np.where(np.arange(count) >= track_edge, VDD, 0.0),
            "v(eh)": np.zeros(count), "v(outside)": np.zeros(count),
            "v(cal_fail)": np.zeros(count), "v(search_fail)": np.zeros(count)}
    rows.update(columns)
    return rows


# ---------------------------------------------------------------------------
# Tracked edges
# ---------------------------------------------------------------------------

def test_tracked_finds_the_first_steered_edge():
    on = figures.tracked(table(40), VDD, TRACK_EDGE)
    assert np.argmax(on) == TRACK_EDGE and on.sum() == 40 - TRACK_EDGE
    with pytest.raises(ValueError):
        figures.tracked(table(40, track_edge=TRACK_EDGE + 1), VDD, TRACK_EDGE)
    with pytest.raises(ValueError):
        figures.tracked(table(40, track_edge=TRACK_EDGE - 1), VDD, TRACK_EDGE)
    assert np.argmax(figures.tracked(table(40, track_edge=3), VDD)) == 3


def test_tracked_refuses_missing_or_garbled_flags():
    with pytest.raises(ValueError):
        figures.tracked(table(40, track_edge=99), VDD, TRACK_EDGE)
    rows = table(40)
    del rows["v(ph)"]
    with pytest.raises(ValueError):
        figures.tracked(rows, VDD, TRACK_EDGE)
    rows = table(40)
    rows["v(ph)"][20] = np.nan
    with pytest.raises(ValueError):
        figures.tracked(rows, VDD, TRACK_EDGE)


# ---------------------------------------------------------------------------
# Jitter transfer
# ---------------------------------------------------------------------------

def tone_plan(periods=(400, 20), start=100, settle=50, measured=800):
    plan = []
    for period in periods:
        plan.append((period, start, start + settle, start + settle + measured))
        start += settle + measured
    return plan, start


def transfer_table(plan, cycles, gains, jitter_ps=0.7, transient_gain=None):
    """Rows whose divided phase follows the modulation by gains[i] in tone i.

    v(eh) is the divided edge against the late reference, so it is the
    divided phase less the reference lateness.
    """
    rng = np.random.default_rng(7)
    modulation = np.zeros(cycles + 2)
    divided = np.zeros(cycles + 2)
    for (period, start, settled, stop), gain in zip(plan, gains):
        k = np.arange(start, stop)
        modulation[start:stop] = 2.0 * np.sin(2 * math.pi * (k - start) / period)
        divided[start:stop] = gain * modulation[start:stop]
        if transient_gain is not None:
            divided[start:settled] = transient_gain * modulation[start:settled] + 30.0
    lateness = modulation + rng.normal(0.0, jitter_ps, cycles + 2)
    edge = np.arange(cycles)
    rows = table(cycles, **{"v(eh)": divided[edge] - lateness[edge]})
    return rows, modulation, lateness


def test_transfer_known_gains_in_frequency_order():
    plan, cycles = tone_plan()
    rows, modulation, lateness = transfer_table(plan, cycles, (1.0, 0.5))
    frequencies, gains = figures.transfer_figures(rows, plan, modulation, lateness, VDD, F_REF_GHZ,
                                                  TRACK_EDGE)
    assert frequencies == pytest.approx([1.0, 20.0])
    assert gains == pytest.approx([0.0, 20 * math.log10(0.5)], abs=1e-6)


def test_transfer_gain_of_two_and_tones_in_either_order():
    plan, cycles = tone_plan(periods=(20, 400))
    rows, modulation, lateness = transfer_table(plan, cycles, (2.0, 1.0))
    frequencies, gains = figures.transfer_figures(rows, plan, modulation, lateness, VDD, F_REF_GHZ,
                                                  TRACK_EDGE)
    assert frequencies == pytest.approx([1.0, 20.0])
    assert gains == pytest.approx([0.0, 20 * math.log10(2.0)], abs=1e-6)


def test_transfer_adds_the_reference_lateness_back():
    # read without the lateness, a unity transfer would show the jitter and no tone
    plan, cycles = tone_plan()
    rows, modulation, lateness = transfer_table(plan, cycles, (1.0, 1.0))
    _, gains = figures.transfer_figures(rows, plan, modulation, lateness, VDD, F_REF_GHZ, TRACK_EDGE)
    assert gains == pytest.approx([0.0, 0.0], abs=1e-6)
    _, flat = figures.transfer_figures(rows, plan, modulation, np.zeros_like(lateness), VDD, F_REF_GHZ,
                                       TRACK_EDGE)
    assert np.all(flat < -20.0)


def test_transfer_skips_each_tone_settling_cycles():
    plan, cycles = tone_plan()
    rows, modulation, lateness = transfer_table(plan, cycles, (1.0, 0.5), transient_gain=4.0)
    _, gains = figures.transfer_figures(rows, plan, modulation, lateness, VDD, F_REF_GHZ, TRACK_EDGE)
    assert gains == pytest.approx([0.0, 20 * math.log10(0.5)], abs=1e-6)


def test_transfer_refuses_missing_or_garbled_rows():
    plan, cycles = tone_plan()
    rows, modulation, lateness = transfer_table(plan, cycles, (1.0, 0.5))
    short = {key: values[:cycles - 10] for key, values in rows.items()}
    with pytest.raises(ValueError):
        figures.transfer_figures(short, plan, modulation, lateness, VDD, F_REF_GHZ, TRACK_EDGE)
    broken = dict(rows, **{"v(eh)": rows["v(eh)"].copy()})
    broken["v(eh)"][500] = np.nan
    with pytest.raises(ValueError):
        figures.transfer_figures(broken, plan, modulation, lateness, VDD, F_REF_GHZ, TRACK_EDGE)
    with pytest.raises(ValueError):
        figures.transfer_figures(rows, plan, modulation, lateness[:200], VDD, F_REF_GHZ, TRACK_EDGE)
    dropped = dict(rows, **{"v(ph)": rows["v(ph)"].copy()})
    dropped["v(ph)"][600] = 0.0
    with pytest.raises(ValueError):
        figures.transfer_figures(dropped, plan, modulation, lateness, VDD, F_REF_GHZ, TRACK_EDGE)
    with pytest.raises(ValueError):
        figures.transfer_figures(rows, [], modulation, lateness, VDD, F_REF_GHZ, TRACK_EDGE)


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def ramp_table(count=400):
    k = np.arange(count)
    errors = 12.0 * np.sin(2 * math.pi * k / 97)
    errors[:TRACK_EDGE] = 2400.0      # before steering, never judged
    return table(count, **{"v(eh)": errors})


def test_ramp_known_answer_and_untracked_rows():
    rows = ramp_table()
    slips, error, exits, wraps = figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)
    assert (slips, exits, wraps) == (0, 0, 0)
    assert error == pytest.approx(np.max(np.abs(rows["v(eh)"][TRACK_EDGE:])))
    assert error < 12.0 + 1e-9


@pytest.mark.parametrize("first, second", [(-37.0, 21.0), (21.0, -37.0)])
def test_ramp_error_is_the_worst_magnitude_in_either_order(first, second):
    rows = ramp_table()
    rows["v(eh)"][100], rows["v(eh)"][300] = first, second
    _, error, _, _ = figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)
    assert error == pytest.approx(37.0)


def test_ramp_counts_exits_and_wraps():
    rows = ramp_table()
    rows["v(outside)"][150:160] = 0.7       # one exit, rounded to a flag
    rows["v(outside)"][200:201] = 1.0       # a second
    rows["v(eh)"][250:] -= T_REF_PS         # a wrap of one period
    slips, error, exits, wraps = figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)
    assert (slips, exits, wraps) == (3, 2, 1)
    assert error > 2400.0

    # a jump of 0.6 periods is a wrap, and would not be at twice the period
    rows = ramp_table()
    rows["v(eh)"][250:] += 0.6 * T_REF_PS
    assert figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)[3] == 1
    assert figures.ramp_figures(rows, VDD, 2 * T_REF_PS, TRACK_EDGE)[3] == 0


def test_ramp_refuses_lost_steering_or_garbled_rows():
    rows = ramp_table()
    rows["v(ph)"][300] = 0.0
    with pytest.raises(ValueError):
        figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)
    rows = ramp_table()
    del rows["v(outside)"]
    with pytest.raises(ValueError):
        figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)
    rows = ramp_table()
    rows["v(eh)"][50] = np.nan
    with pytest.raises(ValueError):
        figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)
    rows = ramp_table()
    rows["v(outside)"][50] = 0.4 + 2.0
    with pytest.raises(ValueError):
        figures.ramp_figures(rows, VDD, T_REF_PS, TRACK_EDGE)


# ---------------------------------------------------------------------------
# Cold start
# ---------------------------------------------------------------------------

def cold_table(stopped, reasons, count=100):
    rows = table(count)
    rows["stopped"] = stopped
    rows["stop_reason"] = reasons
    return rows


def test_cold_start_counts_cycles_to_lock():
    assert figures.cold_figures(cold_table(1234.2 * T_REF, ["lock"]), VDD, T_REF) == (1235, False, False)
    assert figures.cold_figures(cold_table(1234.2 * T_REF, ["lock"]), VDD, 2 * T_REF)[0] == 618


def test_cold_start_failures_have_no_lock_time():
    assert figures.cold_figures(cold_table(900 * T_REF, ["cal_fail"]), VDD, T_REF) == (None, True, False)
    assert figures.cold_figures(cold_table(900 * T_REF, ["search_fail"]), VDD, T_REF) == (None, False, True)
    assert figures.cold_figures(cold_table(60e-6, []), VDD, T_REF) == (None, False, False)

    # a flag raised in the rows counts even where LOCK stopped the run
    rows = cold_table(900 * T_REF, ["lock"])
    rows["v(search_fail)"][40] = VDD
    assert figures.cold_figures(rows, VDD, T_REF) == (900, False, True)
    rows = cold_table(900 * T_REF, ["lock", "cal_fail"])
    assert figures.cold_figures(rows, VDD, T_REF) == (None, True, False)


def test_cold_start_refuses_missing_or_garbled_stop():
    rows = cold_table(900 * T_REF, ["lock"])
    del rows["stopped"]
    with pytest.raises(ValueError):
        figures.cold_figures(rows, VDD, T_REF)
    with pytest.raises(ValueError):
        figures.cold_figures(cold_table(float("nan"), ["lock"]), VDD, T_REF)
    with pytest.raises(ValueError):
        figures.cold_figures(cold_table(-1e-9, ["lock"]), VDD, T_REF)
    rows = cold_table(900 * T_REF, ["lock"])
    del rows["v(cal_fail)"]
    with pytest.raises(ValueError):
        figures.cold_figures(rows, VDD, T_REF)
