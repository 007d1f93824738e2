# ---------------------------------------------------------------------------
# test_loop_testbenches.py    loop bench testbench files
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from watchlock import codes, sim

sys.path.insert(0, str(sim.BENCHES))
import loop  # noqa: E402

SOURCE = re.compile(r"^V(\w+)\s+(\w+)\s+0\s+\{vdd\*\((.*)\)\}\s*$", re.MULTILINE)
PRESET = loop.Preset(22, 274, 656, 3.552e6, -0.903, 2.012823159e-04, 1.019104, 5)
READ   = ["v(ref)", "v(div_clk)", "v(clk_out)", "v(early)", "v(xtop.up)", "v(xtop.dn)", "i(vdd)"]


def text(name):
    return (sim.BENCHES / f"tb_{name}.sp").read_text()


def levels(name, **values):
    """Levels, 0 or 1, of a testbench's code sources at the given codes."""
    found = {}
    for source, node, expression in SOURCE.findall(text(name)):
        assert source == node, f"V{source} drives {node}"
        found[node] = int(eval(expression.replace("floor", "math.floor"), {"math": math}, values))
    return found


def legs(leg):
    return {f"leg{k}": (leg >> k) & 1 for k in range(4)}


# ---------------------------------------------------------------------------
# Code lines
# ---------------------------------------------------------------------------

def test_open_code_lines_decode_as_the_logic():
    for band in range(1 << codes.BAND_BITS):
        assert levels("loop_open", band=band, fine=256) == {**codes.band_lines(band), **codes.fine_lines(256)}
    for fine in range(1 << codes.FINE_BITS):
        assert levels("loop_open", band=16, fine=fine) == {**codes.band_lines(16), **codes.fine_lines(fine)}


def test_core_code_lines_are_active_low():
    def expected(band, fine, leg):
        high = {**codes.band_lines(band), **codes.fine_lines(fine), **legs(leg)}
        return {f"{line}_n": 1 - level for line, level in high.items()}

    for band in range(1 << codes.BAND_BITS):
        assert levels("loop_core", band=band, fine=274, leg=5) == expected(band, 274, 5)
    for fine in range(1 << codes.FINE_BITS):
        assert levels("loop_core", band=22, fine=fine, leg=5) == expected(22, fine, 5)
    for leg in range(16):
        assert levels("loop_core", band=22, fine=274, leg=leg) == expected(22, 274, leg)


def test_core_ties_the_fixed_controls():
    ports = re.search(r"^Xtop\s+(.*)\s+watchlock$", text("loop_core"), re.MULTILINE).group(1).split()
    nets = dict(zip(["vdd", "vss", "ref", "div_clk", "early", "clk_out"] + [f"{c}_n" for c in loop.CODES], ports))
    assert len(ports) == 6 + len(loop.CODES)
    # m9 set, m7, hold and prop_en low, osc_en from its own source
    assert [nets[f"{c}_n"] for c in ("m7", "m9", "osc_en", "hold", "prop_en")] == ["vdd", "0", "osc_en_n", "vdd", "vdd"]
    driven = set(levels("loop_core", band=0, fine=0, leg=0))
    assert {name for name, net in nets.items() if net == name and name.endswith("_n")} == driven | {"osc_en_n"}


def test_dynamic_leg_levels():
    for leg in range(16):
        assert levels("loop_dynamic", leg=leg) == legs(leg)


# ---------------------------------------------------------------------------
# Copies of block lines
# ---------------------------------------------------------------------------

def test_copies_match_the_blocks():
    loop.check_copy("loop_open", "div2_clock", loop.clock_load())
    top = loop.model_top(PRESET)
    assert "/ 2.012823159e-04, 1.019104)" in top and "{law_" not in top
    assert top.count(".subckt ring_model") == 1 and top.count(".subckt watchlock") == 1


@pytest.fixture
def circuits(tmp_path, monkeypatch):
    shutil.copytree(sim.CIRCUITS, tmp_path / "circuits")
    monkeypatch.setattr(sim, "CIRCUITS", tmp_path / "circuits")
    return tmp_path / "circuits"


@pytest.mark.parametrize("cell, old, new", [
    ("div2", "Ngn1n     gn      ca      gnx     vss  nmos_lvt  l=20n nfin=4", "Ngn1n gn ca gnx vss nmos_lvt l=20n nfin=5"),
])
def test_changed_clock_driver_fails_the_open_deck(circuits, cell, old, new):
    path = circuits / f"{cell}.sp"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(sim.SimError):
        loop.check_copy("loop_open", "div2_clock", loop.clock_load())


@pytest.mark.parametrize("cell, old, new", [
    ("ring", "Nmir2     mirmid  ctl     vss      vss  nmos_lvt   l=20n  nfin=30",
     "Nmir2 mirmid ctl vss vss nmos_lvt l=20n nfin=32"),
    ("watchlock", "Cw_half     half     vss {0.15f*wscale}\n", ""),
    ("watchlock", "Xpfd       vdd vss ref div_clk prop_en up upb dn dnb pfd",
     "Xpfd       vdd vss div_clk ref prop_en up upb dn dnb pfd"),
])
def test_changed_block_fails_the_settling_top(circuits, cell, old, new):
    path = circuits / f"{cell}.sp"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(sim.SimError):
        loop.model_top(PRESET)


