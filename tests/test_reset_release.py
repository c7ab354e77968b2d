import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

import reset_release
import waves
from reset_release import ConstraintError, figures, release, stated_arrival


@pytest.fixture(autouse=True)
def no_corner_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def table(name):
    return waves.read(CASES / f"reset_{name}.txt")


def constraints(name):
    return (CASES / f"reset_{name}.sdc").read_text()


def test_rising_edge_window():
    stated = stated_arrival(constraints("rising"))
    assert stated == {"edge": "rise", "delay_min": 2.0, "delay_max": 10.0,
                      "transition_min": 0.5, "transition_max": 0.5}


def test_falling_edge_window():
    stated = stated_arrival(constraints("falling"))
    assert stated == {"edge": "fall", "delay_min": 0.5, "delay_max": 1.3,
                      "transition_min": 0.15, "transition_max": 0.35}


def test_release_after_the_falling_edge():
    result = release(table("falling"), "fall")
    assert result["rstn_delay_ns"] == pytest.approx(0.8, abs=1e-6)
    assert result["rstn_edge_ns"] == pytest.approx(0.3, abs=1e-6)
    assert result["rstn_release_us"] == pytest.approx(1.9008, abs=1e-6)


def test_release_after_the_rising_edge():
    result = release(table("rising"), "rise")
    assert result["rstn_delay_ns"] == pytest.approx(0.6, abs=1e-6)
    assert result["rstn_edge_ns"] == pytest.approx(0.6, abs=1e-6)


# a window on the wrong edge puts the release half a period late
def test_the_other_edge_is_half_a_period_away():
    assert release(table("falling"), "rise")["rstn_delay_ns"] == pytest.approx(250.8, abs=1e-6)
    assert release(table("rising"), "fall")["rstn_delay_ns"] == pytest.approx(250.6, abs=1e-6)


def test_margins_keep_their_signs():
    inside = figures(table("falling"), constraints("falling"))
    assert inside["rstn_early_ns"] == pytest.approx(0.3, abs=1e-6)
    assert inside["rstn_late_ns"] == pytest.approx(0.5, abs=1e-6)
    assert inside["rstn_edge_fast_ns"] == pytest.approx(0.15, abs=1e-6)
    assert inside["rstn_edge_slow_ns"] == pytest.approx(0.05, abs=1e-6)

    early = figures(table("rising"), constraints("rising"))
    assert early["rstn_early_ns"] == pytest.approx(-1.4, abs=1e-6)
    assert early["rstn_late_ns"] == pytest.approx(9.4, abs=1e-6)
    assert early["rstn_edge_fast_ns"] == pytest.approx(0.1, abs=1e-6)
    assert early["rstn_edge_slow_ns"] == pytest.approx(-0.1, abs=1e-6)

    wrong_edge = figures(table("falling"), constraints("rising"))
    assert wrong_edge["rstn_late_ns"] == pytest.approx(-240.8, abs=1e-6)


@pytest.mark.parametrize("name", ["stuck", "two_wakes"])
def test_runs_without_one_release_fail(name):
    with pytest.raises(waves.WaveError):
        release(table(name), "fall")


def test_missing_column_fails():
    waves_without_pd = table("falling")
    del waves_without_pd["v(pd)"]
    with pytest.raises(waves.WaveError):
        release(waves_without_pd, "fall")


@pytest.mark.parametrize("old, new", [
    ("set_input_delay -clock clk -min 2 [get_ports rst_n]\n", ""),
    ("set_input_transition 0.5 [get_ports rst_n]\n", ""),
    ("-min 2 [get_ports rst_n]", "-min 2ns [get_ports rst_n]"),
    ("-min 2 [get_ports rst_n]", "-min [get_ports rst_n]"),
    ("-max 10 [get_ports rst_n]", "-clock_fall -max 10 [get_ports rst_n]"),
    ("-max 10 [get_ports rst_n]", "-max 1 [get_ports rst_n]"),
    ("set_input_transition 0.5 [get_ports rst_n]", "set_input_transition 0.5 [get_ports rst_n]\n"
     "set_input_transition -max 0.7 [get_ports rst_n]"),
])
def test_garbled_constraints_fail(old, new):
    text = constraints("rising")
    assert old in text
    with pytest.raises(ConstraintError):
        stated_arrival(text.replace(old, new))


def test_no_constraints_for_the_port_fail():
    with pytest.raises(ConstraintError):
        stated_arrival(constraints("rising"), port="reset_n")


def test_command_prints_every_figure(tmp_path):
    script = ROOT / "benches" / "reset_release.py"
    result = subprocess.run([sys.executable, str(script), str(CASES / "reset_falling.txt"),
                             str(CASES / "reset_falling.sdc")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "rstn_delay_ns", "rstn_edge_ns", "rstn_release_us",
        "rstn_early_ns", "rstn_late_ns", "rstn_edge_fast_ns", "rstn_edge_slow_ns"]

    missing = subprocess.run([sys.executable, str(script), str(CASES / "reset_falling.txt"),
                              str(tmp_path / "constraint.sdc")], capture_output=True, text=True)
    assert missing.returncode != 0
    assert missing.stdout == ""
