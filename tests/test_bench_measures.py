# ---------------------------------------------------------------------------
# test_bench_measures.py    figures computed inside the block benches
# ---------------------------------------------------------------------------

import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from watchlock import sim

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NAMES   = ("divider", "detectors", "ring", "dac", "bias")
VDD     = 0.7


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


divider   = load("divider")
detectors = load("detectors")
ring      = load("ring")
dac       = load("dac")
bias      = load("bias")


def test_import_runs_nothing(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a bench ran a process while being imported")

    monkeypatch.setattr(sim, "run", refuse)
    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)
    for name in NAMES:
        load(name)


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

class Plot(dict):
    def __init__(self, axis, **traces):
        super().__init__({f"v({node})": trace for node, trace in traces.items()})
        self.axis = axis


def trapezoid_clock(t, rises, high_time, edge=20e-12):
    points_t, points_v = [], []
    for rise in rises:
        fall = rise + high_time
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points_t, points_v)


def test_rising_edges_finds_mid_level_rises():
    t = np.linspace(0, 10e-9, 20001)
    rises = 0.5e-9 + 1e-9 * np.arange(10)
    clock = trapezoid_clock(t, rises, 0.3e-9)

    # a glitch through mid level that stays inside the hysteresis band
    glitch = (t > 0.2e-9) & (t < 0.25e-9)
    clock = np.where(glitch, VDD / 2 + 0.05, clock)

    edges = divider.rising_edges(Plot(t, dout=clock), "dout", VDD)
    assert np.allclose(edges, rises, atol=1e-15, rtol=0)


def test_rising_edges_missing_node():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(KeyError):
        divider.rising_edges(Plot(t, clk=np.zeros_like(t)), "dout", VDD)


def test_division_ratios_by_two_and_eight():
    inputs = 0.1e-9 * np.arange(200)
    by_two = inputs[::2] + 30e-12
    by_eight = inputs[::8] + 30e-12
    assert np.array_equal(divider.division_ratios(inputs, by_two, 0.0), np.full(len(by_two) - 1, 2))
    assert np.array_equal(divider.division_ratios(inputs, by_eight, 0.0), np.full(len(by_eight) - 1, 8))


def test_division_ratios_swapped_arguments_fail():
    inputs = 0.1e-9 * np.arange(200)
    outputs = inputs[::2] + 30e-12
    counts = divider.division_ratios(outputs, inputs, 0.0)
    assert not divider.divides_by(counts, 2, 10)


def test_division_ratios_drops_settling_periods():
    inputs = 0.1e-9 * np.arange(100)
    outputs = np.concatenate([inputs[[0, 3]], inputs[6::8]]) + 30e-12
    assert sorted(set(divider.division_ratios(inputs, outputs, 0.0))) == [3, 8]
    assert set(divider.division_ratios(inputs, outputs, 0.5e-9)) == {8}


def test_division_ratios_rejects_garbled_edges():
    inputs = 0.1e-9 * np.arange(100)
    outputs = inputs[::2] + 30e-12
    with pytest.raises(ValueError):
        divider.division_ratios(inputs[::-1], outputs, 0.0)
    with pytest.raises(ValueError):
        divider.division_ratios(inputs, np.where(outputs > 2e-9, np.nan, outputs), 0.0)


def test_divides_by():
    assert divider.divides_by(np.array([8, 8, 8, 8, 8]), 8, 5)
    assert not divider.divides_by(np.array([8, 8, 8, 8]), 8, 5)
    assert not divider.divides_by(np.array([8, 7, 8, 8, 8]), 8, 5)
    assert not divider.divides_by(np.array([8, 8, 8, 8, 9]), 8, 5)
    assert not divider.divides_by(np.array([4, 4, 4, 4, 4]), 8, 5)
    assert not divider.divides_by(np.empty(0, dtype=int), 2, 10)
    with pytest.raises(ValueError):
        divider.divides_by(np.empty(0, dtype=int), 2, 0)


def test_edge_rate():
    edges = 0.5e-9 * np.arange(21)
    assert divider.edge_rate(edges, 0.0) == pytest.approx(2e9, rel=1e-12)

    # a slow start before the window is left out
    early = np.array([-3e-9, -1e-9])
    assert divider.edge_rate(np.concatenate([early, edges]), -0.1e-9) == pytest.approx(2e9, rel=1e-12)


def test_edge_rate_needs_edges():
    with pytest.raises(divider.BenchError):
        divider.edge_rate(0.5e-9 * np.arange(6), 1.1e-9)
    with pytest.raises(ValueError):
        divider.edge_rate(np.array([0.0, 2e-9, 1e-9, 3e-9, 4e-9]), -1.0)


def test_geometric():
    assert divider.geometric(4e9, 9e9) == pytest.approx(6e9, rel=1e-12)
    assert divider.geometric(9e9, 4e9) == pytest.approx(6e9, rel=1e-12)
    for low, high in [(0.0, 4e9), (-4e9, -9e9), (float("nan"), 4e9)]:
        with pytest.raises(ValueError):
            divider.geometric(low, high)


def passes_between(low, high):
    tried = []

    def check(frequency):
        tried.append(frequency)
        ok = low <= frequency <= high
        return ok, np.full(10, 2 if ok else 3)

    return check, tried


RESOLUTION = divider.COARSE_STEP ** (1 / 2 ** divider.BISECTIONS)


@pytest.mark.parametrize("guess", [7.0e9, 9.0e9, 14.0e9])
def test_edge_search_upper_edge(guess):
    check, _ = passes_between(0, 8.0e9)
    found = divider.edge_search(check, 6.35e9, guess, "test")
    assert 8.0e9 / RESOLUTION <= found <= 8.0e9


@pytest.mark.parametrize("guess", [5.5e9, 4.0e9, 2.5e9])
def test_edge_search_lower_edge(guess):
    check, _ = passes_between(5.0e9, 1e12)
    found = divider.edge_search(check, 6.35e9, guess, "test")
    assert 5.0e9 <= found <= 5.0e9 * RESOLUTION


