#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.plotting import Parser, new_figure, render, run  # noqa: E402
from measure.records import RecordError, read_code_lines, read_text  # noqa: E402
from measure.spectrum import signal_index, sndr_db  # noqa: E402


def read_list(path, points):
    # Lines of signal bin and record path, the path relative to the list
    path = Path(path)
    entries = []
    for number, line in enumerate(read_text(path).rstrip("\n").split("\n"), start=1):
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit():
            raise RecordError(f"{path}:{number}: expected 'signal_bin record', found {line.strip()!r}")
        signal_bin = signal_index(int(fields[0]), points)
        entries.append((signal_bin, path.parent / fields[1]))
    bins = [signal_bin for signal_bin, _ in entries]
    if len(set(bins)) != len(bins):
        raise RecordError(f"{path}: a signal bin is listed twice")
    return sorted(entries)


def sndr_points(entries, points, rate_hz):
    frequency = np.array([signal_bin * rate_hz / points for signal_bin, _ in entries])
    sndr = []
    for signal_bin, record in entries:
        try:
            sndr.append(sndr_db(read_code_lines(record, points), signal_bin))
        except ValueError as error:
            raise ValueError(f"{record}: {error}") from None
    return frequency, np.array(sndr)


def draw(frequency, sndr, rate_hz, label=""):
    if frequency.size == 0 or frequency.size != sndr.size or not np.all(np.isfinite(sndr)):
        raise ValueError("no finite SNDR to plot")

    figure, axes = new_figure()
    axes.plot(frequency / 1e6, sndr, color="tab:blue", marker="o")
    axes.set_xlim(0, rate_hz / 2e6)
    axes.set_ylim(min(0.0, np.floor(sndr.min()) - 1), max(25.0, np.ceil(sndr.max()) + 1))
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    heading = f"full-scale sine at {rate_hz / 1e9:g} GS/s"
    axes.set_title(f"{label}\n{heading}" if label else heading, fontsize=10)
    axes.grid(True, alpha=0.3)
    return render(figure)


def make(args):
    if not args.rate_ghz > 0:
        raise ValueError(f"sample rate {args.rate_ghz} GS/s is not positive")
    rate_hz = args.rate_ghz * 1e9
    entries = read_list(args.records, args.points)
    frequency, sndr = sndr_points(entries, args.points, rate_hz)
    return draw(frequency, sndr, rate_hz, args.label)


def main(argv=None):
    parser = Parser(description="SNDR against input frequency from one code record a frequency, as a PNG")
    parser.add_argument("records", help="list of 'signal_bin record' lines, one record a frequency")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--points", type=int, default=256, help="conversions each record must hold")
    parser.add_argument("--rate-ghz", type=float, default=1.0, help="sample rate of the records")
    parser.add_argument("--label", required=True, help="what made the records, for the title")
    return run("plot_sndr_frequency", parser, make, argv)


if __name__ == "__main__":
    sys.exit(main())
