# ---------------------------------------------------------------------------
# test_divider_window.py    division window walk and its edges
# ---------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import pytest

from watchlock.divider import WindowError, walk_edge, walk_window, window_edges

CENTRE     = 6.35e9
STEP       = 1.12
LIMITS     = (1.5e9, 30e9)
BISECTIONS = 3
RESOLUTION = STEP ** (1 / 2 ** BISECTIONS)


def passes_inside(*spans):
    """A check that passes inside any of the (low, high) spans, with its tried rates."""
    tried = []

    def check(frequency):
        tried.append(frequency)
        return any(low <= frequency <= high for low, high in spans)

    return check, tried


def walk(check):
    found = walk_window(check, CENTRE, STEP, LIMITS, BISECTIONS)
    return found.low, found.high


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_plain_window_edges():
    check, _ = passes_inside((4.8e9, 13.4e9))
    low, high = walk(check)
    assert 4.8e9 <= low <= 4.8e9 * RESOLUTION
    assert 13.4e9 / RESOLUTION <= high <= 13.4e9


def test_edge_one_step_out():
    check, tried = passes_inside((6.0e9, 6.4e9))
    low, high = walk(check)
    assert 6.0e9 <= low <= 6.0e9 * RESOLUTION
    assert CENTRE <= high <= 6.4e9
    assert min(tried) > CENTRE / STEP * (1 - 1e-12) and max(tried) < CENTRE * STEP * (1 + 1e-12)


def test_walk_steps_outward_from_centre():
    check, tried = passes_inside((4.8e9, 9.0e9))
    assert walk_edge(check, CENTRE, 1, STEP, LIMITS, 0) == (pytest.approx(CENTRE * STEP ** 3), False)
    ratios = [frequency / CENTRE for frequency in tried]
    assert ratios == pytest.approx([1.0, STEP, STEP ** 2, STEP ** 3, STEP ** 4], rel=1e-12)


def test_centre_is_checked_once():
    check, tried = passes_inside((4.8e9, 9.0e9))
    walk(check)
    assert sum(math.isclose(frequency, CENTRE, rel_tol=1e-12) for frequency in tried) == 1


# ---------------------------------------------------------------------------
# Holes
# ---------------------------------------------------------------------------

def test_hole_next_to_centre_ends_window():
    check, _ = passes_inside((5.0e9, 7.0e9), (7.3e9, 9.0e9))
    low, high = walk(check)
    assert 7.0e9 / RESOLUTION <= high <= 7.0e9
    assert 5.0e9 <= low <= 5.0e9 * RESOLUTION


def test_hole_far_above_ends_window():
    check, tried = passes_inside((4.0e9, 8.8e9), (9.3e9, 12.0e9))
    _, high = walk(check)
    assert 8.8e9 / RESOLUTION <= high <= 8.8e9
    assert max(tried) < 9.3e9


def test_hole_below_centre_ends_window():
    check, tried = passes_inside((3.0e9, 4.3e9), (4.9e9, 9.0e9))
    low, _ = walk(check)
    assert 4.9e9 <= low <= 4.9e9 * RESOLUTION
    assert min(tried) > 4.3e9


# ---------------------------------------------------------------------------
# Nearest failure, in both orders
# ---------------------------------------------------------------------------

POINTS = [(3.5e9, False), (4.0e9, False), (5.0e9, True), (CENTRE, True), (7.0e9, True),
          (8.0e9, False), (9.0e9, True), (10.0e9, False)]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1], POINTS[1::2] + POINTS[::2]])
def test_window_edges_any_order(points):
    assert window_edges(points, CENTRE) == (5.0e9, 7.0e9, 4.0e9, 8.0e9)


def test_window_edges_nearer_failure_wins_each_side():
    above = [(CENTRE, True), (6.6e9, True), (7.5e9, False), (6.9e9, False)]
    assert window_edges(above, CENTRE)[1:4:2] == (6.6e9, 6.9e9)
    assert window_edges(above[::-1], CENTRE)[1:4:2] == (6.6e9, 6.9e9)
    below = [(CENTRE, True), (6.0e9, True), (5.0e9, False), (5.8e9, False)]
    assert window_edges(below, CENTRE)[0:3:2] == (6.0e9, 5.8e9)
    assert window_edges(below[::-1], CENTRE)[0:3:2] == (6.0e9, 5.8e9)