def test_edge_search_edge_next_to_inside():
    check, tried = passes_between(0, 6.4e9)
    found = divider.edge_search(check, 6.35e9, 9.0e9, "test")
    assert 6.35e9 <= found <= 6.4e9
    assert min(tried) > 6.35e9


def test_edge_search_without_edge_fails():
    check, _ = passes_between(0, 1e12)
    with pytest.raises(divider.BenchError):
        divider.edge_search(check, 6.35e9, 9.0e9, "test")


class FreeRunning:
    def __init__(self, rates):
        self.rates = rates

    def free_rate(self, header, code, guess):
        return self.rates[code]


def test_trim_keeps_nearer_code(capsys):
    rates = [2.0e9 + 0.25e9 * code for code in range(divider.LEG_CODES)]
    assert divider.trim(FreeRunning(rates), None, 2.95e9)[0] == 4
    assert divider.trim(FreeRunning(rates), None, 3.05e9)[0] == 4
    assert divider.trim(FreeRunning(rates), None, 3.15e9)[0] == 5
    assert "CAL_FAIL" not in capsys.readouterr().out


def test_trim_out_of_range_is_flagged(capsys):
    rates = [2.0e9 + 0.1e9 * code for code in range(divider.LEG_CODES)]
    code, tried = divider.trim(FreeRunning(rates), None, 9e9)
    assert code == divider.LEG_CODES - 1 and max(tried) == code and tried[code] < 9e9
    assert divider.trim_failed(tried, 9e9)
    assert "CAL_FAIL" in capsys.readouterr().out

    code, tried = divider.trim(FreeRunning(rates), None, 1e9)
    assert code == 0 and list(tried) == [0] and divider.trim_failed(tried, 1e9)
    assert "CAL_FAIL" in capsys.readouterr().out


def test_ratio_text():
    assert divider.ratio_text(np.array([2, 2, 3, 2])) == "/2,3"
    assert divider.ratio_text(np.empty(0, dtype=int)) == "no output"


# ---------------------------------------------------------------------------
# Detectors
# ---------------------------------------------------------------------------

def test_zero_crossing():
    x = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert detectors.zero_crossing(x, x - 0.3) == pytest.approx(0.3, abs=1e-12)
    assert detectors.zero_crossing(x, 0.3 - x) == pytest.approx(0.3, abs=1e-12)
    assert detectors.zero_crossing(x, 2 * x + 0.6) == pytest.approx(-0.3, abs=1e-12)
    assert detectors.zero_crossing(x, x + 1.0) == -1.0


def test_zero_crossing_takes_first():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert detectors.zero_crossing(x, [1.0, -1.0, -1.0, 3.0]) == pytest.approx(0.5)
    assert detectors.zero_crossing(x, [-1.0, -1.0, 3.0, -1.0]) == pytest.approx(1.25)


def test_zero_crossing_at_last_point():
    assert detectors.zero_crossing([0.0, 1.0, 2.0], [-2.0, -1.0, 0.0]) == 2.0


def test_zero_crossing_bad_input():
    x = [0.0, 1.0, 2.0]
    for y in ([1.0, 2.0, 3.0], [1.0, float("nan"), -1.0], [1.0, -1.0]):
        with pytest.raises(detectors.BenchError):
            detectors.zero_crossing(x, y)
    with pytest.raises(detectors.BenchError):
        detectors.zero_crossing([0.0, 2.0, 1.0], [1.0, -1.0, -2.0])


def pfd_point(skew, gain=1.0, offset=0.0, dead=0.0, lag=0.0, complement=0.5):
    """Sweep point of an ideal PFD, net pulse gain * (error - offset) outside a dead band."""
    error = skew + lag
    excess = error - offset
    net = gain * math.copysign(max(abs(excess) - dead, 0.0), excess)
    return {"skew": skew, "error": error, "up": 20.0 + max(net, 0.0), "dn": 20.0 + max(-net, 0.0),
            "overlap": 20.0 - 0.01 * skew, "delay": 30.0 + 0.02 * skew, "complement": complement,
            "early": error < 0}


def sweep(**kwargs):
    return [pfd_point(skew, **kwargs) for skew in detectors.SWEEP_PS]


def test_pfd_figures_ideal():
    figures = detectors.pfd_figures(sweep(gain=2.0, offset=1.5, lag=4.0))
    assert figures["pfd_gain"] == pytest.approx(2.0, rel=1e-9)
    assert figures["pfd_gain_zero"] == pytest.approx(2.0, rel=1e-9)
    assert figures["pfd_nonlinearity_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pfd_deadzone_ps"] == 0.0
    assert figures["pfd_offset_ps"] == pytest.approx(1.5, abs=1e-9)
    assert figures["pfd_overlap_ps"] == 20.0
    assert figures["pfd_delay_ps"] == 30.0
    assert figures["pfd_complement_skew_ps"] == 0.5


def test_pfd_figures_offset_sign():
    assert detectors.pfd_figures(sweep(offset=-1.5))["pfd_offset_ps"] == pytest.approx(-1.5, abs=1e-9)


def test_pfd_figures_swapped_up_and_dn():
    points = sweep(gain=1.0)
    for point in points:
        point["up"], point["dn"] = point["dn"], point["up"]
    assert detectors.pfd_figures(points)["pfd_gain"] == pytest.approx(-1.0, rel=1e-9)


def test_pfd_figures_dead_zone():
    figures = detectors.pfd_figures(sweep(dead=2.0))
    assert figures["pfd_deadzone_ps"] == pytest.approx(4.0, abs=1e-9)
    assert figures["pfd_gain_zero"] < 0.8


def test_pfd_figures_low_gain_counts_as_dead():
    points = sweep()
    for point in points:
        error = point["error"]
        net = 0.4 * error if abs(error) <= 2 else error - math.copysign(1.2, error)
        point["up"], point["dn"] = 20.0 + max(net, 0.0), 20.0 + max(-net, 0.0)
    assert detectors.pfd_figures(points)["pfd_deadzone_ps"] == pytest.approx(4.0, abs=1e-9)


