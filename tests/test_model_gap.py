import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.spectrum import sndr_db  # noqa: E402
from model_run import SINE_117_LEVELS, sine_codes, write_codes  # noqa: E402

LOWER = sine_codes(128, 15, levels=SINE_117_LEVELS)  # one transition off by a quarter LSB
IDEAL = sine_codes(128, 15)


def write_converter_record(path, codes):
    # time and the three bits, LSB first, as shares of the supply
    lines = [f"{2.5e-9 + k * 1e-9:.9e} " + " ".join(str((code >> bit) & 1) for bit in range(3))
             for k, code in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n")


def post(run_dir, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, "measure/converter_post.py", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def setup_runs(tmp_path, transistor, model):
    run_dir = tmp_path / "converter"
    model_dir = tmp_path / "model"
    run_dir.mkdir()
    model_dir.mkdir()
    write_converter_record(run_dir / "codes.txt", transistor)
    write_codes(model_dir / "sine_117.txt", model)
    return run_dir, model_dir


def test_records_differ():
    assert sndr_db(IDEAL, 15) - sndr_db(LOWER, 15) > 0.3


@pytest.mark.parametrize("transistor, model", [(IDEAL, LOWER), (LOWER, IDEAL)])
def test_gap_either_order(tmp_path, transistor, model):
    run_dir, model_dir = setup_runs(tmp_path, transistor, model)
    result = post(run_dir, "--model", str(model_dir))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"sndr_db = {sndr_db(transistor, 15):.3f}"
    assert lines[2] == f"model_gap_db = {sndr_db(IDEAL, 15) - sndr_db(LOWER, 15):.3f}"
    assert len(lines) == 3


def test_same_record_no_gap(tmp_path):
    run_dir, model_dir = setup_runs(tmp_path, IDEAL, IDEAL)
    assert post(run_dir, "--model", str(model_dir)).stdout.splitlines()[2] == "model_gap_db = 0.000"


def test_without_model(tmp_path):
    run_dir, _ = setup_runs(tmp_path, IDEAL, LOWER)
    result = post(run_dir)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["sndr_db", "missing_codes"]


@pytest.mark.parametrize("case", ["missing", "short", "garbled", "constant", "no folder"])
def test_bad_model_record(tmp_path, case):
    run_dir, model_dir = setup_runs(tmp_path, IDEAL, LOWER)
    record = model_dir / "sine_117.txt"
    if case == "missing":
        record.unlink()
    elif case == "short":
        write_codes(record, LOWER[:-1])
    elif case == "garbled":
        record.write_text(record.read_text().replace("\n", " x\n", 1))
    elif case == "constant":
        write_codes(record, [3] * 128)
    else:
        model_dir = tmp_path / "absent"
    result = post(run_dir, "--model", str(model_dir))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1

