# ---------------------------------------------------------------------------
# wrdata.py    strict reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read_columns(path, columns, least=2):
    """Named columns of a file that wrdata wrote with wr_singlescale and wr_vecnames.

    The first column is the scale, and it must never run backwards.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise WrdataError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise WrdataError(f"{path}: no column {missing}")

    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(names) for row in rows):
        raise WrdataError(f"{path}: truncated row")
    if len(rows) < least:
        raise WrdataError(f"{path}: {len(rows)} rows, {least} needed")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise WrdataError(f"{path}: garbled value") from exc
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: not a number in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WrdataError(f"{path}: {names[0]} runs backwards")
    return {name: data[:, names.index(name)] for name in columns}
