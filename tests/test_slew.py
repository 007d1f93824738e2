# ---------------------------------------------------------------------------
# test_slew.py    ring drift slope against the integral path's slew
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from watchlock import slew

RTL = Path(__file__).resolve().parent.parent / "rtl"

# tt, band 22, fine 256, schematic
CURVE = {-40.0: 7.282, -10.0: 7.205, 25.0: 7.136, 60.0: 7.115, 95.0: 7.177, 125.0: 7.334}


def bent(hot_slope, cold_slope):
    """Points with a set slope (%/C of f(25 C)) below and above 25 C."""
    return {-40.0: 7.0 * (1 - cold_slope * 65 / 100), 25.0: 7.0, 125.0: 7.0 * (1 + hot_slope * 100 / 100)}


# ---------------------------------------------------------------------------
# Slope and excursion
# ---------------------------------------------------------------------------

def test_steepest_slope_of_the_curve():
    slope, pair = slew.steepest_slope(CURVE)
    assert slope == pytest.approx(100 * (7.334 - 7.177) / 7.136 / 30, rel=1e-12)
    assert slope == pytest.approx(0.07334, abs=1e-5)
    assert pair == (95.0, 125.0)


def test_steepest_slope_sign():
    slope, pair = slew.steepest_slope({-40.0: 7.3, 25.0: 7.2, 125.0: 6.9})
    assert slope == pytest.approx(100 * (6.9 - 7.2) / 7.2 / 100, rel=1e-12)
    assert pair == (25.0, 125.0)

    slope, pair = slew.steepest_slope({125.0: 7.1, 25.0: 7.2, -40.0: 7.5})
    assert slope == pytest.approx(100 * (7.2 - 7.5) / 7.2 / 65, rel=1e-12)
    assert pair == (-40.0, 25.0)


@pytest.mark.parametrize("cold, hot, pair", [(0.03, -0.05, (25.0, 125.0)), (0.05, -0.03, (-40.0, 25.0))])
def test_steepest_slope_picks_the_larger_magnitude(cold, hot, pair):
    points = bent(hot, cold)
    slope, found = slew.steepest_slope(points)
    assert found == pair
    assert slope == pytest.approx(hot if pair[0] == 25.0 else cold, rel=1e-9)
    assert slew.steepest_slope(dict(reversed(points.items()))) == (slope, found)


def test_excursion():
    assert slew.excursion(CURVE) == pytest.approx(100 * (7.334 - 7.115) / 7.136, rel=1e-12)
    assert slew.excursion({-40.0: 7.0, 25.0: 7.0, 125.0: 7.0}) == 0.0


@pytest.mark.parametrize("points", [
    {-40.0: 7.2, 25.0: float("nan"), 125.0: 7.1},
    {-40.0: 7.2, 25.0: 7.1, 125.0: float("inf")},
    {-40.0: 7.2, 25.0: 0.0, 125.0: 7.1},
    {-40.0: -7.2, 25.0: 7.1, 125.0: 7.0},
    {-40.0: 7.2, 125.0: 7.1},
    {-40.0: 7.2, 60.0: 7.1, 125.0: 7.0},
    {-10.0: 7.2, 25.0: 7.1, 125.0: 7.0},
    {-40.0: 7.2, 25.0: 7.1, 95.0: 7.0},
    {-40.0: 7.2, 25.0: "7.1", 125.0: 7.0},
    {-40.0: 7.2, 25.0: None, 125.0: 7.0},
    {},
    [7.2, 7.1, 7.0],
])
def test_bad_points_fail(points):
    with pytest.raises(ValueError):
        slew.steepest_slope(points)
    with pytest.raises(ValueError):
        slew.excursion(points)


# ---------------------------------------------------------------------------
# Slews
# ---------------------------------------------------------------------------

def test_ramp_rate():
    assert slew.RAMP_C_PER_US == pytest.approx(1.65)


def test_ring_slew_either_sign():
    assert slew.ring_slew(0.05) == pytest.approx(0.0825, rel=1e-12)
    assert slew.ring_slew(-0.05) == pytest.approx(0.0825, rel=1e-12)
    with pytest.raises(ValueError):
        slew.ring_slew(float("nan"))


def test_lsb_share():
    assert slew.lsb_share(6.0e9, 7.0e9, 8.0e9) == pytest.approx(2.0 / 511 / 7.0, rel=1e-12)


@pytest.mark.parametrize("bottom, middle, top", [(8.0e9, 7.0e9, 6.0e9), (6.0e9, 8.5e9, 8.0e9),
                                                 (0.0, 7.0e9, 8.0e9), (6.0e9, float("nan"), 8.0e9)])
