import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "logic_sim.py"
sys.path.insert(0, str(ROOT / "rtl"))

import logic_sim


def read(name):
    return (CASES / f"logic_{name}.txt").read_text()


def test_failures_counted():
    assert logic_sim.figure(read("two_failures"), "failures", "failure") == 2


def test_reset_unknowns_counted():
    assert logic_sim.figure(read("one_unknown"), "reset_unknowns", "unknown") == 1


def test_figures_are_not_swapped():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.figure(read("two_failures"), "reset_unknowns", "unknown")
    with pytest.raises(logic_sim.LogicError):
        logic_sim.figure(read("one_unknown"), "failures", "failure")


@pytest.mark.parametrize("name", ["garbled", "truncated", "short_count", "twice"])
def test_bad_output_fails(name):
    with pytest.raises(logic_sim.LogicError):
        logic_sim.figure(read(name), "failures", "failure")


MODULES = ("arbiter", "selftest", "calibration", "decimator", "adc")


def run_design(rtl, folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def copy_design(folder):
    folder.mkdir()
    for module in MODULES:
        shutil.copy(ROOT / "rtl" / f"{module}.sv", folder)
    return folder


def test_broken_design_fails(tmp_path):
    rtl = copy_design(tmp_path / "rtl")
    (rtl / "calibration.sv").write_text("module calibration (input logic clk\n")
    run = run_design(rtl, tmp_path)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_missing_module_fails(tmp_path):
    rtl = copy_design(tmp_path / "rtl")
    (rtl / "arbiter.sv").unlink()
    run = run_design(rtl, tmp_path)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_recorded_bitstream_is_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_logic_cases.py"), "--out", str(tmp_path)], check=True)
    assert (tmp_path / "logic_offset_bits.txt").read_text() == read("offset_bits")
