import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
CODE = re.compile(r"\d+")
BIT_TOLERANCE = 0.1  # share of the supply a bit may sit away from its rail
BITS = 3


class RecordError(ValueError):
    pass


def read_text(path):
    path = Path(path)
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
    return text


def read_codes(path):
    path = Path(path)
    text = read_text(path)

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


def parse_code(field, where):
    if not CODE.fullmatch(field):
        raise RecordError(f"{where}: {field!r} is not a code")
    code = int(field)
    if not 0 <= code < 1 << BITS:
        raise RecordError(f"{where}: code {code} is outside 0..{(1 << BITS) - 1}")
    return code


def read_code_lines(path, points):
    # One output code a line, in conversion order
    path = Path(path)
    codes = []
    for number, line in enumerate(read_text(path).rstrip("\n").split("\n"), start=1):
        fields = line.split()
        if len(fields) != 1:
            raise RecordError(f"{path}:{number}: expected one code, found {len(fields)} fields")
        codes.append(parse_code(fields[0], f"{path}:{number}"))
    if len(codes) != points:
        raise RecordError(f"{path}: {len(codes)} conversions, expected {points}")
    return np.array(codes, dtype=int)


def read_ramp(path):
    # Lines of input voltage and code, in ramp order
    path = Path(path)
    inputs = []
    codes = []
    for number, line in enumerate(read_text(path).rstrip("\n").split("\n"), start=1):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{where}: expected 2 columns (input_v, code), found {len(fields)}")
        if not NUMBER.fullmatch(fields[0]):
            raise RecordError(f"{where}: {fields[0]!r} is not a number")
        value = float(fields[0])
        if not np.isfinite(value):
            raise RecordError(f"{where}: number out of range")
        inputs.append(value)
        codes.append(parse_code(fields[1], where))
    return np.array(inputs), np.array(codes, dtype=int)
