#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.plotting import Parser, new_figure, render, run  # noqa: E402
from measure.records import NUMBER, RecordError, read_text  # noqa: E402

COMPARATORS = (1, 4, 7)
CODES = np.arange(-16, 16)
HEADER = ["Index"] + [f"th{k}" for k in COMPARATORS]
ROW = re.compile(rf"(\d+)\s+({NUMBER.pattern})\s+({NUMBER.pattern})\s+({NUMBER.pattern})")


def read_thresholds(path):
    # The trim bench prints th1, th4 and th7 of every code as one ngspice table, index 0 at
    # code -16. A page break repeats the title block, so those lines may sit among the rows.
    path = Path(path)
    lines = read_text(path).splitlines()
    starts = [number for number, line in enumerate(lines) if line.split() == HEADER]
    if not starts:
        raise RecordError(f"{path}: no table of {', '.join(HEADER[1:])}")

    rows = {}
    for number in range(starts[0] + 1, len(lines)):
        if len(rows) == CODES.size:
            break
        line = lines[number].strip().lstrip("\f")
        found = ROW.fullmatch(line)
        if found:
            index = int(found.group(1))
            if index in rows or index >= CODES.size:
                raise RecordError(f"{path}:{number + 1}: unexpected index {index}")
            rows[index] = [float(value) for value in found.groups()[1:]]
        elif not line or set(line) == {"-"} or line.split() == HEADER or line == "Constant values" \
                or line.startswith("constants "):
            continue
        else:
            raise RecordError(f"{path}:{number + 1}: garbled table line: {line!r}")
    if sorted(rows) != list(range(CODES.size)):
        raise RecordError(f"{path}: the table holds {len(rows)} of {CODES.size} codes")

    thresholds = np.array([rows[index] for index in range(CODES.size)]).T
    if not np.all(np.isfinite(thresholds)):
        raise RecordError(f"{path}: a threshold is not a finite number")
    return thresholds


def shifts_mv(thresholds):
    return 1000 * (thresholds - thresholds[:, CODES == 0])


def draw(shifts, label=""):
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (len(COMPARATORS), CODES.size) or not np.all(np.isfinite(shifts)):
        raise ValueError(f"expected {len(COMPARATORS)} finite rows of {CODES.size} shifts, got shape {shifts.shape}")

    figure, (upper, lower) = new_figure(rows=2)
    for comparator, row, marker in zip(COMPARATORS, shifts, "o^s"):
        steps = np.diff(row)
        upper.plot(CODES, row, marker=marker, markersize=3, linewidth=1,
                   label=f"comparator {comparator}, {row[0]:+.1f} to {row[-1]:+.1f} mV")
        lower.plot(CODES[1:], steps, marker=marker, markersize=3, linewidth=1,
                   label=f"comparator {comparator}, largest {np.abs(steps).max():.2f} mV")
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylabel("shift (mV)")
    lower.set_ylabel("step (mV)")
    lower.set_xlabel("trim code (step from the code below)")
    lower.set_xlim(CODES[0] - 1, CODES[-1] + 1)
    heading = "threshold shift against trim code"
    upper.set_title(f"{label}\n{heading}" if label else heading, fontsize=10)
    for axes in (upper, lower):
        axes.legend(fontsize=7, loc="best")
        axes.grid(True, alpha=0.3)
    return render(figure)


def make(args):
    return draw(shifts_mv(read_thresholds(args.log)), args.label)


def main(argv=None):
    parser = Parser(description="trim transfer of comparators 1, 4 and 7 from a trim bench log, as a PNG")
    parser.add_argument("log", help="run.log of a trim bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="what made the log, for the title")
    return run("plot_trim", parser, make, argv)


if __name__ == "__main__":
    sys.exit(main())
