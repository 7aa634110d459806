#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIGURATIONS = (("signoff/doovik.toml", "build/signoff/doovik"),
                  ("signoff/comparator.toml", "build/signoff/comparator"))
PENDING = "signoff/pending"
OUTPUT = "doc/datasheet_figures.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]

TRANSISTORS = "transistors, drawn slice"
SCHEMATIC = "schematic"
SLICE = "drawn slice"
MODEL = "model"
RTL = "RTL, Icarus"
FLOW = "OpenROAD flow"

# row: label, source
ROWS = {
    "function_tt": ("Wrong codes at typical", TRANSISTORS),
    "sndr_transistor": ("SNDR at 117 MHz with trims at mid-code", TRANSISTORS),
    "missing_codes": ("Missing codes at 117 MHz", TRANSISTORS),
    "power": ("Power at 1 GS/s", TRANSISTORS),
    "startup": ("Bias start-up time", SCHEMATIC),
    "bias_stability": ("Phase margin of the bias loop", SCHEMATIC),
    "settling": ("Buffer settling error 250 ps into hold", SCHEMATIC),
    "offset_sigma": ("Comparator offset sigma before trim", SLICE),
    "trim_range": ("Trim reach", SLICE),
    "trim_step": ("Largest trim step", SLICE),
    "sndr_nyquist": ("SNDR near Nyquist after calibration", MODEL),
    "dnl": ("DNL after calibration", MODEL),
    "inl": ("INL after calibration", MODEL),
    "dnl_before_cal": ("DNL before calibration", MODEL),
    "inl_before_cal": ("INL before calibration", MODEL),
    "cal_cycles": ("Calibration time in clock cycles", MODEL),
    "sfdr_nyquist": ("SFDR near Nyquist after calibration", MODEL),
    "sndr_1g25": ("SNDR near Nyquist at 1.25 GS/s", MODEL),
    "model_agreement": ("Model SNDR against transistors at 117 MHz", "model and transistors"),
    "logic_bench": ("Failed checks of the calibration bench", RTL),
    "reset_unknowns": ("Unknown outputs after reset", RTL),
    "flow_violations": ("Routing, DRC and antenna violations", FLOW),
    "setup_slack": ("Setup slack of the logic", FLOW),
    "hold_slack": ("Hold slack of the logic", FLOW),
    "cal_mux": ("Trim code gap between calibration and signal path", SLICE),
    "hysteresis": ("Comparator hysteresis", SLICE),
    "full_scale_memory": ("Comparator memory of full-scale samples", SLICE),
    "regeneration": ("Smallest overdrive resolved in time", SLICE),
    "slice_saturation": ("Saturation margin of the slice", SLICE),
    "trim_reach_mismatch": ("Trim reach with mismatch", SLICE),
    "trim_carry_mismatch": ("Trim carry step with mismatch", SLICE),
    "offset_mean": ("Comparator offset mean before trim", SLICE),
    "full_scale": ("Input-referred gain error of T/H and buffer at ±300 mV", SCHEMATIC),
    "buffer_saturation": ("Saturation margin of the buffer", SCHEMATIC),
    "dnl_nominal": ("DNL after calibration, nominal draws", MODEL),
    "slice_trim_step": ("Largest trim step of the slice alone", "drawn slice, own sign-off"),
}

# Rows without a limit have no side to be worst on, so they are given one here
UNBOUNDED_WORST = {"dnl_before_cal": "high", "inl_before_cal": "high", "offset_mean": "absolute"}

POINT = r"(?P<corner>[A-Za-z0-9_]+)(?P<changes>(?: [A-Za-z0-9_]+=\S+)*)"
WHERE_RUN = re.compile(rf"{POINT}(?: sample (?P<sample>\d+))?")
WHERE_STATISTIC = re.compile(rf"{POINT}, (?P<statistic>\S+) of (?P<count>\d+) samples")


class TableError(Exception):
    pass


@dataclass
class Row:
    configuration: str
    name: str
    unit: str
    corners: list
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"


