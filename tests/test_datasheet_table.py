import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import datasheet_table  # noqa: E402
from model_run import write_model_run  # noqa: E402
from test_plots import known_thresholds, trim_log  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "power"
max = 26
unit = "mW"
corners = ["tt"]

[[spec]]
name = "offset_sigma"
max = 12
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "trim_range"
min = 48
unit = "mV"

[[spec]]
name = "trim_step"
max = 5
unit = "mV"

[[spec]]
name = "sndr_nyquist"
min = 17
unit = "dB"
samples = 3
corners = ["tt", "ff_hot"]

[[spec]]
name = "dnl"
max = 0.15
unit = "LSB"
samples = 3
corners = ["tt", "ff_hot"]

[[spec]]
name = "dnl_before_cal"
stretch = true
unit = "LSB"
samples = 3
corners = ["tt", "ff_hot"]

[[spec]]
name = "sfdr_nyquist"
min = 24
unit = "dBc"
stretch = true
"""

OWN = """
include = "signoff/doovik.limits.toml"

[[spec]]
name = "hysteresis"
max = 1.5
unit = "mV"

[[spec]]
name = "offset_mean"
unit = "mV"
stretch = true
samples = 40
statistic = "mean"

[[spec]]
name = "full_scale"
min = -1
max = 4
unit = "%"
"""

SLICE = """
include = "signoff/comparator.limits.toml"
"""

SLICE_LIMITS = """
[[corner]]
name = "tt"

