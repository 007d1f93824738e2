# ---------------------------------------------------------------------------
# mismatch.py    seeded threshold mismatch and its per-seed figures
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from watchlock import kit, measure


class MismatchError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Threshold draws
# ---------------------------------------------------------------------------

DEVICE = re.compile(r"^\s*[nm]\S*\s", re.IGNORECASE)
FINS   = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)


def device_sigma(fins, sigma_one_fin):
    """Threshold sigma of a device of fins fins."""
    if isinstance(fins, bool) or not isinstance(fins, int) or fins < 1:
        raise MismatchError(f"fin count {fins!r} is not a positive integer")
    if not sigma_one_fin > 0:
        raise MismatchError(f"sigma {sigma_one_fin!r} is not positive")
    return sigma_one_fin / math.sqrt(fins)


def with_mismatch(lines, rng, sigma_one_fin):
    """Copy of netlist lines with a drawn delvtrand on every transistor line.

    Every line that starts with N (the OSDI devices, the kit's M lines as
    kit.py renames them) or M is a transistor and must carry nfin. A device
    that already has delvtrand, one with no fin count, or one continued on
    a + line cannot be given its draw and raises.
    """
    out, draws = [], []
    lines = list(lines)
    for index, line in enumerate(lines):
        if DEVICE.match(line + " ") and not line.lstrip().startswith("*"):
            body = line.split("$")[0].rstrip()
            fins = FINS.findall(body)
            if len(fins) != 1:
                raise MismatchError(f"{len(fins)} nfin values on device line: {line}")
            if "delvtrand" in body.lower():
                raise MismatchError(f"device line already holds delvtrand: {line}")
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise MismatchError(f"device line continues on the next line: {line}")
            value = rng.gauss(0.0, device_sigma(int(fins[0]), sigma_one_fin))
            draws.append((body.split()[0], int(fins[0]), value))
            line = f"{body} delvtrand={value:.6e}"
        out.append(line)
    return out, draws


# ---------------------------------------------------------------------------
# Kit cells, one copy an instance
# ---------------------------------------------------------------------------

def instance_copies(lines, cells):
    """Deck lines with each kit cell instance pointed at a copy of its own.

    A subcircuit's devices take one draw for every instance of it, so each
    instance of a kit cell gets a copy named after the instance. Returns the
    lines and a dict of copy name to kit cell.
    """
    cells = set(cells)
    out, copies = [], {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] in cells:
            copy = f"{fields[-1]}_{fields[0].lower()}"
            if copy in copies:
                raise MismatchError(f"two instances named {fields[0]}")
            copies[copy] = fields[-1]
            line = line.rstrip()[:-len(fields[-1])] + copy
        out.append(line)
    return out, copies


def kit_text(copies, library=kit.LIBRARY):
    """Kit netlist holding one renamed copy of its cell for each entry of copies."""
    text = [kit.cells(sorted(set(copies.values())), library)]
    for copy, cell in sorted(copies.items()):
        body = kit.cells([cell], library)
        main = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", body, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not main:
            raise MismatchError(f"no subcircuit {cell} in the kit text")
        text.append(re.sub(rf"^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{copy}\2", main.group(0),
                           flags=re.IGNORECASE))
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# Detector figures
# ---------------------------------------------------------------------------

def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MismatchError(f"{what} holds NaN, inf or a misshapen series")
    return values


def steering_currents(up_widths, dn_widths, charges):
    """Up current, dn current and fixed charge from pulse widths and net charge.

    Each pulse pair puts up current I_up for its up width and takes I_dn for
    its dn width, plus a charge Q_0 of the switches that does not depend on
    width: Q = I_up w_up - I_dn w_dn + Q_0, solved over three or more pairs.
    Widths in s, charges in C, currents in A.
    """
    up, dn, charges = (_finite(v, "steering series") for v in (up_widths, dn_widths, charges))
    if not len(up) == len(dn) == len(charges) or len(up) < 3:
        raise MismatchError(f"steering fit needs 3 or more equal series, got {len(up)}, {len(dn)}, {len(charges)}")
    # columns scaled to order one, for the rank test and the solve
    width = max(np.max(np.abs(up)), np.max(np.abs(dn)))
    charge = np.max(np.abs(charges))
    if not (width > 0 and charge > 0):
        raise MismatchError("steering pulses of no width or no charge")
    matrix = np.column_stack([up / width, -dn / width, np.ones_like(up)])
    if np.linalg.matrix_rank(matrix, tol=1e-6) < 3:
        raise MismatchError("steering pulses do not separate the up and dn widths")
    solved, *_ = np.linalg.lstsq(matrix, charges / charge, rcond=None)
    i_up, i_dn, fixed = solved[0] * charge / width, solved[1] * charge / width, solved[2] * charge
    if not (i_up > 0 and i_dn > 0):
        raise MismatchError(f"steering currents {i_up:.3g} A up and {i_dn:.3g} A dn are not both positive")
    return float(i_up), float(i_dn), float(fixed)


