# ---------------------------------------------------------------------------
# conftest.py    shared fixtures for the measurement tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

RC_DECK = """\
rc lowpass for rawfile tests
v1 in 0 dc 0 ac 1 pulse(0 1 1n 100p 100p 4n 10n)
r1 in out {r}
c1 out 0 {c}
.options method=trap
.tran 10p 40n
.ac dec 5 1e6 1e10
.noise v(out) v1 dec 5 1e6 1e10
.end
"""

RC_WRITE_DECK = """\
rc lowpass written by the write command
v1 in 0 dc 0 ac 1 pulse(0 1 1n 100p 100p 4n 10n)
r1 in out {r}
c1 out 0 {c}
.control
set filetype=ascii
tran 10p 40n
ac dec 5 1e6 1e10
write rc_write.raw tran1.v(in) tran1.v(out) ac1.v(out)
.endc
.end
"""

RC = {"r": 1e3, "c": 1e-12}


def _ngspice(folder, deck_text, deck_name, spiceinit, raw_name=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the rawfile tests cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / deck_name).write_text(deck_text.format(**RC))
    command = ["ngspice", "-b", deck_name] + (["-r", raw_name] if raw_name else [])
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0 or "error" in (proc.stdout + proc.stderr).lower():
        pytest.fail(f"ngspice failed on {deck_name}:\n{proc.stdout}\n{proc.stderr}")


@pytest.fixture(scope="session")
def rc_values():
    return dict(RC)


@pytest.fixture(scope="session")
def rawfiles(tmp_path_factory):
    """Good rawfiles from one RC deck: binary and ascii from -r, ascii from write."""
    root = tmp_path_factory.mktemp("rawfiles")
    _ngspice(root / "binary", RC_DECK, "rc.cir", "set num_threads=1\n", "rc.raw")
    _ngspice(root / "ascii", RC_DECK, "rc.cir", "set num_threads=1\nset filetype=ascii\n", "rc.raw")
    _ngspice(root / "write", RC_WRITE_DECK, "rc.cir", "set num_threads=1\n")

    files = {"binary": root / "binary/rc.raw",
             "ascii": root / "ascii/rc.raw",
             "write": root / "write/rc_write.raw"}
    for name, path in files.items():
        if not path.is_file() or path.stat().st_size == 0:
            pytest.fail(f"ngspice wrote no {name} rawfile at {path}")
    return files
