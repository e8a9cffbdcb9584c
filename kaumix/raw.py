"""Reader of ngspice raw files (ASCII or binary, one plot): real data by read, complex (.ac) by read_complex."""

import numpy as np


class RawError(ValueError):
    """The file is missing, cut short or not an ngspice raw file."""


def read(path):
    """{lower-case vector name: numpy array} of the first plot in an ngspice raw file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    names, points, body, binary = _header(data, path)[:4]
    if binary:
        need = points * len(names) * 8
        if len(body) < need:
            raise RawError(f"{path}: binary data cut short ({len(body)} of {need} bytes)")
        table = np.frombuffer(body[:need], dtype="<f8").reshape(points, len(names))
    else:
        words = body.split()
        rows = []
        position = 0
        try:
            for point in range(points):
                if int(words[position]) != point:
                    raise RawError(f"{path}: point {point} is numbered {words[position]!r}")
                rows.append([float(word) for word in words[position + 1:position + 1 + len(names)]])
                position += 1 + len(names)
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: ASCII data unreadable at point {len(rows)}: {error}") from None
        if any(len(row) != len(names) for row in rows):
            raise RawError(f"{path}: ASCII data cut short")
        table = np.array(rows, dtype=float).reshape(points, len(names))
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_complex(path):
    """{lower-case vector name: complex numpy array} of the first plot of a complex (.ac) raw file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    names, points, body, binary, complex_data = _header(data, path, allow_complex=True)
    if not complex_data:
        raise RawError(f"{path}: real data: read it with read")
    if binary:
        need = points * len(names) * 16
        if len(body) < need:
            raise RawError(f"{path}: binary data cut short ({len(body)} of {need} bytes)")
        pairs = np.frombuffer(body[:need], dtype="<f8").reshape(points, len(names), 2)
        table = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        words = body.split()
        rows = []
        position = 0
        try:
            for point in range(points):
                if int(words[position]) != point:
                    raise RawError(f"{path}: point {point} is numbered {words[position]!r}")
                row = []
                for word in words[position + 1:position + 1 + len(names)]:
                    real, imag = word.split(b",")
                    row.append(complex(float(real), float(imag)))
                if len(row) != len(names):
                    raise RawError(f"{path}: ASCII data cut short")
                rows.append(row)
                position += 1 + len(names)
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: ASCII data unreadable at point {len(rows)}: {error}") from None
        table = np.array(rows, dtype=complex).reshape(points, len(names))
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _header(data, path, allow_complex=False):
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise RawError(f"{path}: no 'Values:' or 'Binary:' section: not an ngspice raw file")
    head = data[:at].decode("latin-1").split("\n")
    fields = {}
    variables = None
    names = []
    for number, line in enumerate(head):
        if variables is not None:
            if line.startswith(("\t", " ")) and line.strip():
                parts = line.split()
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            variables = number
    complex_data = "complex" in fields.get("flags", "")
    if complex_data and not allow_complex:
        raise RawError(f"{path}: complex data is not read here")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks 'No. Variables' or 'No. Points'") from None
    if count != len(names) or count == 0:
        raise RawError(f"{path}: header lists {len(names)} variables, says {count}")
    if points < 1:
        raise RawError(f"{path}: no points")
    return names, points, data[at + len(b"Binary:\n" if binary else b"Values:\n"):], binary, complex_data
