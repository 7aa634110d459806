#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.linearity import linearity  # noqa: E402
from measure.records import RecordError, read_code_lines, read_ramp, read_text  # noqa: E402
from measure.spectrum import sfdr_dbc, sndr_db  # noqa: E402

LSB_V = 0.075
RAMP_STEP_LSB = 0.01
RAMP_END_LSB = 4.5
TRIM_RANGE = (-16, 15)
COMPARATORS = 7

# record, conversions, signal bin
NYQUIST = ("nyquist.txt", 256, 127)
NYQUIST_1G25 = ("nyquist_1g25.txt", 256, 127)
SINE_117 = ("sine_117.txt", 128, 15)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def read_calibration(path):
    lines = read_text(path).rstrip("\n").split("\n")
    if len(lines) != 2:
        raise RecordError(f"{path}: expected 2 lines (cal_cycles, trims), found {len(lines)}")

    fields = lines[0].split()
    if len(fields) != 2 or fields[0] != "cal_cycles" or not fields[1].isdigit():
        raise RecordError(f"{path}:1: expected 'cal_cycles N', found {lines[0].strip()!r}")
    cycles = int(fields[1])

    fields = lines[1].split()
    if len(fields) != COMPARATORS + 1 or fields[0] != "trims":
        raise RecordError(f"{path}:2: expected 'trims' and {COMPARATORS} codes, found {lines[1].strip()!r}")
    try:
        trims = [int(field) for field in fields[1:]]
    except ValueError:
        raise RecordError(f"{path}:2: a trim code is not an integer: {lines[1].strip()!r}") from None
    low, high = TRIM_RANGE
    for comparator, trim in enumerate(trims, start=1):
        if not low <= trim <= high:
            raise RecordError(f"{path}:2: trim {trim} of comparator {comparator} is outside {low}..{high}")
    return cycles, trims


def ramp_figures(path):
    inputs, codes = read_ramp(path)

    # step and span of the record
    step = (inputs[-1] - inputs[0]) / max(inputs.size - 1, 1) / LSB_V
    if abs(step - RAMP_STEP_LSB) > 0.02 * RAMP_STEP_LSB:
        raise RecordError(f"{path}: ramp step {step:.5f} LSB, expected {RAMP_STEP_LSB} LSB")
    reach = RAMP_END_LSB * LSB_V - 0.5 * RAMP_STEP_LSB * LSB_V
    if inputs[0] > -reach or inputs[-1] < reach:
        raise RecordError(f"{path}: ramp from {inputs[0]:.6g} V to {inputs[-1]:.6g} V does not cover "
                          f"+-{RAMP_END_LSB} LSB")
    try:
        result = linearity(inputs, codes)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    return result.worst_dnl, result.worst_inl


def spectrum_figures(folder, record, with_sfdr=False):
    name, points, signal_bin = record
    codes = read_code_lines(folder / name, points)
    try:
        sndr = sndr_db(codes, signal_bin)
        sfdr = sfdr_dbc(codes, signal_bin) if with_sfdr else None
    except ValueError as error:
        raise RecordError(f"{folder / name}: {error}") from None
    return sndr, sfdr


def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such folder")

    cycles, _ = read_calibration(folder / "calibration.txt")
    sndr, sfdr = spectrum_figures(folder, NYQUIST, with_sfdr=True)
    sndr_1g25, _ = spectrum_figures(folder, NYQUIST_1G25)
    dnl, inl = ramp_figures(folder / "ramp_calibrated.txt")
    dnl_raw, inl_raw = ramp_figures(folder / "ramp_raw.txt")
    sndr_117, _ = spectrum_figures(folder, SINE_117)

    values = {"sndr_db": sndr, "sfdr_dbc": sfdr, "sndr_1g25_db": sndr_1g25, "dnl_lsb": dnl, "inl_lsb": inl,
              "dnl_raw_lsb": dnl_raw, "inl_raw_lsb": inl_raw, "sndr_117_db": sndr_117}
    for name, value in values.items():
        if not np.isfinite(value):
            raise RecordError(f"{folder}: {name} is {value}")
    return cycles, values


def main(argv=None):
    parser = Parser(description="figures of one model run folder")
    parser.add_argument("folder", nargs="?", help="model run folder, $SIGNOFF_DIR/model if not given")

    try:
        args = parser.parse_args(argv)
        folder = args.folder
        if folder is None:
            run_dir = os.environ.get("SIGNOFF_DIR")
            if not run_dir:
                raise ValueError("no folder given and SIGNOFF_DIR is not set")
            folder = Path(run_dir) / "model"
        cycles, values = figures(folder)
    except ValueError as error:
        print(f"model_post: {error}", file=sys.stderr)
        return 1

    print(f"cal_cycles = {cycles}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
