import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.linearity import linearity, ramp_linearity, transition_levels  # noqa: E402
from measure.records import RecordError, read_ramp  # noqa: E402
from model_run import LSB_V, STEP_V, quantise, ramp, thresholds, write_ramp  # noqa: E402


def measured(shifts=(0,) * 7, **kwargs):
    return linearity(*ramp(thresholds(shifts, **kwargs)))


# KNOWN ANSWERS
def test_ideal_quantiser():
    result = measured()
    assert result.transitions == pytest.approx(thresholds(), abs=0.5 * STEP_V)
    assert result.width == pytest.approx(LSB_V, rel=1e-9)
    assert np.abs(result.dnl).max() < 0.01
    assert np.abs(result.inl).max() < 0.01
    assert result.dnl.shape == (6,) and result.inl.shape == (7,)


@pytest.mark.parametrize("shift", [0.10, -0.10])
def test_one_transition_moved(shift):
    # Transition 4 up by 0.1 LSB widens code 3 and narrows code 4
    result = measured((0, 0, 0, shift, 0, 0, 0))
    assert result.dnl == pytest.approx([0, 0, shift, -shift, 0, 0], abs=1e-6)
    assert result.inl == pytest.approx([0, 0, 0, shift, 0, 0, 0], abs=1e-6)
    assert result.worst_dnl == pytest.approx(0.10, abs=1e-6)
    assert result.worst_inl == pytest.approx(0.10, abs=1e-6)


def test_transition_off_the_grid():
    # A transition between grid points is read to within half a step, and INL
    # and DNL, which take two transitions, to within one step (0.01 LSB)
    result = measured((0, 0.0437, 0, 0, 0, 0, 0))
    assert result.transitions[1] == pytest.approx(thresholds()[1] + 0.0437 * LSB_V, abs=0.5 * STEP_V)
    assert result.inl[1] == pytest.approx(0.0437, abs=0.0101)
    assert result.dnl[0] == pytest.approx(0.0437, abs=0.0101)
    assert result.dnl[1] == pytest.approx(-0.0437, abs=0.0101)


def test_outer_transition_moves_the_endpoint_line():
    # Transition 1 down by 0.3 LSB stretches the line: width 1.05 LSB, and the
    # inner transitions then sit above it
    result = measured((-0.3, 0, 0, 0, 0, 0, 0))
    width = 6.3 / 6
    assert result.width == pytest.approx(width * LSB_V, rel=1e-9)
    assert result.dnl == pytest.approx([1.3 / width - 1] + [1 / width - 1] * 5, abs=1e-6)
    levels = np.arange(1, 8) - 4.0
    levels[0] = -3.3
    expected = (levels - (-3.3 + width * np.arange(7))) / width
    assert result.inl == pytest.approx(expected, abs=1e-6)
    assert np.all(result.inl[1:-1] > 0)


@pytest.mark.parametrize("gain, offset", [(1.1, 0.3), (0.85, -0.4)])
def test_gain_and_offset_leave_no_inl(gain, offset):
    result = measured(gain=gain, offset_lsb=offset)
    assert result.width == pytest.approx(gain * LSB_V, abs=0.5 * STEP_V)
    assert np.abs(result.dnl).max() < 0.01
    assert np.abs(result.inl).max() < 0.01
    assert result.transitions[0] == pytest.approx(LSB_V * (offset - 3 * gain), abs=0.5 * STEP_V)


# WORST OF SEVERAL, BOTH ORDERS
@pytest.mark.parametrize("widths, worst", [
    ((1, 1.2, 0.9, 1, 1, 0.9), 0.2),
    ((1, 0.8, 1.1, 1, 1, 1.1), 0.2),
    ((1.1, 1, 1, 1, 0.7, 1.2), 0.3),
    ((0.9, 1, 1, 1, 1.3, 0.8), 0.3),
])
def test_worst_dnl_either_order(widths, worst):
    edges = np.concatenate([[0], np.cumsum(widths)]) - 3
    result = measured(edges - (np.arange(1, 8) - 4))
    assert result.dnl == pytest.approx(np.array(widths) - 1, abs=1e-6)
    assert result.worst_dnl == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("shifts, worst", [
    ((0, 0, 0.2, 0, -0.1, 0, 0), 0.2),
    ((0, 0, -0.2, 0, 0.1, 0, 0), 0.2),
    ((0, 0.1, 0, 0, -0.2, 0, 0), 0.2),
    ((0, -0.1, 0, 0, 0.2, 0, 0), 0.2),
])
def test_worst_inl_either_order(shifts, worst):
    result = measured(shifts)
    assert result.inl == pytest.approx(shifts, abs=1e-6)
    assert result.worst_inl == pytest.approx(worst, abs=1e-6)


# NOISY DECISIONS
def noisy_ramp(seed, level_lsb=0.12, sigma_lsb=0.05):
    # Comparator 4 alone decides with noise, at level_lsb instead of 0
    inputs, codes = ramp(thresholds())
    rng = np.random.default_rng(seed)
    noisy = inputs + rng.normal(0, sigma_lsb * LSB_V, inputs.size)
    return inputs, codes - (inputs > 0) + (noisy > level_lsb * LSB_V)


def test_noisy_transition():
    inputs, codes = noisy_ramp(7)
    assert np.count_nonzero(np.diff(codes) < 0) > 0
    result = linearity(inputs, codes)
    assert result.inl[3] == pytest.approx(0.12, abs=0.04)
    assert result.dnl[2] == pytest.approx(0.12, abs=0.04)
    assert result.dnl[3] == pytest.approx(-0.12, abs=0.04)
    assert np.abs(np.delete(result.inl, 3)).max() < 0.011


