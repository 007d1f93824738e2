# ---------------------------------------------------------------------------
# test_bench_imports.py    every bench script imports with its neighbours
# ---------------------------------------------------------------------------

import importlib
import re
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


def _references(name):
    """Names that a bench reads from the other benches it imports, as (module, name)."""
    text = (ROOT / "benches" / f"{name}.py").read_text()
    aliases = {}
    for match in re.finditer(r"^import (\w+)(?: as (\w+))?", text, re.MULTILINE):
        if match.group(1) in BENCHES:
            aliases[match.group(2) or match.group(1)] = match.group(1)
    # a file name such as "model_fit.py" in a string is not a reference
    return sorted({(module, attr) for alias, module in aliases.items()
                   for attr in re.findall(rf"\b{alias}\.(\w+)", text) if attr != "py"})


@pytest.mark.parametrize("name", BENCHES)
def test_bench_reads_only_names_its_neighbours_define(name):
    missing = [f"{module}.{attr}" for module, attr in _references(name)
               if not hasattr(importlib.import_module(module), attr)]
    assert not missing
