import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.plot_spectrum import spectrum_lines  # noqa: E402
from measure.records import RecordError, read_codes  # noqa: E402
from measure.spectrum import FULL_SCALE_POWER, missing_codes, power_spectrum, sfdr_dbc, sndr_db  # noqa: E402

POINTS = 128
CYCLES = 15


# HELPERS
def tone(amplitude, cycles, phase=0.0, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points + phase)


def ideal_codes(points=POINTS, cycles=CYCLES, phase=0.3, offset=0.0):
    # Mid-rise, thresholds at 1..7 on an input spanning exactly 0..8 LSB.
    # The phase keeps every sample off a threshold, where floor() would be
    # decided by rounding.
    level = tone(4.0, cycles, phase, points) + 4.0 + offset
    return np.clip(np.floor(level), 0, 7).astype(int)


def fitted_sndr_db(values, cycles):
    # Least-squares fit of offset plus sine at the known frequency, in the time domain
    n = np.arange(len(values))
    angle = 2 * np.pi * cycles * n / len(values)
    basis = np.column_stack([np.ones(len(values)), np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    sine = basis[:, 1:] @ weights[1:]
    residual = values - basis @ weights
    return 10 * np.log10(np.sum(sine**2) / np.sum(residual**2))


def write_record(path, codes, start=2.5e-9, period=1e-9):
    # Nudge bits off their rails the way bridged logic levels do
    nudges = np.resize([0.0, 1e-7, 0.01, 0.09, 0.04, 2e-3], len(codes))
    lines = []
    for i, (code, nudge) in enumerate(zip(codes, nudges)):
        bits = [(code >> position) & 1 for position in range(3)]
        levels = " ".join(f"{bit - nudge if bit else nudge:.9e}" for bit in bits)
        lines.append(f"{start + i * period:.9e} {levels}")
    path.write_text("\n".join(lines) + "\n")
    return path


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() if path.is_file() else None for path in folder.rglob("*")}


def run_script(script, *args, run_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, *script, *args], cwd=ROOT, env=env, capture_output=True, text=True)


def post(*args, run_dir=None):
    return run_script(["measure/converter_post.py"], *args, run_dir=run_dir)


def plot(*args):
    return run_script(["measure/plot_spectrum.py"], *args)


# IDEAL QUANTISER
def test_ideal_quantiser_matches_time_domain_fit():
    codes = ideal_codes()
    assert set(codes) == set(range(8))
    assert sndr_db(codes, CYCLES) == pytest.approx(fitted_sndr_db(codes.astype(float), CYCLES), abs=1e-9)


def test_ideal_quantiser_near_textbook():
    # 6.02 B + 1.76 assumes a white error of LSB^2/12. At 3 bits the error is
    # mostly odd harmonics of the input; its exact power for a full-scale sine
    # gives 19.52 dB in the limit of many samples, and the 128 sample phases
    # move that by about 0.1 dB. 0.5 dB allows for both and still fails on a
    # factor of 2 in power (3 dB).
    assert sndr_db(ideal_codes(), CYCLES) == pytest.approx(6.02 * 3 + 1.76, abs=0.5)


# Without offset the record is antisymmetric over half its length, so every
# even bin is exactly empty and a wrong even bin reads -inf. The offset case
# keeps the wrong-bin answers finite.
@pytest.mark.parametrize("offset", [0.0, 0.3])
@pytest.mark.parametrize("wrong_bin", [14, 16, 30, 45])
def test_wrong_signal_bin(wrong_bin, offset):
    codes = ideal_codes(offset=offset)
    assert sndr_db(codes, CYCLES) == pytest.approx(fitted_sndr_db(codes.astype(float), CYCLES), abs=1e-9)
    assert sndr_db(codes, wrong_bin) < sndr_db(codes, CYCLES) - 20


def test_ideal_quantiser_has_no_missing_codes():
    assert missing_codes(ideal_codes()) == 0


# CLOSED FORMS
@pytest.mark.parametrize("ratio", [10.0, 3.0, 0.5])
def test_two_tone(ratio):
    values = 3.5 + tone(ratio, CYCLES, 0.2) + tone(1.0, 37, 1.1)
    assert sndr_db(values, CYCLES) == pytest.approx(20 * np.log10(ratio), abs=1e-9)
    assert sfdr_dbc(values, CYCLES) == pytest.approx(20 * np.log10(ratio), abs=1e-9)


