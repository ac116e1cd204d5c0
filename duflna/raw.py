import os

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, complex_data, vectors):
        self.title = title
        self.name = name
        self.complex = complex_data
        self.vectors = vectors
        self.scale = next(iter(vectors))

    def __contains__(self, name):
        return name.lower() in (key.lower() for key in self.vectors)

    def __getitem__(self, name):
        for key, value in self.vectors.items():
            if key.lower() == name.lower():
                return value
        raise RawError(f"vector {name} not in plot '{self.name}' (has {', '.join(self.vectors)})")


def _line(data, position, path, part="header"):
    # every line ngspice writes ends in a newline, so a missing one means a cut file
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: {part} ends early")
    return data[position:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _header(data, position, path):
    fields = {}
    while True:
        text, position = _line(data, position, path)
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, key, position
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            names = []
            for index in range(count):
                text, position = _line(data, position, path)
                parts = text.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawError(f"{path}: bad variable line '{text.strip()}'")
                names.append(parts[1])
            fields["names"] = names
            continue
        if not value and key:
            raise RawError(f"{path}: unexpected header line '{text.strip()}'")
        fields[key] = value.strip()


def _binary(data, position, rows, columns, complex_data, path):
    width = 2 if complex_data else 1
    size = rows * columns * width * 8
    if len(data) - position < size:
        raise RawError(f"{path}: binary data truncated ({len(data) - position} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=rows * columns * width, offset=position)
    values = values.reshape(rows, columns * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, position + size


def _ascii(data, position, rows, columns, complex_data, path):
    values = np.empty((rows, columns), dtype=complex if complex_data else float)
    tokens = []
    row = 0
    while row < rows:
        if position >= len(data):
            raise RawError(f"{path}: ascii data truncated at point {row} of {rows}")
        text, position = _line(data, position, path, "ascii data")
        tokens.extend(text.split())
        if len(tokens) < columns + 1:
            continue
        if tokens[0] != str(row):
            raise RawError(f"{path}: point {row} is labelled '{tokens[0]}'")
        try:
            for column, token in enumerate(tokens[1:columns + 1]):
                if complex_data:
                    real, imag = token.split(",")
                    values[row, column] = complex(float(real), float(imag))
                else:
                    values[row, column] = float(token)
        except ValueError as error:
            raise RawError(f"{path}: bad value at point {row}: {error}") from None
        if len(tokens) > columns + 1:
            raise RawError(f"{path}: extra values at point {row}")
        tokens = []
        row += 1
    return values, position


def read_raw(path):
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        fields, kind, position = _header(data, position, path)
        try:
            columns = int(fields["no. variables"])
            rows = int(fields["no. points"])
            names = fields["names"]
            flags = fields["flags"].lower().split()
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: incomplete header ({error})") from None
        if columns < 1 or rows < 1 or len(names) != columns:
            raise RawError(f"{path}: plot '{fields.get('plotname')}' holds no data")
        if "complex" in flags:
            complex_data = True
        elif "real" in flags:
            complex_data = False
        else:
            raise RawError(f"{path}: unknown flags '{fields['flags']}'")

        read = _binary if kind == "binary" else _ascii
        values, position = read(data, position, rows, columns, complex_data, path)
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: plot '{fields.get('plotname')}' holds NaN or infinite values")
        vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
        if complex_data and not np.any(vectors[names[0]].imag):
            vectors[names[0]] = vectors[names[0]].real
        if np.isrealobj(vectors[names[0]]) and np.any(np.diff(vectors[names[0]]) < 0):
            raise RawError(f"{path}: scale '{names[0]}' is not monotonic")
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), complex_data, vectors))

        rest = data[position:].lstrip()
        if rest and not rest.startswith(b"Title:"):
            raise RawError(f"{path}: unreadable data after plot '{fields.get('plotname')}'")

    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_plot(path, name=None):
    plots = read_raw(path)
    if name is None:
        return plots[-1]
    for plot in plots:
        if plot.name.lower().startswith(name.lower()):
            return plot
    raise RawError(f"{path}: no plot named {name}")
