# ---------------------------------------------------------------------------
# test_rawfile.py    rawfile reader on good and damaged files
# ---------------------------------------------------------------------------

import math
import re
import struct

import numpy as np
import pytest

from watchlock import measure
from watchlock.rawfile import RawfileError, read, read_plot

BOLTZMANN = 1.380649e-23
TEMP_K    = 300.15


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def rc_gain(frequency, rc):
    return 1 / np.sqrt(1 + (2 * np.pi * frequency * rc) ** 2)


def header_span(data, plotname):
    """Byte range of one plot's header, from Title: to the data marker."""
    mark = data.index(b"Plotname: " + plotname)
    start = data.rindex(b"Title:", 0, mark)
    end = re.compile(rb"(Binary|Values):\n").search(data, mark).end()
    return start, end


def edit_header(data, plotname, old, new):
    start, end = header_span(data, plotname)
    header = data[start:end]
    assert re.search(old, header), f"{old!r} not in header"
    return data[:start] + re.sub(old, new, header, count=1) + data[end:]


def points(data, plotname):
    start, end = header_span(data, plotname)
    return int(re.search(rb"No\. Points:\s*(\d+)", data[start:end]).group(1))


def poke_double(data, plotname, point, column, width, value):
    """Overwrite one real value in a binary plot."""
    _, end = header_span(data, plotname)
    offset = end + 8 * (point * width + column)
    return data[:offset] + struct.pack("<d", value) + data[offset + 8:]


def swap_times(data, plotname, point, width):
    _, end = header_span(data, plotname)
    first = end + 8 * point * width
    second = end + 8 * (point + 1) * width
    one, two = data[first:first + 8], data[second:second + 8]
    data = data[:first] + two + data[first + 8:]
    return data[:second] + one + data[second + 8:]


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_plots_in_order(rawfiles, form):
    plots = read(rawfiles[form])
    names = [plot.name for plot in plots]
    assert names == ["AC Analysis", "Transient Analysis",
                     "Noise Spectral Density Curves", "Integrated Noise"]
    assert [plot.scale for plot in plots] == ["frequency", "time", "frequency", None]
    assert plots[0].is_complex and not plots[1].is_complex


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_matches_rc(rawfiles, rc_values, form):
    ac = read_plot(rawfiles[form], "ac")
    frequency = ac.axis
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    rc = rc_values["r"] * rc_values["c"]
    assert np.allclose(np.abs(ac["V(out)"]), rc_gain(frequency, rc), rtol=1e-9)
    phase = np.angle(ac["v(out)"])
    assert np.allclose(phase, -np.arctan(2 * np.pi * frequency * rc), atol=1e-9)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_noise_matches_resistor(rawfiles, rc_values, form):
    noise = read_plot(rawfiles[form], "noise spectral")
    density = math.sqrt(4 * BOLTZMANN * TEMP_K * rc_values["r"])
    rc = rc_values["r"] * rc_values["c"]
    assert np.allclose(noise["onoise_spectrum"], density * rc_gain(noise.axis, rc), rtol=1e-3)
    assert np.allclose(noise["inoise_spectrum"], density, rtol=1e-3)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient_matches_rc(rawfiles, rc_values, form):
    tran = read_plot(rawfiles[form], "transient")
    time = tran.axis
    assert np.all(np.diff(time) > 0)
    assert time[0] == 0 and time[-1] == pytest.approx(40e-9)

    # pulse source edges and the RC response to its first ramp
    assert measure.period(time, tran["v(in)"], 0.5) == pytest.approx(10e-9, rel=1e-6)
    assert measure.duty_cycle(time, tran["v(in)"], 0.5) == pytest.approx(0.41, rel=1e-6)
    rc, start, ramp = rc_values["r"] * rc_values["c"], 1e-9, 100e-12
    probe = (time > 1.5e-9) & (time < 5e-9)
    settled = time[probe] - start - ramp
    expected = 1 - rc / ramp * (np.exp(-settled / rc) - np.exp(-(settled + ramp) / rc))
    assert np.max(np.abs(tran["v(out)"][probe] - expected)) < 2e-3


def test_binary_and_ascii_agree(rawfiles):
    for binary, ascii in zip(read(rawfiles["binary"]), read(rawfiles["ascii"])):
        assert binary.vectors.keys() == ascii.vectors.keys()
        for name in binary.vectors:
            assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=0)


def test_write_command_file(rawfiles):
    plots = read(rawfiles["write"])
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    binary = read_plot(rawfiles["binary"], "transient")
    assert np.allclose(plots[0]["v(tran1.v(out))"], binary["v(out)"], rtol=1e-12)


def test_selection_errors(rawfiles):
    path = rawfiles["binary"]
    with pytest.raises(RawfileError, match="0 plots match 'dc'"):
        read_plot(path, "dc")
    with pytest.raises(RawfileError, match="4 plots in all"):
        read_plot(path)
    with pytest.raises(RawfileError, match="no vector 'v\\(nowhere\\)'"):
        read_plot(path, "transient")["v(nowhere)"]
    with pytest.raises(RawfileError, match="no scale"):
        read_plot(path, "integrated").axis


# ---------------------------------------------------------------------------
# Damaged binary files
# ---------------------------------------------------------------------------

TRAN = b"Transient Analysis"
WIDTH = 4

