import math

import numpy as np
import pytest

import loop
import modulator
import noise
import parameters
import spectrum


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# spectrum

def test_sndr_of_sine_in_white_floor():
    clocks, band, amplitude, sigma = 2**16, 1600, 0.5, 1e-3
    signal_bin = spectrum.coherent_bin(1000.0, clocks, 2e6)
    samples = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(clocks) / clocks)
    samples += np.random.default_rng(1).normal(0, sigma, clocks)
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * (band - 3) / (clocks / 2)))
    assert spectrum.sndr_db(samples, signal_bin, band) == pytest.approx(expected, abs=0.5)


def test_sndr_of_one_harmonic():
    clocks = 2**12
    ramp = np.arange(clocks) / clocks
    samples = np.sin(2 * np.pi * 9 * ramp) + 1e-3 * np.sin(2 * np.pi * 27 * ramp) + 0.2
    assert spectrum.sndr_db(samples, 9, 60) == pytest.approx(60.0, abs=1e-6)


def test_signal_outside_band_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.ones(1024), 40, 30)


def test_coherent_bin_is_odd():
    assert spectrum.coherent_bin(260.0, 2**17, 2e6) == 17


# noise

def test_flat_density_gives_its_rms():
    rng = np.random.default_rng(2)
    sequence = noise.shaped([1.0, 1e6], [10e-9, 10e-9], 2**16, 2e6, rng)
    assert np.std(sequence) == pytest.approx(10e-9 * math.sqrt(1e6), rel=0.02)


def test_flicker_density_in_a_band():
    clocks, rate = 2**18, 2e6
    frequencies = np.logspace(0, 6, 121)
    density = 100e-9 * np.sqrt(1e3 / frequencies)
    sequence = noise.shaped(frequencies, density, clocks, rate, np.random.default_rng(3))
    power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / clocks**2
    bins = np.fft.rfftfreq(clocks, 1 / rate)
    inside = (bins >= 10) & (bins <= 1000)
    expected = (100e-9) ** 2 * 1e3 * math.log(1000 / 10)
    assert power[inside].sum() == pytest.approx(expected, rel=0.05)


def test_one_pole_noise_bandwidth():
    frequencies = np.logspace(0, 11, 2201)
    transfer = 3.0 / np.sqrt(1 + (frequencies / 1e6) ** 2)
    assert noise.noise_bandwidth(frequencies, transfer) == pytest.approx(math.pi / 2 * 1e6, rel=0.01)


def test_negative_density_is_refused():
    with pytest.raises(noise.NoiseError):
        noise.shaped([1.0, 10.0], [1e-9, -1e-9], 64, 2e6, np.random.default_rng(4))


# parameters

def test_gain_of_a_linear_ota(tmp_path):
    outputs = np.linspace(-0.6, 0.6, 121)
    path = write_table(tmp_path / "gain.txt", ["vout", "vin"], [outputs, -outputs / 1000 + 1e-4])
    gain = parameters.gain_table(path)
    assert parameters.gain_db(gain, 0.2) == pytest.approx(60.0, abs=1e-6)


def test_missing_and_garbled_gain_are_refused(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.gain_table(tmp_path / "gain.txt")
    (tmp_path / "bad.txt").write_text("vout vin\n0.1 x\n0.2 0.3\n")
    with pytest.raises(parameters.ParameterError):
        parameters.gain_table(tmp_path / "bad.txt")


def test_ota_noise_of_a_known_floor(tmp_path):
    frequencies = np.logspace(0, 9, 181)
    density_in = 20e-9 * np.sqrt(1 + 1e4 / frequencies)
    density_out = 1.25 * density_in / np.sqrt(1 + (frequencies / 10e6) ** 2)
    path = write_table(tmp_path / "noise.txt", ["frequency", "density_in", "density_out"], [frequencies, density_in, density_out])
    white, low, flicker, floor, bandwidth = parameters.ota_noise(path, 2e6)
    assert floor == pytest.approx(20e-9 * math.sqrt(1 + 1e4 / 5e6), rel=1e-3)
    assert bandwidth == pytest.approx(math.pi / 2 * 10e6, rel=0.02)
    assert white == pytest.approx(floor * math.sqrt(bandwidth), rel=1e-9)
    assert np.interp(100.0, low, flicker) == pytest.approx(20e-9 * 10, rel=0.01)
    assert low.max() < 1e6


def test_ota_noise_without_output_is_refused(tmp_path):
    path = write_table(tmp_path / "noise.txt", ["frequency", "density_in"], [[1.0, 10.0], [1e-8, 1e-8]])
    with pytest.raises(parameters.ParameterError):
        parameters.ota_noise(path, 2e6)


def test_printed_value_once():
    assert parameters.printed("x\ndecide_ns = 2.5\n", "decide_ns") == 2.5
    with pytest.raises(parameters.ParameterError):
        parameters.printed("decide_ns = 1\ndecide_ns = 2\n", "decide_ns")
    with pytest.raises(parameters.ParameterError):
        parameters.printed("nothing here\n", "decide_ns")


# difference equations

def test_ideal_model_matches_the_reference_loop():
    # inputs off the grid on which integrator 2 can land exactly on zero, where rounding would pick the bit
    for volts in (0.1234, -0.2777):
        bits = modulator.Modulator().run(np.full(256, volts))
        assert list(bits.astype(bool)) == loop.bitstream(volts / 0.6, 256)


def test_leakage_of_a_low_gain_ota():
    outputs = np.linspace(-1, 1, 201)
    integrator = modulator.Integrator(1e-12, 4e-12, 0.0, gain_table=(outputs, -outputs / 100))
    state = integrator.update(0.0, 0.1)
    assert state == pytest.approx(0.1 / (1 + 1.25 / 100), rel=1e-6)
    assert integrator.update(state, 0.0) == pytest.approx(state * (1 + 1 / 100) / (1 + 1.25 / 100), rel=1e-6)


def test_step_error_scales_the_step():
    integrator = modulator.Integrator(1e-12, 4e-12, 0.0, step_error=(-0.01,))
    assert integrator.update(0.0, 0.2) == pytest.approx(0.198, rel=1e-9)


def test_ktc_of_one_picofarad():
    assert modulator.ktc_sigma(1e-12, 85.0) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 358.15 / 1e-12), rel=1e-9)


