# ---------------------------------------------------------------------------
# test_divider_trim.py    leg trim search against the stepped rule
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from watchlock.divider import TrimError, leg_search

CODES       = 16
FIRST_GUESS = 1.2e9
TARGET      = 4.05e9

# free-running rates at 125 C of the ss corner (divider bench, schematic)
SS_HOT = [1.63152, 1.87990, 2.11813, 2.35131, 2.57193, 2.79109, 3.00076, 3.20745,
          3.40020, 3.59568, 3.78268, 3.96821, 4.14260, 4.31, 4.47, 4.62]


def stepped(table, target):
    """The calibration's own rule: step up from code 0, keep the nearer code."""
    rates = []
    for rate in table:
        rates.append(rate)
        if rate >= target:
            break
    code = len(rates) - 1
    if code > 0 and rates[-1] >= target and target - rates[-2] < rates[-1] - target:
        code -= 1
    return code, rates[0] >= target or rates[-1] < target


def search(table, target=TARGET, first_step=None):
    calls = []

    def rate(code, guess):
        calls.append((code, guess))
        return table[code]

    return leg_search(rate, target, len(table), FIRST_GUESS, first_step), calls


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first_step, runs", [(None, 5), (0.15, 4)])
def test_ss_hot_table(first_step, runs):
    found, calls = search([rate * 1e9 for rate in SS_HOT], first_step=first_step)
    assert (found.code, found.failed) == (11, False)
    assert {11, 12} <= set(found.rates) and len(calls) == runs


@pytest.mark.parametrize("target, code", [(2.95e9, 4), (3.05e9, 4), (3.125e9, 5), (3.15e9, 5)])
def test_nearer_code_either_side(target, code):
    table = [2.0e9 + 0.25e9 * k for k in range(CODES)]
    found, _ = search(table, target)
    assert found.code == code and not found.failed


@pytest.mark.parametrize("first_step", [None, 0.02, 0.15, 0.6])
@pytest.mark.parametrize("seed", range(40))
def test_same_code_as_stepping(seed, first_step):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.02, 0.5, CODES - 1) * 1e9
    if seed % 3 == 0:
        steps = np.sort(steps)[::-1]
    elif seed % 3 == 1:
        steps = np.sort(steps)
    table = list(np.concatenate([[generator.uniform(1.0, 3.0) * 1e9], steps]).cumsum())
    for target in np.linspace(0.9 * table[0], 1.1 * table[-1], 23):
        found, calls = search(table, target, first_step)
        assert (found.code, found.failed) == stepped(table, target)
        assert len(calls) == len(set(code for code, _ in calls))


@pytest.mark.parametrize("first_step", [None, 0.15, 0.6])
def test_guess_is_a_lower_rate_already_measured(first_step):
    table = [rate * 1e9 for rate in SS_HOT]
    _, calls = search(table, first_step=first_step)
    assert calls[0] == (0, FIRST_GUESS)
    measured = set()
    for code, guess in calls:
        lower = [k for k in measured if k < code]
        assert guess == (table[max(lower)] if lower else FIRST_GUESS)
        measured.add(code)


def test_fewer_runs_than_stepping():
    table = [rate * 1e9 for rate in SS_HOT]
    _, calls = search(table)
    assert len(calls) < 12


# ---------------------------------------------------------------------------
# Calibration failures
# ---------------------------------------------------------------------------

def test_above_target_at_code_zero():
    found, calls = search([5e9 + 1e8 * k for k in range(CODES)])
    assert (found.code, found.failed) == (0, True)
    assert [code for code, _ in calls] == [0]


@pytest.mark.parametrize("step", [1e8, 1e3])
def test_below_target_at_last_code(step):
    found, calls = search([2e9 + step * k for k in range(CODES)])
    assert (found.code, found.failed) == (CODES - 1, True)
    assert max(code for code, _ in calls) == CODES - 1


def test_target_at_last_code_only():
    table = [2e9 + 1e8 * k for k in range(CODES - 1)] + [TARGET]
    found, _ = search(table)
    assert (found.code, found.failed) == (CODES - 1, False)


# ---------------------------------------------------------------------------
# Rates that do not rise, and garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table", [
    [2e9] * CODES,
    [2e9, 1.9e9] + [5e9] * (CODES - 2),
    [2e9, 2.3e9, 2.6e9, 2.9e9, 3.2e9, 3.5e9, 3.8e9, 2.0e9] + [5e9 + k for k in range(CODES - 8)],
])
def test_rate_that_does_not_rise_fails(table):
    with pytest.raises(TrimError):
        search(table)


@pytest.mark.parametrize("bad", [float("nan"), -3e9, 0.0, math.inf, True, "3e9", None])
def test_garbled_rate_fails(bad):
    table = [2e9, 2.3e9, bad] + [2.6e9 + 0.3e9 * k for k in range(CODES - 3)]
    with pytest.raises(TrimError):
        leg_search(lambda code, guess: table[code], 2.5e9, CODES, FIRST_GUESS)


@pytest.mark.parametrize("target, codes, first_step", [
    (0.0, CODES, None), (-1e9, CODES, None), (TARGET, 1, None), (TARGET, CODES, 0.0), (TARGET, CODES, -0.1),
])
def test_bad_settings_fail(target, codes, first_step):
    with pytest.raises(TrimError):
        leg_search(lambda code, guess: 3e9, target, codes, FIRST_GUESS, first_step)
