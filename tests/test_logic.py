# ---------------------------------------------------------------------------
# test_logic.py    logic benches, d_cosim hook and loop measures
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests/rtl"
BUILD = ROOT / "build/logic/tests"

sys.path.insert(0, str(ROOT / "model"))
import build_logic  # noqa: E402
import loop_behavioural  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(top):
    BUILD.mkdir(parents=True, exist_ok=True)
    vvp = BUILD / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(vvp),
                    *RTL, str(BENCHES / f"{top}.sv")], check=True)
    proc = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    return proc.returncode, proc.stdout + proc.stderr


# ---------------------------------------------------------------------------
# Icarus benches
# ---------------------------------------------------------------------------

# tb_reset and tb_loop are the sign-off bench logic, judged there.
@pytest.mark.parametrize("top", ["tb_integral"])
def test_bench(top):
    code, text = run_bench(top)
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    assert code == 0, text
    assert len(tally) == 1, text
    passed, failed = map(int, tally[0])
    assert failed == 0 and passed > 0, text


# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

def test_synthesis_has_no_latch():
    script = "read_slang " + " ".join(RTL) + "; synth -top watchlock_logic; " \
             "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat"
    proc = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


def test_analog_controls_come_from_flops():
    # Every code and enable that reaches an analog block leaves a flop.
    outputs = "o:band o:leg o:m7 o:m9 o:osc_en o:hold o:prop_en %u %u %u %u %u %u"
    script = "read_slang " + " ".join(RTL) + "; synth -top watchlock_logic; flatten; opt_clean -purge; " \
             f"select -assert-min 14 {outputs} %ci1 t:$_*DFF* %i; " \
             f"select -assert-none {outputs} %ci1 w:* %d t:$_*DFF* %d"
    proc = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


def test_dac_lines_come_from_flops():
    # Every fine DAC line must leave a flop directly, so that all switches
    # move on the same reference edge.
    lines = "o:fine_unit o:fine_bin %u %ci1"
    script = "read_slang " + " ".join(RTL) + "; synth -top watchlock_logic; flatten; opt_clean -purge; " \
             f"select -assert-count 20 {lines} t:$_DFF_* %i; select -assert-none {lines} w:* %d t:$_DFF_* %d"
    proc = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


# ---------------------------------------------------------------------------
# d_cosim hook
# ---------------------------------------------------------------------------

DECK = """logic_cosim straps
.param vdd=0.7
.include {card}
.include {logic}
Vdd   vdd   0 {{vdd}}
Vref  ref   0 pulse(0 {{vdd}} 100p 20p 20p 1.23n 2.5n)
Vrst  rst   0 {{vdd}}
Vdiv  div   0 0
Vlate early 0 0
X1 vdd 0 ref rst div early b0 b1 b2 b3 b4 f0 f1 f2 f3 f4
+  u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 l0 l1 l2 l3
+  m7 m9 osc hold prop logic_cosim
.options method=trap
.control
tran 1p 12n
let band  = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / vdd
let units = (v(u0) + v(u1) + v(u2) + v(u3) + v(u4) + v(u5) + v(u6) + v(u7) + v(u8) + v(u9)
+           + v(u10) + v(u11) + v(u12) + v(u13) + v(u14)) / vdd
let fine  = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4)) / vdd + 32*units
let legs  = (v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3)) / vdd
meas tran band_start find band at=80p
meas tran fine_start find fine at=80p
meas tran unit8_start find v(u8) at=80p
meas tran unit9_start find v(u9) at=80p
meas tran leg_start  find legs at=80p
meas tran prop_start find v(prop) at=80p
meas tran m9_start   find v(m9) at=80p
meas tran fine_late  find fine at=11.9n
meas tran prop_late  find v(prop) at=11.9n
.endc
.end
"""


