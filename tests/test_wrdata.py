# ---------------------------------------------------------------------------
# test_wrdata.py    wrdata table reader on good and damaged files
# ---------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from watchlock.wrdata import WrdataError, read_columns

COLUMNS = ("time", "v(ref_clk)", "v(div_clk)")

# A ramp of 2 V/ns and a sine of 400 MHz, written once a nanosecond
RAMP_DECK = """\
wrdata reader test
vramp ramp 0 pwl(0 0 10n 20)
vsine sine 0 sin(0 1 400meg)
r1 ramp 0 1k
r2 sine 0 1k
.options interp
.tran 1n 10n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(ramp) v(sine)
.endc
.end
"""


def write(tmp_path, body):
    path = tmp_path / "waves.txt"
    path.write_text(body)
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_columns_come_back_by_name(tmp_path):
    path = write(tmp_path, " time v(div_clk) v(ref_clk)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    table = read_columns(path, COLUMNS)
    assert list(table) == list(COLUMNS)
    assert np.array_equal(table["time"], [0, 1e-12, 2e-12])
    assert np.array_equal(table["v(ref_clk)"], [2, 4, 6])
    assert np.array_equal(table["v(div_clk)"], [1, 3, 5])


def test_a_table_written_by_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the wrdata test cannot run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "ramp.cir").write_text(RAMP_DECK)
    proc = subprocess.run(["ngspice", "-b", "ramp.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr

    table = read_columns(tmp_path / "ramp.txt", ("time", "v(ramp)", "v(sine)"))
    assert np.allclose(table["time"], np.arange(11) * 1e-9, rtol=0, atol=1e-15)
    assert np.allclose(table["v(ramp)"], 2e9 * table["time"], rtol=1e-6, atol=1e-9)
    expected = np.sin(2 * np.pi * 400e6 * table["time"])
    assert np.allclose(table["v(sine)"], expected, atol=0.01)


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("body", [
    "",
    "\n0 0 0\n1e-12 0 0\n",
    "time v(ref_clk) v(div_clk)\n0 0 0\n1e-12 0.1\n",
    "time v(ref_clk) v(div_clk)\n0 0 0\n1e-12 0.1 x\n",
    "time v(ref_clk) v(div_clk)\n0 0 0\n1e-12 0.1 nan\n",
    "time v(ref_clk)\n0 0\n1e-12 0.1\n",
    "time v(ref_clk) v(div_clk)\n1e-12 0 0\n0 0.1 0.1\n",
    "time v(ref_clk) v(div_clk)\n0 0 0\n",
])
def test_garbled_or_short_tables_fail(tmp_path, body):
    with pytest.raises(WrdataError):
        read_columns(write(tmp_path, body), COLUMNS)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "none.txt", COLUMNS)


def test_the_least_row_count_is_kept(tmp_path):
    path = write(tmp_path, "time v(ref_clk) v(div_clk)\n0 0 0\n1e-12 0 0\n")
    assert len(read_columns(path, COLUMNS, least=2)["time"]) == 2
    with pytest.raises(WrdataError):
        read_columns(path, COLUMNS, least=3)
