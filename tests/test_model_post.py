import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import model_post  # noqa: E402
from model_run import (LSB_V, NYQUIST_1G25_AMPLITUDE, SINE_117_LEVELS, quantise, ramp, sine_codes,  # noqa: E402
                       thresholds, write_codes, write_model_run, write_ramp)

NAMES = ["cal_cycles", "sndr_db", "sfdr_dbc", "sndr_1g25_db", "dnl_lsb", "inl_lsb", "dnl_raw_lsb", "inl_raw_lsb",
         "sndr_117_db"]
RECORDS = ["calibration.txt", "nyquist.txt", "nyquist_1g25.txt", "ramp_calibrated.txt", "ramp_raw.txt",
           "sine_117.txt"]


# HELPERS
def environment(run_dir):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return env


def run_post(*args, run_dir=None):
    # in the test process, which is much faster than a new interpreter a case
    out, err = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment(run_dir), clear=True), \
            contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = model_post.main(list(args))
    return SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == NAMES
    return {name: float(value) for name, value in pairs}


def fitted_sndr_db(codes, cycles):
    # Least-squares fit of offset plus sine at the known frequency, in the time domain
    values = np.asarray(codes, dtype=float)
    n = np.arange(values.size)
    angle = 2 * np.pi * cycles * n / values.size
    basis = np.column_stack([np.ones(values.size), np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ weights
    return 10 * np.log10(np.sum((basis[:, 1:] @ weights[1:]) ** 2) / np.sum(residual**2))


def direct_sfdr_dbc(codes, cycles):
    # Every bin by its own DFT sum, without the FFT
    values = np.asarray(codes, dtype=float) - np.mean(codes)
    n = np.arange(values.size)
    amplitude = np.array([abs(np.sum(values * np.exp(-2j * np.pi * k * n / values.size)))
                          for k in range(1, values.size // 2)])
    spurs = np.delete(amplitude, cycles - 1)
    return 20 * np.log10(amplitude[cycles - 1] / spurs.max())


def limit_sndr_db():
    # Ideal 3-bit quantiser of a full-scale sine over a dense grid of phases
    angle = np.linspace(0, 2 * np.pi, 1_000_000, endpoint=False)
    codes = quantise(4 * LSB_V * np.sin(angle), thresholds()) - 3.5
    fundamental = 2 * np.mean(codes * np.sin(angle))
    return 10 * np.log10((fundamental**2 / 2) / (np.var(codes) - fundamental**2 / 2))


# KNOWN ANSWERS
def test_known_run(tmp_path):
    write_model_run(tmp_path)
    found = figures(run_post(str(tmp_path)))
    assert found["cal_cycles"] == 1484
    assert found["sndr_db"] == pytest.approx(fitted_sndr_db(sine_codes(256, 127), 127), abs=2e-4)
    assert found["sfdr_dbc"] == pytest.approx(direct_sfdr_dbc(sine_codes(256, 127), 127), abs=2e-4)
    smaller = sine_codes(256, 127, NYQUIST_1G25_AMPLITUDE * 4 * LSB_V, phase=0.7)
    assert found["sndr_1g25_db"] == pytest.approx(fitted_sndr_db(smaller, 127), abs=2e-4)
    assert found["sndr_117_db"] == pytest.approx(fitted_sndr_db(sine_codes(128, 15, levels=SINE_117_LEVELS), 15),
                                                 abs=2e-4)
    assert found["dnl_lsb"] == pytest.approx(0.08, abs=1e-4)
    assert found["inl_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert found["dnl_raw_lsb"] == pytest.approx(0.10, abs=1e-4)
    assert found["inl_raw_lsb"] == pytest.approx(0.30, abs=1e-4)


def test_ideal_nyquist_record_near_its_limit(tmp_path):
    # The 256 phases of bin 127 sample the quantiser's error evenly, so the record
    # lands within 0.1 dB of the dense-phase figure of 19.52 dB
    limit = limit_sndr_db()
    assert limit == pytest.approx(19.52, abs=0.01)
    write_model_run(tmp_path)
    assert figures(run_post(str(tmp_path)))["sndr_db"] == pytest.approx(limit, abs=0.1)


@pytest.mark.parametrize("form", [["measure/model_post.py"], ["-m", "measure.model_post"]])
def test_as_a_command(tmp_path, form):
    write_model_run(tmp_path / "model")
    result = subprocess.run([sys.executable, *form], cwd=ROOT, env=environment(tmp_path), capture_output=True, text=True)
    assert figures(result)["dnl_raw_lsb"] == pytest.approx(0.10, abs=1e-4)
    (tmp_path / "model" / "sine_117.txt").unlink()
    result = subprocess.run([sys.executable, *form], cwd=ROOT, env=environment(tmp_path), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sine_117.txt" in result.stderr


def test_default_folder(tmp_path):
    write_model_run(tmp_path / "model")
    assert figures(run_post(run_dir=tmp_path))["inl_raw_lsb"] == pytest.approx(0.30, abs=1e-4)


def test_missing_code_in_ramp(tmp_path):
    write_model_run(tmp_path)
    write_ramp(tmp_path / "ramp_calibrated.txt", *ramp(thresholds((0, 0, 0.5, -0.5, 0, 0, 0))))
    found = figures(run_post(str(tmp_path)))
    assert found["dnl_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert found["inl_lsb"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("shifts, dnl, inl", [
    ((0, 0, 0.12, 0, -0.06, 0, 0), 0.12, 0.12),
    ((0, 0, -0.12, 0, 0.06, 0, 0), 0.12, 0.12),
    ((0, 0.06, 0, 0, -0.12, 0, 0), 0.12, 0.12),
    ((0, 0.04, 0.08, 0, 0, 0, 0), 0.08, 0.08),
])
def test_worst_is_largest_magnitude(tmp_path, shifts, dnl, inl):
    write_model_run(tmp_path)
    write_ramp(tmp_path / "ramp_calibrated.txt", *ramp(thresholds(shifts)))
    found = figures(run_post(str(tmp_path)))
    assert found["dnl_lsb"] == pytest.approx(dnl, abs=1e-4)
    assert found["inl_lsb"] == pytest.approx(inl, abs=1e-4)


# MISSING AND GARBLED RECORDS
def check_fails(*args, run_dir=None):
    result = run_post(*args, run_dir=run_dir)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    return result.stderr


@pytest.mark.parametrize("record", RECORDS)
def test_missing_record(tmp_path, record):
    write_model_run(tmp_path)
    (tmp_path / record).unlink()
    assert record in check_fails(str(tmp_path))


@pytest.mark.parametrize("record", RECORDS)
def test_empty_record(tmp_path, record):
    write_model_run(tmp_path)
    (tmp_path / record).write_text("")
    assert record in check_fails(str(tmp_path))


@pytest.mark.parametrize("record", RECORDS)
def test_truncated_record(tmp_path, record):
    # as a run stopped halfway through writing would leave it
    write_model_run(tmp_path)
    lines = (tmp_path / record).read_text().splitlines()
    (tmp_path / record).write_text("\n".join(lines[: max(1, len(lines) // 2)]) + "\n")
    assert record in check_fails(str(tmp_path))


@pytest.mark.parametrize("record", RECORDS)
def test_garbled_line(tmp_path, record):
    write_model_run(tmp_path)
    lines = (tmp_path / record).read_text().splitlines()
    lines[1] = lines[1][: len(lines[1]) // 2] + "x" + lines[1][len(lines[1]) // 2:]
    (tmp_path / record).write_text("\n".join(lines) + "\n")
    assert record in check_fails(str(tmp_path))


CALIBRATION = {
    "no trims": "cal_cycles 1484\n",
    "swapped lines": "trims 0 0 0 0 0 0 0\ncal_cycles 1484\n",
    "six trims": "cal_cycles 1484\ntrims 0 0 0 0 0 0\n",
    "eight trims": "cal_cycles 1484\ntrims 0 0 0 0 0 0 0 0\n",
    "trim above range": "cal_cycles 1484\ntrims 0 0 0 16 0 0 0\n",
    "trim below range": "cal_cycles 1484\ntrims 0 0 0 -17 0 0 0\n",
    "fractional trim": "cal_cycles 1484\ntrims 0 0 0 1.5 0 0 0\n",
    "negative cycles": "cal_cycles -3\ntrims 0 0 0 0 0 0 0\n",
    "cycles as a word": "cal_cycles never\ntrims 0 0 0 0 0 0 0\n",
    "extra line": "cal_cycles 1484\ntrims 0 0 0 0 0 0 0\ncal_done 1\n",
}


@pytest.mark.parametrize("name", CALIBRATION)
def test_bad_calibration(tmp_path, name):
    write_model_run(tmp_path)
    (tmp_path / "calibration.txt").write_text(CALIBRATION[name])
    assert "calibration.txt" in check_fails(str(tmp_path))


@pytest.mark.parametrize("record, points", [("nyquist.txt", 128), ("nyquist.txt", 255), ("nyquist_1g25.txt", 257),
                                           ("sine_117.txt", 127), ("sine_117.txt", 256)])
def test_wrong_length(tmp_path, record, points):
    write_model_run(tmp_path)
    write_codes(tmp_path / record, sine_codes(points, 15))
    assert record in check_fails(str(tmp_path))


@pytest.mark.parametrize("code", ["8", "-1", "3.0", "nan"])
def test_bad_code(tmp_path, code):
    write_model_run(tmp_path)
    lines = (tmp_path / "nyquist.txt").read_text().splitlines()
    lines[100] = code
    (tmp_path / "nyquist.txt").write_text("\n".join(lines) + "\n")
    check_fails(str(tmp_path))


def test_constant_record(tmp_path):
    write_model_run(tmp_path)
    write_codes(tmp_path / "sine_117.txt", [4] * 128)
    assert "sine_117.txt" in check_fails(str(tmp_path))


@pytest.mark.parametrize("case", ["coarse step", "short", "falling", "starts high", "ends low"])
def test_bad_ramp(tmp_path, case):
    write_model_run(tmp_path)
    levels = thresholds()
    if case == "coarse step":
        inputs = -4.5 * LSB_V + 0.02 * LSB_V * (np.arange(452) + 0.25)
        codes = quantise(inputs, levels)
    else:
        inputs, codes = ramp(levels)
        if case == "short":
            inputs, codes = inputs[50:-50], codes[50:-50]
        elif case == "falling":
            inputs, codes = inputs[::-1], codes[::-1]
        elif case == "starts high":
            codes = codes.copy()
            codes[0] = 1
        elif case == "ends low":
            codes = codes.copy()
            codes[-1] = 6
    write_ramp(tmp_path / "ramp_raw.txt", inputs, codes)
    assert "ramp_raw.txt" in check_fails(str(tmp_path))


def test_no_folder(tmp_path):
    assert "no such folder" in check_fails(str(tmp_path / "absent"))


def test_unset_folder(tmp_path):
    check_fails()


def test_default_folder_missing(tmp_path):
    write_model_run(tmp_path)
    check_fails(run_dir=tmp_path)


def test_bad_option(tmp_path):
    write_model_run(tmp_path)
    check_fails(str(tmp_path), "--bogus")
