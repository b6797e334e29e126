"""Reader for ngspice raw files (binary or ascii, real transient data)."""

import re

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name (lower case): numpy array} from an ngspice raw file."""
    with open(path, "rb") as f:
        blob = f.read()
    header = {}
    names = []
    pos = 0
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = blob[pos:end].decode("ascii", "replace").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables declared")
            for _ in range(count):
                end = blob.find(b"\n", pos)
                fields = blob[pos:end].decode("ascii", "replace").split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", ""):
        raise RawError(f"{path}: complex data is not transient data")
    points = int(header.get("no. points", "-1"))
    if points < 1:
        raise RawError(f"{path}: no points")
    count = len(names)

    if kind == "Binary":
        data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=pos) if len(blob) - pos >= 8 * points * count else None
        if data is None:
            raise RawError(f"{path}: {len(blob) - pos} bytes of data, {8 * points * count} expected")
        table = data.reshape(points, count)
    else:
        values = blob[pos:].decode("ascii", "replace").split()
        numbers = []
        for token in values:
            try:
                numbers.append(float(token.split(",")[0]))
            except ValueError:
                raise RawError(f"{path}: garbled value {token!r}")
        expected = points * (count + 1)
        if len(numbers) != expected:
            raise RawError(f"{path}: {len(numbers)} values, {expected} expected")
        table = np.array(numbers).reshape(points, count + 1)[:, 1:]

    vectors = {name: table[:, i].copy() for i, name in enumerate(names)}
    # ngspice writes a let vector as v(name) or i(name); the bare name is added where it is free
    for name in list(vectors):
        match = re.fullmatch(r"[vi]\((.+)\)", name)
        if match and match.group(1) not in vectors:
            vectors[match.group(1)] = vectors[name]
    time = vectors.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: no rising time vector")
    return vectors
