#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.records import read_codes  # noqa: E402
from measure.spectrum import FULL_SCALE_POWER, power_spectrum, sndr_db  # noqa: E402

SAMPLE_RATE_HZ = 1e9
FLOOR_DBFS = -120.0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def spectrum_lines(codes):
    # Bin k of an N-point record lies at k fs / N; power is already a mean square, so 10 log
    power = power_spectrum(codes)[1:]
    level = 10 * np.log10(np.maximum(power / FULL_SCALE_POWER, 10 ** (FLOOR_DBFS / 10)))
    bins = np.arange(1, power.size + 1)
    frequency = bins * SAMPLE_RATE_HZ / len(codes) / 1e6
    return bins, frequency, level


def draw(codes, cycles):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    sndr = sndr_db(codes, cycles)
    bins, frequency, level = spectrum_lines(codes)
    bottom = min(level.min(), -60.0) - 5

    # PLOT
    figure = Figure(figsize=(6, 3.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    spurs = bins != cycles
    axes.vlines(frequency[spurs], bottom, level[spurs], color="tab:blue", linewidth=1.2)
    axes.vlines(frequency[~spurs], bottom, level[~spurs], color="tab:red", linewidth=2.0)
    axes.set_ylim(bottom, 5)
    axes.set_xlim(0, SAMPLE_RATE_HZ / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{len(codes)} points, {frequency[cycles - 1]:.7g} MHz in, SNDR {sndr:.2f} dB")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()

    image = io.BytesIO()
    figure.savefig(image, format="png")
    return image.getvalue()


def main(argv=None):
    parser = Parser(description="output spectrum of a converter record as a PNG")
    parser.add_argument("codes", help="codes.txt of a converter run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--cycles", type=int, default=15, help="input cycles in the record")
    parser.add_argument("--points", type=int, default=128, help="conversions the record must hold")

    # Render in memory first so that a failure leaves no PNG behind
    try:
        args = parser.parse_args(argv)
        _, codes = read_codes(args.codes)
        if codes.size != args.points:
            raise ValueError(f"{args.codes}: {codes.size} conversions, expected {args.points}")
        image = draw(codes, args.cycles)
        Path(args.output).write_bytes(image)
    except (ValueError, OSError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
