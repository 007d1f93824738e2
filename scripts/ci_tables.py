# ---------------------------------------------------------------------------
# ci_tables.py    datasheet tables from one sign-off run
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from corner_runs import printed  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TEMPS = ("-40", "125")

# Loop figures: label, figures, unit, limit
LOOP_ROWS = [
    ("Held error, worse sign (settling)", ["held_error_ps"], "{:.2f} ps", "under 20 ps"),
    ("Held error, reference late, early", ["held_error_ref_late_ps", "held_error_ref_early_ps"],
     "{:.2f}, {:.2f} ps", ""),
    ("Settled error, reference late, early", ["settled_error_ref_late_ps", "settled_error_ref_early_ps"],
     "{:.2f}, {:.2f} ps", ""),
    ("Slips, reference late, early", ["slipped_cycles_ref_late", "slipped_cycles_ref_early"], "{:.0f}, {:.0f}",
     ""),
    ("Early decisions, reference late, early", ["early_share_ref_late", "early_share_ref_early"],
     "{:.3f}, {:.3f}", ""),
    ("Share removed a cycle, run from lock", ["loop_share"], "{:.3f}", "at least 0.03"),
    ("β up, stepped runs (transistors)", ["beta_up"], "{:.3f}", "at least 0.03"),
    ("β down, stepped runs (transistors)", ["beta_down"], "{:.3f}", "at least 0.03"),
    ("Common point less settled error", ["common_offset_ps"], "{:.2f} ps", ""),
    ("β up, stepped runs (model)", ["model_beta_up"], "{:.3f}", ""),
    ("β down, stepped runs (model)", ["model_beta_down"], "{:.3f}", ""),
    ("Stepped comparison", ["stepped_error_pct"], "{:.2f} %", ""),
    ("Settling comparison", ["settling_error_pct"], "{:.2f} %", ""),
    ("τ, settling run and model", ["settling_tau_ns", "model_tau_ns"], "{:.1f}, {:.1f} ns", ""),
    ("e∞ difference, model less settling", ["model_einf_diff_ps"], "{:.2f} ps", ""),
    ("Model error (model_error_pct)", ["model_error_pct"], "{:.2f} %", "under 20 %"),
    ("Reference spur (run from lock)", ["spur_dbc"], "{:.1f} dBc", "under -35 dBc"),
    ("Supply power (run from lock)", ["power_mw"], "{:.2f} mW", "under 20 mW at tt"),
    ("Frequency offset (run from lock)", ["output_offset_pct"], "{:.3f} %", "within 0.05 %"),
    ("Preset band, fine code", ["preset_band", "preset_fine"], "{:.0f}, {:.2f}", ""),
    ("Fine LSB at the preset", ["lsb_mhz"], "{:.3f} MHz", ""),
    ("γ over the wide code pair", ["gamma"], "{:.3f}", ""),
    ("Leg code trimmed at the corner", ["leg_code"], "{:.0f}", ""),
    ("Steering shares up, down (model)", ["share_up", "share_down"], "{:.3f}, {:.3f}", ""),
    ("Settling run ceilings, late, early", ["settling_step_ref_late_ps", "settling_step_ref_early_ps"],
     "{:.0f}, {:.0f} ps", ""),
    ("CPU: preset, model, settling runs", ["cpu_open_s", "cpu_model_s", "cpu_settling_s"], "{:.0f}, {:.0f}, {:.0f} s", ""),
    ("CPU: settling run, late, early", ["cpu_settling_ref_late_s", "cpu_settling_ref_early_s"],
     "{:.0f}, {:.0f} s", ""),
    ("CPU: runs from lock, -5, +20, -20 ps", ["cpu_locked_run_s", "cpu_above_run_s", "cpu_below_run_s"],
     "{:.0f}, {:.0f}, {:.0f} s", ""),
    ("CPU, whole bench", ["cpu_s"], "{:.0f} s", "30 minutes"),
]


def runs(out, bench):
    """Printed figures of each run of a bench, by its run folder's name."""
    logs = sorted((out / "spec" / bench).glob("*/command.log"))
    if not logs:
        raise SystemExit(f"no runs of {bench} under {out / 'spec'}")
    return {log.parent.name: printed(log.read_text()) for log in logs}


def corner_run(found, corner, temp=None):
    """The run of a corner, or of a corner at one temperature end."""
    names = [name for name in found if name.split("_")[0] == corner
             and (temp is None or name.endswith(f"_temp_{temp}"))]
    if len(names) != 1:
        raise SystemExit(f"{len(names)} runs for {corner} {temp or ''}: {sorted(found)}")
    return found[names[0]]


def one(figures, name):
    values = figures.get(name)
    if not values:
        raise SystemExit(f"no figure {name}")
    return values[-1]


