import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import saturation  # noqa: E402

NETLIST = """* a bias diode, a tail, a pair and its loads, with terminals in Magic's order
.subckt comparator vdd vss inp inn
X1 t vb vdd vdd sg13_lv_pmos w=1u l=0.5u
X2 dp inp t t sg13_lv_pmos w=1u l=0.13u
X3 t inn dn t sg13_lv_pmos w=1u l=0.13u
X4 dp vbn vss vss sg13_lv_nmos w=1u l=1u
X5 vss vbn dn vss sg13_lv_nmos w=1u l=1u
X6 vb vb vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends comparator
"""

# vds, vdss, ids of each device at each instant; the pair is balanced at both
POINTS = {
    "x1": [(0.30, 0.20, 2e-5), (0.25, 0.20, 2e-5)],
    "x2": [(0.40, 0.10, 1e-5), (0.12, 0.10, 1e-5)],
    "x3": [(0.40, 0.10, 1e-5), (0.30, 0.10, 1e-5)],
    "x4": [(0.30, 0.15, 1e-5), (0.30, 0.15, 1e-5)],
    "x5": [(0.30, 0.15, 1e-5), (0.30, 0.15, 1e-5)],
    "x6": [(0.50, 0.20, 1e-5), (0.50, 0.20, 1e-5)],
}
KIND = {"x1": "p", "x2": "p", "x3": "p", "x4": "n", "x5": "n", "x6": "p"}


# HELPERS
def write_run(folder, garble=False):
    (folder / "cells.spice").write_text(NETLIST)
    lines = []
    for k, clock in enumerate((1.2, 0.0)):
        lines.append(f"instant {k} time {k}e-9 clock {clock} supply 1.2")
        for name, values in POINTS.items():
            vds, vdss, ids = values[k]
            lines.append(f"n.x7.{name}.nsg13_lv_{KIND[name]}mos:")
            lines.append(f"vds {vds}")
            lines.append(f"vdss {vdss}")
            lines.append(f"ids {ids}")
            lines.append("vgs 0.5")
    if garble:
        lines[3] = "vds 0.4.1"
    (folder / "ops.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# ROLES
def test_roles_from_nets():
    devices = saturation.flatten(saturation.read_subcircuits(NETLIST), "comparator")
    roles = {name.split(".")[0]: kind for name, (kind, _) in saturation.classify(devices).items()}
    assert roles == {"x1": "tail", "x2": "pair", "x3": "pair", "x4": "load", "x5": "load", "x6": "source"}


# MARGINS
def test_worst_margin_in_each_phase(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert saturation.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["track_margin_mv"] == pytest.approx(100.0)
    assert found["hold_margin_mv"] == pytest.approx(20.0)
    assert found["saturation_margin_mv"] == pytest.approx(20.0)


def test_garbled_value_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, garble=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert saturation.main([]) == 1
    assert "saturation_margin_mv" not in capsys.readouterr().out


def test_missing_device_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    text = (tmp_path / "ops.txt").read_text().replace("n.x7.x5.", "n.x7.x9.")
    (tmp_path / "ops.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert saturation.main([]) == 1
