import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

import charge_transfer
import waves


def figures(name):
    return charge_transfer.figures(waves.read(CASES / f"charge_{name}.txt"))


def test_known_errors():
    result = figures("good")
    assert result["charge_steps"] == 4
    assert result["charge_error_spread_pct"] == pytest.approx(0.03, abs=1e-6)
    assert result["charge_error_max_pct"] == pytest.approx(0.01625, abs=1e-6)
    assert result["charge_gain"] == pytest.approx(1.0000375, abs=1e-8)
    assert result["charge_null_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_same_errors_in_the_other_order():
    result = figures("swapped")
    assert result["charge_error_spread_pct"] == pytest.approx(0.03, abs=1e-6)
    assert result["charge_error_max_pct"] == pytest.approx(0.01625, abs=1e-6)
    assert result["charge_null_error_pct"] == pytest.approx(0.1, abs=1e-5)


def test_steps_follow_input_and_bit():
    steps = charge_transfer.steps(waves.read(CASES / "charge_good.txt"))
    ideals = [round(ideal, 9) for ideal, _, _, _ in steps]
    assert ideals == [0.3, -0.3, 0.225, -0.225, 0.0, 0.0]
    assert [bit for _, _, bit, _ in steps] == [False, True, False, True, False, True]


def test_one_bit_is_refused():
    with pytest.raises(waves.WaveError):
        figures("one_bit")


def test_inverted_output_is_refused():
    with pytest.raises(waves.WaveError, match="swapped"):
        figures("inverted")


def test_garbled_table_is_refused():
    with pytest.raises(waves.WaveError):
        figures("garbled")


def test_missing_table_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "charge_transfer.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "charge.txt is missing" in run.stderr
