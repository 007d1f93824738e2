# ---------------------------------------------------------------------------
# test_testbenches.py    ring and divider testbench files against their benches
# ---------------------------------------------------------------------------

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

from watchlock import codes as code_map
from watchlock import sim

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

ALTER = re.compile(r"^\s*alter\s+v(\w+)\s+dc\s*=\s*supply\*\((.+)\)\s*$", re.MULTILINE)
LEG   = re.compile(r"^Vleg(\d)\s+leg\d\s+0\s+\{vdd\*\((.+)\)\}\s*$", re.MULTILINE)


def evaluate(expression, **values):
    """A level expression of a testbench, in Python terms."""
    return int(eval(expression.replace(" ge ", " >= "), {"floor": math.floor}, values))


def tb_levels(name, band, fine):
    text = (sim.BENCHES / f"tb_{name}.sp").read_text()
    return {port: evaluate(expression, band=band, fine=fine) for port, expression in ALTER.findall(text)}


def compiled_levels(name):
    """The code level expressions of a testbench, compiled once."""
    text = (sim.BENCHES / f"tb_{name}.sp").read_text()
    return {port: compile(expression.replace(" ge ", " >= "), port, "eval")
            for port, expression in ALTER.findall(text)}


# ---------------------------------------------------------------------------
# Ring code levels
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ring", "ring_levels"])
def test_ring_code_levels_match_the_code_map(name):
    levels = compiled_levels(name)
    assert sorted(levels) == sorted(code_map.band_ports() + code_map.fine_ports())
    for band in range(ring.BANDS):
        for fine in range(ring.FINE_TOP + 1):
            found = {port: int(eval(code, {"floor": math.floor}, {"band": band, "fine": fine}))
                     for port, code in levels.items()}
            assert found == {**code_map.band_lines(band), **code_map.fine_lines(fine)}, (band, fine)


