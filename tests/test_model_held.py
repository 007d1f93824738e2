# ---------------------------------------------------------------------------
# test_model_held.py    held logic outputs of the model's preset runs
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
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


def straps_blocks():
    """Lines of logic_straps in model/logic.sp by the .if condition around them, None outside any."""
    text = model.LOGIC_DECK.read_text()
    body = text[text.index(".subckt logic_straps"):text.index(".ends logic_straps")]
    blocks, condition = {}, None
    for line in body.splitlines():
        match = re.match(r"^\.if \((.+)\)$", line)
        if match:
            condition = match.group(1)
        elif line == ".else":
            condition = f"not {condition}"
        elif line == ".endif":
            condition = None
        elif line.startswith(("Aout_", "Vheld_")):
            blocks.setdefault(condition, []).append(line.split()[0])
    return blocks


def test_held_bridges_become_fixed_levels():
    blocks = straps_blocks()
    held = model.held_levels(model.Run("ramp", 18, 100, 25.0, preset=(21, 250, 0, 5)))
    flags = ["lock", "lost", "cal_fail", "search_fail"]
    assert sorted(blocks["held == 1"]) == sorted(f"Vheld_{name}" for name in held)
    assert sorted(blocks["not held == 1"]) == sorted(f"Aout_{name}" for name in held)
    assert blocks["flags == 0"] == [f"Vheld_{name}" for name in flags]
    assert blocks["not flags == 0"] == [f"Aout_{name}" for name in flags]
    assert "Aout_fine0" in blocks[None] and "Aout_prop_en" in blocks[None]
    assert not any(name.startswith("Vheld_") for name in blocks[None])


def test_model_held_sources_match_the_held_levels():
    """The held logic outputs of logic.sp at every preset band, leg and ratio."""
    text = model.LOGIC_DECK.read_text()
    sources = dict(re.findall(r"^Vheld_(\w+)\s+\w+ vss (.+)$", text, re.MULTILINE))
    for ratio in (14, 16, 18):
        for band in range(32):
            for leg in range(16):
                held = model.held_levels(model.Run("ramp", ratio, 100, 25.0, preset=(band, 256, 0, leg)))
                levels = {}
                for name in held:
                    expression = sources[name].strip("{}").replace("vdd", "1")
                    levels[name] = int(eval(expression, {"floor": math.floor},
                                            {"band": band, "leg": leg, "ratio": ratio}))
                assert levels == held, (ratio, band, leg)
    assert [name for name in sources if name not in held] == ["lock", "lost", "cal_fail", "search_fail"]
    assert all(sources[name] == "0" for name in ("lock", "lost", "cal_fail", "search_fail"))
