# ---------------------------------------------------------------------------
# plot_tuning.py    tuning curves from the ring bench's run folders
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/watchlock/spec/ring"
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
STYLES = {-40.0: "--", 125.0: "-"}
FINE_BANDS = (0, 16, 31)


def run_settings(folder):
    """Process, temperature and wire scale from a run folder's header."""
    text = (folder / "header.spice").read_text()
    process = re.search(r"7nm_(TT|SS|FF)\.pm", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    wscale = re.search(r"^\.param\s+wscale=(\S+)", text, re.MULTILINE)
    if not (process and temp and wscale):
        raise ValueError(f"{folder}: header without process, temperature or wscale")
    return process.group(1).lower(), float(temp.group(1)), float(wscale.group(1))


def table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [dict(zip(names, map(float, line.split()))) for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: no rows or a short row")
    return rows


def main():
    parser = argparse.ArgumentParser(description="PNG of the ring's tuning curves")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ring bench's run folders")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning_curves.png")
    args = parser.parse_args()

    runs = {}
    for folder in sorted(path for path in args.runs.iterdir() if (path / "header.spice").exists()):
        process, temp, wscale = run_settings(folder)
        if wscale == 1.0 and temp in STYLES:
            runs[(process, temp)] = folder
    missing = [(p, t) for p in COLOURS for t in STYLES if (p, t) not in runs]
    if missing:
        raise ValueError(f"no ring run at {missing} in {args.runs}")

    figure, (bands, fines) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for (process, temp), folder in sorted(runs.items()):
        style = dict(color=COLOURS[process], linestyle=STYLES[temp], linewidth=1.2)
        label = f"{process}, {temp:g} °C"
        mids = table(folder / "band_mid_points.txt")
        bands.plot([row["band"] for row in mids], [row["f_ghz"] for row in mids], label=label, **style)
        points = table(folder / "ring_points.txt")
        for band in FINE_BANDS:
            picked = sorted((row["fine"], row["f_ghz"]) for row in points if row["band"] == band)
            picked += [(256.0, row["f_ghz"]) for row in mids if row["band"] == band]
            picked.sort()
            fines.plot([p[0] for p in picked], [p[1] for p in picked], marker=".", **style)
    for axes in (bands, fines):
        axes.axhspan(5.6, 7.2, color="0.9", zorder=0)
        axes.set_ylabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
    bands.set_xlabel("band, fine code 256")
    fines.set_xlabel(f"fine code, bands {', '.join(map(str, FINE_BANDS))}")
    bands.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
