# ==============================================================================
# rawfile.py    reader for ngspice binary raw files
# ==============================================================================

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path) -> dict[str, np.ndarray]:
    """Return every vector of a real-valued binary raw file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no 'Binary:' section, so not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks a readable variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawFileError(f"{path}: header names {len(names)} variables but counts {count}")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawFileError(f"{path}: {len(body)} data bytes where {expected} are needed")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds a value that is not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
