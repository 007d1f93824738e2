# ---------------------------------------------------------------------------
# kit.py    standard-cell netlists taken from the PDK at run time
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from .sim import PDK_ROOT

LIBRARY = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.sp"


def _subcircuits(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        blocks[match.group(1)] = match.group(0)
    return blocks


def cells(names, library=LIBRARY):
    """The named cells with their extracted net subcircuits, as one netlist text."""
    blocks = _subcircuits(Path(library).read_text())
    out = []
    for name in names:
        if name not in blocks:
            raise KeyError(f"{name} is not in {library}")
        out += [body for key, body in blocks.items() if key.startswith(f"PM_{name}%")]
        out.append(blocks[name])
    return _osdi_names("\n".join(out)) + "\n"


def _osdi_names(text):
    """ngspice binds an OSDI model only to instances whose name starts with N.

    BSIM-CMG takes its width from nfin and rejects W, so W is dropped.
    """
    text = re.sub(r"^M(\S+)", r"NM\1", text, flags=re.MULTILINE)
    return re.sub(r"^(NM.*?)\s+W=\S+", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)


def write(names, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* kit cells {' '.join(names)}, copied from the PDK at run time\n" + cells(names))
    return path