def table(header, rows, widths):
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def loop_table(out):
    found = runs(out, "loop")
    rows = []
    for label, names, form, limit in LOOP_ROWS:
        cells = [form.format(*(one(corner_run(found, corner), name) for name in names)) for corner in CORNERS]
        rows.append([label, *cells, limit])
    return table(["Figure", *CORNERS, "Limit"], rows, [38, 19, 19, 19, 17])


def model_table(out):
    found = runs(out, "model")
    rows = []
    for label, name, pick, form in [("Fine span over drift, worst band", "span_over_drift", min, "{:.2f}"),
                                    ("Bandwidth, lowest", "bandwidth_mhz", min, "{:.2f} MHz"),
                                    ("Bandwidth, highest", "bandwidth_mhz", max, "{:.2f} MHz"),
                                    ("Peaking, largest", "peaking_db", max, "{:.2f} dB"),
                                    ("Ramp error, largest", "ramp_error_ps", max, "{:.2f} ps"),
                                    ("Slips in the ramps", "ramp_slips", max, "{:.0f}"),
                                    ("Cold starts that fail (own row)", "cold_failures", max, "{:.0f}"),
                                    ("CPU, whole bench", "cpu_s", max, "{:.0f} s")]:
        cells = []
        for corner in CORNERS:
            values = corner_run(found, corner).get(name)
            if not values:
                raise SystemExit(f"model at {corner}: no figure {name}")
            cells.append(form.format(pick(values)))
        rows.append([label, *cells])
    return table(["Figure", *CORNERS], rows, [37, 11, 11, 11])


def block_table(out, bench, names, forms):
    found = runs(out, bench)
    rows = []
    for corner in CORNERS:
        for temp in TEMPS:
            figures = corner_run(found, corner, temp)
            rows.append([corner, f"{temp} °C", *(form.format(one(figures, name)) for name, form in zip(names, forms))])
    return table(["Corner", "Temp", *names], rows, [6, 8] + [max(10, len(name)) for name in names])


def drift_table(out):
    """Drift, excursion and slews of the ring at fixed codes, from the run at -40 C of each corner."""
    found = runs(out, "ring")
    rows = []
    for corner in CORNERS:
        figures = corner_run(found, corner, "-40")
        values = {name: one(figures, name) for name in
                  ("drift_pct", "excursion_pct", "drift_slope_pct_per_c", "drift_slope_band",
                   "drift_slope_from_c", "drift_slope_to_c", "ring_slew_pct_per_us",
                   "integral_slew_pct_per_us", "slew_margin")}
        rows.append([corner, f"{values['drift_pct']:.2f}", f"{values['excursion_pct']:.2f}",
                     f"{values['drift_slope_pct_per_c']:+.4f} (band {values['drift_slope_band']:.0f}, "
                     f"{values['drift_slope_from_c']:.0f} to {values['drift_slope_to_c']:.0f} °C)",
                     f"{values['ring_slew_pct_per_us']:.3f}", f"{values['integral_slew_pct_per_us']:.3f}",
                     f"{values['slew_margin']:.2f}"])
    return table(["Corner", "D (%)", "E (%)", "Steepest slope (%/°C)", "Ring (%/µs)", "Integral (%/µs)",
                  "Margin"], rows, [6, 7, 7, 34, 11, 15, 6])


def cost_table(out):
    rows = []
    for bench in ("loop", "model", "mismatch", "ring", "divider", "detectors", "logic"):
        found = runs(out, bench)
        cpu = {name: one(figures, "cpu_s") for name, figures in found.items()}
        rows.append([bench, len(cpu), f"{min(cpu.values()):.0f} to {max(cpu.values()):.0f} s",
                     f"{sum(cpu.values()):.0f} s"])
    return table(["Bench", "Runs", "CPU a run", "All"], rows, [10, 5, 18, 8])


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run folder")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "build/signoff/watchlock")
    args = parser.parse_args()
    print("Loop (section 4.1.3)\n")
    print(loop_table(args.out))
    print("\nDivider (section 4.2)\n")
    print(block_table(args.out, "divider", ["leg_code", "low_ghz", "high_ghz", "counter_margin", "cpu_s"],
                      ["{:.0f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.0f}"]))
    print("\nRing (section 4.3)\n")
    print(block_table(args.out, "ring", ["low_ghz", "high_ghz", "overlap_pct", "cpu_s"],
                      ["{:.2f}", "{:.2f}", "{:.1f}", "{:.0f}"]))
    print("\nRing drift (section 4.3)\n")
    print(drift_table(args.out))
    print("\nModel (section 4.4)\n")
    print(model_table(args.out))
    print("\nCost (section 5)\n")
    print(cost_table(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
