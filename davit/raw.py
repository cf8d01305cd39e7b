# ---------------------------------------------------------------------------
# raw.py    ngspice raw files of real vectors
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that cannot be read."""


def read_raw(path):
    """{vector name: values} of a real ngspice raw file, ASCII or binary."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in data:
            head, body = data.split(marker, 1)
            break
    else:
        raise RawError(f"{path} holds no values")
    lines = head.decode("latin-1").splitlines()
    fields = {}
    for line in lines:
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path} holds complex values")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise RawError(f"{path}: garbled header ({error})") from error

    if marker == b"Binary:\n":
        values = np.frombuffer(body, dtype="<f8")
        if values.size != count * points:
            raise RawError(f"{path}: {values.size} values where {count * points} were expected")
        table = values.reshape(points, count)
    else:
        words = body.decode("latin-1").split()
        table = np.empty((points, count))
        try:
            position = 0
            for point in range(points):
                if int(words[position]) != point:
                    raise ValueError(f"point {words[position]} where {point} was expected")
                position += 1
                for index in range(count):
                    table[point, index] = float(words[position].split(",")[0])
                    position += 1
        except (ValueError, IndexError) as error:
            raise RawError(f"{path}: garbled values ({error})") from error
        if position != len(words):
            raise RawError(f"{path}: {len(words) - position} values left over")
    return {name: table[:, index] for index, name in enumerate(names)}


def print_report(prefix, produce):
    """Print the lines that produce() returns and give 0, or print its RawError and give 1."""
    try:
        lines = produce()
    except RawError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
