import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
BIT_TOLERANCE = 0.1  # share of the supply a bit may sit away from its rail
BITS = 3


class RecordError(ValueError):
    pass


def read_codes(path):
    path = Path(path)

    # FILE
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read: {error.strerror}") from None
    if not text.strip():
        raise RecordError(f"{path}: empty record")

    # LINES
    # Each line holds the sampling time and the code bits, LSB first, as shares of the supply.
    # A bit away from both rails is unknown and fails the record, because summing levels
    # would read a half-level MSB as a valid lower code.
    times = []
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != BITS + 1:
            raise RecordError(f"{where}: expected {BITS + 1} columns (time, bit 0 to bit {BITS - 1}), found {len(fields)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise RecordError(f"{where}: {field!r} is not a number")
        values = [float(field) for field in fields]
        if not all(np.isfinite(values)):
            raise RecordError(f"{where}: number out of range")

        code = 0
        for position, level in enumerate(values[1:]):
            bit = round(level)
            if bit not in (0, 1) or abs(level - bit) > BIT_TOLERANCE:
                raise RecordError(f"{where}: bit {position} at {fields[position + 1]} of the supply is not within {BIT_TOLERANCE} of a rail")
            code += bit << position
        times.append(values[0])
        codes.append(code)

    # ORDER
    times = np.array(times)
    steps = np.flatnonzero(np.diff(times) <= 0)
    if steps.size:
        line = steps[0] + 2
        raise RecordError(f"{path}:{line}: time {times[line - 1]:.9e} does not follow {times[line - 2]:.9e}")

    return times, np.array(codes, dtype=int)
