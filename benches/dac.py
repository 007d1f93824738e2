# ---------------------------------------------------------------------------
# dac.py    band and fine DAC transfer, DNL and mismatch
# ---------------------------------------------------------------------------

import argparse
import math
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from watchlock import sim

BAND_BITS = 5
FINE_BITS = 9
FINE_CODES = 1 << FINE_BITS
SIGMA_ONE_FIN = 0.020
MISMATCH_SEED = 20260
MISMATCH_BAND = 0
CTL_HIGH = 0.45
DAC_CELLS = ("band_dac", "fine_dac")


# ---------------------------------------------------------------------------
# Netlist handling
# ---------------------------------------------------------------------------

def expanded_netlist(path):
    """Netlist text with its first level of .include lines read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match:
            lines.extend(Path(match.group(1)).read_text().splitlines())
        else:
            lines.append(line)
    return lines


def has_subckt(lines, name):
    pattern = re.compile(rf"\s*\.subckt\s+{name}\s", re.IGNORECASE)
    return any(pattern.match(line + " ") for line in lines)


def with_mismatch(lines, rng):
    """Copy of the netlist with a drawn delvtrand on every DAC device."""
    out, inside = [], None
    for line in lines:
        low = line.strip().lower()
        head = re.match(r"\.subckt\s+(\S+)", low)
        if head:
            inside = head.group(1) if head.group(1) in DAC_CELLS else None
        elif low.startswith(".ends"):
            inside = None
        elif inside and low.startswith("n"):
            fins = re.search(r"nfin\s*=\s*(\d+)", low)
            if not fins:
                raise sim.SimError(f"no nfin on device line: {line}")
            sigma = SIGMA_ONE_FIN / math.sqrt(int(fins.group(1)))
            body = line.split("$")[0].rstrip()
            line = f"{body} delvtrand={rng.gauss(0.0, sigma):.6e}"
        out.append(line)
    return out


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def bit_sources(prefix, bits, vdd):
    """Code bits decoded from one swept voltage, so a DC sweep walks the codes."""
    lines = [f"V{prefix}code {prefix}code 0 0"]
    for k in range(bits):
        lines.append(f"B{prefix}{k} {prefix}{k} 0 V = {vdd}*(floor((v({prefix}code)+0.5)/{1 << k})"
                     f" - 2*floor((v({prefix}code)+0.5)/{2 << k}))")
    return lines


def deck_text(ctx, netlist, lines, vdd, steps, ctl_force=None):
    text = ["* dac transfer", f".include {ctx.header}", f".include {netlist}", ""]

    text += ["* supply and codes", "Vdd vdd 0 {vdd}"]
    text += bit_sources("band", BAND_BITS, vdd)
    text += bit_sources("fine", FINE_BITS, vdd)
    text.append("")

    # Stand-ins are used until the bias and ring cells exist in the netlist.
    text.append("* unit bias")
    if has_subckt(lines, "bias"):
        text.append("Xbias vdd 0 nbias pbias bias")
    else:
        text += ["Ibias pbias 0 5u",
                 "Nbtop pbmid pbias vdd vdd pmos_lvt l=20n nfin=2",
                 "Nbbot pbias pbias pbmid vdd pmos_lvt l=20n nfin=2"]
    text.append("")

    text += ["* DACs",
             f"Xband vdd 0 pbias {' '.join(f'band{k}' for k in range(BAND_BITS))} ctlband bandref band_dac",
             f"Xfine vdd 0 bandref {' '.join(f'fine{k}' for k in range(FINE_BITS))} ctlfine fine_dac",
             "Vmband ctlband ctl 0", "Vmfine ctlfine ctl 0", ""]

    text.append("* ctl load")
    if ctl_force is not None:
        text.append(f"Vforce ctl 0 {ctl_force}")
    elif has_subckt(lines, "ring"):
        text += ["Xring vdd 0 ctl ctlp en clk ring", "Ven en 0 0"]
    else:
        text.append("Nctl ctl ctl 0 0 nmos_lvt l=20n nfin=24")
    text.append("")

    text += [".control", "set noaskquit", "set wr_singlescale"]
    for step in steps:
        kind = step[0]
        if kind == "sweep":
            _, tag, swept, fixed, fixed_code, last = step
            text.append(f"alter v{fixed}code dc={fixed_code}")
            text.append(f"dc v{swept}code 0 {last} 1")
            text.append(f"wrdata {tag}.txt i(vmband) i(vmfine) v(ctl)")
        else:
            _, band, fine, probes = step
            text.append(f"alter vbandcode dc={band}")
            text.append(f"alter vfinecode dc={fine}")
            text.append("op")
            for name, expr in probes:
                text.append(f"let {name} = {expr}")
                text.append(f"echo probe {name} $&{name}")
    text += [".endc", ".end", ""]
    return "\n".join(text)


def run_deck(path, text, tags):
    path.write_text(text)
    for tag in tags:
        (path.parent / f"{tag}.txt").unlink(missing_ok=True)
    log = sim.run(path, timeout=1200)
    rows = {}
    for tag in tags:
        table = path.parent / f"{tag}.txt"
        if not table.exists():
            raise sim.SimError(f"{path.name}: no {table.name}")
        data = []
        for line in table.read_text().split("\n"):
            fields = line.split()
            if not fields:
                continue
            try:
                data.append([float(x) for x in fields])
            except ValueError:
                continue
        rows[tag] = data
    probes = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^probe (\S+) (\S+)", log, re.MULTILINE)}
    return rows, probes


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def linearity(currents):
    """Worst DNL and INL in LSB, end-point fit."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise sim.SimError("fine DAC span is not positive")
    dnl = [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
    inl = [(value - currents[0]) / lsb - k for k, value in enumerate(currents)]
    return min(dnl), max(abs(x) for x in inl), lsb


def band_steps(currents):
    return [100 * (b - a) / a for a, b in zip(currents, currents[1:])]


def headroom_probes(lines):
    """Source-drain margin over vdssat of the output devices at ctl."""
    probes = []
    legs = ["fix"] + [f"b{k}" for k in range(BAND_BITS)]
    for tag in legs:
        probes.append((f"vsd_{tag}", f"v(xband.up{tag})-v(xband.lo{tag})"))
        probes.append((f"sat_{tag}", f"@n.xband.nlo{tag}[vdssat]"))
    probes.append(("vsd_fine", "v(vdd)-v(ctl)"))
    probes.append(("sat_fine", "@n.xfine.nmo[vdssat]"))
    return probes


def margin_mv(probes):
    tags = ["fix"] + [f"b{k}" for k in range(BAND_BITS)] + ["fine"]
    return min(1e3 * (probes[f"vsd_{t}"] - abs(probes[f"sat_{t}"])) for t in tags)


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

def columns(rows, tag, count):
    data = rows[tag]
    if len(data) != count or any(len(row) != 4 for row in data):
        raise sim.SimError(f"{tag} sweep has {len(data)} rows, expected {count}")
    codes = [round(row[0]) for row in data]
    if codes != list(range(count)):
        raise sim.SimError(f"{tag} sweep codes out of order")
    return [row[1] for row in data], [row[2] for row in data], [row[3] for row in data]


def nominal(ctx, workdir, lines):
    vdd = ctx.corner.vdd
    top_band, top_fine = (1 << BAND_BITS) - 1, FINE_CODES - 1
    steps = [("sweep", "band", "band", "fine", FINE_CODES // 2, top_band),
             ("sweep", "fine", "fine", "band", MISMATCH_BAND, top_fine),
             ("sweep", "fine_top", "fine", "band", top_band, top_fine),
             ("op", top_band, top_fine, headroom_probes(lines))]
    deck = workdir / "dac_nominal.sp"
    rows, probes = run_deck(deck, deck_text(ctx, ctx.netlist, lines, vdd, steps),
                            ["band", "fine", "fine_top"])

    forced = workdir / "dac_headroom.sp"
    _, forced_probes = run_deck(forced, deck_text(ctx, ctx.netlist, lines, vdd, steps[-1:],
                                                  ctl_force=CTL_HIGH), [])

    band_currents, _, _ = columns(rows, "band", 1 << BAND_BITS)
    steps_pct = band_steps(band_currents)
    band0, fine_currents, _ = columns(rows, "fine", FINE_CODES)
    dnl, inl, _ = linearity(fine_currents)
    band31, fine_top, ctl_top = columns(rows, "fine_top", FINE_CODES)
    dnl_top, inl_top, _ = linearity(fine_top)

    return {
        "band_min_ua": 1e6 * band_currents[0],
        "band_max_ua": 1e6 * band_currents[-1],
        "band_step_min_pct": min(steps_pct),
        "band_step_max_pct": max(steps_pct),
        "fine_span_pct": 100 * (fine_currents[-1] - fine_currents[0]) / band0[0],
        "fine_span_top_pct": 100 * (fine_top[-1] - fine_top[0]) / band31[0],
        "fine_dnl_lsb": min(dnl, dnl_top),
        "fine_inl_lsb": max(inl, inl_top),
        "ctl_max_v": ctl_top[-1],
        "headroom_mv": margin_mv(probes),
        "headroom_forced_mv": margin_mv(forced_probes),
    }


def one_seed(ctx, workdir, lines, seed):
    rng = random.Random(MISMATCH_SEED + seed)
    folder = workdir / f"seed{seed:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_mismatch.spice"
    netlist.write_text("\n".join(with_mismatch(lines, rng)) + "\n")
    steps = [("sweep", "fine", "fine", "band", MISMATCH_BAND, FINE_CODES - 1)]
    rows, _ = run_deck(folder / "dac_seed.sp",
                       deck_text(ctx, netlist, lines, ctx.corner.vdd, steps), ["fine"])
    _, currents, _ = columns(rows, "fine", FINE_CODES)
    dnl, inl, _ = linearity(currents)
    return seed, dnl, inl


def mismatch(ctx, workdir, lines, count):
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda s: one_seed(ctx, workdir, lines, s), range(count)))
    for seed, dnl, inl in results:
        print(f"seed {seed:3d}: dnl {dnl:+.3f} LSB, inl {inl:.3f} LSB", file=sys.stderr)
    worst = min(results, key=lambda r: r[1])
    return {"fine_dnl_lsb": worst[1],
            "fine_inl_lsb": max(r[2] for r in results),
            "worst_seed": worst[0]}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mismatch", type=int, default=0, metavar="N")
    args = parser.parse_args()

    ctx = sim.context(args.corner, workdir=sim.ROOT / "build/dac" / args.corner)
    workdir = ctx.workdir
    lines = expanded_netlist(ctx.netlist)
    for cell in DAC_CELLS:
        if not has_subckt(lines, cell):
            raise sim.SimError(f"netlist has no {cell}")
    loads = [("bias", "unit bias"), ("ring", "ctl load")]
    for cell, role in loads:
        if not has_subckt(lines, cell):
            print(f"{role}: stand-in, no {cell} cell in the netlist", file=sys.stderr)

    if args.mismatch:
        figures = mismatch(ctx, workdir, lines, args.mismatch)
    else:
        figures = nominal(ctx, workdir, lines)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
