# ---------------------------------------------------------------------------
# slew.py    ring drift slope against the integral path's slew
# ---------------------------------------------------------------------------

import math
import numbers
import re
from collections.abc import Mapping
from pathlib import Path

from watchlock import measure

ROOM_C         = 25.0
RAMP_ENDS      = (-40.0, 125.0)
RAMP_C_PER_US  = 165 / 100     # -40 to 125 C in 100 us
REFERENCE_MHZ  = 400.0
FRACTION_STEPS = 1024          # accumulator steps in one fine LSB
FINE_TOP       = 511

LOGIC_FILE    = "watchlock_logic.sv"
INTEGRAL_FILE = "watchlock_integral.sv"


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _positive(value, what):
    value = _number(value, what)
    if value <= 0:
        raise ValueError(f"{what} is {value!r}, not positive")
    return value


def _points(points):
    """Frequencies by temperature, checked and in rising temperature."""
    if not isinstance(points, Mapping):
        raise ValueError(f"points must map temperature to frequency, not {type(points).__name__}")
    checked = {}
    for temp, frequency in points.items():
        checked[_number(temp, "temperature")] = _positive(frequency, f"frequency at {temp!r} C")
    if len(checked) < 3:
        raise ValueError(f"{len(checked)} temperatures, at least 3 are needed")
    missing = [temp for temp in (RAMP_ENDS[0], ROOM_C, RAMP_ENDS[1]) if temp not in checked]
    if missing:
        raise ValueError(f"no frequency at {', '.join(f'{temp:g}' for temp in missing)} C")
    return dict(sorted(checked.items()))


# ---------------------------------------------------------------------------
# Ring at fixed codes
# ---------------------------------------------------------------------------

def steepest_slope(points):
    """Steepest signed slope between adjacent temperatures, in %/C of f(25 C), and its pair."""
    points = _points(points)
    room = points[ROOM_C]
    temps = list(points)
    slopes = {(cold, hot): 100 * (points[hot] - points[cold]) / room / (hot - cold)
              for cold, hot in zip(temps, temps[1:])}
    pair = measure.worst(slopes, key=abs)[0]
    return slopes[pair], pair


def excursion(points):
    """Span of the frequency over temperature, in % of f(25 C)."""
    points = _points(points)
    return 100 * (max(points.values()) - min(points.values())) / points[ROOM_C]


def ring_slew(slope):
    """Frequency slew of the ring on the temperature ramp, in %/us."""
    return abs(_number(slope, "slope")) * RAMP_C_PER_US


# ---------------------------------------------------------------------------
# Integral path
# ---------------------------------------------------------------------------

def lsb_share(bottom, middle, top):
    """One fine LSB as a share of the mid-code frequency."""
    bottom = _positive(bottom, "frequency at fine 0")
    middle = _positive(middle, "frequency at the mid code")
    top = _positive(top, f"frequency at fine {FINE_TOP}")
    if not bottom < middle < top:
        raise ValueError(f"fine codes do not raise the frequency: {bottom:.6g}, {middle:.6g}, {top:.6g}")
    return (top - bottom) / FINE_TOP / middle


def integral_slew(step, share):
    """Slew of the integral path in %/us, step / 1024 of a fine LSB each reference cycle."""
    if isinstance(step, bool) or not isinstance(step, numbers.Integral) or step < 1:
        raise ValueError(f"integral step {step!r} is not a whole number of 1 or more")
    share = _positive(share, "LSB share")
    return step / FRACTION_STEPS * REFERENCE_MHZ * 100 * share


def slew_margin(integral, ring):
    return _positive(integral, "integral slew") / _positive(ring, "ring slew")


# ---------------------------------------------------------------------------
# Boost step at reset, from the RTL
# ---------------------------------------------------------------------------

RESET_CTRL = re.compile(r"\bRESET_CTRL\s*=\s*(\d+)'([hdb])([0-9a-fA-F_]+)")
CTRL_RESET = re.compile(r"\bctrl_reg\s*<=\s*RESET_CTRL\[(\d+):0\]\s*;")
STEP_FIELD = re.compile(r"\.boost_step\s*\(\s*ctrl_reg\[(\d+):(\d+)\]\s*\)")
STEP_CASE  = re.compile(r"\bcase\s*\(\s*boost_step\s*\)(.*?)\bendcase\b", re.DOTALL)
STEP_ENTRY = re.compile(r"(?:(\d+)'d(\d+)|(default))\s*:\s*ki_boost\s*=\s*(?:(\d+)'d(\d+)|(KI))")
KI_VALUE   = re.compile(r"\blocalparam\s+logic\s*\[[^\]]*\]\s*KI\s*=\s*\d+'d(\d+)\s*;")
RAMP_VALUE = re.compile(r"\blocalparam\s+logic\s*\[[^\]]*\]\s*KI_RAMP\s*=\s*\d+'d(\d+)\s*;")
RADIX      = {"h": 16, "d": 10, "b": 2}


