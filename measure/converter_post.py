#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.records import read_code_lines, read_codes  # noqa: E402
from measure.spectrum import missing_codes, sndr_db  # noqa: E402


class Parser(argparse.ArgumentParser):
    # Raise instead of printing usage, so a bad option still gives one line on stderr
    def error(self, message):
        raise ValueError(message)


def main(argv=None):
    parser = Parser(description="SNDR and missing codes of the whole-converter run in $SIGNOFF_DIR")
    parser.add_argument("--points", type=int, default=128, help="conversions the record must hold")
    parser.add_argument("--cycles", type=int, default=15, help="input cycles in the record")
    parser.add_argument("--model", help="model run folder whose sine_117.txt the transistors are compared with")

    try:
        args = parser.parse_args(argv)
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise ValueError("SIGNOFF_DIR is not set")
        record = Path(run_dir) / "codes.txt"
        _, codes = read_codes(record)
        if codes.size != args.points:
            raise ValueError(f"{record}: {codes.size} conversions, expected {args.points}")
        sndr = sndr_db(codes, args.cycles)
        missing = missing_codes(codes)
        if args.model is not None:
            model_codes = read_code_lines(Path(args.model) / "sine_117.txt", args.points)
            gap = abs(sndr_db(model_codes, args.cycles) - sndr)
    except ValueError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"missing_codes = {missing}")
    if args.model is not None:
        print(f"model_gap_db = {gap:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
