# ---------------------------------------------------------------------------
# test_block_testbenches.py    bias, DAC, detector and steering testbench files
# ---------------------------------------------------------------------------

import math
import re
import sys

import numpy as np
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


# ---------------------------------------------------------------------------
# First steered pulse after the enable
# ---------------------------------------------------------------------------

def test_enable_params_set(tmp_path):
    text = written(tmp_path, "pfd_enable", detectors.enable_params(-100, 3), ["kit_cells.spice"])
    assert ".param skew     = -1e-10\n" in text
    assert ".param enable   = 3.637500e-09\n" in text
    assert ".param period   = 2.5e-09\n" in text and ".param first    = 2.75e-09\n" in text


def test_enable_defaults_are_the_first_bench_run():
    text = (sim.BENCHES / "tb_pfd_enable.sp").read_text()
    defaults = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    assert float(defaults["skew"].replace("p", "e-12")) == detectors.ENABLE_SKEWS_PS[0] * 1e-12
    assert float(defaults["enable"].replace("n", "e-9")) == pytest.approx(detectors.enable_at(100, 0), abs=1e-15)
    assert float(defaults["period"].replace("n", "e-9")) == detectors.ENABLE_PERIOD
    assert float(defaults["first"].replace("n", "e-9")) == detectors.ENABLE_FIRST
    assert defaults["div_high"] == "{period*4/9}"


@pytest.mark.parametrize("skew", [100, -100])
def test_enable_times_span_one_period_from_between_the_edges(skew):
    period = detectors.ENABLE_PERIOD
    times = [detectors.enable_at(skew, k) for k in range(detectors.ENABLE_PHASES)]
    ref = detectors.ENABLE_FIRST + detectors.ENABLE_CYCLE * period
    div = ref + skew * 1e-12
    assert min(ref, div) < times[0] < max(ref, div)
    assert times[0] - ref == pytest.approx(skew * 0.5e-12, abs=1e-16)
    assert all(later - earlier == pytest.approx(period / 8, abs=1e-16) for earlier, later in zip(times, times[1:]))
    # en rises well after div's unpaired first edge, which starts a period ahead of ref
    assert min(times) - (detectors.ENABLE_FIRST - period + skew * 1e-12) > period / 2
    assert detectors.ENABLE_FIRST - period + skew * 1e-12 > 0


def test_enable_testbench_wiring():
    text = (sim.BENCHES / "tb_pfd_enable.sp").read_text()
    assert re.search(r"^Xpfd\s+vdd 0 ref div en up upb dn dnb pfd\s*$", text, re.MULTILINE)
    lines = elements(text.splitlines())
    assert "Xen_drv 0 vdd en_n en INVx1_ASAP7_75t_R" in lines
    assert "Cw_en en 0 {0.15f*wscale}" in lines
    assert "Xsteer vdd 0 ctl ctlp en up upb dn dnb steer" in lines


def test_enable_testbench_holds_the_detector_loads():
    loads = elements((sim.BENCHES / "tb_detectors.sp").read_text().splitlines())
    # the PFD's and the steering source's en differ, and test_enable_testbench_wiring checks them
    loads = {line for line in loads if line.split()[0] not in ("Vref_src", "Vdiv_src", "Xpfd", "Xsteer")}
    held = elements((sim.BENCHES / "tb_pfd_enable.sp").read_text().splitlines())
    assert loads <= held, sorted(loads - held)


class EnablePlot(dict):
    axis = None


def enable_plot(up_pulses, dn_pulses, rise):
    vdd, edge = 0.7, 10e-12
    t = np.arange(0, 9e-9, 0.5e-12)

    def gate(pulses, idle, on):
        times, values = [0.0], [idle]
        for start, end in pulses:
            times += [start - edge / 2, start + edge / 2, end - edge / 2, end + edge / 2]
            values += [idle, on, on, idle]
        return np.interp(t, times + [t[-1]], values + [idle])

    plot = EnablePlot({"v(en)": np.interp(t, [0, rise - edge / 2, rise + edge / 2, t[-1]], [0, 0, vdd, vdd]),
                       "v(xsteer.upon)": gate(up_pulses, vdd, 0.0),
                       "v(xsteer.dnon)": gate(dn_pulses, 0.0, vdd)})
    plot.axis = t
    return plot


def test_enable_point_reads_the_gates_in_ps():
    class Bench:
        vdd = 0.7

        def waveforms(self, name, testbench, params):
            assert (name, testbench) == ("enable_p100_k2", "pfd_enable")
            return enable_plot([(5.6e-9, 5.72e-9)], [(5.7e-9, 5.725e-9)], 5.5e-9)

    point = detectors.enable_point(Bench(), 100, 2)
    assert point["up"] == pytest.approx(120.0, abs=0.05)
    assert point["dn"] == pytest.approx(25.0, abs=0.05)
    assert point["net"] == pytest.approx(95.0, abs=0.05)
    assert point["enable"] == pytest.approx(5500.0, abs=0.05)
    assert point["tail"] is None
