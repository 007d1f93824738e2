# ---------------------------------------------------------------------------
# test_testbenches.py    ring, divider and model testbench files against their benches
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from watchlock import codes as code_map
from watchlock import sim

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402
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

@pytest.mark.parametrize("name", ["divider", "divider_free", "divider_chirp"])
def test_divider_leg_levels(name):
    found = dict(LEG.findall((sim.BENCHES / f"tb_{name}.sp").read_text()))
    assert sorted(found) == ["0", "1", "2", "3"]
    for code in range(16):
        assert [evaluate(found[str(k)], leg_code=code) for k in range(4)] == [(code >> k) & 1 for k in range(4)]


@pytest.mark.parametrize("name, params", [
    ("divider", {"leg_code": 5, "frequency": "5.300000e+09", "tstep": "2.0000e-12", "tstop": "4.9057e-09"}),
    ("divider_free", {"leg_code": 11, "tstep": "2.0000e-12", "tstop": "3.7500e-09"}),
    ("divider_counter", {"frequency": "8.000000e+09", "tstep": "2.0000e-12", "tstop": "7.5000e-09"}),
    ("divider_chirp", {"leg_code": 4, "start": "7.600000e+09", "step": 0.025, "slope": "1.900000e+08",
                       "hold": "7.894737e-10", "tstep": "1.4815e-12", "tstop": "4.1209e-09"}),
    ("divider_duty", {"frequency": "3.600000e+09", "tstep": "3.4722e-12", "tstop": "8.0556e-09"}),
])
def test_divider_testbench_params(name, params, tmp_path):
    files = {bare: tmp_path / bare for bare in ("header.spice", "cells.spice", "kit_cells.spice")}
    deck = sim.testbench(name, tmp_path, files, params).read_text()
    for key, value in params.items():
        assert re.search(rf"^\.param {key}\s*=\s*{re.escape(str(value))}$", deck, re.MULTILINE)
    assert all(f".include {path.resolve()}" in deck for path in files.values())
    with pytest.raises(sim.SimError):
        sim.testbench(name, tmp_path, files, {**params, "leg_cod": 1})


def test_duty_counters_match_the_ratios():
    text = (sim.BENCHES / "tb_divider_duty.sp").read_text()
    found = re.findall(r"^Xdiv(\d+)\s+vdd 0 din (\w+) (\w+) dclk(\d+) div789$", text, re.MULTILINE)
    assert {int(n): (int(m7 == "vdd"), int(m9 == "vdd")) for n, m7, m9, _ in found} == model_fit.RATIOS
    assert all(n == out for n, _, _, out in found)


def test_chirp_writes_the_former_source_digits(tmp_path, monkeypatch):
    """The sweep's numbers reach the file with the digits of the former deck."""
    decks = []

    class Bench:
        vdd = 0.7

        def testbench(self, name, header, params, tag):
            files = {bare: tmp_path / bare for bare in ("header.spice", "cells.spice", "kit_cells.spice")}
            decks.append(sim.testbench(name, tmp_path, files, params).read_text())
            raise RuntimeError("stop")

    with pytest.raises(RuntimeError):
        model_fit.chirp_edge(Bench(), "header.spice", 5, *model_fit.CHIRP_LOW)
    for line in (".param leg_code  = 5", ".param start     = 5.300000e+09", ".param step      = -0.04",
                 ".param slope     = -2.120000e+08", ".param hold      = 1.132075e-09",
                 ".param tstep     = 2.0000e-12", ".param tstop     = 6.0305e-09"):
        assert line + "\n" in decks[0]


# ---------------------------------------------------------------------------
# Model loop
# ---------------------------------------------------------------------------

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.MULTILINE)


def model_runs(params):
    return [model.transfer_run(params, 1.0, 2, model.SEED)[0],
            model.ramp_run(params, 14, 125.0, -40.0),
            model.cold_run(params, 16),
            model.preset_run(params, "preset", 18, 25.0, 40, fine_step=True)]


def test_model_params_set_every_param_line(tmp_path):
    params = model.check_params(json.loads((ROOT / "tests/cases/model_params_tt.json").read_text()))
    names = set(PARAM.findall((sim.BENCHES / "tb_model.sp").read_text()))
    names = {name for name, _ in names}
    for run in model_runs(params):
        values = model.run_params(params, run, model.rtl_defaults())
        assert set(values) == names, sorted(set(values) ^ names)
        files = {"logic.sp": model.LOGIC_DECK, "reference.spice": tmp_path / "reference.spice"}
        deck = sim.testbench("model", tmp_path, files, values).read_text()
        assert deck.count(f".include {model.LOGIC_DECK.resolve()}\n") == 1
        assert deck.count(f".include {(tmp_path / 'reference.spice').resolve()}\n") == 1
        written = dict(PARAM.findall(deck))
        assert all(written[name] == str(value) for name, value in values.items())


def test_model_straps_decode_as_the_bytes():
    text = (sim.BENCHES / "tb_model.sp").read_text()
    found = re.findall(r"^Xs_(\w+?)(\d+)\s+s_(\w+?)(\d+)\s+strap level=\{(.+)\}$", text, re.MULTILINE)
    widths = {"ctrl": 8, "cfg": 8, "leg": 4, "band": 5, "fine": 9, "frac": 8}
    assert sorted((name, int(bit)) for name, bit, _, _, _ in found) == \
        sorted((name, bit) for name, width in widths.items() for bit in range(width))
    assert all((name, bit) == (node, node_bit) for name, bit, node, node_bit, _ in found)
    for value in (0, 1, 85, 216, 255, 300, 511):
        for name, bit, _, _, expression in found:
            if value < 2 ** widths[name]:
                level = eval(expression, {"floor": math.floor}, {f"strap_{name}": value})
                assert level == (value >> int(bit)) & 1, (name, bit, value)


def test_model_eprint_lists_the_held_outputs():
    text = (sim.BENCHES / "tb_model.sp").read_text()
    nodes = re.findall(r"^\s*eprint (.+) > held_outputs\.txt$", text, re.MULTILINE)
    held = model.held_levels(model.Run("ramp", 18, 100, 25.0, preset=(21, 250, 0, 5)))
    assert nodes == [" ".join(f"xlogic.d_{name}" for name in held)]


def test_model_run_switches():
    params = model.check_params(json.loads((ROOT / "tests/cases/model_params_tt.json").read_text()))
    transfer, ramp, cold, preset = (model.run_params(params, run, model.rtl_defaults()) for run in model_runs(params))
    assert (transfer["truncation"], ramp["truncation"], preset["truncation"]) == (7, 1000, 7)
    assert (cold["stop_on_status"], cold["interpolate"], cold["hold_codes"]) == (1, 0, 0)
    assert (ramp["stop_on_status"], ramp["interpolate"], ramp["hold_codes"]) == (0, 1, 1)
    assert (ramp["temp_ramp"], ramp["temp_start"], ramp["temp_stop"]) == (1, 125.0, -40.0)
    assert (cold["temp_ramp"], cold["temp_start"], cold["temp_stop"]) == (0, 25.0, 25.0)


def test_model_reference_source():
    params = model.check_params(json.loads((ROOT / "tests/cases/model_params_tt.json").read_text()))
    transfer, ramp, _, preset = model_runs(params)
    assert model.reference_text(ramp) == "Vdref dref 0 0\n"
    late = model.Run("preset", 18, 40, 25.0, preset=preset.preset, lateness=np.full(44, -1.5))
    assert model.reference_text(late) == "Vdref dref 0 -1.500000\n"
    assert model.reference_text(transfer).startswith("Bdref dref 0 V = pwl(time,")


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
