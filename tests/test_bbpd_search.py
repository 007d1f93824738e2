# ---------------------------------------------------------------------------
# test_bbpd_search.py    the model fit's search for the BBPD's flip
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import detectors  # noqa: E402
import model_fit  # noqa: E402

RESOLUTION = 6.0 / 2 ** model_fit.BISECTIONS


@pytest.fixture
def flip_at(monkeypatch):
    tried = []

    def setup(flip):
        def point(bench, skew, preset, tag):
            tried.append(skew)
            return {"skew": skew, "error": skew, "early": skew < flip, "up": 0.0, "dn": 0.0}
        monkeypatch.setattr(detectors, "sweep_point", point)
        return tried
    return setup


@pytest.mark.parametrize("flip", [-2.71, 0.4, 2.9])
def test_flip_inside_span_as_before(flip_at, flip):
    tried = flip_at(flip)
    found, points = model_fit.bbpd_search(None, 60e-12, "from_low", (-3.0, 3.0), model_fit.BISECTIONS)
    assert abs(found - flip) <= RESOLUTION / 2
    assert len(points) == len(tried) <= model_fit.BISECTIONS + 1


@pytest.mark.parametrize("flip", [-4.2, -8.9, 5.3, 11.6])
def test_flip_beyond_span_found(flip_at, flip):
    flip_at(flip)
    found, _ = model_fit.bbpd_search(None, 60e-12, "from_low", (-3.0, 3.0), model_fit.BISECTIONS)
    assert abs(found - flip) <= RESOLUTION / 2


@pytest.mark.parametrize("flip", [-40.0, 40.0])
def test_flip_far_outside_fails(flip_at, flip):
    flip_at(flip)
    with pytest.raises(model_fit.FitRunError):
        model_fit.bbpd_search(None, 60e-12, "from_low", (-3.0, 3.0), model_fit.BISECTIONS)