def test_window_edges_open_ends_and_mapping():
    assert window_edges({CENTRE: True, 7.0e9: True}, CENTRE) == (CENTRE, 7.0e9, None, None)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [],
    [(7.0e9, True)],
    [(CENTRE, False), (7.0e9, True)],
    [(CENTRE, True), (float("nan"), True)],
    [(CENTRE, True), (-7.0e9, True)],
    [(CENTRE, True), (7.0e9, 1)],
    [(CENTRE, True), ("7e9", True)],
    [(CENTRE, True), (7.0e9,)],
    [(CENTRE, True), (7.0e9, True), (7.0e9, False)],
])
def test_window_edges_rejects_bad_points(points):
    with pytest.raises(WindowError):
        window_edges(points, CENTRE)


def test_walk_fails_when_centre_fails():
    check, _ = passes_inside((7.0e9, 9.0e9))
    with pytest.raises(WindowError):
        walk(check)


def test_walk_stops_at_limits():
    check, tried = passes_inside((1.0e9, 100e9))
    found = walk_window(check, CENTRE, STEP, (4.0e9, 10.1e9), BISECTIONS)
    assert found.low == pytest.approx(CENTRE / STEP ** 4) and found.low_at_limit
    assert found.high == pytest.approx(CENTRE * STEP ** 4) and found.high_at_limit
    assert 4.0e9 <= min(tried) and max(tried) <= 10.1e9


def test_walk_limit_does_not_hide_an_edge():
    check, _ = passes_inside((5.0e9, 9.0e9))
    found = walk_window(check, CENTRE, STEP, (4.0e9, 10.1e9), BISECTIONS)
    assert 5.0e9 <= found.low <= 5.0e9 * RESOLUTION and not found.low_at_limit
    assert 9.0e9 / RESOLUTION <= found.high <= 9.0e9 and not found.high_at_limit


@pytest.mark.parametrize("direction, step, limits, bisections", [
    (0, STEP, LIMITS, BISECTIONS),
    (1, 1.0, LIMITS, BISECTIONS),
    (1, STEP, (7.0e9, 30e9), BISECTIONS),
    (1, STEP, LIMITS, -1),
])
def test_walk_rejects_bad_settings(direction, step, limits, bisections):
    check, _ = passes_inside((4.8e9, 9.0e9))
    with pytest.raises(WindowError):
        walk_edge(check, CENTRE, direction, step, limits, bisections)


# ---------------------------------------------------------------------------
# Trim failure in the bench
# ---------------------------------------------------------------------------

def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches/divider.py"
    spec = importlib.util.spec_from_file_location("divider_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench_on_rates(rates, tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench.Bench, "free_rate", lambda self, header, code, guess=None: rates(code))
    monkeypatch.setattr(bench.kit, "write", lambda names, path: path)

    def no_window(*args, **kwargs):
        raise AssertionError("the bench went on after a failed trim")

    monkeypatch.setattr(bench, "window", no_window)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["divider.py", "--corner", "tt", "--temp", "-40", "--runs", str(tmp_path)])
    with pytest.raises(bench.BenchError) as failure:
        bench.main()
    return str(failure.value)


@pytest.mark.parametrize("base", [9e9, 1e9])
def test_failed_trim_fails_the_bench(base, tmp_path, monkeypatch, capsys):
    run_bench_on_rates(lambda code: base + 1e6 * code, tmp_path, monkeypatch)
    assert "CAL_FAIL" in capsys.readouterr().out


def test_trim_rate_that_does_not_rise_fails_the_bench(tmp_path, monkeypatch):
    message = run_bench_on_rates(lambda code: 2e9, tmp_path, monkeypatch)
    assert "does not rise" in message
