# ---------------------------------------------------------------------------
# test_divider_window.py    division window walk and its edges
# ---------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from watchlock.divider import WindowError, walk_edge, walk_points, walk_window, window_edges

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


def test_failed_centre_gives_empty_window():
    check, tried = passes_inside((4.0e9, 6.2e9), (6.5e9, 9.0e9))
    found = walk_window(check, CENTRE, STEP, LIMITS, BISECTIONS)
    assert (found.low, found.high, found.centre_failed) == (CENTRE, CENTRE, True)
    assert not (found.low_at_limit or found.high_at_limit)
    assert tried == [CENTRE]


def test_edge_walk_fails_when_centre_fails():
    check, _ = passes_inside((7.0e9, 9.0e9))
    with pytest.raises(WindowError):
        walk_edge(check, CENTRE, 1, STEP, LIMITS, BISECTIONS)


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


# ---------------------------------------------------------------------------
# Required rates, checked themselves
# ---------------------------------------------------------------------------

REQUIRED = (5.3e9, 7.6e9)


def test_walk_points_hold_the_required_rate_in_order():
    above = walk_points(CENTRE, 1, STEP, (4.0e9, 10.1e9), 7.6e9)
    assert above == pytest.approx([CENTRE * STEP, 7.6e9] + [CENTRE * STEP ** k for k in (2, 3, 4)], rel=1e-12)
    below = walk_points(CENTRE, -1, STEP, (4.0e9, 10.1e9), 5.3e9)
    assert below == pytest.approx([CENTRE / STEP, 5.3e9] + [CENTRE / STEP ** k for k in (2, 3, 4)], rel=1e-12)


def test_required_rate_on_a_step_is_checked_once():
    points = walk_points(CENTRE, 1, STEP, LIMITS, CENTRE * STEP ** 2)
    assert points[:3] == pytest.approx([CENTRE * STEP, CENTRE * STEP ** 2, CENTRE * STEP ** 3], rel=1e-12)
    assert len(points) == len(walk_points(CENTRE, 1, STEP, LIMITS))


def test_walk_checks_both_required_rates():
    check, tried = passes_inside((4.0e9, 9.0e9))
    walk_window(check, CENTRE, STEP, LIMITS, BISECTIONS, required=REQUIRED)
    assert 5.3e9 in tried and 7.6e9 in tried


@pytest.mark.parametrize("spans, side", [
    (((3.0e9, 5.2e9), (5.35e9, 12.0e9)), "low"),
    (((3.0e9, 7.55e9), (7.7e9, 12.0e9)), "high"),
])
def test_hole_at_a_required_rate_ends_window_short_of_it(spans, side):
    check, _ = passes_inside(*spans)
    found = walk_window(check, CENTRE, STEP, LIMITS, BISECTIONS, required=REQUIRED)
    if side == "low":
        assert 5.35e9 <= found.low <= CENTRE / STEP and found.high > 7.6e9
    else:
        assert CENTRE * STEP <= found.high <= 7.55e9 and found.low < 5.3e9


@pytest.mark.parametrize("required", [(6.5e9, 7.6e9), (5.3e9, 6.0e9), (1.0e9, 7.6e9), (5.3e9, 40e9),
                                      (5.3e9, float("nan")), (5.3e9, True)])
def test_walk_rejects_bad_required_rates(required):
    check, _ = passes_inside((4.0e9, 9.0e9))
    with pytest.raises(WindowError):
        walk_window(check, CENTRE, STEP, LIMITS, BISECTIONS, required=required)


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
# Bench figures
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


def printed_figures(out):
    """Every 'name = value' line the bench printed, each value a float or the line fails."""
    found = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            found[name] = float(value)
    return found


