# ---------------------------------------------------------------------------
# codes.py    code lines of the band and fine DACs
# ---------------------------------------------------------------------------

BAND_BITS = 5
FINE_BITS = 9


def band_lines(band):
    return {f"band{k}": (band >> k) & 1 for k in range(BAND_BITS)}


def fine_lines(fine):
    if not 0 <= fine < 1 << FINE_BITS:
        raise ValueError(f"fine code {fine} is outside 0..{(1 << FINE_BITS) - 1}")
    return {f"fine{k}": (fine >> k) & 1 for k in range(FINE_BITS)}


def band_ports():
    return list(band_lines(0))


def fine_ports():
    return list(fine_lines(0))
