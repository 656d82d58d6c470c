# =============================================================================
# raw.py                  ngspice ASCII raw file reader
# =============================================================================

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def _number(text, complex_values):
    if complex_values:
        real, imag = text.split(",")
        return complex(float(real), float(imag))
    return float(text)


def read(path):
    """Return {plot name: {vector name: array}} for every plot in the file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    content = path.read_bytes()
    if b"\nBinary:\n" in content:
        return _read_binary(path, content)
    try:
        lines = content.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: not an ASCII raw file") from None
    plots = {}
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise RawError(f"{path}:{index + 1}: expected a Title line")
            index += 1
            continue
        header = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            flags = header["Flags"]
            name = header["Plotname"]
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header incomplete ({error})") from None
        complex_values = "complex" in flags
        index += 1
        names = []
        for _ in range(count):
            fields = lines[index].split("\t")
            if len(fields) < 3:
                raise RawError(f"{path}:{index + 1}: bad variable line")
            names.append(fields[2])
            index += 1
        if lines[index].strip() != "Values:":
            raise RawError(f"{path}:{index + 1}: expected Values:")
        index += 1
        data = np.zeros((points, count), dtype=complex if complex_values else float)
        for point in range(points):
            while index < len(lines) and not lines[index].strip():
                index += 1
            try:
                first = lines[index].split()
                if int(first[0]) != point:
                    raise RawError(f"{path}:{index + 1}: point {first[0]} out of order")
                data[point, 0] = _number(first[1], complex_values)
                for column in range(1, count):
                    data[point, column] = _number(lines[index + column].strip(), complex_values)
            except (IndexError, ValueError) as error:
                raise RawError(f"{path}:{index + 1}: garbled value ({error})") from None
            index += count
        plots[name] = {vector: data[:, column] for column, vector in enumerate(names)}
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _read_binary(path, content):
    plots = {}
    offset = 0
    while offset < len(content):
        marker = content.find(b"\nBinary:\n", offset)
        if marker < 0:
            raise RawError(f"{path}: header without Binary section")
        header_lines = content[offset:marker].decode("ascii", errors="replace").splitlines()
        header = {}
        names = []
        in_variables = False
        for line in header_lines:
            if line.startswith("Variables:"):
                in_variables = True
                continue
            if in_variables:
                fields = line.split("\t")
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {line!r}")
                names.append(fields[2])
            else:
                key, _, value = line.partition(":")
                header[key.strip()] = value.strip()
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            complex_values = "complex" in header["Flags"]
            name = header["Plotname"]
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header incomplete ({error})") from None
        if len(names) != count:
            raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
        start = marker + len("\nBinary:\n")
        dtype = np.complex128 if complex_values else np.float64
        size = np.dtype(dtype).itemsize * count * points
        if start + size > len(content):
            raise RawError(f"{path}: binary data cut short")
        data = np.frombuffer(content[start:start + size], dtype=dtype).reshape(points, count)
        plots[name] = {vector: data[:, column].copy() for column, vector in enumerate(names)}
        offset = start + size
    return plots


def single(path):
    """The one plot of a file that must hold exactly one."""
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots, expected one")
    return next(iter(plots.values()))


def vector(plot, name):
    for key, values in plot.items():
        if key.lower() == name.lower():
            return values
    raise RawError(f"vector {name} missing (have {', '.join(plot)})")