def test_lsb_share_bad_codes(bottom, middle, top):
    with pytest.raises(ValueError):
        slew.lsb_share(bottom, middle, top)


def test_integral_slew():
    # 2 / 1024 of an LSB of 0.1 % at 400 MHz
    assert slew.integral_slew(2, 1e-3) == pytest.approx(0.078125, rel=1e-12)
    assert slew.integral_slew(8, 1e-3) == pytest.approx(0.3125, rel=1e-12)


@pytest.mark.parametrize("step, share", [(0, 1e-3), (2.5, 1e-3), (True, 1e-3), (2, 0.0), (2, -1e-3),
                                         (2, float("nan"))])
def test_integral_slew_bad_input(step, share):
    with pytest.raises(ValueError):
        slew.integral_slew(step, share)


def test_slew_margin():
    assert slew.slew_margin(0.03, 0.12) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        slew.slew_margin(0.03, 0.0)
    with pytest.raises(ValueError):
        slew.slew_margin(float("nan"), 0.12)


# ---------------------------------------------------------------------------
# Boost step from the RTL
# ---------------------------------------------------------------------------

LOGIC = """
module watchlock_logic #(
    parameter logic [7:0] RESET_CTRL       = 8'h{ctrl},
    parameter logic [4:0] RESET_BAND       = 5'd0
) ();
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_reg       <= RESET_CTRL[6:0];
        end
    end
    watchlock_integral integral (
        .boost_step (ctrl_reg[6:5]),
        .boost_run  (boost_run_reg)
    );
endmodule
"""

INTEGRAL = """
    localparam logic [18:0] KI        = 19'd1;
    localparam logic [18:0] KI_RAMP   = 19'd16;
    always_comb begin
        case (boost_step)
            2'd0:    ki_boost = 19'd8;
            2'd1:    ki_boost = 19'd4;
            2'd2:    ki_boost = 19'd2;
            default: ki_boost = KI;
        endcase
        case (boost_run)
            2'd0:    threshold = 6'd12;
            default: threshold = 6'd32;
        endcase
    end
"""


def rtl_folder(tmp_path, ctrl="40", logic=LOGIC, integral=INTEGRAL):
    (tmp_path / slew.LOGIC_FILE).write_text(logic.replace("{ctrl}", ctrl))
    (tmp_path / slew.INTEGRAL_FILE).write_text(integral)
    return tmp_path


def test_fastest_step_of_the_rtl():
    assert slew.fastest_step(RTL) == 16


# the ramp step rules wherever the boost is on, and the boost step where it is larger
@pytest.mark.parametrize("ctrl, ramp, step", [("40", "16", 16), ("00", "16", 16), ("20", "16", 16),
                                              ("60", "16", 1), ("1f", "4", 8), ("c5", "4", 4),
                                              ("40", "1", 2)])
def test_fastest_step_by_reset_value(tmp_path, ctrl, ramp, step):
    integral = INTEGRAL.replace("KI_RAMP   = 19'd16", f"KI_RAMP   = 19'd{ramp}")
    assert slew.fastest_step(rtl_folder(tmp_path, ctrl, integral=integral)) == step


def test_fastest_step_scales_by_ki(tmp_path):
    integral = INTEGRAL.replace("KI        = 19'd1;", "KI        = 19'd2;")
    integral = integral.replace("19'd2;\n            default", "19'd6;\n            default")
    assert slew.fastest_step(rtl_folder(tmp_path, "40", integral=integral)) == 8
    integral = integral.replace("KI_RAMP   = 19'd16", "KI_RAMP   = 19'd4")
    assert slew.fastest_step(rtl_folder(tmp_path, "40", integral=integral)) == 3
    assert slew.fastest_step(rtl_folder(tmp_path, "60", integral=integral)) == 1