def test_whole_loop_and_settling_run_share_their_sources():
    def sources(name):
        lines = loop.elements(text(name))
        return lines[lines.index("Vdd vdd 0 {vdd}"):lines.index(".control")]

    whole, settling = sources("loop"), sources("loop_settling")
    assert [line for line in whole if not line.startswith(".options")] == \
           [line for line in settling if not line.startswith(".options")]


# ---------------------------------------------------------------------------
# Settings that the bench and the files share
# ---------------------------------------------------------------------------

def defaults(name):
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text(name), re.MULTILINE))


def test_files_hold_the_bench_settings():
    for name in ("loop", "loop_settling", "loop_core"):
        frequency = re.search(r"^Vref\s+ref_sine 0 sin\(\S+ \S+ (\S+) ", text(name), re.MULTILINE).group(1)
        assert float(frequency) == loop.F_REF
    assert float(defaults("loop")["tstep"]) == loop.STEP_PS * 1e-12
    assert float(defaults("loop_open")["tstep"]) == loop.STEP_PS * 1e-12
    assert float(defaults("loop_settling")["tstep"]) == loop.SETTLING_PS * 1e-12
    law = re.search(r"^Bdiv .*\((\S+)\*time \+ v\(deviation\)\) / (\d+) ", text("loop_settling"), re.MULTILINE)
    assert float(law.group(1)) == loop.F_OUT and int(law.group(2)) == loop.N
    assert f"? {loop.F_OUT / 1e9:g} * (pow(" in text("loop_settling")


def test_tt_preset_defaults():
    assert {key: defaults("loop_open")[key] for key in ("band", "fine")} == {"band": "22", "fine": "274"}
    assert {key: defaults("loop_core")[key] for key in ("band", "fine", "leg")} == \
           {"band": "22", "fine": "274", "leg": "5"}
    assert defaults("loop_dynamic")["leg"] == "5"


@pytest.mark.parametrize("name", ["loop", "loop_settling"])
def test_saved_vectors_cover_what_the_bench_reads(name):
    saved = re.search(r"^\.save (.*)$", text(name), re.MULTILINE).group(1).split()
    assert set(READ) <= set(saved)


# ---------------------------------------------------------------------------
# Decks that the bench writes
# ---------------------------------------------------------------------------

@pytest.fixture
def ctx(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path)


def test_whole_loop_deck(ctx, tmp_path):
    card = tmp_path / "card.spice"
    path = loop.deck(ctx, "run", 5e-9, 1.5e-9, ".ic v(ref)=0.000000", card, release=2e-9, step=1e-12,
                     windows=[1.1e-9, 1.103e-9])
    deck = path.read_text()
    assert path == tmp_path / "run" / "run.sp"
    for line in (".param ref_delay = 1.500000e-09", ".param release   = 2.000000e-09",
                 ".param tstep     = 1.0e-12", ".param tstop     = 5.000000e-09"):
        assert line in deck
    for included in (sim.CIRCUITS / "watchlock.sp", sim.ROOT / "model/logic.sp", card,
                     tmp_path / "run" / "run_state.spice", tmp_path / "run" / "run_edges.spice"):
        assert f".include {included.resolve()}\n" in deck
    assert (tmp_path / "run" / "run_state.spice").read_text() == ".ic v(ref)=0.000000\n"
    assert "+ 1.100000e-09 0 1.103000e-09 0" in (tmp_path / "run" / "run_edges.spice").read_text()


def test_settling_deck_takes_the_law(ctx, tmp_path):
    deck = loop.deck(ctx, "settling", 5e-9, 1e-9, "", tmp_path / "card.spice", law=PRESET).read_text()
    assert ".param law_current = 2.012823159e-04" in deck and ".param law_gamma   = 1.019104" in deck
    assert not re.search(r"^\.include .*watchlock", deck, re.MULTILINE)
    assert (tmp_path / "settling" / "settling_edges.spice").read_text() == ""


@pytest.mark.parametrize("name, params", [
    ("loop_open", {"band": 22, "fine": 274, "tstep": "2.0e-12"}),
    ("loop_core", {"band": 22, "fine": 274, "leg": 5}),
    ("loop_dynamic", {"leg": 5, "dividers": 0}),
])
def test_block_deck_params(name, params, tmp_path):
    bare = set(sim.INCLUDE.findall(text(name)))
    files = {include: tmp_path / include for include in bare}
    deck = sim.testbench(name, tmp_path, files, params).read_text()
    for key, value in params.items():
        assert re.search(rf"^\.param {key}\s*=\s*{re.escape(str(value))}$", deck, re.MULTILINE)
    with pytest.raises(sim.SimError):
        sim.testbench(name, tmp_path, files, {**params, "legs": 1})


def test_files_that_need_generated_pieces_do_not_run_alone():
    for name in ("loop", "loop_settling", "loop_core"):
        run = subprocess.run([sys.executable, str(sim.ROOT / "scripts/run_tb.py"), name], capture_output=True,
                             text=True, cwd=sim.ROOT)
        assert run.returncode == 1 and "does not run alone" in run.stderr