BINARY_DAMAGE = {
    "empty":           (lambda d: b"", "file is empty"),
    "header_cut":      (lambda d: d[:120], "header ends"),
    "last_byte_cut":   (lambda d: d[:-1], "file truncated"),
    "half_cut":        (lambda d: d[:len(d) // 2], "file truncated"),
    "points_garbled":  (lambda d: edit_header(d, TRAN, rb"No\. Points:\s*\d+", b"No. Points: 2O32"),
                        "not a positive count"),
    "points_zero":     (lambda d: edit_header(d, TRAN, rb"No\. Points:\s*\d+", b"No. Points: 0"),
                        "not a positive count"),
    "points_plus_one": (lambda d: edit_header(d, TRAN, rb"No\. Points:\s*\d+",
                                              b"No. Points: %d" % (points(d, TRAN) + 1)),
                        "bytes follow"),
    "points_less_one": (lambda d: edit_header(d, TRAN, rb"No\. Points:\s*\d+",
                                              b"No. Points: %d" % (points(d, TRAN) - 1)),
                        "bytes follow"),
    "variables_more":  (lambda d: edit_header(d, TRAN, rb"No\. Variables: 4", b"No. Variables: 5"),
                        "declares 5 variables but lists 4"),
    "flags_missing":   (lambda d: edit_header(d, TRAN, rb"Flags: real\n", b""), "no 'Flags:'"),
    "flags_garbled":   (lambda d: edit_header(d, TRAN, rb"Flags: real", b"Flags: rael"),
                        "neither real nor complex"),
    "plotname_gone":   (lambda d: d.replace(b"Plotname: ", b"Plot: ", 1), "no 'Plotname:'"),
    "variable_line":   (lambda d: edit_header(d, TRAN, rb"\t2\tv\(out\)", b"\t2v(out)"),
                        "garbled variable line"),
    "header_bytes":    (lambda d: edit_header(d, TRAN, rb"Flags", b"Fl\xff\xfes"), "not text"),
    "other_simulator": (lambda d: d.replace(b"Command: ngspice", b"Command: LTspice", 1),
                        "not written by ngspice"),
    "not_rawfile":     (lambda d: b"* just a netlist\nr1 a b 1k\n", "garbled header line"),
    "trailing_bytes":  (lambda d: d + b"\x00" * 24, "bytes follow"),
    "nan_value":       (lambda d: poke_double(d, TRAN, 100, 2, WIDTH, float("nan")),
                        "'v\\(out\\)' is not finite at point 100"),
    "inf_time":        (lambda d: poke_double(d, TRAN, 50, 0, WIDTH, float("inf")),
                        "'time' is not finite at point 50"),
    "time_swapped":    (lambda d: swap_times(d, TRAN, 100, WIDTH), "time is not increasing at point"),
}


@pytest.mark.parametrize("case", sorted(BINARY_DAMAGE))
def test_damaged_binary_fails(rawfiles, tmp_path, case):
    damage, message = BINARY_DAMAGE[case]
    path = tmp_path / f"{case}.raw"
    path.write_bytes(damage(rawfiles["binary"].read_bytes()))
    with pytest.raises(RawfileError, match=message) as caught:
        read(path)
    assert str(path) in str(caught.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawfileError, match="cannot read") as caught:
        read(path)
    assert str(path) in str(caught.value)


# ---------------------------------------------------------------------------
# Damaged ascii files
# ---------------------------------------------------------------------------

def drop_point(data, plotname, point):
    """Remove one point (its index line and value lines) from an ascii plot."""
    start, end = header_span(data, plotname)
    first = re.compile(rb"^%d\t[^\n]*\n" % point, re.MULTILINE).search(data, end)
    after = re.compile(rb"^%d\t" % (point + 1), re.MULTILINE).search(data, first.end())
    return data[:first.start()] + data[after.start():]


def replace_in_data(data, plotname, occurrence, new):
    """Replace the value on the nth value line of a plot's data."""
    _, end = header_span(data, plotname)
    lines = list(re.compile(rb"^\t[^\n]+$", re.MULTILINE).finditer(data, end))
    line = lines[occurrence]
    return data[:line.start()] + b"\t" + new + data[line.end():]


ASCII_DAMAGE = {
    "cut_mid_point":   (lambda d: d[:d.rindex(b"\n", 0, len(d) - 1) + 1], "file truncated"),
    "cut_mid_plot":    (lambda d: d[:d.index(b"\n", header_span(d, TRAN)[1] + 4000) + 1],
                        "file truncated"),
    "garbled_value":   (lambda d: replace_in_data(d, TRAN, 10, b"1.0000x0e-01"), "garbled value"),
    "missing_point":   (lambda d: drop_point(d, TRAN, 7), "expected point 7"),
    "nan_value":       (lambda d: replace_in_data(d, TRAN, 30, b"nan"), "is not finite"),
    "real_in_complex": (lambda d: replace_in_data(d, b"AC Analysis", 3, b"1.0e-01"),
                        "not a complex pair"),
    "extra_value":     (lambda d: replace_in_data(d, TRAN, 5, b"1.0 2.0"), "point 1 has 3 of 4 values"),
}


@pytest.mark.parametrize("case", sorted(ASCII_DAMAGE))
def test_damaged_ascii_fails(rawfiles, tmp_path, case):
    damage, message = ASCII_DAMAGE[case]
    path = tmp_path / f"{case}.raw"
    path.write_bytes(damage(rawfiles["ascii"].read_bytes()))
    with pytest.raises(RawfileError, match=message) as caught:
        read(path)
    assert str(path) in str(caught.value)