def test_pfd_figures_nonlinearity():
    points = sweep()
    for point in points:
        if point["error"] > 0:
            point["up"] += 0.1 * point["error"]
    figures = detectors.pfd_figures(points)

    # straight line by least squares, worked out apart from the bench
    error = np.array([p["error"] for p in points])
    net = np.array([p["up"] - p["dn"] for p in points])
    design = np.column_stack([error, np.ones_like(error)])
    line = design @ np.linalg.lstsq(design, net, rcond=None)[0]
    assert figures["pfd_gain"] == pytest.approx(1.05, abs=0.01)
    assert figures["pfd_nonlinearity_ps"] == pytest.approx(np.max(np.abs(net - line)), rel=1e-9)
    assert figures["pfd_nonlinearity_ps"] > 4.0


@pytest.mark.parametrize("where", [0, -1])
def test_pfd_figures_complement_worst(where):
    points = sweep()
    points[where]["complement"] = 3.0
    points[len(points) // 3]["complement"] = 1.0
    assert detectors.pfd_figures(points)["pfd_complement_skew_ps"] == 3.0
    assert detectors.pfd_figures(points[::-1])["pfd_complement_skew_ps"] == 3.0


def test_pfd_figures_need_zero_skew():
    points = [point for point in sweep() if point["skew"] != 0]
    with pytest.raises(detectors.BenchError):
        detectors.pfd_figures(points)


def test_pfd_figures_need_points_near_zero():
    points = [pfd_point(skew) for skew in (-200, -100, 0, 100, 200)]
    with pytest.raises(detectors.BenchError):
        detectors.pfd_figures(points)


def test_pfd_figures_bad_points():
    points = sweep()
    points[4]["dn"] = float("nan")
    with pytest.raises(detectors.BenchError):
        detectors.pfd_figures(points)

    points = sweep()
    del points[4]["up"]
    with pytest.raises(KeyError):
        detectors.pfd_figures(points)

    with pytest.raises(detectors.BenchError):
        detectors.pfd_figures([])


# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

FINE_TOP = ring.FINE_TOP


def ring_levels(span=0.30, dips=None):
    """Control current 1 uA a unit, band b from 16 + b units up by span at the top fine code."""
    dips = dips or {}
    levels = {}
    for band in range(ring.BANDS):
        base = 1e-6 * (16 + band)
        levels[(band, 0)] = {"iosc": base}
        levels[(band, FINE_TOP)] = {"iosc": base * (1 + span - dips.get(band, 0.0))}
    levels[ring.MID_CODE] = {"iosc": 1e-6 * 16 * (1 + span / 2)}
    return levels


def test_current_overlaps():
    overlaps = ring.current_overlaps(ring_levels())
    assert sorted(overlaps) == list(range(ring.BANDS - 1))
    for band, overlap in overlaps.items():
        assert overlap == pytest.approx(1.30 * (16 + band) / (17 + band) - 1, rel=1e-12)


def test_current_overlaps_gap_is_negative():
    overlaps = ring.current_overlaps(ring_levels(span=0.02))
    assert overlaps[0] == pytest.approx(1.02 * 16 / 17 - 1, rel=1e-12)
    assert all(overlap < 0 for overlap in overlaps.values())


def test_current_overlaps_bad_levels():
    levels = ring_levels()
    del levels[(7, 0)]
    with pytest.raises(KeyError):
        ring.current_overlaps(levels)
    for value in (0.0, -5e-6, float("nan")):
        levels = ring_levels()
        levels[(3, FINE_TOP)]["iosc"] = value
        with pytest.raises(sim.SimError):
            ring.current_overlaps(levels)


def test_timed_codes_picks_least_overlap():
    dips = {20: 0.20, 5: 0.15, 9: 0.10, 12: 0.05}
    forward = ring_levels(dips=dips)
    backward = dict(reversed(list(forward.items())))
    for levels in (forward, backward):
        codes, ranked = ring.timed_codes(levels)
        order = [20, 5, 9, 12]
        assert ranked == order[:ring.WORST_PAIRS]
        for band in ranked:
            assert (band, FINE_TOP) in codes and (band + 1, 0) in codes
        for band in order[ring.WORST_PAIRS:]:
            assert (band, FINE_TOP) not in codes
        for code in (ring.LOW_CODE, ring.HIGH_CODE, ring.MID_CODE):
            assert code in codes
        currents = [levels[code]["iosc"] for code in codes]
        assert currents == sorted(currents)


def test_interpolate():
    points = [(7.0, 3.0), (5.0, 1.0), (9.0, 7.0)]
    assert ring.interpolate(points, 6.0) == pytest.approx(2.0)
    assert ring.interpolate(points, 8.5) == pytest.approx(6.0)
    assert ring.interpolate(points, 9.0) == pytest.approx(7.0)
    for x in (4.9, 9.1, float("nan")):
        with pytest.raises(sim.SimError):
            ring.interpolate(points, x)


def test_interpolate_bad_points():
    for points in ([(5.0, 1.0)], [], [(5.0, 1.0), (7.0, float("nan"))]):
        with pytest.raises(sim.SimError):
            ring.interpolate(points, 5.0)


def test_log_results():
    log = ("point 0 0 5.25e+09 1.6e-05 0.0021\n"
           "noise line\n"
           "point 31 511 7.9e+09 6.1e-05 0.0042\n"
           "level 16 256 2.4e-05\n")
    found = ring.log_results(log, [(0, 0), (31, 511), (16, 256)], "deck")
    assert found[(0, 0)] == {"f": 5.25e9, "iosc": 1.6e-5, "power": 0.0021}
    assert found[(31, 511)]["f"] == 7.9e9
    assert found[(16, 256)] == {"iosc": 2.4e-5}


def test_log_results_missing_or_failed():
    log = "point 0 0 5.25e+09 1.6e-05 0.0021\n"
    with pytest.raises(sim.SimError):
        ring.log_results(log, [(0, 0), (0, 511)], "deck")
    with pytest.raises(sim.SimError):
        ring.log_results(log + "point 0 511 failed 0 0\n", [(0, 0)], "deck")
    with pytest.raises(sim.SimError):
        ring.log_results("point 0 0 nan 1.6e-05 0.0021\n", [(0, 0)], "deck")
    with pytest.raises(sim.SimError):
        ring.log_results("level 0 0 -1e-06\n", [(0, 0)], "deck")


GAMMAS = {0: 0.80, 16: 0.90, ring.BANDS - 1: 1.00}


def ring_point(f, iosc):
    return {"f": f, "iosc": iosc, "power": 0.5e-3 * f / 1e9}


def ring_timed(overlaps):
    """Timed codes with a set gain at each gamma band and a set overlap after each pair band."""
    timed = {}
    for band, gamma in GAMMAS.items():
        f_low, i_low = 5.0e9 + 0.1e9 * band, 1e-6 * (16 + band)
        timed[(band, 0)] = ring_point(f_low, i_low)
        timed[(band, FINE_TOP)] = ring_point(f_low * 1.3 ** gamma, i_low * 1.3)
    timed[ring.MID_CODE] = ring_point(6.2e9, 25e-6)
    for band, overlap in overlaps.items():
        f_next = 5.0e9 + 0.1e9 * (band + 1)
        timed[(band + 1, 0)] = ring_point(f_next, 1e-6 * (17 + band))
        timed[(band, FINE_TOP)] = ring_point(f_next * (1 + overlap / 100), 1.3e-6 * (16 + band))
    return timed


def ring_drift(timed, cold=1.0, hot=1.0, scales=None):
    """The drift codes scaled by cold at -40 C and hot at 125 C, straight in temperature from 25 C."""
    if scales is None:
        scales = {temp: 1 + (cold - 1) * (25 - temp) / 65 if temp < 25 else 1 + (hot - 1) * (temp - 25) / 100
                  for temp in ring.DRIFT_TEMPS}
    drift = {25.0: dict(timed)}
    for temp in ring.DRIFT_TEMPS:
        if temp != 25.0:
            drift[temp] = {code: ring_point(timed[code]["f"] * scales[temp], timed[code]["iosc"])
                           for code in ring.DRIFT_CODES}
    return drift


def ring_ends():
    """Fine 0 and top codes at 25 C of band 16, around the mid code's 6.2 GHz, and of band 20."""
    return {(16, 0): ring_point(5.8e9, 1.6e-5), (16, FINE_TOP): ring_point(6.8e9, 2.1e-5),
            (20, 0): ring_point(6.5e9, 2.0e-5), (20, FINE_TOP): ring_point(7.5e9, 2.6e-5)}


def test_ring_figures():
    overlaps = {3: 5.0, 7: -2.0}
    timed = ring_timed(overlaps)
    figures = ring.figures(timed, list(overlaps), ring_levels(), ring_drift(timed, 1.03, 0.98),
                           ends=ring_ends(), step=2)

    assert figures["low_ghz"] == pytest.approx(5.0)
    assert figures["high_ghz"] == pytest.approx((5.0 + 3.1) * 1.3)
    assert figures["overlap_pct"] == pytest.approx(-2.0)
    assert figures["overlap_band"] == 7
    assert figures["current_overlap_pct"] == pytest.approx(100 * (1.30 * 16 / 17 - 1))
    assert figures["gamma_min"] == pytest.approx(0.80)
    assert figures["gamma_max"] == pytest.approx(1.00)
    assert figures["power_mw"] == pytest.approx(3.6)
    assert figures["drift_band0_pct"] == pytest.approx(5.0)
    assert figures["drift_pct"] == pytest.approx(5.0)
    assert figures["drift_slope_pct_per_c"] == pytest.approx(-3.0 / 65, rel=1e-9)
    assert figures["drift_slope_band"] == 16
    assert figures["excursion_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["ring_slew_pct_per_us"] == pytest.approx(1.65 * 3.0 / 65, rel=1e-9)


# tt, band 22, fine 256, schematic, over f(25 C)
CURVE = {-40.0: 7.282, -10.0: 7.205, 25.0: 7.136, 60.0: 7.115, 95.0: 7.177, 125.0: 7.334}


def test_ring_figures_slew():
    timed = ring_timed({3: 5.0})
    drift = ring_drift(timed, scales={temp: f / CURVE[25.0] for temp, f in CURVE.items()})
    # band 20 is steeper and counts only when every band is served
    for temp in ring.DRIFT_TEMPS:
        drift[temp][(20, ring.FINE_MID)] = ring_point(7.0e9 * (1 + 0.002 * (temp - 25)), 2.3e-5)

    figures = ring.figures(timed, [3], ring_levels(), drift, served=[16], ends=ring_ends(), step=2)
    slope = 100 * (7.334 - 7.177) / 7.136 / 30
    integral = 2 / 1024 * 400 * 100 * (6.8 - 5.8) / 511 / 6.2
    assert figures["drift_pct"] == pytest.approx(100 * (7.282 - 7.334) / 7.136, rel=1e-9)
    assert figures["drift_slope_pct_per_c"] == pytest.approx(slope, rel=1e-9)
    assert figures["drift_slope_band"] == 16
    assert (figures["drift_slope_from_c"], figures["drift_slope_to_c"]) == (95.0, 125.0)
    assert figures["excursion_pct"] == pytest.approx(100 * (7.334 - 7.115) / 7.136, rel=1e-9)
    assert figures["ring_slew_pct_per_us"] == pytest.approx(1.65 * slope, rel=1e-9)
    assert figures["integral_slew_pct_per_us"] == pytest.approx(integral, rel=1e-9)
    assert figures["slew_margin"] == pytest.approx(integral / (1.65 * slope), rel=1e-9)

    figures = ring.figures(timed, [3], ring_levels(), drift, ends=ring_ends(), step=8)
    integral = 8 / 1024 * 400 * 100 * (7.5 - 6.5) / 511 / 7.0
    assert figures["drift_slope_band"] == 20
    assert figures["drift_slope_pct_per_c"] == pytest.approx(0.2, rel=1e-9)
    assert figures["excursion_pct"] == pytest.approx(100 * 0.002 * 165, rel=1e-9)
    assert figures["integral_slew_pct_per_us"] == pytest.approx(integral, rel=1e-9)
    assert figures["slew_margin"] == pytest.approx(integral / (1.65 * 0.2), rel=1e-9)


def test_ring_figures_slew_needs_its_inputs():
    timed = ring_timed({3: 5.0})
    drift = ring_drift(timed, 1.03, 0.98)
    with pytest.raises(sim.SimError):
        ring.figures(timed, [3], ring_levels(), drift, ends=ring_ends())
    with pytest.raises(sim.SimError):
        ring.figures(timed, [3], ring_levels(), drift, step=2)
    ends = ring_ends()
    del ends[(16, 0)]
    with pytest.raises(KeyError):
        ring.figures(timed, [3], ring_levels(), drift, ends=ends, step=2)
    ends = ring_ends()
    ends[(16, FINE_TOP)]["f"] = float("nan")
    with pytest.raises(sim.SimError):
        ring.figures(timed, [3], ring_levels(), drift, ends=ends, step=2)
    del drift[60.0]
    with pytest.raises(KeyError):
        ring.figures(timed, [3], ring_levels(), drift, ends=ring_ends(), step=2)


@pytest.mark.parametrize("pairs", [[3, 7], [7, 3]])
def test_ring_figures_worst_overlap_either_order(pairs):
    for overlaps in ({3: 5.0, 7: 1.0}, {3: 1.0, 7: 5.0}):
        timed = ring_timed(overlaps)
        figures = ring.figures(timed, pairs, ring_levels(), ring_drift(timed, 1.03, 0.98),
                               ends=ring_ends(), step=2)
        assert figures["overlap_pct"] == pytest.approx(1.0)
        assert figures["overlap_band"] == min(overlaps, key=overlaps.get)


def test_ring_figures_drift_sign():
    timed = ring_timed({3: 5.0})
    figures = ring.figures(timed, [3], ring_levels(), ring_drift(timed, 0.97, 1.02), ends=ring_ends(), step=2)
    assert figures["drift_pct"] == pytest.approx(-5.0)
    assert figures["drift_slope_pct_per_c"] == pytest.approx(3.0 / 65, rel=1e-9)


def test_ring_figures_bad_points():
    timed = ring_timed({3: 5.0})
    timed[(16, FINE_TOP)]["f"] = float("nan")
    with pytest.raises(sim.SimError):
        ring.figures(timed, [3], ring_levels(), ring_drift(ring_timed({3: 5.0}), 1.03, 0.98),
                     ends=ring_ends(), step=2)

    timed = ring_timed({3: 5.0})
    drift = ring_drift(timed, 1.03, 0.98)
    del drift[125.0][ring.MID_CODE]
    with pytest.raises(KeyError):
        ring.figures(timed, [3], ring_levels(), drift, ends=ring_ends(), step=2)


def mid_levels():
    levels = ring_levels()
    for band in range(ring.BANDS):
        levels[(band, ring.FINE_MID)] = {"iosc": 1e-6 * (16 + band) * 1.15}
    return levels


def power_law(levels, codes, gamma):
    return {code: ring_point(3e9 * (levels[code]["iosc"] / 16e-6) ** gamma, levels[code]["iosc"])
            for code in codes}


SPREAD = [ring.LOW_CODE, (0, FINE_TOP), (9, 0), ring.MID_CODE, (20, FINE_TOP), (31, 0), ring.HIGH_CODE]


@pytest.mark.parametrize("gamma", [0.9, 1.1])
def test_band_mid_frequencies(gamma):
    levels = mid_levels()
    for codes in (SPREAD, SPREAD[::-1]):
        mids = ring.band_mid_frequencies(levels, power_law(levels, codes, gamma))
        assert sorted(mids) == list(range(ring.BANDS))
        for band, f in mids.items():
            assert f == pytest.approx(3e9 * (1.15 * (16 + band) / 16) ** gamma, rel=1e-9)


def test_band_mid_frequencies_bad_input():
    levels = mid_levels()
    timed = power_law(levels, SPREAD, 1.0)
    del levels[(7, ring.FINE_MID)]
    with pytest.raises(KeyError):
        ring.band_mid_frequencies(levels, timed)

    levels = mid_levels()
    with pytest.raises(sim.SimError):
        ring.band_mid_frequencies(levels, power_law(levels, SPREAD[:5], 1.0))
    timed[(9, 0)]["f"] = float("nan")
    with pytest.raises(sim.SimError):
        ring.band_mid_frequencies(levels, timed)


# ---------------------------------------------------------------------------
# DACs
# ---------------------------------------------------------------------------

def test_linearity():
    currents = [0.0, 1.0, 2.0, 2.5, 4.0, 5.0, 6.0]
    dnl, inl = dac.linearity(currents)
    assert dnl == pytest.approx(-0.5)
    assert inl == pytest.approx(0.5)

    # scaled and offset transfers read the same in LSB
    assert dac.linearity([3e-6 + 2e-6 * c for c in currents]) == pytest.approx((-0.5, 0.5))


def test_linearity_worst_either_order():
    first = [0.0, 0.7, 2.0, 3.0, 3.4, 5.0, 6.0]
    second = [0.0, 1.0, 1.4, 3.0, 3.7, 5.0, 6.0]
    assert dac.linearity(first)[0] == pytest.approx(-0.6)
    assert dac.linearity(second)[0] == pytest.approx(-0.6)
    assert dac.linearity(first)[1] == pytest.approx(0.6)
    assert dac.linearity(second)[1] == pytest.approx(0.6)


def test_linearity_positive_step_is_not_worst():
    dnl, inl = dac.linearity([0.0, 1.0, 2.8, 3.0, 4.0])
    assert dnl == pytest.approx(-0.8)
    assert inl == pytest.approx(0.8)


def test_linearity_bad_transfer():
    for currents in ([1.0], [], [5.0, 4.0, 3.0], [0.0, float("nan"), 2.0], [0.0, 1.0, float("inf")]):
        with pytest.raises(sim.SimError):
            dac.linearity(currents)


def test_band_steps():
    assert dac.band_steps([80e-6, 84e-6, 88.2e-6]) == pytest.approx([5.0, 5.0])
    assert dac.band_steps([80e-6, 76e-6]) == pytest.approx([-5.0])
    for currents in ([80e-6], [0.0, 5e-6], [-80e-6, -84e-6], [80e-6, float("nan")]):
        with pytest.raises(sim.SimError):
            dac.band_steps(currents)


def pwl_points(source):
    """Time and level values of one PWL source line, in their order."""
    return [float(x) for x in source.split("PWL(")[1].rstrip(")").split()]


def test_pwl_sources_carry_moves_every_line_on_one_edge():
    walk = [(0, 255, 0.0, 5e-9), (0, 256, 5e-9, 10e-9), (0, 288, 10e-9, 15e-9)]
    sources = {line.split()[0][1:]: pwl_points(line) for line in dac.pwl_sources(walk, VDD, 80e-12)}
    assert set(sources) == {f"band{k}" for k in range(5)} | {f"bin{k}" for k in range(5)} \
        | {f"unit{k}" for k in range(15)}
    for k in range(5):
        assert sources[f"bin{k}"] == pytest.approx([0.0, VDD, 5e-9, VDD, 5.08e-9, 0.0])
    for k in range(7):
        assert sources[f"unit{k}"] == pytest.approx([0.0, VDD])
    assert sources["unit7"] == pytest.approx([0.0, 0.0, 5e-9, 0.0, 5.08e-9, VDD])
    assert sources["unit8"] == pytest.approx([0.0, 0.0, 10e-9, 0.0, 10.08e-9, VDD])
    assert sources["unit14"] == pytest.approx([0.0, 0.0])


def test_code_lines_sum_to_the_code():
    for fine in range(dac.FINE_CODES):
        lines = dac.code_lines(0, fine)
        units = [lines[f"unit{k}"] for k in range(15)]
        assert sorted(units, reverse=True) == units
        assert sum(lines[f"bin{k}"] << k for k in range(5)) + dac.UNIT_LSB * sum(units) == fine


def step_trace(spike=0.0, tail=0.0):
    """Fine current of 1 nA an LSB stepping 255, 256, 255 at 1 and 3.5 ns, 1 ps a point."""
    rows = []
    for index in range(6001):
        time = index * 1e-12
        code = 255 if time < 1e-9 or time >= 3.5e-9 else 256
        value = code * 1e-9
        if 1e-9 <= time < 1.01e-9:
            value += spike * 1e-9
        if 1e-9 <= time < 3.5e-9:
            value -= tail * 1e-9 * math.exp(-(time - 1e-9) / 200e-12)
        rows.append((time, value))
    return rows, [(1e-9, 3.5e-9), (3.5e-9, 6e-9)]


def test_code_step_clean():
    data, edges = step_trace()
    glitch, settle = dac.code_step_figures(data, edges, 1e-9)
    assert glitch == pytest.approx(0.0, abs=1e-9)
    assert settle == pytest.approx(0.0, abs=1e-12)


def test_code_step_spike_and_tail():
    data, edges = step_trace(spike=30.0, tail=4.0)
    glitch, settle = dac.code_step_figures(data, edges, 1e-9)
    # the spike rides on the tail and peaks at its last point, 9 ps in
    assert glitch == pytest.approx(30.0 - 4.0 * math.exp(-9e-12 / 200e-12), abs=1e-3)
    # the tail stays outside 0.5 LSB for 200 ps ln(8)
    assert settle == pytest.approx(200e-12 * math.log(8), abs=2e-12)


def test_code_step_bad_data():
    data, edges = step_trace()
    with pytest.raises(sim.SimError):
        dac.code_step_figures(data, edges, 0.0)
    with pytest.raises(sim.SimError):
        dac.code_step_figures(data[:4000], edges, 1e-9)
    data[2000] = (data[2000][0], float("nan"))
    with pytest.raises(sim.SimError):
        dac.code_step_figures(data, edges, 1e-9)


def leg_currents(sign=1.0, unit=1e-7, changes=None):
    legs = {f"leg_b{k}": sign * unit * 2 ** k for k in range(5)}
    legs.update({f"leg_u{k}": sign * unit * dac.UNIT_LSB for k in range(15)})
    legs.update(changes or {})
    return legs


def test_summed_transfer_ideal():
    for sign in (1.0, -1.0):
        currents = dac.summed_transfer(leg_currents(sign))
        assert len(currents) == dac.FINE_CODES
        assert currents == pytest.approx([1e-7 * code for code in range(dac.FINE_CODES)])


def test_summed_transfer_weak_unit():
    currents = dac.summed_transfer(leg_currents(changes={"leg_u6": 30e-7}))
    assert currents[223] == pytest.approx(223e-7)
    assert currents[224] == pytest.approx(222e-7)
    dnl, _ = dac.linearity(currents)
    assert dnl == pytest.approx(-1e-7 / (509e-7 / 511) - 1)


def test_summed_transfer_missing_leg():
    legs = leg_currents()
    del legs["leg_u14"]
    with pytest.raises(KeyError):
        dac.summed_transfer(legs)


def headroom(margins_mv):
    """Probe values giving these margins, vdssat read with either sign as the models report it."""
    found = {}
    for index, (tag, margin) in enumerate(margins_mv.items()):
        found[f"sat_{tag}"] = 0.05 if index % 2 else -0.05
        found[f"vsd_{tag}"] = 0.05 + margin / 1e3
    return found


@pytest.mark.parametrize("tag", ["fix", "b4", "fine"])
def test_margin_mv_finds_smallest(tag):
    margins = {name: 100.0 + 10 * index for index, name in enumerate(dac.BAND_LEGS + ["fine"])}
    margins[tag] = 12.0
    assert dac.margin_mv(headroom(margins)) == pytest.approx(12.0)


def test_margin_mv_bad_probes():
    margins = {name: 100.0 for name in dac.BAND_LEGS + ["fine"]}
    found = headroom(margins)
    del found["sat_b2"]
    with pytest.raises(KeyError):
        dac.margin_mv(found)
    found = headroom(margins)
    found["vsd_b0"] = float("nan")
    with pytest.raises(sim.SimError):
        dac.margin_mv(found)


def walk_table():
    times = np.linspace(0.0, 100e-9, 1001)
    data = [[t, 1e-6 + 1e-3 * t, 2e-6 + 2e-3 * t, 0.3 + 1e6 * t] for t in times]
    walk = [(0, code, 10e-9 * code, 10e-9 * (code + 1)) for code in range(10)]
    return data, walk


def test_sample_takes_value_before_each_change():
    data, walk = walk_table()
    rows = dac.sample(data, walk)
    assert len(rows) == len(walk)
    for (band, fine, _, end), row in zip(walk, rows):
        when = end - dac.SAMPLE_LEAD
        assert row[:2] == (band, fine)
        assert row[2:] == pytest.approx((1e-6 + 1e-3 * when, 2e-6 + 2e-3 * when, 0.3 + 1e6 * when),
                                        rel=1e-9)


def test_sample_bad_data():
    data, walk = walk_table()
    with pytest.raises(sim.SimError):
        dac.sample(data[:500], walk)
    with pytest.raises(sim.SimError):
        dac.sample([], walk)
    with pytest.raises(sim.SimError):
        dac.sample(data[::-1], walk)
    data[300][2] = float("nan")
    with pytest.raises(sim.SimError):
        dac.sample(data, walk)


def dac_inputs(band_currents):
    band_rows = [(band, 256, current, 0.0, 0.35) for band, current in enumerate(band_currents)]
    fine_rows = [(0, code, 80e-6, 1e-7 * code, 0.30) for code in range(dac.FINE_CODES)]
    fine_rows[100] = (0, 100, 80e-6, 0.9e-7 * 100, 0.30)
    margins = {name: 50.0 for name in dac.BAND_LEGS + ["fine"]}
    top_high = {"iband": 220e-6, "ifine": 70e-6, "ctl": 0.47, **headroom(margins)}
    forced = [{"ifine": 70e-6, **headroom({**margins, "b1": 30.0})},
              {"ifine": 66.5e-6, **headroom({**margins, "fine": 20.0})}]
    points = [{"iband": 220e-6, "ifine": 4e-6, "ctl": 0.45}, top_high, leg_currents()]
    return band_rows, fine_rows, points, forced


def test_nominal_figures():
    band_currents = [80e-6 * 1.04 ** band for band in range(dac.BAND_CODES)]
    band_currents[10] = band_currents[9] * 1.02
    band_currents[11] = band_currents[10] * 1.07
    figures = dac.nominal_figures(*dac_inputs(band_currents))

    assert figures["band_min_ua"] == pytest.approx(80.0)
    assert figures["band_max_ua"] == pytest.approx(1e6 * band_currents[-1])
    assert figures["band_step_min_pct"] == pytest.approx(2.0)
    assert figures["band_step_max_pct"] == pytest.approx(7.0)
    assert figures["fine_span_pct"] == pytest.approx(100 * 511e-7 / 80e-6)
    assert figures["fine_span_top_pct"] == pytest.approx(100 * 66e-6 / 220e-6)
    assert figures["fine_dnl_lsb"] == pytest.approx(-10.0)
    assert figures["fine_inl_lsb"] == pytest.approx(10.0)
    assert figures["fine_dnl_summed_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ctl_max_v"] == 0.47
    assert figures["headroom_mv"] == pytest.approx(50.0)
    assert figures["headroom_forced_mv"] == pytest.approx(30.0)
    assert figures["fine_headroom_mv"] == pytest.approx(50.0)
    assert figures["fine_headroom_forced_mv"] == pytest.approx(50.0)
    assert figures["fine_headroom_top_mv"] == pytest.approx(20.0)
    assert figures["fine_top_loss_pct"] == pytest.approx(5.0)


def test_nominal_figures_steps_either_order():
    band_currents = [80e-6 * 1.04 ** band for band in range(dac.BAND_CODES)]
    band_currents[1] = 80e-6 * 1.07
    band_currents[-1] = band_currents[-2] * 1.01
    figures = dac.nominal_figures(*dac_inputs(band_currents))
    assert figures["band_step_min_pct"] == pytest.approx(1.0)
    assert figures["band_step_max_pct"] == pytest.approx(7.0)


def test_mismatch_figures():
    results = [(0, -0.20, 0.50), (1, -0.40, 0.30), (2, -0.10, 0.90)]
    for ordered in (results, results[::-1]):
        figures = dac.mismatch_figures(ordered)
        assert figures == {"fine_dnl_lsb": -0.40, "fine_inl_lsb": 0.90, "worst_seed": 1}


def test_mismatch_figures_bad_results():
    with pytest.raises(ValueError):
        dac.mismatch_figures([])
    with pytest.raises(ValueError):
        dac.mismatch_figures([(0, -0.2, 0.5), (1, float("nan"), 0.3)])


# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

TEMPS = np.arange(-40.0, 126.0, 5.0)


def sweep_data(source=5e-6):
    """Sweep table as wrdata writes it, every value distinct so a swapped column shows."""
    columns = [source + 1e-9 * (TEMPS - 25), 5.1e-6 + 0 * TEMPS, 15e-6 + 1e-9 * TEMPS,
               0.25 + 0 * TEMPS, 0.18 + 0 * TEMPS, 0.36 + 0 * TEMPS, 0.35 + 0 * TEMPS]
    columns[4] = np.where(TEMPS == 100.0, 0.12, columns[4])
    data = np.empty((len(TEMPS), 14))
    data[:, 0::2] = TEMPS[:, None]
    data[:, 1::2] = np.column_stack(columns)
    return data


def test_sweep_table():
    table = bias.sweep_table(sweep_data(), "sweep")
    assert np.array_equal(table["temp"], TEMPS)
    assert table["source"][13] == pytest.approx(5e-6)
    assert np.all(table["sink"] == 5.1e-6)
    assert table["supply"][0] == pytest.approx(15e-6 - 40e-9)
    assert table["headroom"][np.flatnonzero(TEMPS == 100.0)[0]] == pytest.approx(0.12)
    assert table["headroom"].max() == pytest.approx(0.18)


def test_sweep_table_rejects_bad_tables():
    tables = [sweep_data()[:20], sweep_data()[:, :13], sweep_data(source=0.2e-6), sweep_data()[::-1]]
    shifted = sweep_data()
    shifted[:, 2] += 5.0
    tables.append(shifted)
    holed = sweep_data()
    holed[7, 5] = np.nan
    tables.append(holed)
    for data in tables:
        with pytest.raises(sim.SimError):
            bias.sweep_table(data, "sweep")


def start_record(tau=500e-9, final=5.0):
    time = np.arange(0.0, 8e-6 + 1e-9, 2e-9)
    return time, final * (1 - np.exp(-time / tau))


def test_settle_time():
    time, current = start_record()
    assert bias.settle_time(time, current, 5.0) == pytest.approx(1e9 * 500e-9 * math.log(50), abs=2.0)


def test_settle_time_from_above():
    time, current = start_record()
    overshoot = 5.0 + 2.0 * np.exp(-time / 300e-9) * (time > 0)
    assert bias.settle_time(time, overshoot, 5.0) == pytest.approx(1e9 * 300e-9 * math.log(20), abs=2.0)


def test_settle_time_never_settles():
    time, current = start_record(tau=5e-6)
    assert bias.settle_time(time, current, 5.0) is None
    time, current = start_record()
    assert bias.settle_time(time, current, 2.5) is None


def test_settle_time_bad_record():
    time, current = start_record()
    for final in (float("nan"), 0.0, -5.0):
        with pytest.raises(sim.SimError):
            bias.settle_time(time, current, final)
    holed = current.copy()
    holed[10] = np.nan
    for args in ((time, holed), (time[::-1], current), (time[:-1], current)):
        with pytest.raises(sim.SimError):
            bias.settle_time(*args, 5.0)


def sweep_dict(scale=1.0, slope=1e-4):
    source = scale * 5e-6 * (1 + slope * (TEMPS - 25))
    return {"temp": TEMPS, "source": source, "sink": 1.02 * source, "supply": 3.0 * source,
            "headroom": 0.2 - 1e-4 * (TEMPS + 40)}


def test_corner_figures():
    figures = bias.corner_figures(sweep_dict(), [sweep_dict(0.98), sweep_dict(1.02)], 25.0)
    assert figures["unit_ua"] == pytest.approx(5.0)
    assert figures["sink_ua"] == pytest.approx(5.1)
    assert figures["supply_ua"] == pytest.approx(15.0)
    assert figures["unit_tc_pct"] == pytest.approx(100 * 1e-4 * 165)
    assert figures["headroom_mv"] == pytest.approx(183.5)
    assert figures["line_pct"] == pytest.approx(4.0)


def test_corner_figures_at_hot_corner():
    figures = bias.corner_figures(sweep_dict(), [sweep_dict(1.01), sweep_dict(0.99)], 125.0)
    assert figures["unit_ua"] == pytest.approx(5.05)
    assert figures["unit_tc_pct"] == pytest.approx(1.65)
    assert figures["line_pct"] == pytest.approx(-2.0)


def test_corner_figures_falling_current():
    figures = bias.corner_figures(sweep_dict(slope=-2e-4), [sweep_dict(), sweep_dict()], -40.0)
    assert figures["unit_ua"] == pytest.approx(5.0 * (1 + 2e-4 * 65))
    assert figures["unit_tc_pct"] == pytest.approx(100 * 2e-4 * 165)


def test_corner_figures_outside_sweep():
    with pytest.raises(sim.SimError):
        bias.corner_figures(sweep_dict(), [sweep_dict(), sweep_dict()], 150.0)


# ---------------------------------------------------------------------------
# Loop bench: figures of the transistor run from lock
# ---------------------------------------------------------------------------

loop = load("loop")


class _Plot:
    def __init__(self, axis, traces):
        self.axis, self._traces = axis, traces

    def __getitem__(self, name):
        return self._traces[name]


def _square(t, period, delays):
    """A 0-to-VDD clock with 20 ps ramps whose k-th rise is centred delays[k] after k periods."""
    ramp = 20e-12
    high = np.zeros_like(t)
    for k, delay in enumerate(delays):
        rise = k * period + delay - ramp / 2
        up = np.clip((t - rise) / ramp, 0, 1)
        down = np.clip((t - rise - period / 2) / ramp, 0, 1)
        high = np.where((t >= rise) & (t < rise + period / 2 + ramp), up - down, high)
    return high * VDD


def _locked_run(error_ps, share=0.2):
    """A synthetic run from lock: the error decays by share a cycle towards error_ps."""
    cycles = loop.LOCKED_CYCLES + 2
    t = np.arange(0, (cycles + 0.5) * loop.T_REF, 2e-12)
    errors = error_ps * 1e-12 + (-5e-12) * (1 - share) ** np.arange(cycles)
    ref = _square(t, loop.T_REF, np.full(cycles, loop.T_REF / 4))
    div = _square(t, loop.T_REF, loop.T_REF / 4 + errors)
    out = np.sin(2 * np.pi * loop.F_OUT * t) * VDD / 2 + VDD / 2
    plot = _Plot(t, {"v(ref)": ref, "v(div_clk)": div, "v(clk_out)": out,
                     "i(vdd)": np.full_like(t, -2.5e-3)})
    ctx = type("Ctx", (), {"corner": type("Corner", (), {"vdd": VDD})()})()
    return loop.judge_transistors(ctx, plot, loop.T_REF / 4, error_ps * 1e-12)


@pytest.mark.parametrize("error_ps", [-3.0, 2.0])
def test_locked_run_frequency_at_mid_supply(error_ps):
    # The output frequency is read at VDD/2 whatever the settled error is.
    result = _locked_run(error_ps)
    assert result["locked_ghz"] == pytest.approx(loop.F_OUT / 1e9, rel=1e-4)
    assert result["output_locked"]
    assert result["power_mw"] == pytest.approx(2.5 * VDD, rel=1e-6)
    assert result["slipped_cycles"] == 0


def test_locked_run_share_and_settled_error():
    result = _locked_run(2.0, share=0.2)
    assert result["loop_share"] == pytest.approx(0.2, abs=0.01)
    assert result["locked_error_ps"] == pytest.approx(2.0, abs=0.1)
    assert result["correction_right"] == 1
