# ---------------------------------------------------------------------------
# rawfile.py    strict reader for ngspice rawfiles
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")
NO_SCALE = ("integrated noise", "operating point", "transfer function")


class RawfileError(ValueError):
    pass


@dataclass
class Plot:
    path: Path
    name: str
    scale: str | None
    vectors: dict = field(default_factory=dict)
    is_complex: bool = False

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawfileError(f"{self.path}: plot '{self.name}' has no vector '{name}' "
                               f"(has {', '.join(self.vectors)})") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __len__(self):
        return len(next(iter(self.vectors.values())))

    @property
    def axis(self):
        if self.scale is None:
            raise RawfileError(f"{self.path}: plot '{self.name}' has no scale vector")
        return self.vectors[self.scale]


# ---------------------------------------------------------------------------
# Structure scan
# ---------------------------------------------------------------------------

@dataclass
class _Layout:
    name: str
    complex: bool
    variables: list
    points: int
    form: str = "binary"
    offset: int = 0
    values: list | None = None


def _fail(path, plot_number, message):
    where = f"{path}" if plot_number is None else f"{path}, plot {plot_number + 1}"
    raise RawfileError(f"{where}: {message}")


def _read_header(data, offset, path, number):
    """Header lines of one plot, up to and including Binary: or Values:."""
    fields = {}
    variables = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            _fail(path, number, "header ends before its Binary: or Values: line (file truncated)")
        try:
            line = data[offset:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            _fail(path, number, f"header line at byte {offset} is not text (garbled header)")
        offset = end + 1

        if variables is not None and line.startswith(("\t", " ")) and line.strip():
            variables.append(line)
            continue
        if line in ("Binary:", "Values:"):
            return fields, variables or [], line[:-1].lower(), offset
        key, colon, value = line.partition(":")
        if not colon:
            _fail(path, number, f"garbled header line {line[:60]!r}")
        if key == "Variables":
            variables = []
        else:
            fields[key.strip()] = value.strip()


def _parse_layout(fields, variable_lines, path, number):
    for key in REQUIRED:
        if key not in fields:
            _fail(path, number, f"header has no '{key}:' line")
    command = fields.get("Command", "ngspice")
    if "ngspice" not in command.lower():
        _fail(path, number, f"not written by ngspice (Command: {command})")

    counts = {}
    for key in ("No. Variables", "No. Points"):
        text = fields[key]
        if not text.isdigit() or int(text) == 0:
            _fail(path, number, f"'{key}: {text}' is not a positive count")
        counts[key] = int(text)

    flags = fields["Flags"].lower().split()
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1:
        _fail(path, number, f"flags '{fields['Flags']}' name neither real nor complex")

    names = []
    for position, line in enumerate(variable_lines):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(position):
            _fail(path, number, f"garbled variable line {line.strip()!r}")
        names.append(parts[1])
    if len(names) != counts["No. Variables"]:
        _fail(path, number, f"header declares {counts['No. Variables']} variables "
                            f"but lists {len(names)}")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        _fail(path, number, "variable names repeat")
    return _Layout(fields["Plotname"], kinds[0] == "complex", names, counts["No. Points"])


def _read_values(data, offset, layout, path, number):
    """Parse an ascii data section point by point; returns (columns, end offset)."""
    width = len(layout.variables)
    tokens = []
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            end = len(data)
        line = data[offset:end]
        if line.startswith((b"Title:", b"Plotname:")):
            break
        offset = end + 1
        fields = line.split()
        if not fields:
            continue

        if len(fields) == 2:
            point = len(tokens) // width
            if len(tokens) % width:
                _fail(path, number, f"point {point} has {len(tokens) % width} of {width} values")
            if fields[0] != str(point).encode():
                _fail(path, number, f"expected point {point}, found {line[:60]!r}")
        elif len(fields) != 1 or len(tokens) % width == 0:
            _fail(path, number, f"garbled data line {line[:60]!r}")
        tokens.append(fields[-1])

    if len(tokens) % width:
        _fail(path, number, f"last point has {len(tokens) % width} of {width} values (file truncated)")
    found = len(tokens) // width
    if found < layout.points:
        _fail(path, number, f"data holds {found} of {layout.points} points (file truncated)")
    if found > layout.points:
        _fail(path, number, f"data holds {found} points, the header declares {layout.points}")

    try:
        if layout.complex:
            pairs = [token.split(b",") for token in tokens]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("a value is not a complex pair")
            numbers = np.array(pairs, dtype=float)
            table = (numbers[:, 0] + 1j * numbers[:, 1]).reshape(layout.points, width)
        else:
            table = np.array(tokens, dtype=float).reshape(layout.points, width)
    except ValueError as exc:
        _fail(path, number, f"garbled value in the data ({exc})")
    return [table[:, column].copy() for column in range(width)], min(offset, len(data))


def _read_binary(data, offset, layout):
    dtype = "<c16" if layout.complex else "<f8"
    table = np.frombuffer(data, dtype=dtype, count=layout.points * len(layout.variables), offset=offset)
    return [column.copy() for column in table.reshape(layout.points, -1).T]


def _scan(path, data):
    layouts = []
    offset = 0
    while offset < len(data):
        number = len(layouts)
        fields, variables, form, offset = _read_header(data, offset, path, number)
        layout = _parse_layout(fields, variables, path, number)
        layout.form, layout.offset = form, offset

        if form == "binary":
            size = layout.points * len(layout.variables) * (16 if layout.complex else 8)
            present = len(data) - offset
            if present < size:
                _fail(path, number, f"binary data holds {present} bytes, the header needs {size} "
                                    "(file truncated)")
            offset += size
            rest = data[offset:offset + 6]
            if rest and rest != b"Title:":
                _fail(path, number, f"{len(data) - offset} bytes follow the declared data "
                                    "and do not start a plot (wrong point count or garbled file)")
        else:
            layout.values, offset = _read_values(data, offset, layout, path, number)
        layouts.append(layout)
    if not layouts:
        _fail(path, None, "file is empty")
    return layouts


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def _plot(path, number, columns, layout):
    vectors = {}
    for name, values in zip(layout.variables, columns):
        values = np.asarray(values)
        if len(values) != layout.points:
            _fail(path, number, f"vector '{name}' has {len(values)} points, "
                                f"the header declares {layout.points}")
        if not np.all(np.isfinite(values)):
            bad = int(np.flatnonzero(~np.isfinite(values))[0])
            _fail(path, number, f"vector '{name}' is not finite at point {bad}")
        vectors[name.lower()] = values

    # ngspice leaves the imaginary half of a complex scale unset, so keep its real part only.
    scale = None if layout.name.lower() in NO_SCALE else layout.variables[0].lower()
    if scale is not None and np.iscomplexobj(vectors[scale]):
        vectors[scale] = vectors[scale].real.copy()
    if scale in ("time", "frequency") and len(vectors[scale]) > 1:
        steps = np.diff(vectors[scale])
        if np.any(steps <= 0):
            bad = int(np.flatnonzero(steps <= 0)[0])
            _fail(path, number, f"{scale} is not increasing at point {bad + 1} "
                                f"({vectors[scale][bad]:.6g} then {vectors[scale][bad + 1]:.6g})")
    return Plot(path, layout.name, scale, vectors, layout.complex)


def _spicelib_columns(path, layouts):
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as exc:
        raise RawfileError(f"{path}: spicelib cannot read it ({type(exc).__name__}: {exc})") from None
    if len(raw.plots) != len(layouts):
        _fail(path, None, f"spicelib finds {len(raw.plots)} plots, the headers declare {len(layouts)}")

    columns = []
    for number, (plot_data, layout) in enumerate(zip(raw.plots, layouts)):
        if plot_data.get_plot_name() != layout.name or plot_data.get_len() != layout.points:
            _fail(path, number, f"spicelib reads plot '{plot_data.get_plot_name()}' with "
                                f"{plot_data.get_len()} points, the header declares "
                                f"'{layout.name}' with {layout.points}")
        try:
            columns.append([np.array(plot_data.get_wave(index)) for index in range(len(layout.variables))])
        except Exception as exc:
            _fail(path, number, f"data unreadable ({type(exc).__name__}: {exc})")
    return columns


def read(path):
    """Every plot of an ngspice rawfile, in file order, checked against its header."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise RawfileError(f"{path}: cannot read ({exc.strerror})") from None
    layouts = _scan(path, data)

    # spicelib loops forever on an ascii plot followed directly by another plot
    # (the form ngspice -r writes), so ascii files are parsed here instead.
    if all(layout.form == "binary" for layout in layouts):
        columns = _spicelib_columns(path, layouts)
    else:
        columns = [layout.values if layout.form == "values" else _read_binary(data, layout.offset, layout)
                   for layout in layouts]
    return [_plot(path, number, plot_columns, layout)
            for number, (plot_columns, layout) in enumerate(zip(columns, layouts))]


def read_plot(path, kind=None):
    """The one plot whose name starts with kind (any case), e.g. 'transient' or 'ac'."""
    plots = read(path)
    if kind is None:
        chosen = plots
    else:
        chosen = [plot for plot in plots if plot.name.lower().startswith(kind.lower())]
    if len(chosen) != 1:
        names = ", ".join(plot.name for plot in plots)
        wanted = "plots in all" if kind is None else f"plots match '{kind}'"
        raise RawfileError(f"{path}: {len(chosen)} {wanted}, one is needed (file holds {names})")
    return chosen[0]
