# ---------------------------------------------------------------------------
# test_corner_arguments.py    corner settings of a bench run outside sign-off
# ---------------------------------------------------------------------------

import argparse

import pytest

from watchlock import sim


def parsed(*argv):
    parser = argparse.ArgumentParser()
    sim.corner_arguments(parser)
    return parser.parse_args(list(argv))


def test_at_params_known_values():
    assert sim.at_params(["wscale=2", "rscale=0.8"]) == {"wscale": 2.0, "rscale": 0.8}


def test_at_params_later_value_wins():
    assert sim.at_params(["cscale=1.2", "cscale=0.8"]) == {"cscale": 0.8}


@pytest.mark.parametrize("item", ["wscale", "wscale=", "wscale=two", "wscale=2x", "nokit=1", "temp=125"])
def test_at_params_garbled_fails(item):
    with pytest.raises(sim.SimError):
        sim.at_params([item])


def test_run_folder_names_every_setting():
    args = parsed("--corner", "ff", "--temp", "125", "--vdd", "0.665", "--at", "wscale=2", "--at", "cscale=1.2")
    assert sim.run_folder(args) == "ff_temp_125_vdd_0.665_cscale_1.2_wscale_2"


def test_run_folder_plain_corner():
    assert sim.run_folder(parsed("--corner", "ss")) == "ss"


def test_context_header_carries_settings(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    args = parsed("--corner", "ss", "--temp", "-40", "--at", "wscale=2")
    ctx = sim.bench_context(args, "trial", blocks=["ring"], workdir=tmp_path)
    text = ctx.header.read_text()
    assert ".temp -40" in text and ".param vdd=0.665" in text
    assert ".param wscale=2.0" in text and ".param rscale=1.2" in text
    assert ctx.corner.params["wscale"] == 2.0


# ---------------------------------------------------------------------------
# Testbench files
# ---------------------------------------------------------------------------

TESTBENCH = """trial testbench
.include header.spice
.include cells.spice
.param code = 16
.param code_fine = 256
V1 a 0 {code}
.end
"""


@pytest.fixture
def benches(tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "tb_trial.sp").write_text(TESTBENCH)
    monkeypatch.setattr(sim, "BENCHES", folder)
    return tmp_path


def test_testbench_sets_params_and_includes(benches):
    header = benches / "h.spice"
    deck = sim.testbench("trial", benches, {"header.spice": header, "cells.spice": benches / "c.spice"},
                         {"code": 9})
    text = deck.read_text()
    assert f".include {header.resolve()}" in text
    assert ".param code = 9\n" in text and ".param code_fine = 256\n" in text
    assert "header.spice" not in text.replace(str(header.resolve()), "")


@pytest.mark.parametrize("includes, params", [
    ({"header.spice": "h"}, {"nokit": 1}),
    ({"header.spice": "h", "kit_cells.spice": "k"}, {}),
])
def test_testbench_unknown_name_fails(benches, includes, params):
    with pytest.raises(sim.SimError):
        sim.testbench("trial", benches, includes, params)


def test_testbench_repeated_param_fails(benches):
    (sim.BENCHES / "tb_twice.sp").write_text(TESTBENCH + ".param code = 3\n")
    with pytest.raises(sim.SimError):
        sim.testbench("twice", benches, {}, {"code": 1})


def test_testbench_missing_file_fails(benches):
    with pytest.raises(sim.SimError):
        sim.testbench("nothing", benches, {})