@dataclass
class Value:
    number: float
    corner: str
    changes: str = ""
    sample: int = None
    statistic: str = None
    count: int = 0
    netlist: str = ""

    def where(self):
        text = self.corner + self.changes
        if self.sample is not None:
            text += f", draw {self.sample}"
        return text


@dataclass
class Figure:
    row: Row
    label: str
    source: str
    values: list = field(default_factory=list)
    pending: bool = False


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def spec_entries(path, root):
    # Included files come first, as in the sign-off's own table
    settings = read_toml(path)
    included = settings.get("include", [])
    entries, corners = [], []
    for name in [included] if isinstance(included, str) else included:
        more, more_corners = spec_entries(root / name, root)
        entries += more
        corners += more_corners
    corners += [corner["name"] for corner in settings.get("corner", [])]
    return entries + settings.get("spec", []), corners


def read_rows(path, root):
    configuration = Path(path).stem
    entries, corners = spec_entries(path, root)
    if not corners:
        raise TableError(f"{path}: no corners")
    rows = []
    for entry in entries:
        try:
            rows.append(Row(configuration=configuration, name=entry["name"], unit=entry.get("unit", ""),
                            corners=entry.get("corners", corners), low=entry.get("min"), high=entry.get("max"),
                            stretch=entry.get("stretch", False), samples=entry.get("samples", 0),
                            statistic=entry.get("statistic", "worst")))
        except KeyError as error:
            raise TableError(f"{path}: a [[spec]] entry has no {error}") from None
    return rows


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


# VALUES
def parse_where(text, row, place):
    found = WHERE_STATISTIC.fullmatch(text)
    if found:
        if row.statistic != found["statistic"]:
            raise TableError(f"{place}: {row.name} is a {row.statistic} row, but the value is a {found['statistic']}")
        value = Value(math.nan, found["corner"], found["changes"], statistic=found["statistic"],
                      count=int(found["count"]))
    else:
        found = WHERE_RUN.fullmatch(text)
        if not found:
            raise TableError(f"{place}: cannot read where {text!r}")
        sample = None if found["sample"] is None else int(found["sample"])
        if row.statistic != "worst":
            raise TableError(f"{place}: {row.name} takes the {row.statistic} of its samples, "
                             f"and {text!r} names no statistic")
        if (sample is None) != (row.samples == 0):
            raise TableError(f"{place}: {row.name} has {row.samples} samples, and {text!r} does not agree")
        value = Value(math.nan, found["corner"], found["changes"], sample=sample)
    if value.corner not in row.corners:
        raise TableError(f"{place}: {row.name} is not run at {value.corner}")
    return value


def read_values(folder, rows):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: expected the header {','.join(HEADER)}")

    by_name = {row.name: row for row in rows}
    values = {row.name: [] for row in rows}
    for number, line in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise TableError(f"{place}: expected {len(HEADER)} fields, found {len(line)}")
        name, where, text, unit, netlist = line
        if name not in by_name:
            raise TableError(f"{place}: unknown row {name!r}")
        row = by_name[name]
        if unit != row.unit:
            raise TableError(f"{place}: {name} is in {unit!r}, the specification gives {row.unit!r}")
        value = parse_where(where, row, place)
        value.netlist = netlist
        try:
            value.number = float(text)
        except ValueError:
            raise TableError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value.number):
            raise TableError(f"{place}: {text!r} is not a finite number")
        values[name].append(value)
    return values


# FIGURES
def margin(row, number):
    # Distance inside the nearer limit, negative outside
    if row.low is None and row.high is None:
        side = UNBOUNDED_WORST.get(row.name)
        if side is None:
            raise TableError(f"{row.name} has no limit and no side that counts as worst")
        return -abs(number) if side == "absolute" else -number
    return min(number - row.low if row.low is not None else math.inf,
               row.high - number if row.high is not None else math.inf)


def worst(figure):
    return min(figure.values, key=lambda value: margin(figure.row, value.number)) if figure.values else None


def expected_runs(row):
    return len(row.corners) * (row.samples if row.samples and row.statistic == "worst" else 1)


def measured_runs(figure):
    return len({(value.corner, value.changes, value.sample) for value in figure.values})


