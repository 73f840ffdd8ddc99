# ==============================================================================
# test_merge_parallel.py    Parallel fingers of an extraction
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py"
sys.path.insert(0, str(SCRIPT.parent))

import merge_parallel  # noqa: E402


def test_parallel_fingers_become_one_device():
    lines = [".subckt core a b g vdd",
             "X0 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=2u",
             "X1 b g a vdd sg13_lv_pmos ad=3p pd=8u as=5p ps=9u w=10u l=2u",
             "X2 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u",
             "C0 a b 1f",
             ".ends"]
    merged = merge_parallel.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 2
    first = dict(field.split("=") for field in devices[0].split()[6:])
    assert first["ng"] == "2"
    assert merge_parallel.number(first["w"]) == pytest.approx(20e-6)
    # the second finger is drawn with drain and source swapped
    assert merge_parallel.number(first["ad"]) == pytest.approx(6e-12)
    assert merge_parallel.number(first["as"]) == pytest.approx(5e-12)
    assert "C0 a b 1f" in merged


def test_fingers_of_different_gates_stay_apart():
    lines = ["X0 a g b vdd sg13_lv_pmos w=1u l=1u", "X1 a h b vdd sg13_lv_pmos w=1u l=1u"]
    assert len(merge_parallel.merge(lines)) == 2


def test_garbled_device_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core a b\nX0 a g b vdd sg13_lv_pmos w=1u l=two\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(bad), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
