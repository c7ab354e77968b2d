import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import density
import loop
import settling
import wake_cm
import waves

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]


@pytest.fixture(autouse=True)
def no_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def test_ideal_loop_density():
    assert loop.ones_density(0.45) == pytest.approx(185 / 256)
    assert loop.ones_density(-0.45) == pytest.approx(71 / 256)


def test_density_known_pattern():
    assert density.ones_density(waves.read(CASES / "bits_256.txt")) == pytest.approx(185 / 256)


def test_density_strobe_on_wrong_edge_reads_zeros():
    assert density.ones_density(waves.read(CASES / "bits_256.txt"), strobe=340e-9) == 0


def test_density_too_few_decisions_fails():
    with pytest.raises(waves.WaveError):
        density.ones_density(waves.read(CASES / "bits_255.txt"))


# rst falls 5 ns before p1 rises at the release edge, whose decision is the first counted
def test_decisions_start_at_the_release_edge():
    edges = density.decisions(waves.read(CASES / "bits_256.txt"))
    assert edges[0] == pytest.approx(1.0055e-6, abs=1e-12)
    assert edges[255] - edges[0] == pytest.approx(255 * 500e-9, abs=1e-12)


def test_density_needs_release():
    table = waves.read(CASES / "bits_256.txt")
    table["v(xdut.rst)"] = [1.8] * len(table["time"])
    with pytest.raises(waves.WaveError):
        density.ones_density(table)


@pytest.mark.parametrize("name", ["wake_int2_slow.txt", "wake_int1_slow.txt"])
def test_wake_picks_the_slower_integrator(name):
    figures = wake_cm.measure(waves.read(CASES / name))
    # strobes fall 2 ns before each phase end; the first after 23.4 us is p1's at 23.51 us less 2 ns
    assert figures["wake_us"] == pytest.approx(3.508, abs=0.011)
    assert sorted([figures["cm_error_int1_mv"], figures["cm_error_int2_mv"]]) == pytest.approx([3.0, 4.0], abs=0.01)


def test_wake_unsettled_reports_the_run_length():
    figures = wake_cm.measure(waves.read(CASES / "wake_unsettled.txt"))
    assert figures["wake_us"] == pytest.approx(11.0, abs=0.01)


def test_settling_known_exponentials():
    figures = settling.measure(waves.read(CASES / "step_two.txt"))
    assert figures["settle_int1_ns"] == pytest.approx(10 * math.log(1000), abs=4)
    assert figures["settle_int2_ns"] == pytest.approx(20 * math.log(1000), abs=4)
    assert figures["step_int1_v"] == pytest.approx(0.3, rel=0.01)
    assert figures["step_int2_v"] == pytest.approx(-0.2, rel=0.01)


def test_reader_rejects_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(bit)\n0 1\n1e-9 abc\n")
    with pytest.raises(waves.WaveError):
        waves.read(garbled)
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(bit) v(rstn)\n0 1\n")
    with pytest.raises(waves.WaveError):
        waves.read(short)


@pytest.mark.parametrize("script", ["density.py", "wake_cm.py", "settling.py"])
def test_post_scripts_fail_without_their_table(tmp_path, script):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_settling_needs_both_long_phases():
    table = waves.read(CASES / "step_two.txt")
    table["v(p2)"] = [value if time < 4.2e-6 else 0.0 for time, value in zip(table["time"], table["v(p2)"])]
    with pytest.raises(waves.WaveError):
        settling.measure(table)


@pytest.fixture(scope="module")
def conversion(tmp_path_factory):
    sys.path.insert(0, str(CASES))
    import generate

    path = generate.conversion(tmp_path_factory.mktemp("conversion"))
    return waves.read(path), generate.held_state


def test_conversion_states_at_decisions(conversion):
    table, held_state = conversion
    edges = density.decisions(table)
    assert density.held(table, 2, edges) == pytest.approx([held_state(k) for k in range(256)], abs=1e-9)
    assert density.bits(table, edges)[:8] == list(loop.bitstream(0.45, 8))


def test_conversion_swapped_outputs_change_sign(conversion):
    table, held_state = conversion
    swapped = dict(table, **{"v(xdut.y2p)": table["v(xdut.y2n)"], "v(xdut.y2n)": table["v(xdut.y2p)"]})
    edges = density.decisions(swapped)
    assert density.held(swapped, 2, edges)[5] == pytest.approx(-held_state(5), abs=1e-9)


def test_conversion_common_mode_read_settled(conversion):
    table, _ = conversion
    edges = density.decisions(table)
    assert density.common_mode_error(table, 1, edges) == pytest.approx(0.004, abs=1e-9)
    assert density.common_mode_error(table, 2, edges) == pytest.approx(0.006, abs=1e-9)
    assert density.common_mode_error(table, 2, edges, last=65) == pytest.approx(0.020, abs=1e-9)


def test_conversion_needs_every_output(conversion):
    table, _ = conversion
    edges = density.decisions(table)
    partial = {name: values for name, values in table.items() if name != "v(xdut.y1n)"}
    with pytest.raises(waves.WaveError):
        density.common_mode_error(partial, 1, edges)
    with pytest.raises(waves.WaveError):
        density.common_mode_error({name: values for name, values in table.items() if name != "v(vcm)"}, 2, edges)
    with pytest.raises(waves.WaveError):
        density.common_mode_error({name: values for name, values in table.items() if name != "v(xdut.p2)"}, 2, edges)


def test_conversion_too_short_for_the_settled_reads(conversion):
    table, _ = conversion
    edges = density.decisions(table)
    cut = next(index for index, time in enumerate(table["time"]) if time > edges[-1] + 100e-9)
    short = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(waves.WaveError):
        density.common_mode_error(short, 1, edges)


def test_decision_errors_count_only_beyond_the_margin():
    states = [0.0, -0.041, 0.0005, 0.020, -0.0015]
    assert density.decision_errors([1, 1, 0, 1, 1], states, 0.001) == 2
    assert density.decision_errors([0, 0, 1, 1, 0], states, 0.001) == 0
    with pytest.raises(waves.WaveError):
        density.decision_errors([1, 0], states, 0.001)