@pytest.mark.parametrize("logic, integral", [
    (LOGIC.replace("RESET_CTRL       =", "RESET_CONTROL    ="), INTEGRAL),
    (LOGIC.replace("8'h{ctrl}", "8'hzz"), INTEGRAL),
    (LOGIC.replace("8'h{ctrl}", "8'h140"), INTEGRAL),
    (LOGIC.replace(".boost_step (ctrl_reg[6:5])", ".boost_step (step_reg)"), INTEGRAL),
    (LOGIC.replace("RESET_CTRL[6:0]", "RESET_CTRL[4:0]"), INTEGRAL),
    (LOGIC, INTEGRAL.replace("2'd2:    ki_boost = 19'd2;", "2'd2:    ki_boost = 19'dX2;")),
    (LOGIC, INTEGRAL.replace("default: ki_boost = KI;", "")),
    (LOGIC, INTEGRAL.replace("case (boost_step)", "case (step_select)")),
    (LOGIC, INTEGRAL.replace("localparam logic [18:0] KI", "localparam logic [18:0] K_I")),
    (LOGIC, INTEGRAL.replace("2'd1:    ki_boost = 19'd4;", "2'd2:    ki_boost = 19'd4;")),
    (LOGIC, INTEGRAL.replace("KI_RAMP   = 19'd16", "KI_FAST   = 19'd16")),
    (LOGIC, INTEGRAL.replace("KI        = 19'd1;", "KI        = 19'd3;").replace(
        "19'd8;", "19'd12;").replace("19'd4;", "19'd9;").replace("19'd2;", "19'd6;")),
])
def test_fastest_step_garbled_rtl_fails(tmp_path, logic, integral):
    with pytest.raises(ValueError):
        slew.fastest_step(rtl_folder(tmp_path, logic=logic, integral=integral))


def test_fastest_step_missing_file_fails(tmp_path):
    (tmp_path / slew.LOGIC_FILE).write_text(LOGIC.replace("{ctrl}", "40"))
    with pytest.raises(FileNotFoundError):
        slew.fastest_step(tmp_path)


# ---------------------------------------------------------------------------
# Figures over bands
# ---------------------------------------------------------------------------

def test_figures_of_one_band():
    out = slew.figures({22: CURVE}, {22: (6.2, 8.0)}, 2)
    slope = 100 * (7.334 - 7.177) / 7.136 / 30
    share = (8.0 - 6.2) / 511 / 7.136
    integral = 2 / 1024 * 400 * 100 * share
    assert out["drift_slope_pct_per_c"] == pytest.approx(slope, rel=1e-12)
    assert out["drift_slope_band"] == 22
    assert (out["drift_slope_from_c"], out["drift_slope_to_c"]) == (95.0, 125.0)
    assert out["excursion_pct"] == pytest.approx(100 * (7.334 - 7.115) / 7.136, rel=1e-12)
    assert out["ring_slew_pct_per_us"] == pytest.approx(1.65 * slope, rel=1e-12)
    assert out["integral_slew_pct_per_us"] == pytest.approx(integral, rel=1e-12)
    assert out["slew_margin"] == pytest.approx(integral / (1.65 * slope), rel=1e-12)


@pytest.mark.parametrize("order", [(20, 24), (24, 20)])
def test_figures_pick_the_worst_band_either_order(order):
    # band 20 has the steepest slope, band 24 the widest excursion
    shapes = {20: {-40.0: 7.0, 25.0: 7.0, 95.0: 7.0, 125.0: 7.0 * (1 - 0.06 * 30 / 100)},
              24: bent(0.045, -0.04)}
    ends = {20: (6.0, 8.0), 24: (6.5, 7.5)}
    out = slew.figures({band: shapes[band] for band in order}, {band: ends[band] for band in order}, 2)
    assert out["drift_slope_band"] == 20
    assert out["drift_slope_pct_per_c"] == pytest.approx(-0.06, rel=1e-9)
    assert (out["drift_slope_from_c"], out["drift_slope_to_c"]) == (95.0, 125.0)
    assert out["excursion_pct"] == pytest.approx(4.5, rel=1e-9)
    assert out["integral_slew_pct_per_us"] == pytest.approx(2 / 1024 * 400 * 100 * 2.0 / 511 / 7.0, rel=1e-12)

    shapes[20], shapes[24] = shapes[24], shapes[20]
    out = slew.figures({band: shapes[band] for band in order}, ends, 2)
    assert out["drift_slope_band"] == 24
    assert out["excursion_pct"] == pytest.approx(4.5, rel=1e-9)
    assert out["integral_slew_pct_per_us"] == pytest.approx(2 / 1024 * 400 * 100 * 1.0 / 511 / 7.0, rel=1e-12)


def test_figures_bad_input():
    with pytest.raises(ValueError):
        slew.figures({}, {}, 2)
    with pytest.raises(ValueError):
        slew.figures({22: CURVE}, {21: (6.2, 8.0)}, 2)
    with pytest.raises(ValueError):
        slew.figures({22: CURVE}, {22: (8.0, 6.2)}, 2)
    with pytest.raises(ValueError):
        slew.figures({22: {**CURVE, 60.0: math.nan}}, {22: (6.2, 8.0)}, 2)
    flat = dict.fromkeys(CURVE, 7.136)
    with pytest.raises(ValueError):
        slew.figures({22: flat}, {22: (6.2, 8.0)}, 2)