def overlap_mismatch_ps(i_up, i_dn, overlap_ps):
    """Net time of the steering over the reset overlap, up positive, in ps of the mean current."""
    if not (i_up > 0 and i_dn > 0 and overlap_ps >= 0):
        raise MismatchError(f"overlap mismatch of {i_up}, {i_dn} A over {overlap_ps} ps")
    return 2 * (i_up - i_dn) / (i_up + i_dn) * overlap_ps


def decision_point(flip_skew_ps, points):
    """BBPD decision in phase error (ps) from its flip in source skew.

    points are detector decks as dicts of skew and error, which give the
    mean shift from source skew to phase error at the detector inputs.
    """
    if not points:
        raise MismatchError("no detector decks for the skew to error shift")
    shift = _finite([p["error"] - p["skew"] for p in points], "skew to error shift")
    if np.ptp(shift) > 0.5:
        raise MismatchError(f"skew to error shift spreads by {np.ptp(shift):.3g} ps over the decks")
    return float(flip_skew_ps + np.mean(shift))


def flip_search(early, span, bisections, moves=0):
    """Skew at which early(skew) turns from true to false, and every skew tried.

    span is bisected the given number of times. When the search never left
    one end and that end lies on the flip's wrong side, the span is moved by
    its own width that way and searched again, at most moves times, so a
    flip outside the first span is followed, never clipped. Each skew is
    tried once.
    """
    low, high = (float(end) for end in span)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise MismatchError(f"flip search over {span!r}")
    if isinstance(bisections, bool) or not isinstance(bisections, int) or bisections < 1:
        raise MismatchError(f"flip search with {bisections!r} bisections")
    tried = {}

    def test(skew):
        if skew not in tried:
            answer = early(skew)
            if not isinstance(answer, (bool, np.bool_)):
                raise MismatchError(f"flip search: early({skew}) gave {answer!r}")
            tried[skew] = bool(answer)
        return tried[skew]

    width = high - low
    for _ in range(moves + 1):
        bottom, top = low, high
        for _ in range(bisections):
            middle = (bottom + top) / 2
            if test(middle):
                bottom = middle
            else:
                top = middle
        if bottom == low and not test(low):
            low, high = low - width, low
        elif top == high and test(high):
            low, high = high, high + width
        else:
            return (bottom + top) / 2, list(tried)
    raise MismatchError(f"no flip within {moves} moves of the span {span!r}")


def grid_span(centre, width, step):
    """Span of the given width on a grid of step, its middle nearest centre."""
    if not (math.isfinite(centre) and width > 0 and step > 0):
        raise MismatchError(f"span of {width} round {centre} on a grid of {step}")
    middle = math.floor(centre / step + 0.5) * step
    return middle - width / 2, middle + width / 2


def static_offset_ps(decision_ps, charge_zero_ps):
    """BBPD decision less the error where the PFD's net steered charge crosses zero."""
    for value in (decision_ps, charge_zero_ps):
        if not math.isfinite(value):
            raise MismatchError(f"static offset from {decision_ps} and {charge_zero_ps}")
    return decision_ps - charge_zero_ps


# ---------------------------------------------------------------------------
# Worst seeds
# ---------------------------------------------------------------------------

FIGURES = ("spur_dbc", "fine_dnl_lsb")


def worst_seeds(results):
    """Worst spur (highest) and worst DNL (most negative) over {seed: figures}.

    Returns {figure: (seed, value)}. Every seed must hold both figures as
    finite numbers.
    """
    if not results:
        raise MismatchError("no seeds")
    for seed, figures in results.items():
        for name in FIGURES:
            value = figures.get(name) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MismatchError(f"seed {seed}: {name} = {value!r} is not a number")
    return {"spur_dbc": measure.worst({s: f["spur_dbc"] for s, f in results.items()}, sense="max"),
            "fine_dnl_lsb": measure.worst({s: f["fine_dnl_lsb"] for s, f in results.items()}, sense="min")}
