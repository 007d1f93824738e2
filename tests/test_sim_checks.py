# ---------------------------------------------------------------------------
# test_sim_checks.py    failed operating points and d_cosim loads
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from watchlock import sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

# a run that is neither killed nor ended by then has hung
HANG_S = 60


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def staged(folder, *names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        shutil.copy(CASES / name, folder / name)
    return folder / names[0]


def bounded_run(deck, allowed=()):
    """sim.run in a thread: the log, or the SimError it raised."""
    tool("ngspice")
    result = {}

    def target():
        try:
            result["log"] = sim.run(deck, allowed=allowed)
        except sim.SimError as error:
            result["error"] = error

    worker = threading.Thread(target=target, daemon=True)
    worker.start()
    worker.join(HANG_S)
    if worker.is_alive():
        pytest.fail(f"{deck.name}: ngspice still running after {HANG_S} s")
    return result


def compiled_inverter(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "logic.vvp"
    subprocess.run([tool("iverilog"), "-o", str(vvp), str(CASES / "inverter.v")], check=True)
    return vvp


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------

def test_failed_op_fails_past_the_ring_retries(tmp_path):
    deck = staged(tmp_path, "op_no_solution.sp")
    result = bounded_run(deck, allowed=ring.RETRIED)
    assert "error" in result, "a failed op passed"
    assert "DC solution failed" in str(result["error"])

    # the hazard itself: a current was echoed after the failed op
    log = deck.with_suffix(".log").read_text()
    assert re.search(r"^level 0 0 [-+0-9.eE]+$", log, re.MULTILINE), log


def test_failed_op_fails_with_nothing_allowed(tmp_path):
    result = bounded_run(staged(tmp_path, "op_no_solution.sp"))
    assert "error" in result


def test_failed_op_log_holds_errors_whatever_is_allowed():
    text = (CASES / "op_no_solution.out").read_text()
    hits = sim.log_errors(text, allowed=ring.RETRIED + ("Error", "DC solution", "aborted"))
    assert "DC solution failed" in hits
    assert "op simulation(s) aborted" in hits


def test_solved_op_gives_its_value(tmp_path):
    result = bounded_run(staged(tmp_path, "op_solved.sp"), allowed=ring.RETRIED)
    assert "log" in result, result.get("error")
    match = re.search(r"^level 0 0 (\S+)$", result["log"], re.MULTILINE)
    assert match and abs(float(match.group(1))) == pytest.approx(0.7e-3, rel=1e-6)


def test_retried_transient_passes_with_the_ring_retries(tmp_path):
    result = bounded_run(staged(tmp_path, "tran_retry.sp"), allowed=ring.RETRIED)
    assert "log" in result, result.get("error")
    match = re.search(r"^point 1 0 (\S+)$", result["log"], re.MULTILINE)
    assert match and float(match.group(1)) == pytest.approx(1.0, rel=1e-3)


def test_failed_transient_start_fails_with_nothing_allowed(tmp_path):
    result = bounded_run(staged(tmp_path, "tran_retry.sp"))
    assert "error" in result


# ---------------------------------------------------------------------------
# d_cosim loads
# ---------------------------------------------------------------------------

def test_missing_logic_file_fails(tmp_path):
    result = bounded_run(staged(tmp_path, "cosim_no_vvp.sp"), allowed=ring.RETRIED)
    assert "error" in result, "a d_cosim without its logic passed"
    assert "Unable to open input file" in str(result["error"])


def test_missing_library_fails(tmp_path):
    result = bounded_run(staged(tmp_path, "cosim_no_library.sp"), allowed=ring.RETRIED)
    assert "error" in result, "a d_cosim without its library passed"
    assert re.search(r"Cannot open shared library|d_cosim failed to load", str(result["error"]))


def test_port_count_mismatch_fails(tmp_path):
    deck = staged(tmp_path, "cosim_mismatch.sp")
    vvp = compiled_inverter(tmp_path)
    (tmp_path / "logic_card.sp").write_text(sim.cosim_card("logic_vvp", "ivlng", [vvp], delay="20p"))
    result = bounded_run(deck)
    assert "error" in result, "a port count mismatch passed"
    assert "mismatched XSPICE/co-simulator input counts: 2/1" in deck.with_suffix(".log").read_text()


def test_lowercased_path_log_holds_errors():
    text = (CASES / "cosim_lowercased.out").read_text()
    hits = sim.log_errors(text, allowed=("Unable", "mismatched", "Error"))
    assert "Unable to open input file" in hits
    assert "mismatched XSPICE/co-simulator" in hits


@pytest.mark.parametrize("folder", ["RunFolder", "run_folder"])
def test_logic_runs_from_any_folder(tmp_path, folder):
    run = tmp_path / folder
    deck = staged(run, "cosim_inverter.sp")
    vvp = compiled_inverter(run / "Logic")
    (run / "logic_card.sp").write_text(sim.cosim_card("logic_vvp", "ivlng", [vvp], delay="20p"))
    result = bounded_run(deck)
    assert "log" in result, result.get("error")
    found = sim.measures(result["log"])

    # input crossings at 1.005 and 3.015 ns, then 1 ps, 20 ps and half of 10 ps
    assert found["out_fall"] == pytest.approx(1.0315e-9, abs=3e-12)
    assert found["out_rise"] == pytest.approx(3.0415e-9, abs=3e-12)


def test_cosim_card_puts_the_cased_path_alone_on_the_model_line():
    card = sim.cosim_card("logic_vvp", "ivlng", ["/Runs/Tt/logic.vvp"], delay="20p")
    first, *rest = card.splitlines()
    assert first == '.model logic_vvp d_cosim sim_args=["/Runs/Tt/logic.vvp"]'
    assert rest == ['+ simulation="ivlng"', "+ delay=20p"]
    assert all(line == line.lower() for line in rest)

    card = sim.cosim_card("straps_logic", "/Runs/model_logic.so", delay="1p")
    assert card.splitlines() == ['.model straps_logic d_cosim simulation="/Runs/model_logic.so"', "+ delay=1p"]

    card = sim.cosim_card("logic_vvp", "ivlng", ["/runs/logic.vvp"])
    assert card.splitlines()[0].count('"') == 2


@pytest.mark.parametrize("simulation, arguments", [
    ("/Runs/ivlng.so", ["/runs/Logic.vvp"]),
    ("ivlng", ["/Runs/a.vvp", "/runs/b.vvp"]),
    ("ivlng", ["/runs/a.vvp", "/Runs/b.vvp"]),
    ("ivlng", ['/runs/"a".vvp']),
])
def test_cosim_card_refuses_paths_that_would_lose_their_case(simulation, arguments):
    with pytest.raises(sim.SimError):
        sim.cosim_card("logic", simulation, arguments)
