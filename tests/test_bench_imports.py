# ---------------------------------------------------------------------------
# test_bench_imports.py    every bench script imports with its neighbours
# ---------------------------------------------------------------------------

import ast
import importlib
import inspect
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


def _aliases(text):
    """Names under which a bench imports the other benches, to the bench's name."""
    aliases = {}
    for match in re.finditer(r"^import (\w+)(?: as (\w+))?", text, re.MULTILINE):
        if match.group(1) in BENCHES:
            aliases[match.group(2) or match.group(1)] = match.group(1)
    return aliases


def _references(name):
    """Names that a bench reads from the other benches it imports, as (module, name)."""
    text = (ROOT / "benches" / f"{name}.py").read_text()
    aliases = _aliases(text)
    # a file name such as "model_fit.py" in a string is not a reference
    return sorted({(module, attr) for alias, module in aliases.items()
                   for attr in re.findall(rf"\b{alias}\.(\w+)", text) if attr != "py"})


@pytest.mark.parametrize("name", BENCHES)
def test_bench_reads_only_names_its_neighbours_define(name):
    missing = [f"{module}.{attr}" for module, attr in _references(name)
               if not hasattr(importlib.import_module(module), attr)]
    assert not missing


def _calls(name):
    """Calls of a neighbour bench's functions, as (module, function, positional count, keywords, line)."""
    text = (ROOT / "benches" / f"{name}.py").read_text()
    aliases = _aliases(text)
    found = []
    for node in ast.walk(ast.parse(text)):
        # pool.submit(module.function, args...) passes the arguments on
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "submit" \
                and node.args and isinstance(node.args[0], ast.Attribute):
            target, args = node.args[0], node.args[1:]
        elif isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute):
            target, args = node.func, node.args
        else:
            continue
        if not (isinstance(target.value, ast.Name) and target.value.id in aliases):
            continue
        if any(isinstance(arg, ast.Starred) for arg in args) or any(k.arg is None for k in node.keywords):
            continue
        found.append((aliases[target.value.id], target.attr, len(args),
                      [k.arg for k in node.keywords], node.lineno))
    return found


@pytest.mark.parametrize("name", BENCHES)
def test_bench_calls_fit_their_neighbours_signatures(name):
    # A changed signature in one bench fails another only when that one runs.
    wrong = []
    for module, function, count, keywords, line in _calls(name):
        target = getattr(importlib.import_module(module), function, None)
        if not callable(target) or inspect.isclass(target):
            continue
        try:
            inspect.signature(target).bind(*range(count), **{key: None for key in keywords})
        except TypeError as error:
            wrong.append(f"{name}.py:{line} {module}.{function}: {error}")
    assert not wrong, "\n".join(wrong)
