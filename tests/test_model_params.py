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