def straps_values(card, folder):
    """Measures of the straps deck run in folder, and its log."""
    tool("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "straps.sp"
    deck.write_text(DECK.format(card=card, logic=ROOT / "model/logic.sp"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0, text
    found = {m[0]: float(m[1]) for m in re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", text, re.MULTILINE)}
    return found, text


def check_straps(found, text):
    assert found.get("band_start") == pytest.approx(17, abs=0.01), text
    assert found.get("fine_start") == pytest.approx(300, abs=0.01), text
    # 300 is 12 on the binary lines and the first nine unit lines
    assert found.get("unit8_start") == pytest.approx(0.7, abs=0.01), text
    assert found.get("unit9_start") == pytest.approx(0.0, abs=0.01), text
    assert found.get("leg_start") == pytest.approx(9, abs=0.01), text
    # the proportional path opens on the falling edge after release
    assert found.get("prop_start") == pytest.approx(0.0, abs=0.01), text
    assert found.get("prop_late") == pytest.approx(0.7, abs=0.01), text
    assert found.get("m9_start") == pytest.approx(0.7, abs=0.01), text
    # a fraction of 1000/1024 carries into 301 on every cycle after the first
    assert found.get("fine_late") == pytest.approx(301, abs=0.01), text


def test_cosim_starts_from_straps():
    card = build_logic.build("tests_cosim", ctrl=build_logic.preset_ctrl(18), band=17, fine=300,
                             frac=1000, leg=9)
    check_straps(*straps_values(card, BUILD / "cosim"))


def test_cosim_runs_in_a_folder_with_capitals(tmp_path):
    # ngspice would lowercase the vvp path of a card with two quoted strings on one line
    folder = tmp_path / "LoopRun"
    card = build_logic.build(ctrl=build_logic.preset_ctrl(18), band=17, fine=300, frac=1000, leg=9,
                             folder=folder / "Logic")
    found, text = straps_values(card, folder)
    assert "Unable to open input file" not in text
    check_straps(found, text)


# ---------------------------------------------------------------------------
# Behavioural loop measures
# ---------------------------------------------------------------------------

def square(time, period, delay, vdd=0.7, edge=20e-12):
    """Trapezoid clock whose rising edges cross vdd/2 at delay + k period."""
    phase = np.mod(time - delay + edge / 2, period)
    wave = np.clip(phase / edge, 0, 1)
    wave = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1), wave)
    return vdd * wave


def test_edges_known_period_and_phase():
    time = np.arange(0, 50e-9, 1e-12)
    reference = loop_behavioural.rising_edges(time, square(time, 2.5e-9, 0.3e-9), 0.35)
    divided = loop_behavioural.rising_edges(time, square(time, 2.5e-9, 0.33e-9), 0.35)
    assert np.diff(reference) == pytest.approx(2.5e-9, abs=1e-14)
    assert reference[0] == pytest.approx(0.3e-9, abs=1e-14)
    errors = loop_behavioural.phase_errors(reference, divided)
    assert errors == pytest.approx(30e-12, abs=1e-14)
    errors = loop_behavioural.phase_errors(divided, reference)
    assert errors == pytest.approx(-30e-12, abs=1e-14)


def test_edge_from_rest_at_threshold():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    wave = np.array([0.35, 0.35, 0.35, 0.5, 0.7])
    assert loop_behavioural.rising_edges(time, wave, 0.35) == pytest.approx([2e-12])


@pytest.mark.parametrize("errors", [[0, 0, 5e-12, -9e-12, 2e-12], [0, 0, -9e-12, 5e-12, 2e-12],
                                    [0, 0, 2e-12, 5e-12, -9e-12]])
def test_held_error_takes_the_worst_in_any_order(errors):
    assert loop_behavioural.held_error(np.array(errors), cycles=3) == pytest.approx(9e-12)


def test_held_error_needs_enough_cycles():
    with pytest.raises(ValueError):
        loop_behavioural.held_error(np.zeros(39), cycles=40)


def test_preset_codes_from_the_law():
    params = {"f_target": 7.2, "f_center": 7.05, "band_step": 0.2, "fine_step": 0.0038}
    band, fine, frac = loop_behavioural.preset_codes(params)
    assert (band, fine) == (17, 242)
    assert 7.05 + 0.2 + 0.0038 * (fine + frac / 1024 - 256) == pytest.approx(7.2, abs=0.0038 / 1024)