[[spec]]
name = "slice_trim_step"
max = 5
unit = "mV"
"""

PENDING = """doovik:spec:hysteresis      unmet on the extracted slice
doovik:spec:full_scale      unmet after three recorded attempts
datasheet                   the datasheet is not written yet
"""

HEADER = "row,where,value,unit,netlist\n"

# The worst of sndr_nyquist comes last and that of dnl first, so both orders are tried
VALUES = [
    "power,tt,18.67,mW,schematic",
    "offset_sigma,\"tt, sigma of 40 samples\",6.17,mV,layout",
    "offset_sigma,\"ss_cold, sigma of 40 samples\",8.9,mV,layout",
    "offset_sigma,\"ff_hot, sigma of 40 samples\",7.2,mV,layout",
    "trim_step,tt,3.87,mV,layout",
    "trim_step,ss_cold,4.6,mV,layout",
    "trim_step,ff_hot,4.1,mV,layout",
    "sndr_nyquist,tt sample 1,19.5,dB,configured",
    "sndr_nyquist,tt sample 2,18.2,dB,configured",
    "sndr_nyquist,tt sample 3,19.9,dB,configured",
    "sndr_nyquist,ff_hot sample 1,19.0,dB,configured",
    "sndr_nyquist,ff_hot sample 2,18.9,dB,configured",
    "sndr_nyquist,ff_hot sample 3,17.6,dB,configured",
    "dnl,tt sample 1,0.12,LSB,configured",
    "dnl,tt sample 2,0.05,LSB,configured",
    "dnl,tt sample 3,0.03,LSB,configured",
    "dnl,ff_hot sample 1,0.04,LSB,configured",
    "dnl,ff_hot sample 2,0.11,LSB,configured",
    "dnl,ff_hot sample 3,0.02,LSB,configured",
    "dnl_before_cal,tt sample 1,0.21,LSB,configured",
    "dnl_before_cal,tt sample 2,0.43,LSB,configured",
    "dnl_before_cal,tt sample 3,0.30,LSB,configured",
    "dnl_before_cal,ff_hot sample 1,0.18,LSB,configured",
    "dnl_before_cal,ff_hot sample 2,0.25,LSB,configured",
    "dnl_before_cal,ff_hot sample 3,0.39,LSB,configured",
    "sfdr_nyquist,tt,26.8,dBc,configured",
    "sfdr_nyquist,ss_cold,22.9,dBc,configured",
    "sfdr_nyquist,ff_hot,27.8,dBc,configured",
    "hysteresis,tt,1.97,mV,layout",
    "hysteresis,ss_cold,0.47,mV,layout",
    "hysteresis,ff_hot,2.48,mV,layout",
    "offset_mean,\"tt, mean of 40 samples\",-0.49,mV,layout",
    "offset_mean,\"ss_cold, mean of 40 samples\",0.31,mV,layout",
    "offset_mean,\"ff_hot, mean of 40 samples\",-0.15,mV,layout",
    "full_scale,tt,1.3,%,schematic",
    "full_scale,ss_cold,-0.6,%,schematic",
    "full_scale,ff_hot,3.5,%,schematic",
]


# HELPERS
def fake_project(tmp_path, values=VALUES, slice_values=("slice_trim_step,tt,3.94,mV,layout",)):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for name, text in (("doovik.limits.toml", LIMITS), ("doovik.toml", OWN), ("comparator.toml", SLICE),
                       ("comparator.limits.toml", SLICE_LIMITS), ("pending", PENDING)):
        (root / "signoff" / name).write_text(text)
    for folder, lines in (("doovik", values), ("comparator", slice_values)):
        (tmp_path / folder / "spec").mkdir(parents=True)
        (tmp_path / folder / "spec" / "values.csv").write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return root


def argv(tmp_path, root):
    return [str(tmp_path / "doovik"), "--comparator", str(tmp_path / "comparator"), "--root", str(root),
            "--output", str(tmp_path / "figures.rst"), "--commit", "abc1234"]


def parse(text):
    rows = {}
    for item in text.split("   * - ")[1:]:
        first, *rest = item.rstrip("\n").split("\n")
        cells = [line.strip().removeprefix("-").strip() for line in rest]
        assert len(cells) == 6
        rows[first] = dict(zip(["limit", "worst", "where", "typical", "source", "status"], cells))
    return rows


def table(tmp_path, values=VALUES):
    root = fake_project(tmp_path, values)
    assert datasheet_table.main(argv(tmp_path, root)) == 0
    text = (tmp_path / "figures.rst").read_text()
    return text, parse(text)


def label(name):
    return datasheet_table.ROWS[name][0]


def check_fails(tmp_path, root, capsys):
    assert datasheet_table.main(argv(tmp_path, root)) == 1
    assert not (tmp_path / "figures.rst").exists()
    error = capsys.readouterr().err
    assert error.startswith("datasheet_table: ") and len(error.strip().splitlines()) == 1
    return error


# KNOWN ANSWERS
def test_heading(tmp_path):
    text, rows = table(tmp_path)
    assert text.startswith(".. Generated by measure/datasheet_table.py from the sign-off folders\n")
    assert "made on commit abc1234." in text.split("\n")[1]
    assert str(tmp_path / "doovik") in text.split("\n")[1]
    assert "Do not edit by hand." in text.split("\n")[2]
    assert "\n.. list-table::\n" in text
    assert len(rows) == 13


def test_order(tmp_path):
    _, rows = table(tmp_path)
    names = ["Figure", "power", "offset_sigma", "trim_range", "trim_step", "sndr_nyquist", "dnl", "dnl_before_cal",
             "sfdr_nyquist", "hysteresis", "offset_mean", "full_scale", "slice_trim_step"]
    assert list(rows) == ["Figure"] + [label(name) for name in names[1:]]


def test_min_row_worst_last(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("sndr_nyquist")]
    assert row == {"limit": ">= 17 dB", "worst": "17.6 dB", "where": "ff_hot, draw 3",
                   "typical": "19.5 dB, median of 3 draws", "source": "model", "status": "met"}


def test_max_row_worst_first(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("dnl")]
    assert (row["limit"], row["worst"], row["where"]) == ("<= 0.15 LSB", "0.12 LSB", "tt, draw 1")
    assert row["typical"] == "0.05 LSB, median of 3 draws"
    assert row["status"] == "met"


def test_plain_max_row(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("trim_step")]
    assert (row["worst"], row["where"], row["typical"], row["status"]) == ("4.6 mV", "ss_cold", "3.87 mV", "met")
    row = rows[label("power")]
    assert (row["limit"], row["worst"], row["where"], row["status"]) == ("<= 26 mW", "18.67 mW", "tt", "met")


@pytest.mark.parametrize("values, worst, where, status", [
    ((1.3, -0.6, 3.5), "-0.6 %", "ss_cold", "met, still pending"),
    ((1.3, 3.6, -0.8), "-0.8 %", "ff_hot", "met, still pending"),
    ((5.05, 1.3, -0.2), "5.05 %", "tt", "missed, pending"),
    ((1.3, -1.2, 4.1), "-1.2 %", "ss_cold", "missed, pending"),
])
def test_two_sided_row(tmp_path, values, worst, where, status):
    lines = [line for line in VALUES if not line.startswith("full_scale")]
    lines += [f"full_scale,{corner},{value},%,schematic" for corner, value in zip(("tt", "ss_cold", "ff_hot"), values)]
    _, rows = table(tmp_path, lines)
    row = rows[label("full_scale")]
    assert (row["limit"], row["worst"], row["where"], row["status"]) == ("-1 to 4 %", worst, where, status)
    assert row["typical"] == f"{values[0]:g} %"


def test_pending_row(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("hysteresis")]
    assert (row["worst"], row["where"], row["typical"], row["status"]) == ("2.48 mV", "ff_hot", "1.97 mV",
                                                                          "missed, pending")


def test_missed_row_not_pending(tmp_path):
    lines = [line.replace("trim_step,ss_cold,4.6", "trim_step,ss_cold,5.2") for line in VALUES]
    _, rows = table(tmp_path, lines)
    assert rows[label("trim_step")]["status"] == "missed"


def test_stretch_rows(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("sfdr_nyquist")]
    assert (row["limit"], row["worst"], row["where"], row["status"]) == ("stretch, >= 24 dBc", "22.9 dBc", "ss_cold",
                                                                        "stretch, printed")
    row = rows[label("dnl_before_cal")]
    assert (row["limit"], row["worst"], row["where"]) == ("printed", "0.43 LSB", "tt, draw 2")
    assert row["typical"] == "0.3 LSB, median of 3 draws"
    assert row["status"] == "stretch, printed"


def test_statistic_rows(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("offset_sigma")]
    assert (row["worst"], row["where"], row["typical"], row["status"]) == ("8.9 mV", "ss_cold, sigma of 40 draws",
                                                                          "6.17 mV", "met")
    row = rows[label("offset_mean")]
    assert (row["limit"], row["worst"], row["where"], row["typical"]) == ("printed", "-0.49 mV",
                                                                         "tt, mean of 40 draws", "-0.49 mV")


def test_missing_row(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("trim_range")]
    assert (row["limit"], row["worst"], row["where"], row["typical"], row["status"]) == (
        ">= 48 mV", "not measured", "", "", "not measured")


def test_missing_corner_is_not_met(tmp_path):
    lines = [line for line in VALUES if not line.startswith("trim_step,ff_hot")]
    _, rows = table(tmp_path, lines)
    assert rows[label("trim_step")]["status"] == "partly measured (2 of 3 runs)"
    lines = [line for line in VALUES if not line.startswith("sndr_nyquist,tt sample 2")]
    _, rows = table(tmp_path / "draw", lines)
    assert rows[label("sndr_nyquist")]["status"] == "partly measured (5 of 6 runs)"


def test_own_sign_off(tmp_path):
    _, rows = table(tmp_path)
    row = rows[label("slice_trim_step")]
    assert (row["worst"], row["where"], row["source"], row["status"]) == ("3.94 mV", "tt", "drawn slice, own sign-off",
                                                                         "met")


def test_source_follows_the_row(tmp_path):
    lines = [line.replace("trim_step,ss_cold,4.6,mV,layout", "trim_step,ss_cold,4.6,mV,schematic") for line in VALUES]
    _, rows = table(tmp_path, lines)
    assert rows[label("trim_step")]["source"] == "drawn slice"
    assert rows[label("offset_sigma")]["source"] == "drawn slice"
    assert rows[label("full_scale")]["source"] == "schematic"


def test_every_project_row_has_a_label(tmp_path):
    for folder in ("doovik", "comparator"):
        (tmp_path / folder / "spec").mkdir(parents=True)
        (tmp_path / folder / "spec" / "values.csv").write_text(HEADER)
    assert datasheet_table.main(argv(tmp_path, ROOT)) == 0
    rows = parse((tmp_path / "figures.rst").read_text())
    del rows["Figure"]
    assert list(rows) == [label for label, _ in datasheet_table.ROWS.values()]
    assert {row["status"] for row in rows.values()} == {"not measured", "not measured, pending"}


# BROKEN INPUTS
BAD_VALUES = {
    "unknown row": "gain,tt,3.0,dB,schematic",
    "unparsable value": "trim_range,tt,56.9x,mV,layout",
    "empty value": "trim_range,tt,,mV,layout",
    "nan": "trim_range,tt,nan,mV,layout",
    "wrong unit": "trim_range,tt,0.0569,V,layout",
    "unknown corner": "trim_range,ss_hot,56.9,mV,layout",
    "garbled where": "trim_range,at tt,56.9,mV,layout",
    "sample of a plain row": "trim_range,tt sample 1,56.9,mV,layout",
    "plain value of a sample row": "sndr_nyquist,ss_cold,19.0,dB,configured",
    "corner outside the row": "power,ff_hot,20.1,mW,schematic",
    "wrong statistic": "offset_sigma,\"tt, mean of 40 samples\",0.2,mV,layout",
    "no statistic": "offset_sigma,tt,6.2,mV,layout",
    "short line": "trim_range,tt,56.9,mV",
}


@pytest.mark.parametrize("name", BAD_VALUES)
def test_bad_value(tmp_path, capsys, name):
    root = fake_project(tmp_path, VALUES + [BAD_VALUES[name]])
    assert "values.csv:" in check_fails(tmp_path, root, capsys)


@pytest.mark.parametrize("folder", ["doovik", "comparator"])
def test_missing_values(tmp_path, capsys, folder):
    root = fake_project(tmp_path)
    (tmp_path / folder / "spec" / "values.csv").unlink()
    check_fails(tmp_path, root, capsys)


def test_garbled_header(tmp_path, capsys):
    root = fake_project(tmp_path)
    path = tmp_path / "doovik" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "row;where"))
    check_fails(tmp_path, root, capsys)


def test_row_without_label(tmp_path, capsys):
    root = fake_project(tmp_path)
    path = root / "signoff" / "doovik.toml"
    path.write_text(path.read_text() + '\n[[spec]]\nname = "gain"\nmin = 50\nunit = "dB"\n')
    assert "no label for gain" in check_fails(tmp_path, root, capsys)


def test_garbled_limits(tmp_path, capsys):
    root = fake_project(tmp_path)
    (root / "signoff" / "doovik.limits.toml").write_text(LIMITS.replace("[[spec]]", "[[spec]", 1))
    check_fails(tmp_path, root, capsys)


def test_missing_pending(tmp_path, capsys):
    root = fake_project(tmp_path)
    (root / "signoff" / "pending").unlink()
    check_fails(tmp_path, root, capsys)


def test_as_a_command(tmp_path):
    result = subprocess.run([sys.executable, "measure/datasheet_table.py", str(tmp_path / "absent"),
                             "--output", str(tmp_path / "figures.rst"), "--commit", "abc1234"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("datasheet_table: ")
    assert not (tmp_path / "figures.rst").exists()


# PLOTS
PLOTS = ("spectrum_nyquist.png", "linearity.png", "trim_transfer.png")


DRAWN_CELLS = "* The cells of bench trim\n* comparator, extracted by Magic\n.subckt comparator vdd vss\n.ends\n"


def fake_sign_off(folder, cells=DRAWN_CELLS):
    write_model_run(folder / "spec" / "model" / "tt_sample_1" / "model")
    (folder / "spec" / "trim" / "tt").mkdir(parents=True)
    (folder / "spec" / "trim" / "tt" / "run.log").write_text(trim_log(known_thresholds()))
    (folder / "spec" / "trim" / "tt" / "cells.spice").write_text(cells)
    return folder


def make_plots(folder, output):
    return subprocess.run(["tclsh", "scripts/datasheet_plots.tcl", str(folder), "--commit", "abc1234",
                           "--output", str(output)], cwd=ROOT, capture_output=True, text=True)


def test_plots(tmp_path):
    result = make_plots(fake_sign_off(tmp_path / "doovik"), tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        assert (tmp_path / "doc" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("record", ["spec/model/tt_sample_1/model/nyquist.txt",
                                    "spec/model/tt_sample_1/model/ramp_calibrated.txt",
                                    "spec/trim/tt/run.log", "spec/trim/tt/cells.spice"])
def test_plots_missing_input(tmp_path, record):
    folder = fake_sign_off(tmp_path / "doovik")
    (folder / record).unlink()
    result = make_plots(folder, tmp_path / "doc")
    assert result.returncode == 1
    assert "datasheet_plots: " in result.stderr


def test_plot_script_fails(tmp_path):
    folder = fake_sign_off(tmp_path / "doovik")
    nyquist = folder / "spec" / "model" / "tt_sample_1" / "model" / "nyquist.txt"
    nyquist.write_text("".join(nyquist.read_text().splitlines(keepends=True)[:100]))
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "spectrum_nyquist.png").write_bytes(b"stale")
    result = make_plots(folder, tmp_path / "doc")
    assert result.returncode == 1
    assert not (tmp_path / "doc" / "spectrum_nyquist.png").exists()
    assert (tmp_path / "doc" / "linearity.png").exists()


def test_plots_need_a_comparator(tmp_path):
    folder = fake_sign_off(tmp_path / "doovik", cells="* The cells of bench trim\n.subckt ladder a b\n.ends\n")
    result = make_plots(folder, tmp_path / "doc")
    assert result.returncode == 1
    assert "holds no comparator" in result.stderr