def run_bench_on_window(divides, tmp_path, monkeypatch, capsys, counter_divides=lambda f: True):
    """Bench figures where div2 divides by 2 wherever divides(f) holds, leg code 5 given."""
    bench = load_bench()
    monkeypatch.setattr(bench.Bench, "free_rate", lambda self, header, code, guess=None: 4.0e9)
    monkeypatch.setattr(bench.Bench, "divide_check",
                        lambda self, header, code, f: (divides(f), np.full(10, 2 if divides(f) else 3)))
    monkeypatch.setattr(bench.Bench, "counter_check",
                        lambda self, header, f: (counter_divides(f), np.full(5, 8 if counter_divides(f) else 7)))
    monkeypatch.setattr(bench.kit, "write", lambda names, path: path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["divider.py", "--corner", "tt", "--temp", "-40", "--code", "5",
                                      "--runs", str(tmp_path)])
    bench.main()
    return printed_figures(capsys.readouterr().out)


def inside(*spans):
    return lambda f: any(low <= f <= high for low, high in spans)


def test_bench_plain_window_passes_the_rows(tmp_path, monkeypatch, capsys):
    figures = run_bench_on_window(inside((4.6e9, 8.8e9)), tmp_path, monkeypatch, capsys)
    assert 4.6 <= figures["low_ghz"] <= 4.6 * 1.08 ** 0.25 and 8.8 / 1.08 ** 0.25 <= figures["high_ghz"] <= 8.8


def test_bench_hole_just_inside_low_limit_fails_divider_low(tmp_path, monkeypatch, capsys):
    figures = run_bench_on_window(inside((4.2e9, 5.25e9), (5.35e9, 9.0e9)), tmp_path, monkeypatch, capsys)
    assert 5.35 <= figures["low_ghz"] < 5.45
    assert figures["high_ghz"] > 8.5


def test_bench_hole_just_inside_high_limit_fails_divider_high(tmp_path, monkeypatch, capsys):
    figures = run_bench_on_window(inside((4.2e9, 7.55e9), (7.65e9, 9.0e9)), tmp_path, monkeypatch, capsys)
    assert 7.4 < figures["high_ghz"] <= 7.55
    assert figures["low_ghz"] < 4.5


def test_bench_failed_centre_gives_failing_figures(tmp_path, monkeypatch, capsys):
    figures = run_bench_on_window(inside((4.2e9, 6.3e9), (6.4e9, 9.0e9)), tmp_path, monkeypatch, capsys)
    assert figures["low_ghz"] == pytest.approx(6.35) and figures["high_ghz"] == pytest.approx(6.35)
    assert figures["counter_margin"] == pytest.approx(2.0)


def test_bench_dead_divider_gives_failing_figures(tmp_path, monkeypatch, capsys):
    figures = run_bench_on_window(lambda f: False, tmp_path, monkeypatch, capsys)
    assert figures["low_ghz"] > 5.3 and figures["high_ghz"] < 7.6


def test_bench_counter_failing_at_free_rate_gives_failing_margin(tmp_path, monkeypatch, capsys):
    figures = run_bench_on_window(inside((4.2e9, 9.0e9)), tmp_path, monkeypatch, capsys,
                                  counter_divides=lambda f: f < 3.0e9)
    assert figures["counter_margin"] == pytest.approx(1.0)


def test_bench_point_that_cannot_be_simulated_stops_the_bench(tmp_path, monkeypatch, capsys):
    bench = load_bench()

    def broken(f):
        if f > 7.0e9:
            raise bench.sim.SimError("ngspice: timestep too small")
        return True

    with pytest.raises(bench.sim.SimError):
        run_bench_on_window(broken, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("text", [None, "", "[[spec]]\nname = \"divider_low\"\nmax = 5.3\nunit = \"GHz\"\n",
                                  "[[spec]]\nname = \"divider_low\"\nmax = 5.3\nunit = \"GHz\"\n"
                                  "[[spec]]\nname = \"divider_high\"\nmin = 7.6\nunit = \"MHz\"\n",
                                  "[[spec]]\nname = \"divider_low\"\nmax = \"5.3\"\nunit = \"GHz\"\n"
                                  "[[spec]]\nname = \"divider_high\"\nmin = 7.6\nunit = \"GHz\"\n",
                                  "[[spec]\nname ="])
def test_row_limits_missing_or_garbled_fail(text, tmp_path):
    bench = load_bench()
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.row_limits(path)


def test_row_limits_of_the_project():
    assert load_bench().row_limits() == (pytest.approx(5.3e9), pytest.approx(7.6e9))
