import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import plot_linearity, plot_sndr_frequency, plot_spectrum, plot_trim  # noqa: E402
from measure.linearity import ramp_linearity  # noqa: E402
from measure.records import RecordError  # noqa: E402
from measure.spectrum import sndr_db  # noqa: E402
from model_run import sine_codes, write_codes, write_model_run  # noqa: E402

LABEL = "synthetic records"


# HELPERS
def check_png(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (640, 400)
    assert 3_000 < len(data) < 60_000


def check_fails(main, argv, output):
    assert main(argv) == 1
    assert not Path(output).exists()


def trim_log(thresholds, page_break=False):
    # The table as ngspice prints it for the trim bench, between two of its other lines
    lines = ["x7                  =  2.967672e-04",
             "                                Constant values",
             "                                constants  Thu Jan  1 00:00:01 UTC 1970",
             "-" * 80,
             "Index   th1             th4             th7             ",
             "-" * 80]
    for index, row in enumerate(np.asarray(thresholds).T):
        if page_break and index == 20:
            lines += ["\f", lines[1], lines[2], lines[3], lines[4], lines[5]]
        lines.append(f"{index}\t" + "\t".join(f"{value:.9e}" for value in row) + "\t")
    lines += ["range_mv = 58.0175", "step_mv = 3.94186"]
    return "\n".join(lines) + "\n"


def known_thresholds():
    # 3.9 mV a code, offsets of +1, -2 and 0.5 mV, and a 1 mV kink at code 8 of comparator 7
    codes = np.arange(-16, 16)
    rows = np.array([3.9e-3 * codes + offset for offset in (1e-3, -2e-3, 0.5e-3)])
    rows[2, codes >= 8] += 1e-3
    return rows


# TRIM TRANSFER
@pytest.mark.parametrize("page_break", [False, True])
def test_trim_table(tmp_path, page_break):
    log = tmp_path / "run.log"
    log.write_text(trim_log(known_thresholds(), page_break))
    shifts = plot_trim.shifts_mv(plot_trim.read_thresholds(log))
    assert shifts.shape == (3, 32)
    assert shifts[:, 16] == pytest.approx([0, 0, 0], abs=1e-9)
    assert shifts[0, 31] == pytest.approx(58.5, abs=1e-6)
    assert shifts[1, 0] == pytest.approx(-62.4, abs=1e-6)
    assert shifts[2, 31] == pytest.approx(59.5, abs=1e-6)
    assert np.diff(shifts[2]).max() == pytest.approx(4.9, abs=1e-6)


def test_trim_plot(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(trim_log(known_thresholds()))
    assert plot_trim.main([str(log), str(tmp_path / "trim.png"), "--label", LABEL]) == 0
    check_png(tmp_path / "trim.png")


def edit_row(text, index, edit):
    lines = text.split("\n")
    row = next(number for number, line in enumerate(lines) if line.startswith(f"{index}\t"))
    lines[row] = edit(lines[row])
    return "\n".join(lines)


BAD_TRIM_LOGS = {
    "no table": lambda text: text.replace("Index", "Indices"),
    "row missing": lambda text: edit_row(text, 5, lambda line: ""),
    "row garbled": lambda text: edit_row(text, 5, lambda line: "x" + line),
    "column missing": lambda text: edit_row(text, 5, lambda line: line.rsplit("\t", 2)[0]),
    "index twice": lambda text: edit_row(text, 6, lambda line: "5" + line[1:]),
    "index beyond": lambda text: edit_row(text, 31, lambda line: "32" + line[2:]),
    "nan": lambda text: edit_row(text, 3, lambda line: "3\tnan\tnan\tnan"),
    "cut short": lambda text: text[: text.index("\n25\t")] + "\n",
}


@pytest.mark.parametrize("name", BAD_TRIM_LOGS)
def test_bad_trim_log(tmp_path, name):
    log = tmp_path / "run.log"
    log.write_text(BAD_TRIM_LOGS[name](trim_log(known_thresholds())))
    with pytest.raises(RecordError):
        plot_trim.read_thresholds(log)
    check_fails(plot_trim.main, [str(log), str(tmp_path / "trim.png"), "--label", LABEL], tmp_path / "trim.png")


def test_trim_plot_needs_label(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(trim_log(known_thresholds()))
    check_fails(plot_trim.main, [str(log), str(tmp_path / "trim.png")], tmp_path / "trim.png")


def test_trim_draw_wrong_shape():
    with pytest.raises(ValueError):
        plot_trim.draw(np.zeros((2, 32)))


# LINEARITY
def test_linearity_plot(tmp_path):
    run = write_model_run(tmp_path / "model")
    assert plot_linearity.main([str(run), str(tmp_path / "linearity.png"), "--label", LABEL]) == 0
    check_png(tmp_path / "linearity.png")


@pytest.mark.parametrize("record", ["ramp_raw.txt", "ramp_calibrated.txt"])
def test_linearity_plot_missing_ramp(tmp_path, record):
    run = write_model_run(tmp_path / "model")
    (run / record).unlink()
    check_fails(plot_linearity.main, [str(run), str(tmp_path / "linearity.png"), "--label", LABEL],
                tmp_path / "linearity.png")


def test_linearity_plot_falling_ramp(tmp_path):
    run = write_model_run(tmp_path / "model")
    lines = (run / "ramp_raw.txt").read_text().splitlines()
    (run / "ramp_raw.txt").write_text("\n".join(reversed(lines)) + "\n")
    check_fails(plot_linearity.main, [str(run), str(tmp_path / "linearity.png"), "--label", LABEL],
                tmp_path / "linearity.png")


def test_linearity_plot_order(tmp_path):
    # the raw ramp is drawn as before calibration: its worst INL is 0.3, the calibrated one's 0.05
    run = write_model_run(tmp_path / "model")
    names = [name for name, record, _, _ in plot_linearity.RECORDS]
    worst = [ramp_linearity(run / record).worst_inl for _, record, _, _ in plot_linearity.RECORDS]
    assert names == ["before calibration", "after calibration"]
    assert worst == pytest.approx([0.30, 0.05], abs=1e-6)


# SNDR AGAINST FREQUENCY
def write_sweep(folder, bins=(15, 63, 127)):
    lines = []
    for signal_bin in bins:
        write_codes(folder / f"sine_{signal_bin}.txt", sine_codes(256, signal_bin, phase=0.1 * signal_bin))
        lines.append(f"{signal_bin} sine_{signal_bin}.txt")
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    return folder / "records.txt"


def test_sweep_points(tmp_path):
    listing = write_sweep(tmp_path, bins=(127, 15, 63))
    entries = plot_sndr_frequency.read_list(listing, 256)
    frequency, sndr = plot_sndr_frequency.sndr_points(entries, 256, 1e9)
    assert frequency / 1e6 == pytest.approx([58.59375, 246.09375, 496.09375], abs=1e-9)
    expected = [sndr_db(sine_codes(256, k, phase=0.1 * k), k) for k in (15, 63, 127)]
    assert sndr == pytest.approx(expected, abs=1e-9)
    frequency, _ = plot_sndr_frequency.sndr_points(entries, 256, 1.25e9)
    assert frequency[-1] / 1e6 == pytest.approx(620.1171875, abs=1e-9)


def test_sweep_plot(tmp_path):
    listing = write_sweep(tmp_path)
    assert plot_sndr_frequency.main([str(listing), str(tmp_path / "sweep.png"), "--label", LABEL]) == 0
    check_png(tmp_path / "sweep.png")


BAD_LISTS = {
    "empty": "",
    "bin twice": "15 sine_15.txt\n15 sine_63.txt\n",
    "bin at Nyquist": "128 sine_15.txt\n",
    "bin zero": "0 sine_15.txt\n",
    "word bin": "x sine_15.txt\n",
    "no path": "15\n",
    "missing record": "15 sine_15.txt\n31 sine_31.txt\n",
}


@pytest.mark.parametrize("name", BAD_LISTS)
def test_bad_sweep(tmp_path, name):
    write_sweep(tmp_path)
    listing = tmp_path / "bad.txt"
    listing.write_text(BAD_LISTS[name])
    check_fails(plot_sndr_frequency.main, [str(listing), str(tmp_path / "sweep.png"), "--label", LABEL],
                tmp_path / "sweep.png")


def test_sweep_short_record(tmp_path):
    listing = write_sweep(tmp_path)
    write_codes(tmp_path / "sine_63.txt", sine_codes(128, 63))
    check_fails(plot_sndr_frequency.main, [str(listing), str(tmp_path / "sweep.png"), "--label", LABEL],
                tmp_path / "sweep.png")


# MODEL SPECTRUM
def test_model_spectrum_plot(tmp_path):
    run = write_model_run(tmp_path / "model")
    argv = [str(run / "nyquist.txt"), str(tmp_path / "spectrum.png"), "--format", "model", "--points", "256",
            "--cycles", "127", "--label", LABEL]
    assert plot_spectrum.main(argv) == 0
    check_png(tmp_path / "spectrum.png")


def test_spectrum_lines_at_1g25():
    # bin 127 of 256 at 1.25 GS/s lies at 620.1171875 MHz
    _, frequency, level = plot_spectrum.spectrum_lines(sine_codes(256, 127), 1.25e9)
    assert frequency[126] == pytest.approx(620.1171875, abs=1e-9)
    assert frequency[-1] == pytest.approx(625.0, abs=1e-9)
    assert level.argmax() == 126


@pytest.mark.parametrize("args", [["--points", "128"], ["--cycles", "128"], ["--rate-ghz", "0"], ["--format", "bits"]])
def test_bad_model_spectrum(tmp_path, args):
    run = write_model_run(tmp_path / "model")
    argv = [str(run / "nyquist.txt"), str(tmp_path / "spectrum.png"), "--format", "model", "--points", "256",
            "--cycles", "127", *args]
    check_fails(plot_spectrum.main, argv, tmp_path / "spectrum.png")


def test_converter_record_is_not_a_model_record(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("".join(f"{k}e-9 1 0 1\n" for k in range(1, 257)))
    argv = [str(record), str(tmp_path / "spectrum.png"), "--format", "model", "--points", "256", "--cycles", "127"]
    check_fails(plot_spectrum.main, argv, tmp_path / "spectrum.png")


@pytest.mark.parametrize("script", ["plot_trim", "plot_linearity", "plot_sndr_frequency", "plot_spectrum"])
def test_as_a_command(tmp_path, script):
    result = subprocess.run([sys.executable, f"measure/{script}.py", str(tmp_path / "absent"),
                             str(tmp_path / "out.png"), "--label", LABEL],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith(f"{script}: ")
