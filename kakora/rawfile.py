"""ngspice raw files, binary or ASCII, real data."""

from pathlib import Path

import numpy as np

from .table import WaveformError


def read(path):
    """Return {vector name in lower case: array} of the file's first plot."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    blob = path.read_bytes()
    header, names, points, flags, position = {}, [], None, "", 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: the header ends before the data")
        line = blob[position:end].decode(errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = blob.find(b"\n", position)
                words = blob[position:end].decode(errors="replace").split()
                position = end + 1
                if len(words) < 3:
                    raise WaveformError(f"{path}: a garbled variable line")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    try:
        points, count = int(header["no. points"]), int(header["no. variables"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: the header gives no point or variable count") from None
    if "complex" in header.get("flags", ""):
        raise WaveformError(f"{path}: complex data is not read here")
    if key == "binary":
        data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=position) if len(blob) >= position + 8 * points * count else None
        if data is None:
            raise WaveformError(f"{path}: the file ends before {points} points")
        data = data.reshape(points, count)
    else:
        words = blob[position:].decode(errors="replace").split()
        try:
            values = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError:
            raise WaveformError(f"{path}: a value that is not a number") from None
        if len(values) < points * count:
            raise WaveformError(f"{path}: the file ends before {points} points")
        data = np.array(values[: points * count]).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}