def test_ring_code_levels_known_code():
    levels = tb_levels("ring", 5, 300)
    assert [levels[f"band{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert [levels[f"bin{k}"] for k in range(5)] == [0, 0, 1, 1, 0]
    assert [levels[f"unit{k}"] for k in range(15)] == [1] * 9 + [0] * 6


def test_a_swapped_bit_is_seen():
    text = (sim.BENCHES / "tb_ring.sp").read_text().replace("floor(band/1)", "floor(band/2)", 1)
    levels = {port: evaluate(expression, band=1, fine=0) for port, expression in ALTER.findall(text)}
    assert levels != {**code_map.band_lines(1), **code_map.fine_lines(0)}


# ---------------------------------------------------------------------------
# Ring tables and DC path
# ---------------------------------------------------------------------------

def test_code_tables_fill_the_compose_lines():
    text = ring.control_text("chain", ring.code_tables([(0, 0), (31, 511), (16, 256)]))
    assert re.search(r"^compose bands values 0 31 16$", text, re.MULTILINE)
    assert re.search(r"^compose fines values 0 511 256$", text, re.MULTILINE)
    text = ring.control_text("replica", {"currents": ["1.5e-05", "2e-05"]})
    assert re.search(r"^compose currents values 1.5e-05 2e-05$", text, re.MULTILINE)


def test_replica_deck_keeps_seven_digits():
    deck = ring.replica_deck(["* circuit"], [1.23456789e-4, 2e-5], 0.7)
    assert "compose currents values 0.0001234568 2e-05" in deck


@pytest.fixture
def benches_copy(tmp_path, monkeypatch):
    for path in sim.BENCHES.glob("tb_ring*.sp"):
        shutil.copy(path, tmp_path)
    monkeypatch.setattr(sim, "BENCHES", tmp_path)
    return tmp_path


def test_empty_or_unknown_table_fails(benches_copy):
    with pytest.raises(sim.SimError):
        ring.levels_deck(["* circuit"], [], 0.7)
    with pytest.raises(sim.SimError):
        ring.control_text("chain", {"codes": ["1"]})


def test_doubled_compose_line_fails(benches_copy):
    path = benches_copy / "tb_ring.sp"
    text = path.read_text()
    path.write_text(text.replace("compose fines values 256", "compose fines values 256\ncompose fines values 0"))
    with pytest.raises(sim.SimError):
        ring.control_text("chain", ring.code_tables([(16, 256)]))


def ring_lines():
    return [line for block in sim.cells() for line in (sim.CIRCUITS / f"{block}.sp").read_text().splitlines()]


def test_levels_dc_path_matches_the_ring():
    lines = ring.circuit_text("header.spice", "cells.spice", ring_lines(), "dc")
    assert "Xring  core 0 ctl ring_dc" in lines
    assert not any(line.startswith(".control") for line in lines)


def test_changed_ring_fails_the_dc_path():
    lines = [line.replace("nfin=30", "nfin=32") if line.startswith("Nctl2") else line for line in ring_lines()]
    with pytest.raises(sim.SimError):
        ring.circuit_text("header.spice", "cells.spice", lines, "dc")
    lines = [line for line in ring_lines() if not line.startswith("Nctl2")]
    with pytest.raises(sim.SimError):
        ring.circuit_text("header.spice", "cells.spice", lines, "dc")


def test_chain_circuit_lines_for_other_benches():
    lines = ring.circuit_text("/tmp/h.spice", "/tmp/n.spice", ring_lines(), "chain")
    assert lines[0].startswith("*")
    assert ".include /tmp/h.spice" in lines and ".include /tmp/n.spice" in lines
    assert sum(line.startswith("Xsteer") for line in lines) == 1
    assert sum(line.startswith(".save") for line in lines) == 1
    for name in code_map.band_ports() + code_map.fine_ports():
        assert f"V{name} {name} 0 0" in lines


@pytest.mark.parametrize("name", ["ring", "ring_replica"])
def test_ring_step_ceiling(name):
    text = (sim.BENCHES / f"tb_{name}.sp").read_text()
    ceilings = [float(value) for value in re.findall(r"^\s*set ceiling = (\S+)$", text, re.MULTILINE)]
    assert ceilings == [ring.STEP_CEILING, ring.STEP_CEILING / 2]


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["divider", "divider_free"])
def test_divider_leg_levels(name):
    found = dict(LEG.findall((sim.BENCHES / f"tb_{name}.sp").read_text()))
    assert sorted(found) == ["0", "1", "2", "3"]
    for code in range(16):
        assert [evaluate(found[str(k)], leg_code=code) for k in range(4)] == [(code >> k) & 1 for k in range(4)]


@pytest.mark.parametrize("name, params", [
    ("divider", {"leg_code": 5, "frequency": "5.300000e+09", "tstep": "2.0000e-12", "tstop": "4.9057e-09"}),
    ("divider_free", {"leg_code": 11, "tstep": "2.0000e-12", "tstop": "3.7500e-09"}),
    ("divider_counter", {"frequency": "8.000000e+09", "tstep": "2.0000e-12", "tstop": "7.5000e-09"}),
])
def test_divider_testbench_params(name, params, tmp_path):
    files = {bare: tmp_path / bare for bare in ("header.spice", "cells.spice", "kit_cells.spice")}
    deck = sim.testbench(name, tmp_path, files, params).read_text()
    for key, value in params.items():
        assert re.search(rf"^\.param {key}\s*=\s*{re.escape(str(value))}$", deck, re.MULTILINE)
    assert all(f".include {path.resolve()}" in deck for path in files.values())
    with pytest.raises(sim.SimError):
        sim.testbench(name, tmp_path, files, {**params, "leg_cod": 1})


# ---------------------------------------------------------------------------
# Bands in use
# ---------------------------------------------------------------------------

def _law_point(current):
    return current, 4.0e9 * (current / 100e-6)


@pytest.mark.parametrize("low_ghz, expected", [(5.7, [0, 1]), (7.5, [1])])
def test_served_bands_reads_band_zero_bottom_from_its_own_point(low_ghz, expected):
    levels = {(0, 0): {"iosc": 80e-6}, (0, ring.FINE_TOP): {"iosc": 150e-6},
              (1, 0): {"iosc": 140e-6}, (1, ring.FINE_TOP): {"iosc": 190e-6}}
    grid = [_law_point(i) for i in (100e-6, 120e-6, 150e-6, 170e-6, 200e-6)]
    low_point = (80e-6, low_ghz * 1e9)
    # band 0 spans low_ghz to 6.0 GHz, band 1 5.6 to 7.6 GHz
    assert ring.served_bands([0, 1], {25.0: (levels, grid, low_point)}) == expected


def test_served_bands_none_fails():
    levels = {(0, 0): {"iosc": 80e-6}, (0, ring.FINE_TOP): {"iosc": 100e-6}}
    grid = [_law_point(i) for i in (100e-6, 120e-6, 150e-6)]
    with pytest.raises(ring.sim.SimError):
        ring.served_bands([0], {25.0: (levels, grid, (80e-6, 3.0e9))})