def typical(figure):
    numbers = [value.number for value in figure.values if value.corner == "tt" and not value.changes]
    if not numbers:
        return None, 0
    if figure.row.samples and figure.row.statistic == "worst":
        return statistics.median(numbers), len(numbers)
    return min(numbers, key=lambda number: margin(figure.row, number)), 0


def status(figure):
    if not figure.values:
        return "not measured, pending" if figure.pending else "not measured"
    measured, expected = measured_runs(figure), expected_runs(figure.row)
    part = f"{measured} of {expected} runs"
    if figure.row.stretch:
        return "stretch, printed" + (f" ({part})" if measured < expected else "")
    if measured < expected:
        text = f"partly measured ({part})"
    elif margin(figure.row, worst(figure).number) >= 0:
        text = "met"
    else:
        text = "missed"
    if figure.pending:
        return "met, still pending" if text == "met" else f"{text}, pending"
    return text


def collect(configurations, pending):
    figures = []
    for path, folder, root in configurations:
        rows = read_rows(path, root)
        unlabelled = [row.name for row in rows if row.name not in ROWS]
        if unlabelled:
            raise TableError(f"{path}: no label for {', '.join(unlabelled)}")
        values = read_values(folder, rows)
        for row in rows:
            label, source = ROWS[row.name]
            key = f"{row.configuration}:spec:{row.name}"
            figures.append(Figure(row, label, source, values[row.name], key in pending))
    return figures


# TABLE
def number_text(number, unit):
    text = f"{number:.4g}"
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f">= {row.low:g}{unit}"
    elif row.high is not None:
        text = f"<= {row.high:g}{unit}"
    else:
        return "printed"
    return f"stretch, {text}" if row.stretch else text


def cells(figure):
    row = figure.row
    found = worst(figure)
    if found is None:
        worst_text, where_text, typical_text = "not measured", "", ""
    else:
        worst_text = number_text(found.number, row.unit)
        where_text = found.where()
        number, draws = typical(figure)
        if number is None:
            typical_text = "not measured"
        else:
            typical_text = number_text(number, row.unit) + (f", median of {draws} draws" if draws else "")
    if row.statistic != "worst" and found is not None:
        where_text += f", {row.statistic} of {found.count} draws"

    # The netlist column of a configuration of kind models reads "schematic" even where the
    # drawn slice was extracted, so the source is taken from the row alone.
    return [figure.label, limit_text(row), worst_text, where_text, typical_text, figure.source, status(figure)]


def render(figures, folders, commit):
    lines = [".. Generated by measure/datasheet_table.py from the sign-off folders",
             f"   {' and '.join(folders)}, made on commit {commit}.",
             "   Do not edit by hand.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 30 14 12 14 16 14 14",
             ""]
    for line in [["Figure", "Limit", "Worst", "Where", "Typical", "Source", "Status"]] + [cells(f) for f in figures]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(lines) + "\n"


def head_commit(root):
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"cannot read the commit: {error}") from None
    return result.stdout.strip()


# COMMAND
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TableError(message)


def main(argv=None):
    parser = Parser(description="figure table of the datasheet from the sign-off folders")
    parser.add_argument("folder", nargs="?", default=CONFIGURATIONS[0][1], help="sign-off folder of the converter")
    parser.add_argument("--comparator", default=CONFIGURATIONS[1][1], help="sign-off folder of the drawn slice")
    parser.add_argument("--root", default=str(ROOT), help="project root holding signoff/")
    parser.add_argument("--output", default=OUTPUT, help="RST file to write")
    parser.add_argument("--commit", help="commit the sign-off ran on, else the checked-out one")
    try:
        args = parser.parse_args(argv)
        root = Path(args.root)
        folders = [args.folder, args.comparator]
        configurations = [(root / path, folder, root) for (path, _), folder in zip(CONFIGURATIONS, folders)]
        figures = collect(configurations, read_pending(root / PENDING))
        text = render(figures, folders, args.commit or head_commit(root))
        Path(args.output).write_text(text)
    except (TableError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
