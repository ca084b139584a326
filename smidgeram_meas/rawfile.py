"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawFileError(ValueError):
    pass


def _header_value(line, key):
    return line[len(key):].strip()


def read_raw(path):
    """Return the plots of a raw file as a list of {'plotname', 'vectors'}.

    Vector names are lower case. Complex data keeps its imaginary part.
    """
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        # skip blank space between plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
        if position >= len(data):
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends early")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: unreadable header line at byte {position}") from error
    return line, end + 1


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(data, position, path)
        if line.startswith("Variables:"):
            break
        if ":" not in line:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip()] = value.strip()

    for required in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if required not in header:
            raise RawFileError(f"{path}: header lacks {required!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise RawFileError(f"{path}: bad variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: bad variable or point count")
    is_complex = "complex" in header["Flags"]

    # variable table
    for index in range(count):
        line, position = _read_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())

    line, position = _read_line(data, position, path)
    kind = line.strip()
    width = 2 if is_complex else 1

    if kind == "Binary:":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawFileError(
                f"{path}: truncated, {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    elif kind == "Values:":
        values, position = _read_ascii(data, position, path, points, count, is_complex)
    else:
        raise RawFileError(f"{path}: expected Binary: or Values:, found {kind!r}")

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    vectors = {name: np.array(values[:, index]) for index, name in enumerate(names)}
    return {"plotname": header["Plotname"], "vectors": vectors}, position


def _read_ascii(data, position, path, points, count, is_complex):
    dtype = complex if is_complex else float
    values = np.zeros((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            line, position = _read_line(data, position, path)
            while index == 0 and not line.strip():
                line, position = _read_line(data, position, path)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: bad data line {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: bad data line {line!r}")
                text = fields[0]
            try:
                if is_complex:
                    real, imaginary = text.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(text)
            except ValueError as error:
                raise RawFileError(f"{path}: bad number {text!r}") from error
    return values, position


def vector(plot, name):
    """One vector of a plot, by name, with a clear error when it is missing."""
    key = name.lower()
    if key not in plot["vectors"]:
        raise RawFileError(f"plot {plot['plotname']!r} has no vector {name!r}")
    return plot["vectors"][key]
