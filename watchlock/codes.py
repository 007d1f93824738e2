# ---------------------------------------------------------------------------
# codes.py    code lines of the band and fine DACs
# ---------------------------------------------------------------------------

BAND_BITS   = 5
FINE_BITS   = 9
BINARY_BITS = 5
UNIT_LEGS   = (1 << (FINE_BITS - BINARY_BITS)) - 1
UNIT_LSB    = 1 << BINARY_BITS


def band_lines(band):
    return {f"band{k}": (band >> k) & 1 for k in range(BAND_BITS)}


def fine_lines(fine):
    if not 0 <= fine < 1 << FINE_BITS:
        raise ValueError(f"fine code {fine} is outside 0..{(1 << FINE_BITS) - 1}")
    # unit line k is on from a code of 32 (k + 1), as the logic decodes it
    lines = {f"bin{k}": (fine >> k) & 1 for k in range(BINARY_BITS)}
    lines.update({f"unit{k}": int(fine >= UNIT_LSB * (k + 1)) for k in range(UNIT_LEGS)})
    return lines


def band_ports():
    return list(band_lines(0))


def fine_ports():
    return list(fine_lines(0))
