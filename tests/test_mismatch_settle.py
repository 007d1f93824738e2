# ---------------------------------------------------------------------------
# test_mismatch_settle.py    the mismatch bench's settle run length
# ---------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch as bench
from watchlock import mismatch as draws

VDD = 0.7


@dataclass
class Run:
    cycles: int
    preset: tuple = (22, 272, 573, 8)
    boost_step: int = 0
    boost_run: int = 0


def stub(monkeypatch, turns_after):
    """The model stubbed so that its decisions alternate only in runs of turns_after cycles or more."""
    made = []

    def simulate(params, run, folder):
        made.append((run.cycles, Path(folder).name))
        early = np.zeros(run.cycles)
        if run.cycles >= turns_after:
            early[1::2] = VDD
        return {"v(early)": early, "v(fine)": np.full(run.cycles, 273.25), "v(eh)": np.full(run.cycles, -2.0)}

    monkeypatch.setattr(bench.model, "rtl_defaults", lambda: {"boost_step": 2, "boost_run": 1})
    monkeypatch.setattr(bench.model, "preset_run", lambda params, name, ratio, temp, cycles: Run(cycles))
    monkeypatch.setattr(bench.model, "simulate", simulate)
    return made


def test_settled_at_once(monkeypatch):
    made = stub(monkeypatch, bench.SETTLE_CYCLES)
    preset, code, error = bench.settle_run({"vdd": VDD, "temp": 25}, "seed000/model_settle")
    assert made == [(400, "model_settle")]
    assert preset == (22, 272, 573, 8) and code == 273.25 and error == -2.0


def test_run_doubled_until_the_decisions_turn(monkeypatch):
    made = stub(monkeypatch, 800)
    bench.settle_run({"vdd": VDD, "temp": 25}, "seed009/model_settle")
    assert made == [(400, "model_settle"), (800, "model_settle_800")]


def test_never_turning_fails(monkeypatch):
    made = stub(monkeypatch, 10 ** 6)
    with pytest.raises(draws.MismatchError, match="of 1600 cycles never change"):
        bench.settle_run({"vdd": VDD, "temp": 25}, "seed009/model_settle")
    assert [cycles for cycles, _ in made] == [400, 800, 1600]