def test_noisy_transition_is_not_biased():
    # Over 40 seeds the first crossing is early by about 1.5 sigma (0.075 LSB),
    # while the code counts stay centred on the noiseless transition
    found = []
    first = []
    for seed in range(40):
        inputs, codes = noisy_ramp(seed)
        found.append(linearity(inputs, codes).inl[3])
        first.append(inputs[np.argmax(codes >= 4)] / LSB_V)
    assert np.mean(found) == pytest.approx(0.12, abs=0.01)
    assert np.mean(first) < 0.12 - 0.04


# MISSING CODES
def test_missing_code():
    # Transitions 3 and 4 together leave code 3 empty
    result = measured((0, 0, 0.5, -0.5, 0, 0, 0))
    assert result.dnl[2] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl == pytest.approx([0, 0.5, -1, 0.5, 0, 0], abs=1e-6)
    assert result.worst_dnl == pytest.approx(1.0, abs=1e-9)
    assert result.inl[2] == pytest.approx(0.5, abs=1e-6)


def test_two_missing_codes():
    inputs, codes = ramp(thresholds())
    codes[(codes == 2) | (codes == 5)] -= 1
    result = linearity(inputs, codes)
    assert result.dnl[1] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl[4] == pytest.approx(-1.0, abs=1e-9)


# BAD RAMPS
def bad(inputs, codes, match):
    with pytest.raises(ValueError, match=match):
        linearity(inputs, codes)


def test_falling_ramp():
    inputs, codes = ramp(thresholds())
    bad(inputs[::-1], codes[::-1], "not rising")


def test_non_monotonic_ramp():
    inputs, codes = ramp(thresholds())
    inputs[[300, 301]] = inputs[[301, 300]]
    bad(inputs, codes, "not rising")


def test_repeated_input():
    inputs, codes = ramp(thresholds())
    inputs[400] = inputs[399]
    bad(inputs, codes, "not rising")


def test_uneven_step():
    inputs, codes = ramp(thresholds())
    inputs[500:] += 0.2 * STEP_V
    bad(inputs, codes, "not uniform")


@pytest.mark.parametrize("code", [8, -1, 9])
def test_code_out_of_range(code):
    inputs, codes = ramp(thresholds())
    codes[450] = code
    bad(inputs, codes, "outside 0..7")


def test_float_codes():
    inputs, codes = ramp(thresholds())
    bad(inputs, codes + 0.5, "integers")


@pytest.mark.parametrize("points", [0, 1, 2])
def test_too_few_points(points):
    bad(np.arange(points) * STEP_V, np.zeros(points, dtype=int), "at least 3")


def test_too_coarse():
    # Ten steps a code cannot resolve a tenth of an LSB
    inputs = -4.5 * LSB_V + 0.1 * LSB_V * (np.arange(91) + 0.25)
    bad(inputs, quantise(inputs, thresholds()), "fewer than")


def test_no_inner_code():
    inputs, _ = ramp(thresholds())
    bad(inputs, np.where(inputs > 0, 7, 0), "fewer than")


def test_ramp_not_reaching_code_0():
    inputs, codes = ramp(thresholds())
    bad(inputs[200:], codes[200:], "starts in code 1")


def test_ramp_not_reaching_code_7():
    inputs, codes = ramp(thresholds())
    bad(inputs[:-200], codes[:-200], "ends in code 6")


def test_length_mismatch():
    inputs, codes = ramp(thresholds())
    bad(inputs, codes[:-1], "codes for")


def test_nan_input():
    inputs, codes = ramp(thresholds())
    inputs[10] = np.nan
    bad(inputs, codes, "finite")


# READING A RAMP
def test_read_ramp(tmp_path):
    inputs, codes = ramp(thresholds((0, 0, 0, 0.1, 0, 0, 0)))
    path = write_ramp(tmp_path / "ramp.txt", inputs, codes)
    read_inputs, read_codes = read_ramp(path)
    assert read_inputs == pytest.approx(inputs, abs=1e-9)
    assert np.array_equal(read_codes, codes)
    assert ramp_linearity(path).inl[3] == pytest.approx(0.1, abs=1e-6)


BAD_FILES = {
    "empty": "",
    "blank": "\n\n",
    "one column": "-0.3 0\n-0.2\n",
    "three columns": "-0.3 0 1\n",
    "word": "-0.3 zero\n",
    "bad input": "v1 0\n",
    "fractional code": "-0.3 0.0\n",
    "negative code": "-0.3 -1\n",
    "code 8": "-0.3 8\n",
    "nan": "nan 0\n",
    "overflow": "1e999 0\n",
    "blank line inside": "-0.3 0\n\n-0.2 0\n",
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_ramp_file(tmp_path, name):
    path = tmp_path / "ramp.txt"
    path.write_text(BAD_FILES[name])
    with pytest.raises(RecordError):
        read_ramp(path)


def test_missing_ramp_file(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        ramp_linearity(tmp_path / "ramp.txt")


def test_bad_ramp_names_its_file(tmp_path):
    inputs, codes = ramp(thresholds())
    path = write_ramp(tmp_path / "ramp.txt", inputs[::-1], codes[::-1])
    with pytest.raises(ValueError, match="ramp.txt"):
        ramp_linearity(path)


def test_transition_levels_by_count():
    # 3 steps of code 0, then 100 of each inner code: transition 1 lies 2.5 steps up
    codes = np.concatenate([[0] * 3] + [[k] * 100 for k in range(1, 7)] + [[7] * 3])
    inputs = np.arange(codes.size) * 1e-3
    levels, step = transition_levels(inputs, codes)
    assert step == pytest.approx(1e-3)
    assert levels == pytest.approx(1e-3 * (2.5 + 100 * np.arange(7)), abs=1e-12)