def test_noise_adds_over_bins():
    values = tone(2.0, CYCLES) + tone(0.3, 41, 0.7) + tone(0.4, 50, 2.0)
    assert sndr_db(values, CYCLES) == pytest.approx(10 * np.log10(2.0**2 / (0.3**2 + 0.4**2)), abs=1e-9)


def test_nyquist_error_counts_once():
    # An alternating error of size c has power c^2, a sine of amplitude a has a^2/2
    a, c = 2.0, 0.25
    values = tone(a, CYCLES, 0.4) + c * (-1.0) ** np.arange(POINTS)
    assert sndr_db(values, CYCLES) == pytest.approx(10 * np.log10(a**2 / 2 / c**2), abs=1e-9)


def test_bin_power_is_mean_square():
    power = power_spectrum(3.5 + tone(4.0, CYCLES, 0.9) + tone(0.5, 40) + 0.25 * (-1.0) ** np.arange(POINTS))
    assert power[CYCLES] == pytest.approx(FULL_SCALE_POWER, rel=1e-12)
    assert FULL_SCALE_POWER == 4.0**2 / 2
    assert power[40] == pytest.approx(0.125, rel=1e-12)
    assert power[POINTS // 2] == pytest.approx(0.0625, rel=1e-12)
    assert power.sum() == pytest.approx(8.0 + 0.125 + 0.0625, rel=1e-12)


def test_offset_does_not_count():
    values = tone(2.0, CYCLES) + tone(0.2, 33)
    assert sndr_db(values + 1.7, CYCLES) == pytest.approx(sndr_db(values, CYCLES), abs=1e-9)


def test_odd_record_length():
    values = tone(1.0, 7, 0.3, points=101) + tone(0.1, 20, 0.0, points=101)
    assert sndr_db(values, 7) == pytest.approx(20.0, abs=1e-9)


# SFDR PICKS THE LARGEST SPUR
@pytest.mark.parametrize("spurs", [(0.3, 0.1), (0.1, 0.3)])
def test_sfdr_largest_spur_either_order(spurs):
    values = tone(2.0, CYCLES) + tone(spurs[0], 45, 0.5) + tone(spurs[1], 53, 1.5)
    assert sfdr_dbc(values, CYCLES) == pytest.approx(20 * np.log10(2.0 / 0.3), abs=1e-9)
    assert sndr_db(values, CYCLES) == pytest.approx(10 * np.log10(4.0 / (0.09 + 0.01)), abs=1e-9)


def test_sfdr_spur_above_signal():
    values = tone(0.5, CYCLES) + tone(1.0, 45)
    assert sfdr_dbc(values, CYCLES) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


def test_sfdr_not_below_sndr():
    codes = ideal_codes()
    assert sfdr_dbc(codes, CYCLES) >= sndr_db(codes, CYCLES)


# BAD ARGUMENTS
@pytest.mark.parametrize("signal_bin", [0, 64, 65, -15, 15.0])
def test_bad_signal_bin(signal_bin):
    with pytest.raises(ValueError):
        sndr_db(ideal_codes(), signal_bin)


def test_constant_record():
    with pytest.raises(ValueError):
        sndr_db(np.full(POINTS, 3), CYCLES)


# MISSING CODES
@pytest.mark.parametrize(
    "absent, expected",
    [((), 0), ((5,), 1), ((0,), 1), ((7,), 1), ((2, 6), 2), ((0, 7), 2), ((0, 1, 2, 4, 5, 6, 7), 7)],
)
def test_missing_codes(absent, expected):
    codes = np.array([code for code in np.resize(np.arange(8), 40) if code not in absent])
    assert missing_codes(codes) == expected


# READING A RECORD
def test_read_record(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("1.234500000e-08 1.0000001 0.99 0\n2.234500000e-08 0.01 1 0.95\n3.2345e-08 -0.04 0.09 0\n4.2345e-08 1.04 0.91 1.09")
    times, codes = read_codes(record)
    assert codes.tolist() == [3, 6, 0, 7]
    assert codes.dtype.kind == "i"
    assert times == pytest.approx([1.2345e-08, 2.2345e-08, 3.2345e-08, 4.2345e-08], rel=1e-12)


def test_read_written_record(tmp_path):
    codes = ideal_codes()
    _, read = read_codes(write_record(tmp_path / "codes.txt", codes))
    assert np.array_equal(read, codes)


BAD_RECORDS = {
    "empty": "",
    "blank": "  \n\n",
    "one column": "1e-9\n",
    "two columns": "1e-9 3\n",
    "five columns": "1e-9 1 1 0 0\n",
    "blank line inside": "1e-9 1 1 0\n\n3e-9 0 0 1\n",
    "word": "1e-9 one 1 0\n",
    "bad time": "t1 1 1 0\n",
    "nan": "1e-9 nan 1 0\n",
    "inf": "1e-9 1 inf 0\n",
    "overflow": "1e999 1 1 0\n",
    "half bit 0": "1e-9 0.5 1 0\n",
    "half bit 2": "1e-9 0 0 0.5\n",
    "low bit just off ground": "1e-9 0.11 1 0\n",
    "high bit just off supply": "1e-9 1 0.89 0\n",
    "above supply": "1e-9 1 1 1.11\n",
    "below ground": "1e-9 -0.11 1 0\n",
    "bit of 2": "1e-9 2 0 0\n",
    "repeated time": "1e-9 1 1 0\n2e-9 0 0 1\n2e-9 1 0 1\n",
    "time going back": "2e-9 1 1 0\n1e-9 0 0 1\n",
}


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_bad_record(tmp_path, name):
    record = tmp_path / "codes.txt"
    record.write_text(BAD_RECORDS[name])
    with pytest.raises(RecordError):
        read_codes(record)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError):
        read_codes(tmp_path / "codes.txt")


def test_record_is_folder(tmp_path):
    with pytest.raises(RecordError):
        read_codes(tmp_path)


def test_binary_record(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(RecordError):
        read_codes(record)


# POST STEP
@pytest.mark.parametrize("form", [["measure/converter_post.py"], ["-m", "measure.converter_post"]])
def test_post(tmp_path, form):
    codes = ideal_codes()
    write_record(tmp_path / "codes.txt", codes)
    before = snapshot(tmp_path)
    result = run_script(form, run_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    name, value = lines[0].split(" = ")
    assert name == "sndr_db"
    assert float(value) == pytest.approx(fitted_sndr_db(codes.astype(float), CYCLES), abs=5e-4)
    assert lines[1] == "missing_codes = 0"
    assert snapshot(tmp_path) == before


def test_post_missing_codes(tmp_path):
    codes = ideal_codes()
    codes[codes == 6] = 5
    write_record(tmp_path / "codes.txt", codes)
    result = post(run_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1] == "missing_codes = 1"


def test_post_cycles_option(tmp_path):
    codes = ideal_codes(cycles=13)
    write_record(tmp_path / "codes.txt", codes)
    right = float(post("--cycles", "13", run_dir=tmp_path).stdout.split()[2])
    wrong = float(post(run_dir=tmp_path).stdout.split()[2])
    assert right == pytest.approx(fitted_sndr_db(codes.astype(float), 13), abs=5e-4)
    assert wrong < right - 20


def test_post_points_option(tmp_path):
    write_record(tmp_path / "codes.txt", ideal_codes(points=256, cycles=31))
    result = post("--points", "256", "--cycles", "31", run_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("sndr_db = ")


def check_post_fails(run_dir, *args, env_dir="same"):
    before = snapshot(run_dir)
    result = post(*args, run_dir=run_dir if env_dir == "same" else env_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert snapshot(run_dir) == before


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_post_bad_record(tmp_path, name):
    (tmp_path / "codes.txt").write_text(BAD_RECORDS[name])
    check_post_fails(tmp_path)


@pytest.mark.parametrize("points", [127, 129, 0])
def test_post_wrong_point_count(tmp_path, points):
    if points:
        write_record(tmp_path / "codes.txt", ideal_codes(points=points))
    else:
        (tmp_path / "codes.txt").write_text("")
    check_post_fails(tmp_path)


def test_post_bad_code_at_end(tmp_path):
    record = write_record(tmp_path / "codes.txt", ideal_codes())
    record.write_text(record.read_text().rstrip("\n").rsplit("\n", 1)[0] + "\n1.3e-07 1 1 0.6\n")
    check_post_fails(tmp_path)


def test_post_no_record(tmp_path):
    check_post_fails(tmp_path)


def test_post_no_folder(tmp_path):
    check_post_fails(tmp_path, env_dir=tmp_path / "absent")


def test_post_unset_folder(tmp_path):
    write_record(tmp_path / "codes.txt", ideal_codes())
    check_post_fails(tmp_path, env_dir=None)


@pytest.mark.parametrize("args", [["--cycles", "0"], ["--cycles", "64"], ["--cycles", "x"], ["--points", "x"], ["--bogus"]])
def test_post_bad_option(tmp_path, args):
    write_record(tmp_path / "codes.txt", ideal_codes())
    check_post_fails(tmp_path, *args)


# SPECTRUM PLOT
def test_plot(tmp_path):
    record = write_record(tmp_path / "codes.txt", ideal_codes())
    image = tmp_path / "spectrum.png"
    result = plot(str(record), str(image), "--cycles", "15")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    assert image.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


@pytest.mark.parametrize("name", ["empty", "half bit 2", "time going back"])
def test_plot_bad_record(tmp_path, name):
    record = tmp_path / "codes.txt"
    record.write_text(BAD_RECORDS[name])
    result = plot(str(record), str(tmp_path / "spectrum.png"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["codes.txt"]


@pytest.mark.parametrize("args", [["--cycles", "64"], ["--cycles", "x"]])
def test_plot_bad_option(tmp_path, args):
    record = write_record(tmp_path / "codes.txt", ideal_codes())
    result = plot(str(record), str(tmp_path / "spectrum.png"), *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (tmp_path / "spectrum.png").exists()


def test_plot_no_record(tmp_path):
    result = plot(str(tmp_path / "codes.txt"), str(tmp_path / "spectrum.png"))
    assert result.returncode != 0
    assert list(tmp_path.iterdir()) == []


# SPECTRUM LINES
def test_spectrum_lines_known_answer():
    # A full-scale tone in bin 15 of 128 at 1 GS/s lies at 117.1875 MHz and 0 dBFS; a tone of
    # half that amplitude in bin 40 lies at 312.5 MHz and -6.02 dBFS, which 20 log of power
    # would read as -12.04 dB
    values = 3.5 + tone(4.0, CYCLES, 0.3) + tone(2.0, 40, 1.0)
    bins, frequency, level = spectrum_lines(values)
    assert bins[0] == 1 and bins[-1] == POINTS // 2
    assert frequency[CYCLES - 1] == pytest.approx(117.1875, abs=1e-9)
    assert frequency[40 - 1] == pytest.approx(312.5, abs=1e-9)
    assert frequency[-1] == pytest.approx(500.0, abs=1e-9)
    assert level[CYCLES - 1] == pytest.approx(0.0, abs=1e-9)
    assert level[40 - 1] == pytest.approx(-6.0206, abs=1e-3)
    assert level.argmax() == CYCLES - 1
    others = np.delete(level, [CYCLES - 1, 40 - 1])
    assert others.max() < -100


def test_spectrum_lines_other_length():
    # The axis follows the record length: bin 31 of 256 at 1 GS/s is 121.09375 MHz
    _, frequency, level = spectrum_lines(3.5 + tone(4.0, 31, 0.2, points=256))
    assert frequency[31 - 1] == pytest.approx(121.09375, abs=1e-9)
    assert level.argmax() == 31 - 1


@pytest.mark.parametrize("points", [100, 127, 129])
def test_plot_wrong_point_count(tmp_path, points):
    record = write_record(tmp_path / "codes.txt", ideal_codes(points=points, cycles=11))
    result = plot(str(record), str(tmp_path / "spectrum.png"), "--cycles", "11")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "spectrum.png").exists()


def test_plot_points_option(tmp_path):
    record = write_record(tmp_path / "codes.txt", ideal_codes(points=256, cycles=31))
    image = tmp_path / "spectrum.png"
    result = plot(str(record), str(image), "--cycles", "31", "--points", "256")
    assert result.returncode == 0, result.stderr
    assert image.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


def test_unknown_top_bit_is_not_a_lower_code(tmp_path):
    # Summed as levels, a half-level bit 2 with the others low would read as code 2
    record = tmp_path / "codes.txt"
    record.write_text("1e-9 0 0 0.5\n")
    with pytest.raises(RecordError, match="bit 2"):
        read_codes(record)
