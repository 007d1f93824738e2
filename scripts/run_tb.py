# ---------------------------------------------------------------------------
# run_tb.py    one testbench file run alone at a corner
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from watchlock import kit, sim  # noqa: E402


def kit_names(text):
    """Kit cells that the testbench or the blocks call."""
    library = set(kit._subcircuits(kit.LIBRARY.read_text()))
    sources = [text] + [path.read_text() for path in sorted(sim.CIRCUITS.glob("*.sp"))]
    called = {word for source in sources for word in re.findall(r"\b\w+_ASAP7_\w+\b", source)}
    return sorted(called & library)


def model_files(folder):
    """The logic, the compiled oscillator and logic library and a quiet reference for tb_model.sp."""
    spec = importlib.util.spec_from_file_location("bench_model", sim.BENCHES / "model.py")
    model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model)
    includes = model.support_files(folder)
    shutil.copy(includes["logic.sp"], folder / "logic.sp")
    return set(includes)


# Files that a testbench includes besides the corner's own and the kit cells,
# placed by a function that returns their names
SUPPORT = {"model": model_files}


def main():
    parser = argparse.ArgumentParser(description="run benches/tb_NAME.sp with its own defaults")
    parser.add_argument("name")
    sim.corner_arguments(parser)
    args = parser.parse_args()

    source = sim.BENCHES / f"tb_{args.name}.sp"
    if not source.exists():
        raise sim.SimError(f"no testbench {source}")
    ctx = sim.bench_context(args, "tb", workdir=sim.ROOT / "build/tb" / args.name / sim.run_folder(args))
    written = {"header.spice", "cells.spice", "kit_cells.spice"}
    if args.name in SUPPORT:
        written |= SUPPORT[args.name](ctx.workdir)

    # A file that includes a piece its bench writes per run (a code table, a
    # state or a logic card) cannot run alone.
    missing = sorted(set(sim.INCLUDE.findall(source.read_text())) - written)
    if missing:
        raise sim.SimError(f"{source.name} includes {', '.join(missing)} from its bench, "
                           "so it does not run alone")
    kit.write(kit_names(source.read_text()), ctx.workdir / "kit_cells.spice")
    deck = ctx.workdir / source.name
    deck.write_text(source.read_text())
    text = sim.run(deck)
    print(text)
    print(f"# {deck}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sim.SimError as error:
        print(f"testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