# readers of the block benches' tables

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_step_errors_of_known_exponentials():
    first, second, width = parameters.step_errors(CASES / "step_two.txt")
    assert width == pytest.approx(200e-9, rel=0.02)
    assert first == pytest.approx(-math.exp(-20), abs=1e-6)
    # the case's 2 ns samples put p2's crossing 1 ns ahead of the exponential's start
    assert second == pytest.approx(-math.exp(-(width - 1e-9) / 20e-9), rel=0.01)


def test_charge_error_fit_of_the_good_case():
    coefficients, figures = parameters.charge_error(CASES / "charge_good.txt")
    assert len(coefficients) == parameters.CHARGE_ORDER + 1
    assert figures["charge_error_spread_pct"] == pytest.approx(0.03, abs=1e-6)


def test_charge_error_of_a_garbled_table_is_refused():
    with pytest.raises(parameters.ParameterError):
        parameters.charge_error(CASES / "charge_garbled.txt")


# deck assembly of the command benches

def test_deck_takes_the_header_and_drops_listed_cells(tmp_path, monkeypatch):
    import bench

    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.62\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    path = bench.deck("benches/comparator_offset.sp", tmp_path, "offset", mismatch_seed=7)
    text = path.read_text()
    assert "circuits/strongarm.sp" not in text
    assert ".option seed=7" in text and ".param MC_MM_SWITCH=1" in text
    assert text.rstrip().endswith(".end")
    assert text.index(".param vdd=1.8") < text.rindex(".param vdd=1.62")


def test_deck_refuses_a_header_without_a_seed(tmp_path, monkeypatch):
    import bench

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(bench.BenchError):
        bench.deck("benches/comparator_offset.sp", tmp_path, "offset", mismatch_seed=7)


# the model against the transistors, clock by clock

def test_trace_gives_the_state_each_bit_decides_on():
    bits, decided = modulator.Modulator().trace(np.full(64, 0.1234))
    assert decided[0] == 0.0
    assert list(bits) == [int(state >= 0) for state in decided]


def test_agreement_counts_to_the_first_differing_bit():
    import bench

    transistors = [1, 0, 1, 1, 0, 1]
    model = [1, 0, 1, 0, 0, 1]
    first, rms = bench.agreement(transistors, [0.0, 0.1, -0.1, 0.2, 0.3, 0.4], model, [0.0, 0.13, -0.14, 0.5, 0.0, 0.0])
    assert first == 3
    assert rms == pytest.approx(math.sqrt((0.03**2 + 0.04**2) / 3), rel=1e-9)
    assert bench.agreement(model, [0.0] * 6, model, [0.001] * 6) == (6, pytest.approx(0.001))


def test_agreement_refuses_a_difference_at_the_first_decision_and_unequal_runs():
    import bench

    with pytest.raises(bench.BenchError):
        bench.agreement([0, 1], [0.0, 0.0], [1, 1], [0.0, 0.0])
    with pytest.raises(bench.BenchError):
        bench.agreement([1, 1, 0], [0.0] * 3, [1, 1], [0.0] * 2)


def test_reset_bit_decides_the_tie_at_reset():
    model = modulator.Modulator()
    bits, _ = model.trace(np.full(16, 0.1234), reset_bit=0)
    assert bits[0] == 0
    assert list(bits) != list(model.trace(np.full(16, 0.1234))[0])


def test_words_skip_the_filling_words_and_scale_to_full_scale():
    import bench

    assert list(bench.words(np.ones(5 * 256 + 1, dtype=int), 256)) == [2**23, 2**23]
    assert list(bench.words(np.zeros(6 * 1024 + 1, dtype=int), 1024)) == [-(2**23)] * 3
    half = np.tile([1, 0], 5 * 512 // 2 + 1)
    assert list(bench.words(half, 512)) == [0, 0]
