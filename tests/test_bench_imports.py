# ---------------------------------------------------------------------------
# test_bench_imports.py    every bench script imports with its neighbours
# ---------------------------------------------------------------------------

import importlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

# A bench that reads a name another bench no longer defines fails only when
# it runs, so each is imported here.
BENCHES = sorted(path.stem for path in (ROOT / "benches").glob("*.py"))


@pytest.mark.parametrize("name", BENCHES)
def test_bench_imports(name):
    importlib.import_module(name)


def test_every_bench_listed():
    assert {"loop", "mismatch", "model", "model_fit", "ring", "steer"} <= set(BENCHES)
