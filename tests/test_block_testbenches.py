# ---------------------------------------------------------------------------
# test_block_testbenches.py    bias, DAC, detector and steering testbench files
# ---------------------------------------------------------------------------

import math
import re
import sys

import pytest

from watchlock import codes, sim

sys.path.insert(0, str(sim.BENCHES))
import dac  # noqa: E402
import detectors  # noqa: E402
import model_fit  # noqa: E402
import ring  # noqa: E402

CODED = ["dac", "steer_pulse", "steer_static", "steer_pairs", "steer_pairs_static"]
SOURCE = re.compile(r"^V(\w+)\s+(\w+)\s+0\s+\{vdd\*\((.*)\)\}\s*$", re.MULTILINE)


# ---------------------------------------------------------------------------
# Code line decode
# ---------------------------------------------------------------------------

def decoded(text, band, fine):
    """Code line levels that a testbench's sources give at band and fine."""
    levels = {}
    for name, node, expression in SOURCE.findall(text):
        if name != node:
            raise ValueError(f"source V{name} drives {node}")
        value = eval(expression.replace("floor", "math.floor"), {"math": math, "band": band, "fine": fine})
        levels[node] = int(value)
    if set(levels) != set(dac.code_lines(0, 0)):
        raise ValueError(f"code lines {sorted(levels)}")
    return levels


@pytest.mark.parametrize("name", CODED)
def test_code_lines_decode_as_the_logic(name):
    text = (sim.BENCHES / f"tb_{name}.sp").read_text()
    for band in range(1 << codes.BAND_BITS):
        assert decoded(text, band, 256) == dac.code_lines(band, 256)
    for fine in range(1 << codes.FINE_BITS):
        assert decoded(text, 16, fine) == dac.code_lines(16, fine)


def test_code_decode_known_values():
    text = (sim.BENCHES / "tb_dac.sp").read_text()
    levels = decoded(text, 22, 274)
    assert [levels[f"band{k}"] for k in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"bin{k}"] for k in range(5)] == [0, 1, 0, 0, 1]
    assert sum(levels[f"unit{k}"] for k in range(15)) == 8


def test_code_decode_swapped_bits_caught():
    text = (sim.BENCHES / "tb_dac.sp").read_text()
    swapped = text.replace("Vbin0 ", "Vtmp0 ").replace("Vbin1 ", "Vbin0 ").replace("Vtmp0 ", "Vbin1 ")
    with pytest.raises(ValueError):
        decoded(swapped, 0, 1)


def test_code_decode_missing_line_fails():
    text = (sim.BENCHES / "tb_dac.sp").read_text()
    with pytest.raises(ValueError):
        decoded(re.sub(r"^Vunit14 .*$", "", text, flags=re.MULTILINE), 0, 0)


# ---------------------------------------------------------------------------
# Parameters that the benches set
# ---------------------------------------------------------------------------

def written(tmp_path, name, params, extra=()):
    includes = {bare: tmp_path / bare for bare in ("header.spice", "cells.spice", *extra)}
    return sim.testbench(name, tmp_path, includes, params).read_text()


def test_detector_params_set(tmp_path):
    text = written(tmp_path, "detectors", detectors.skew_params(-2.5, 60e-12, resolve=True), ["kit_cells.spice"])
    assert ".param skew    = -2.5e-12\n" in text
    assert ".param preset  = 6e-11\n" in text
    assert ".param resolve = 1\n" in text


def test_dac_point_params_set(tmp_path):
    params = {"band": 31, "fine": 511, **dac.held(0.335102, True), "ctl_force": 0.45}
    text = written(tmp_path, "dac", params)
    assert ".param pbias_volts = 0.335102\n" in text and ".param reltol      = 0.0002\n" in text
    assert ".param band        = 31\n" in text and ".param ctl_force   = 0.45\n" in text


def test_dac_walk_includes_its_code_table(tmp_path):
    text = written(tmp_path, "dac_walk", {"stop": "1.000000e-09"}, ["dac_walk.spice"])
    assert f".include {(tmp_path / 'dac_walk.spice').resolve()}\n" in text


def test_unknown_param_fails(tmp_path):
    with pytest.raises(sim.SimError):
        written(tmp_path, "steer_pulse", {"nokit": 1}, ["kit_cells.spice"])


# ---------------------------------------------------------------------------
# Steering chain
# ---------------------------------------------------------------------------

def elements(lines):
    """Element lines without code sources, whitespace and continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    names = set(dac.code_lines(0, 0))
    kept = set()
    for line in joined:
        words = line.split()
        if not words or words[0][0] in "*.+" or words[0][1:].lower() in names:
            continue
        kept.add(" ".join(words))
    return kept


STEERING = ["steer_pulse", "steer_static", "steer_pairs", "steer_pairs_static"]


@pytest.mark.parametrize("name", STEERING)
def test_steer_testbenches_hold_the_ring_chain(tmp_path, name):
    """Bias, DACs, ring and loads as the ring bench's chain, the steering source left out."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(sim.netlist_text())
    lines = ring.circuit_text(tmp_path / "header.spice", netlist, dac.expanded_netlist(netlist), "chain")
    chain = elements(line for line in lines if not line.startswith("Xsteer"))
    assert len(chain) > 10
    held = elements((sim.BENCHES / f"tb_{name}.sp").read_text().splitlines())
    assert chain <= held, sorted(chain - held)


@pytest.mark.parametrize("name", ["steer_pairs", "steer_pairs_static"])
def test_pulse_pair_drivers(name):
    lines = elements((sim.BENCHES / f"tb_{name}.sp").read_text().splitlines())
    for side in ("up", "dn"):
        for stage in (f"N{side}bn {side}b {side}_l 0 0 nmos_slvt l=20n nfin=4",
                      f"N{side}bp {side}b {side}_l vdd vdd pmos_slvt l=20n nfin=4",
                      f"N{side}n {side} {side}b 0 0 nmos_slvt l=20n nfin=4",
                      f"N{side}p {side} {side}b vdd vdd pmos_slvt l=20n nfin=4"):
            assert stage in lines
    assert "Xsteer vdd 0 ctl ctlp prop up upb dn dnb steer" in lines
    assert "Vprop prop 0 {vdd}" in lines


def test_pulse_pairs_set_every_pair(tmp_path):
    params, starts = model_fit.short_params(16.7735e-12)
    text = written(tmp_path, "steer_pairs", {"band": 16, "fine": 256, **params, "ceiling": "1e-12"})
    pairs = len(model_fit.short_pulses())
    assert len(starts) == pairs
    assert sorted(params) == sorted([f"{name}{k}" for k in range(pairs) for name in ("up_on", "dn_on", "off")]
                                    + ["stop"])
    assert ".param up_on1  = 2.25e-09\n" in text and ".param dn_on1  = 2.252e-09\n" in text
    assert ".param off1    = 2.26877e-09\n" in text and ".param stop    = 9.75e-09\n" in text
    for side in ("up", "dn"):
        for k in range(pairs):
            assert f"{{{side}_on{k}}} 0 {{{side}_on{k} + edge}} {{vdd}} {{off{k}}} {{vdd}} {{off{k} + edge}} 0" in text


def test_pulse_pair_defaults_are_the_tt_pairs():
    params, _ = model_fit.short_params(16.7735e-12)
    text = (sim.BENCHES / "tb_steer_pairs.sp").read_text()
    defaults = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    assert {name: defaults[name] for name in params} == params