def _found(pattern, text, name):
    match = pattern.search(text)
    if match is None:
        raise ValueError(f"{name}: no match for {pattern.pattern!r}")
    return match


def reset_field(logic_text, name=LOGIC_FILE):
    """The boost step field of the control register at reset."""
    match = _found(RESET_CTRL, logic_text, name)
    width = int(match.group(1))
    try:
        value = int(match.group(3).replace("_", ""), RADIX[match.group(2)])
    except ValueError:
        raise ValueError(f"{name}: RESET_CTRL value {match.group(0)!r} is garbled") from None
    if value >> width:
        raise ValueError(f"{name}: RESET_CTRL value {value:#x} is wider than {width} bits")

    loaded = int(_found(CTRL_RESET, logic_text, name).group(1))
    field = _found(STEP_FIELD, logic_text, name)
    high, low = int(field.group(1)), int(field.group(2))
    if not low <= high <= loaded:
        raise ValueError(f"{name}: boost step field [{high}:{low}] lies outside RESET_CTRL[{loaded}:0]")
    return (value >> low) & ((1 << (high - low + 1)) - 1)


def step_table(integral_text, name=INTEGRAL_FILE):
    """The boost step in units of KI, by field value, and the default step."""
    ki = int(_found(KI_VALUE, integral_text, name).group(1))
    if ki < 1:
        raise ValueError(f"{name}: KI = {ki}")
    body = _found(STEP_CASE, integral_text, name).group(1)

    table, default = {}, None
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        match = STEP_ENTRY.fullmatch(statement)
        if match is None:
            raise ValueError(f"{name}: boost step line {statement!r} is not understood")
        step = ki if match.group(6) else int(match.group(5))
        if match.group(3):
            default = step
        elif int(match.group(2)) in table:
            raise ValueError(f"{name}: boost step {match.group(2)} is listed twice")
        else:
            table[int(match.group(2))] = step
    if default is None:
        raise ValueError(f"{name}: the boost step case has no default")
    if any(step % ki for step in [*table.values(), default]):
        raise ValueError(f"{name}: a boost step is not a whole multiple of KI = {ki}")
    return {key: step // ki for key, step in table.items()}, default // ki


def fastest_step(rtl_folder):
    """The integral path's largest step, in units of KI, at the logic's reset settings.

    While the boost is on, a run past RAMP_RUN steps KI_RAMP.
    """
    folder = Path(rtl_folder)
    field = reset_field((folder / LOGIC_FILE).read_text(), LOGIC_FILE)
    integral = (folder / INTEGRAL_FILE).read_text()
    table, default = step_table(integral, INTEGRAL_FILE)
    boost = table.get(field, default)
    if boost == 1:
        return boost
    ki = int(_found(KI_VALUE, integral, INTEGRAL_FILE).group(1))
    ramp = int(_found(RAMP_VALUE, integral, INTEGRAL_FILE).group(1))
    if ramp % ki:
        raise ValueError(f"{INTEGRAL_FILE}: KI_RAMP = {ramp} is not a whole multiple of KI = {ki}")
    return max(boost, ramp // ki)


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------

def figures(bands, ends, step):
    """Slope, excursion and slews over the bands.

    bands maps each band to its mid-code frequency by temperature, and ends
    maps each band to its frequencies at fine 0 and 511 at 25 C.
    """
    if not isinstance(bands, Mapping) or not bands:
        raise ValueError("no bands to judge")
    slopes = {band: steepest_slope(points) for band, points in bands.items()}
    band = measure.worst({band: slope for band, (slope, _) in slopes.items()}, key=abs)[0]
    slope, (cold, hot) = slopes[band]
    widest = measure.worst({band: excursion(points) for band, points in bands.items()})[1]

    if band not in ends:
        raise ValueError(f"no fine end codes at band {band}")
    bottom, top = ends[band]
    share = lsb_share(bottom, _points(bands[band])[ROOM_C], top)
    ring = ring_slew(slope)
    integral = integral_slew(step, share)
    return {"drift_slope_pct_per_c": slope, "drift_slope_band": band,
            "drift_slope_from_c": cold, "drift_slope_to_c": hot,
            "excursion_pct": widest, "ring_slew_pct_per_us": ring,
            "integral_slew_pct_per_us": integral, "slew_margin": slew_margin(integral, ring)}
