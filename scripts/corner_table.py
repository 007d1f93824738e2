# ---------------------------------------------------------------------------
# corner_table.py    datasheet tables of the wire-load and crossing runs
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/watchlock.limits.toml"
CONFIG = ROOT / "signoff/watchlock.toml"
PRINTED = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf|-inf)\s*$", re.MULTILINE)

# Block figures and the plan's targets, for the benches that have no row
BLOCK_FIGURES = {
    "steer":     [("beta_min", "min", 0.095), ("beta_max", "max", 0.16), ("beta_mismatch_pct", "max", 5.0)],
    "detectors": [("pfd_overlap_ps", "min", 14.0), ("pfd_overlap_ps", "max", 26.0),
                  ("bbpd_hysteresis_ps", "max", 0.3), ("pd_offset_ps", "abs", 5.0)],
    "dac":       [("fine_dnl_lsb", "min", -1.0)],
    "bias":      [("startup_ns", "max", 4000.0)],
}


def rows():
    """Rows of the locked limits and the project's own, by figure."""
    found = []
    for path in (LIMITS, CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec.get("stretch"):
                continue
            found.append(spec)
    return found


def margin(spec, value):
    """Distance to the nearer bar, in the row's unit; negative when missed."""
    if not math.isfinite(value):
        raise ValueError(f"{spec['name']}: value {value}")
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def worst(spec, values):
    """The value with the least margin and its margin."""
    if not values:
        raise ValueError(f"{spec['name']}: no value")
    pairs = [(margin(spec, v), v) for v in values]
    return min(pairs)[1], min(pairs)[0]


def printed(text):
    found = {}
    for match in PRINTED.finditer(text):
        found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def ci_figures(folder):
    """Each sign-off run's figures under folder (build/signoff/NAME/spec), by bench and run label."""
    found = {}
    for log in sorted(Path(folder).glob("*/*/command.log")):
        values = printed(log.read_text())
        if values:
            found.setdefault(log.parent.parent.name, {})[log.parent.name] = values
    return found


def label_corner(label):
    return label.split("_")[0]


def by_corner(runs):
    """Values of each figure gathered over the runs of each corner."""
    gathered = {}
    for label, values in runs.items():
        corner = label_corner(label)
        for name, numbers in values.items():
            gathered.setdefault(corner, {}).setdefault(name, []).extend(numbers)
    return gathered


def cell(value, digits=3):
    return "--" if value is None else f"{value:.{digits}g}"


def table(header, lines):
    widths = [max(len(str(row[i])) for row in [header] + lines) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    fmt = lambda row: "  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, fmt(header), rule] + [fmt(row) for row in lines] + [rule])


def wireload(records, ci):
    """Row figures and margins at wscale 1 (CI) and 2 (make wireload)."""
    doubled = {}
    for record in records:
        if record["settings"].get("wscale") == 2:
            runs = {f"{record['corner']}_{label}": values for label, values in record["figures"].items()}
            for corner, values in by_corner(runs).items():
                doubled.setdefault(record["bench"], {})[corner] = values
    single = {bench: by_corner(runs) for bench, runs in ci.items()}
    for record in records:
        if record["settings"].get("wscale") == 1:
            single.setdefault(record["bench"], {})[record["corner"]] = record["figures"].get("run", {})
    lines = []
    for spec in rows():
        bench, name = spec["figure"].split(".")
        for corner in spec.get("corners", ["tt", "ss", "ff"]):
            one = single.get(bench, {}).get(corner, {}).get(name)
            two = doubled.get(bench, {}).get(corner, {}).get(name)
            if one is None and two is None:
                continue
            a = worst(spec, one) if one else (None, None)
            b = worst(spec, two) if two else (None, None)
            move = None if None in (a[1], b[1]) else b[1] - a[1]
            flag = "" if move is None or a[1] <= 0 or b[1] >= a[1] / 2 else "half lost"
            if b[1] is not None and b[1] < 0:
                flag = "missed"
            lines.append([spec["name"], corner, cell(a[0]), cell(a[1]), cell(b[0]), cell(b[1]), cell(move), flag])
    return table(["Row", "Corner", "wscale 1", "Margin", "wscale 2", "Margin", "Move", ""], lines), single, doubled


def blocks(single, doubled):
    lines = []
    for bench, figures in BLOCK_FIGURES.items():
        for name, sense, target in figures:
            for corner in ("tt", "ss", "ff"):
                one = single.get(bench, {}).get(corner, {}).get(name)
                two = doubled.get(bench, {}).get(corner, {}).get(name)
                if one is None and two is None:
                    continue
                pick = (lambda v: max(v, key=abs)) if sense == "abs" else (min if sense == "min" else max)
                bar = {"min": "at least", "max": "at most", "abs": "within ±"}[sense]
                lines.append([bench, name, corner, f"{bar} {target:g}", cell(pick(one) if one else None),
                              cell(pick(two) if two else None)])
    return table(["Bench", "Figure", "Corner", "Target", "wscale 1", "wscale 2"], lines)


CROSSING_FIGURES = {
    "ring":      [("low_ghz", "low {} GHz"), ("high_ghz", "high {} GHz"), ("overlap_pct", "overlap {} %"),
                  ("drift_pct", "D {} %")],
    "divider":   [("low_ghz", "low {} GHz"), ("high_ghz", "high {} GHz"), ("counter_margin", "counter {}")],
    "steer":     [("beta_min", "β {}"), ("beta_max", "to {}"), ("beta_mismatch_pct", "up/dn {} %"),
                  ("f_low_ghz", "at {}"), ("f_high_ghz", "and {} GHz")],
    "detectors": [("pfd_overlap_ps", "overlap {} ps"), ("pd_offset_ps", "PD offset {} ps"),
                  ("bbpd_hysteresis_ps", "hysteresis {} ps")],
    "dac":       [("headroom_mv", "band headroom {} mV"), ("fine_dnl_lsb", "DNL {} LSB")],
    "bias":      [("unit_ua", "unit {} µA"), ("startup_ns", "start-up {} ns")],
}


def crossings(records, single):
    """Each crossing run's state and its main figures, worst over the runs of a bench."""
    lines = []
    for record in records:
        settings = ", ".join(f"{k} {v:g}" for k, v in sorted(record["settings"].items()))
        figures = {}
        for values in record["figures"].values():
            for name, numbers in values.items():
                figures.setdefault(name, []).extend(numbers)
        shown = []
        for name, text in CROSSING_FIGURES[record["bench"]]:
            if figures.get(name):
                pick = min if name in ("high_ghz", "overlap_pct", "beta_min", "headroom_mv", "fine_dnl_lsb",
                                       "counter_margin", "f_low_ghz") else max
                shown.append(text.format(cell(pick(figures[name]), 4)))
        state = "ran" if "error" not in record else record["error"]
        lines.append([record["bench"], record["corner"], settings, "; ".join(shown) or "--", state[:70]])
    return table(["Bench", "Corner", "Settings", "Figures", "Run"], lines)


def main():
    parser = argparse.ArgumentParser(description="print the datasheet's wire-load and crossing tables")
    parser.add_argument("--wireload", type=Path, default=ROOT / "build/wireload/records.json")
    parser.add_argument("--crossings", type=Path, default=ROOT / "build/crossings/records.json")
    parser.add_argument("--ci", type=Path, default=ROOT / "build/signoff/watchlock/spec",
                        help="run folders of a whole signoff run at wscale 1")
    args = parser.parse_args()

    records = json.loads(args.wireload.read_text())
    rows_text, single, doubled = wireload(records, ci_figures(args.ci))
    print(rows_text)
    print()
    print(blocks(single, doubled))
    if args.crossings.exists():
        print()
        print(crossings(json.loads(args.crossings.read_text()), single))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"corner_table failed: {error}", file=sys.stderr)
        sys.exit(1)
