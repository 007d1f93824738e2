# ---------------------------------------------------------------------------
# test_model_held.py    held logic outputs of the model's preset runs
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from watchlock import sim

ROOT = Path(__file__).resolve().parent.parent


def load_model():
    spec = importlib.util.spec_from_file_location("bench_model", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_model()

HELD  = {"leg0": 1, "leg1": 0, "m9": 1, "hold": 0}
START = 28.75e-9

# eprint of four event nodes, the last change before the start
GOOD = """
**** Results Data ****

Time or Step
xlogic.d_leg0
xlogic.d_leg1
xlogic.d_m9
xlogic.d_hold


0.000000000e+00    0s    0s    0s    0s
1.498900000e-08    1s    0s    0s    0s
2.748900000e-08    1s    0s    1s    0s


**** Messages ****
"""


def write(tmp_path, text):
    path = tmp_path / "held_outputs.txt"
    path.write_text(text)
    return path


def test_levels_of_a_preset_run():
    run = model.Run("ramp", 18, 100, 25.0, preset=(21, 250, 0, 5))
    assert model.held_levels(run) == {"band0": 1, "band1": 0, "band2": 1, "band3": 0, "band4": 1,
                                      "leg0": 1, "leg1": 0, "leg2": 1, "leg3": 0,
                                      "m7": 0, "m9": 1, "osc_en": 1, "hold": 0}
    assert model.held_levels(model.Run("ramp", 14, 100, 25.0, preset=(13, 250, 0, 10)))["m7"] == 1
    assert model.held_levels(model.Run("cold", 18, 100, 25.0)) == {}


def test_outputs_settled_before_the_start_pass(tmp_path):
    assert model.check_held(write(tmp_path, GOOD), HELD, START)


@pytest.mark.parametrize("row", ["3.0e-08    1s    0s    0s    0s",      # m9 falls after the start
                                 "5.0e-06    1s    0s    1s    1s",      # hold rises late
                                 "3.0e-08    1s    0s    1s    Us"])     # unknown level
def test_a_change_after_the_start_fails(tmp_path, row):
    text = GOOD.replace("\n\n\n**** Messages", f"\n{row}\n\n\n**** Messages")
    with pytest.raises(sim.SimError):
        model.check_held(write(tmp_path, text), HELD, START)


def test_outputs_still_wrong_at_the_start_fail(tmp_path):
    with pytest.raises(sim.SimError):
        model.check_held(write(tmp_path, GOOD), HELD, 20e-9)


@pytest.mark.parametrize("text", ["", "**** Results Data ****\n", GOOD.replace("0.000000000e+00", "zero")])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    with pytest.raises(sim.SimError):
        model.check_held(write(tmp_path, text), HELD, START)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.check_held(tmp_path / "none.txt", HELD, START)


def test_held_bridges_become_fixed_levels():
    text = model.logic_text(False, {"m9": 1, "hold": 0}, 0.7)
    assert "Vheld_m9 m9 vss 0.7" in text and "Vheld_hold hold vss 0" in text
    assert "Vheld_lock lock vss 0" in text and "Aout_lock" not in text
    assert "Aout_fine0" in text and "Aout_m7" in text
    assert "Aout_lock" in model.logic_text(True, {}, 0.7)
