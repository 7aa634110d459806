#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.linearity import ramp_linearity  # noqa: E402
from measure.plotting import Parser, new_figure, render, run  # noqa: E402

RECORDS = (("before calibration", "ramp_raw.txt", "tab:gray", "s"),
           ("after calibration", "ramp_calibrated.txt", "tab:blue", "o"))


def draw(results, label=""):
    # results: legend text and Linearity, in drawing order
    figure, (upper, lower) = new_figure(rows=2)
    for (name, result), (_, _, colour, marker) in zip(results, RECORDS):
        upper.plot(np.arange(1, result.dnl.size + 1), result.dnl, color=colour, marker=marker,
                   label=f"{name}, worst {result.worst_dnl:.3f}")
        lower.plot(np.arange(1, result.inl.size + 1), result.inl, color=colour, marker=marker,
                   label=f"{name}, worst {result.worst_inl:.3f}")

    for axes, name in ((upper, "DNL (LSB)"), (lower, "INL (LSB)")):
        axes.axhline(0, color="black", linewidth=0.6)
        axes.set_ylabel(name)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="best")
    lower.set_xlabel("code (INL at its lower transition)")
    lower.set_xticks(range(1, 8))
    upper.set_title(f"{label}\nramp in 0.01 LSB steps, endpoint line" if label else
                    "ramp in 0.01 LSB steps, endpoint line", fontsize=10)
    return render(figure)


def make(args):
    folder = Path(args.folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    results = [(name, ramp_linearity(folder / record)) for name, record, _, _ in RECORDS]
    return draw(results, args.label)


def main(argv=None):
    parser = Parser(description="DNL and INL before and after calibration of a model run as a PNG")
    parser.add_argument("folder", help="model run folder holding ramp_raw.txt and ramp_calibrated.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="what made the records, for the title")
    return run("plot_linearity", parser, make, argv)


if __name__ == "__main__":
    sys.exit(main())
