#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.plotting import Parser, new_figure, render, run  # noqa: E402
from measure.records import read_code_lines, read_codes  # noqa: E402
from measure.spectrum import FULL_SCALE_POWER, power_spectrum, sndr_db  # noqa: E402

SAMPLE_RATE_HZ = 1e9
FLOOR_DBFS = -120.0


def spectrum_lines(codes, rate_hz=SAMPLE_RATE_HZ):
    # Bin k of an N-point record lies at k fs / N; power is already a mean square, so 10 log
    power = power_spectrum(codes)[1:]
    level = 10 * np.log10(np.maximum(power / FULL_SCALE_POWER, 10 ** (FLOOR_DBFS / 10)))
    bins = np.arange(1, power.size + 1)
    frequency = bins * rate_hz / len(codes) / 1e6
    return bins, frequency, level


def draw(codes, cycles, label="", rate_hz=SAMPLE_RATE_HZ):
    sndr = sndr_db(codes, cycles)
    bins, frequency, level = spectrum_lines(codes, rate_hz)

    # Empty bins sit at the -120 dBFS floor, so the axis stops at -85 dBFS to keep the spurs readable
    bottom = max(min(level.min(), -60.0), -80.0) - 5
    level = np.maximum(level, bottom)

    figure, axes = new_figure()
    spurs = bins != cycles
    axes.vlines(frequency[spurs], bottom, level[spurs], color="tab:blue", linewidth=1.2, label="noise and distortion")
    axes.vlines(frequency[~spurs], bottom, level[~spurs], color="tab:red", linewidth=2.0, label=f"signal, bin {cycles}")
    axes.set_ylim(bottom, 5)
    axes.set_xlim(0, rate_hz / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    heading = f"{len(codes)} points at {rate_hz / 1e9:g} GS/s, {frequency[cycles - 1]:.8g} MHz in, SNDR {sndr:.2f} dB"
    axes.set_title(f"{label}\n{heading}" if label else heading, fontsize=10)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, alpha=0.3)
    return render(figure)


def make(args):
    # converter records hold the code bits a line, model records one code a line
    if args.format == "model":
        codes = read_code_lines(args.codes, args.points)
    else:
        _, codes = read_codes(args.codes)
        if codes.size != args.points:
            raise ValueError(f"{args.codes}: {codes.size} conversions, expected {args.points}")
    if not args.rate_ghz > 0:
        raise ValueError(f"sample rate {args.rate_ghz} GS/s is not positive")
    return draw(codes, args.cycles, args.label, args.rate_ghz * 1e9)


def main(argv=None):
    parser = Parser(description="output spectrum of a converter or model record as a PNG")
    parser.add_argument("codes", help="codes.txt of a converter run, or a code record of a model run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--cycles", type=int, default=15, help="input cycles in the record")
    parser.add_argument("--points", type=int, default=128, help="conversions the record must hold")
    parser.add_argument("--format", choices=["converter", "model"], default="converter")
    parser.add_argument("--rate-ghz", type=float, default=1.0, help="sample rate of the record")
    parser.add_argument("--label", default="", help="what made the record, for the title")
    return run("plot_spectrum", parser, make, argv)


if __name__ == "__main__":
    sys.exit(main())
