# ---------------------------------------------------------------------------
# test_model_params.py    phase-domain model parameter checks
# ---------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def typed(corner="tt"):
    return json.loads((ROOT / "tests/cases" / f"model_params_{corner}.json").read_text())


def test_excess_from_the_former_rule():
    params = model.check_params(typed())
    pfd = params["pfd"]
    former = (pfd["gain_zero"] - 1) * pfd["overlap_ps"]
    assert model.pfd_excess(pfd) == {"excess_early_ps": pytest.approx(former),
                                     "excess_late_ps": pytest.approx(former)}


def test_excess_as_measured():
    params = typed()
    params["pfd"].update({"excess_early_ps": 3.8, "excess_late_ps": 2.2})
    model.check_params(params)
    assert model.pfd_excess(params["pfd"]) == {"excess_early_ps": 3.8, "excess_late_ps": 2.2}


def test_excess_refused_when_negative_or_garbled():
    for key, value in (("excess_early_ps", -0.5), ("excess_late_ps", float("nan")),
                       ("excess_late_ps", "2.2")):
        params = copy.deepcopy(typed())
        params["pfd"][key] = value
        with pytest.raises(ValueError):
            model.check_params(params)


# ---------------------------------------------------------------------------
# Ring curve
# ---------------------------------------------------------------------------

def with_curve(params, lifts=(0.99, 0.98, 0.98, 0.995)):
    """The typed ring bent at the four nodes by the given ratios at every band."""
    from watchlock import ring_law
    params["ring_curve"] = {"temps": list(model.CURVE_TEMPS), "mid_ghz": [
        [ring_law.straight_ghz(params, temp, band, 256) * lift for band in range(32)]
        for temp, lift in zip(model.CURVE_TEMPS, lifts)]}
    return params


def test_curve_reaches_the_oscillator_deck():
    params = model.check_params(with_curve(typed()))
    run = model.preset_run(params, "preset", 18, params["temp"], 100)
    values = model.run_params(params, run, model.rtl_defaults())
    assert [values[f"bend_t{k}"] for k in range(1, 5)] == list(model.CURVE_TEMPS)
    assert float(values["bend2_22"]) == pytest.approx(-0.0202027, abs=1e-6)   # ln 0.98
    assert float(values["bend4_5"]) == pytest.approx(-0.0050125, abs=1e-6)    # ln 0.995
    # a file with the two ends only leaves the ring straight
    values = model.run_params(model.check_params(typed()), run, model.rtl_defaults())
    assert all(float(values[f"bend{k}_{b}"]) == 0 for k in range(1, 5) for b in range(32))


def test_curve_refused_at_other_temperatures_or_garbled():
    params = with_curve(typed())
    params["ring_curve"]["temps"] = [-10, 25, 70, 95]
    with pytest.raises(ValueError):
        model.check_params(params)
    params = with_curve(typed())
    params["ring_curve"]["mid_ghz"][3] = params["ring_curve"]["mid_ghz"][3][:-1]
    with pytest.raises(ValueError):
        model.check_params(params)


@pytest.mark.parametrize("lifts, side", [((0.99, 0.98, 0.975, 0.99), 1), ((1.01, 1.02, 1.025, 1.01), -1)])
def test_ramp_starts_on_the_side_of_the_furthest_excursion(lifts, side):
    # ends equal: a dip needs a higher code on the way, a hump a lower one
    params = with_curve(typed(), lifts)
    params["ring"]["125"] = copy.deepcopy(params["ring"]["-40"])
    params["ring_curve"] = with_curve(copy.deepcopy(params), lifts)["ring_curve"]
    run = model.ramp_run(params, 18, -40.0, 125.0)
    fine, frac = run.preset[1], run.preset[2]
    assert (fine + frac / 1024 - 256) * side > 1
