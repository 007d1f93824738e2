# ---------------------------------------------------------------------------
# enable.py    first steered pulse pair after the steering enable
# ---------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from watchlock import measure

TOLERANCE   = 0.5     # net pulse within this share of the lead either way
TAIL_WINDOW = 50e-12  # a lone pulse at the enable starts within this of it


class EnableError(ValueError):
    pass


class FirstPulses(NamedTuple):
    up: float
    dn: float
    net: float
    tail: float | None


# ---------------------------------------------------------------------------
# Pulses at the switch gates
# ---------------------------------------------------------------------------

def enable_time(t, en, level):
    """Time of the one rise of en, which must stay high after it."""
    rises = measure.crossings(t, en, level, "rise")
    falls = measure.crossings(t, en, level, "fall")
    if len(rises) != 1 or len(falls) != 0:
        raise EnableError(f"en rises {len(rises)} and falls {len(falls)} times, one rise is needed")
    return float(rises[0])


def gate_pulses(t, gate, level, enable, active_low):
    """Pulses of one switch gate from enable on, as (start, end), and the start of one cut off.

    A gate already on at enable gives a pulse counted from enable. The last
    pulse may still be on at the end of the record, and its start is then
    returned apart, or None when there is none.
    """
    on_edge, off_edge = ("fall", "rise") if active_low else ("rise", "fall")
    starts = measure.crossings(t, gate, level, on_edge)
    stops = measure.crossings(t, gate, level, off_edge)
    t, gate = np.asarray(t, dtype=float), np.asarray(gate, dtype=float)
    enable = _number(enable, "enable")
    if not t[0] <= enable < t[-1]:
        raise EnableError(f"enable at {enable:.6g} s lies outside the record, {t[0]:.6g} to {t[-1]:.6g} s")

    at_enable = float(np.interp(enable, t, gate))
    on = (at_enable < level) if active_low else (at_enable > level)
    starts = ([enable] if on else []) + [float(x) for x in starts[starts >= enable]]
    pulses, cut = [], None
    for start in starts:
        ends = stops[stops > start]
        if len(ends) == 0:
            cut = start
            break
        pulses.append((start, float(ends[0])))
    return pulses, cut


def _overlap(first, second):
    return min(first[1], second[1]) > max(first[0], second[0])


def first_pulses(t, upon, dnon, level, enable, tail_window=TAIL_WINDOW):
    """Widths of the first up and dn steered pulses after enable, their net and a lone tail.

    upon is low while up steers into ctl, and dnon is high while dn steers
    out. The two pulses of one PFD cycle end at the same reset, so they
    overlap. An enable during a reset can steer the end of one pulse whose
    partner has already ended: such a lone pulse, starting within
    tail_window of enable and ending before the other gate's first pulse,
    is left out of the pair and returned as tail (up positive, dn
    negative). Any other pair that does not overlap, a gate with no pulse,
    and a pulse cut off by the end of the record raise EnableError.
    """
    found = {}
    for name, gate, active_low in (("up", upon, True), ("dn", dnon, False)):
        pulses, cut = gate_pulses(t, gate, level, enable, active_low)
        found[name] = (pulses, cut)
        if not pulses:
            if cut is not None:
                raise EnableError(f"the {name} pulse from {cut:.6g} s is still on at the end of the record")
            raise EnableError(f"no {name} pulse after the enable at {enable:.6g} s")

    up, dn, tail = found["up"][0][0], found["dn"][0][0], None
    if not _overlap(up, dn):
        name, lone = ("up", up) if up[1] <= dn[0] else ("dn", dn)
        if lone[0] - enable > tail_window:
            raise EnableError(f"the first up pulse ({up[0]:.6g} to {up[1]:.6g} s) and dn pulse "
                              f"({dn[0]:.6g} to {dn[1]:.6g} s) are not one PFD cycle")
        pulses, cut = found[name]
        if len(pulses) < 2:
            where = f"is cut off at the end of the record from {cut:.6g} s" if cut is not None else "is missing"
            raise EnableError(f"after a lone {name} pulse at the enable, the next {name} pulse {where}")
        tail = (lone[1] - lone[0]) * (1 if name == "up" else -1)
        if name == "up":
            up = pulses[1]
        else:
            dn = pulses[1]
        if not _overlap(up, dn):
            raise EnableError(f"the up pulse ({up[0]:.6g} to {up[1]:.6g} s) and dn pulse "
                              f"({dn[0]:.6g} to {dn[1]:.6g} s) after a lone {name} pulse are not one PFD cycle")
    widths = up[1] - up[0], dn[1] - dn[0]
    return FirstPulses(widths[0], widths[1], widths[0] - widths[1], tail)


# ---------------------------------------------------------------------------
# Runs against the lead
# ---------------------------------------------------------------------------

def net_ratio(net, lead):
    """Net pulse over the reference's lead, 1 when it is right."""
    net, lead = _number(net, "net"), _number(lead, "lead")
    if lead == 0:
        raise EnableError("a ratio needs a non-zero lead")
    return net / lead


def passes(net, lead):
    return abs(net_ratio(net, lead) - 1) <= TOLERANCE


def summary(runs):
    """Misses, smallest and largest net ratio, and the worst run.

    runs maps a run's name to (lead, net). The worst run is the one whose
    ratio lies farthest from 1.
    """
    if not runs:
        raise EnableError("no run to summarise")
    ratios = {name: net_ratio(net, lead) for name, (lead, net) in runs.items()}
    worst = measure.worst(ratios, key=lambda ratio: abs(ratio - 1), sense="max")[0]
    return {"misses": sum(not passes(net, lead) for lead, net in runs.values()),
            "low_ratio": min(ratios.values()),
            "high_ratio": max(ratios.values()),
            "worst": worst,
            "worst_ratio": ratios[worst]}


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise EnableError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise EnableError(f"{what} is not finite")
    return float(value)
