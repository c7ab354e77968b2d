import pytest

import drift

CORNERS = {
    "tt": (27, 1.8),
    "tt_cold_low": (-40, 1.62),
    "tt_cold_high": (-40, 1.98),
    "tt_hot_low": (85, 1.62),
    "tt_hot_high": (85, 1.98),
}

# offsets in mV of two samples: reference, then cold_low, cold_high, hot_low, hot_high
OFFSETS = {
    1: [-2.0, -2.1, -2.05, -1.9, -1.88],
    2: [0.5, 0.5, 0.5, 0.5, 0.5],
}


def write_run(folder, corner, sample, value, seed=None, extra=""):
    temp, supply = CORNERS.get(corner, (27, 1.8))
    run = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text(
        f"* run at tt, {supply} V, {temp} C\n"
        ".param mismatch_factor=1\n"
        f".option seed={sample if seed is None else seed} \n"
        f".temp {temp}\n.param vdd={supply}\n.param vddd={supply}\n"
        f".include cells.spice\n.param vdd=1.8\n{extra}.control\n.endc\n"
        f".param vdd={supply}\n.param vddd={supply}\n.end\n")
    run.joinpath("cells.spice").write_text(".subckt ota a b\n.ends ota\n")
    log = "Transient analysis time = 36.4\n"
    if value is not None:
        log += f"vos_mv = {value}\nintegrator_gain = 0.2497\n"
    run.joinpath("run.log").write_text(log)
    return run


def build(tmp_path, offsets=OFFSETS, plain_offsets=None):
    corners, plain = tmp_path / "corners", tmp_path / "plain"
    for sample, values in offsets.items():
        for corner, value in zip(CORNERS, values):
            write_run(corners, corner, sample, value)
        reference = values[0] if plain_offsets is None else plain_offsets[sample]
        write_run(plain, "tt", sample, reference)
    return corners, plain


def run_main(corners, plain, count=2):
    return drift.main(["drift.py", str(corners), str(plain), str(count)])


def test_table_and_largest_residual(tmp_path, capsys):
    corners, plain = build(tmp_path)
    assert run_main(corners, plain) == 0
    out = capsys.readouterr().out
    assert "largest residual = 0.1200 mV (1678 codes), sample 1 at tt_hot_high" in out
    assert "tt_cold_low uV" in out


def test_coefficients_of_one_sample(tmp_path):
    corners, plain = build(tmp_path)
    names, seeds, table, missing, mismatched = drift.analyse(corners, plain, 2)
    assert not missing and not mismatched
    assert names["hot_high"] == "tt_hot_high"
    assert seeds == {1: 1, 2: 2}
    slopes = drift.coefficients(table[1])
    assert slopes["tc_cold"] == pytest.approx(1e3 * (-2.075 + 2.0) / -67)
    assert slopes["tc_hot"] == pytest.approx(1e3 * (-1.89 + 2.0) / 58)
    assert slopes["sc_cold"] == pytest.approx(1e3 * 0.05 / 0.36)
    assert slopes["sc_hot"] == pytest.approx(1e3 * 0.02 / 0.36)
    assert all(value == pytest.approx(0) for value in drift.coefficients(table[2]).values())


def test_run_without_value_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    log = corners / "spec" / "offset" / "tt_hot_low_sample_2" / "run.log"
    log.write_text("Transient analysis time = 36.4\nintegrator 1 moved 0.1 of the dac step\n")
    assert run_main(corners, plain) == 1
    assert "no vos_mv from tt_hot_low sample 2" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["vos_mv = nan", "vos_mv = 1.2.3", "vos_mv = -2.0\nvos_mv = -2.1"])
def test_unparsed_or_repeated_value_fails(tmp_path, capsys, line):
    corners, plain = build(tmp_path)
    log = corners / "spec" / "offset" / "tt_cold_high_sample_1" / "run.log"
    log.write_text(line + "\n")
    assert run_main(corners, plain) == 1
    assert "tt_cold_high sample 1" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    run = corners / "spec" / "offset" / "tt_cold_low_sample_2"
    for path in run.iterdir():
        path.unlink()
    run.rmdir()
    assert run_main(corners, plain) == 1
    assert "corner tt_cold_low ran samples [1]" in capsys.readouterr().err


def test_fewer_samples_than_asked_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    assert run_main(corners, plain, count=3) == 1
    assert "ran samples" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    for sample in OFFSETS:
        run = corners / "spec" / "offset" / f"tt_hot_high_sample_{sample}"
        for path in run.iterdir():
            path.unlink()
        run.rmdir()
    assert run_main(corners, plain) == 1
    assert "no corner at hot_high" in capsys.readouterr().err


def test_other_seed_at_one_corner_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    run = corners / "spec" / "offset" / "tt_hot_low_sample_1"
    deck = run / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=1 ", ".option seed=7 "))
    assert run_main(corners, plain) == 1
    assert "sample 1: seed 7 at tt_hot_low" in capsys.readouterr().err


def test_deck_that_differs_in_more_than_corner_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    deck = corners / "spec" / "offset" / "tt_cold_high_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace("mismatch_factor=1", "mismatch_factor=0"))
    assert run_main(corners, plain) == 1
    assert "deck at tt_cold_high differs" in capsys.readouterr().err


def test_cells_that_differ_fail(tmp_path, capsys):
    corners, plain = build(tmp_path)
    cells = corners / "spec" / "offset" / "tt_hot_high_sample_1" / "cells.spice"
    cells.write_text(".subckt ota a b\nc0 a b 1f\n.ends ota\n")
    assert run_main(corners, plain) == 1
    assert "deck at tt_hot_high differs" in capsys.readouterr().err


def test_supply_unlike_corner_line_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    deck = corners / "spec" / "offset" / "tt_hot_high_sample_2" / "run.sp"
    text = deck.read_text()
    head, tail = text.rsplit(".param vdd=1.98", 1)
    deck.write_text(head + ".param vdd=1.8" + tail)
    assert run_main(corners, plain) == 1
    assert "unlike its corner line" in capsys.readouterr().err


def test_shared_seed_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    for corner in CORNERS:
        deck = corners / "spec" / "offset" / f"{corner}_sample_2" / "run.sp"
        deck.write_text(deck.read_text().replace(".option seed=2 ", ".option seed=1 "))
    assert run_main(corners, plain) == 1
    assert "two samples share a seed" in capsys.readouterr().err


def test_reference_unlike_plain_run_fails(tmp_path, capsys):
    corners, plain = build(tmp_path, plain_offsets={1: -2.0, 2: 0.5001})
    assert run_main(corners, plain) == 1
    captured = capsys.readouterr()
    assert "largest residual" in captured.out
    assert "differs from the plain tt run for sample 2" in captured.err


def test_plain_run_without_value_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    (plain / "spec" / "offset" / "tt_sample_1" / "run.log").write_text("\n")
    assert run_main(corners, plain) == 1
    assert "plain tt sample 1" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    corners, plain = build(tmp_path)
    assert run_main(corners, tmp_path / "nowhere") == 1
    assert "is missing" in capsys.readouterr().err


def test_bad_arguments():
    assert drift.main(["drift.py", "corners", "plain"]) == 2
    assert drift.main(["drift.py", "corners", "plain", "0"]) == 2
