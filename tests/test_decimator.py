import importlib.util
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import decimator

ROOT = Path(__file__).resolve().parents[1]
RATIOS = {0b00: 256, 0b01: 512, 0b10: 1024, 0b11: 1024}
FULL_SCALE = 1 << 23


def run(bits, dec=0, short=None, offset=0, rst_n=None):
    clocks = len(bits)
    dec = dec if isinstance(dec, list) else [dec] * clocks
    short = short if short is not None else [0] * clocks
    offset = offset if isinstance(offset, list) else [offset] * clocks
    return decimator.decimate(bits, dec, short, offset, rst_n)


def words(outputs):
    return [clock for clock, output in enumerate(outputs) if output.word]


def released(outputs):
    return [clock for clock, output in enumerate(outputs) if output.drdy]


def sinc3_kernel(ratio):
    boxcar = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(boxcar, boxcar), boxcar)


# known answers

@pytest.mark.parametrize("dec", [0b00, 0b01, 0b10])
def test_words_are_the_sinc3_convolution(dec):
    ratio = RATIOS[dec]
    bits = (np.random.default_rng(5).random(8 * ratio + 1) < 0.3).astype(int)
    outputs = run(list(bits), dec)
    kernel = sinc3_kernel(ratio)
    filtered = np.convolve(bits, kernel)
    # the dec register resets to 00, so another ratio restarts the count at the first clock
    first = ratio - 1 if dec == 0b00 else ratio
    assert words(outputs) == [first + ratio * number for number in range(8)]
    for clock in words(outputs):
        exact = Fraction(int(filtered[clock]) - ratio**3 // 2, ratio**3 // (2 * FULL_SCALE))
        assert outputs[clock].raw == int(np.floor(exact + Fraction(1, 2)))


def test_density_sets_the_word():
    ratio = 256
    bits = [1, 1, 1, 0] * (6 * ratio // 4)
    outputs = run(bits)
    assert outputs[words(outputs)[-1]].raw == FULL_SCALE // 2
    assert outputs[released(outputs)[-1]].dout == FULL_SCALE // 2


@pytest.mark.parametrize("dec", [0b00, 0b01, 0b10, 0b11])
@pytest.mark.parametrize("bit, raw, dout", [(1, FULL_SCALE, FULL_SCALE - 1), (0, -FULL_SCALE, -FULL_SCALE)])
def test_all_ones_and_zeros_reach_full_scale(dec, bit, raw, dout):
    outputs = run([bit] * (6 * RATIOS[dec] + 1), dec)
    clocks = released(outputs)
    assert len(clocks) == 3
    assert all(outputs[clock].raw == raw and outputs[clock].dout == dout for clock in clocks)


@pytest.mark.parametrize("bit, offset, dout", [(1, -1, FULL_SCALE - 1), (1, -FULL_SCALE, FULL_SCALE - 1),
                                               (1, 1, FULL_SCALE - 1), (1, FULL_SCALE - 1, 1),
                                               (0, 1, -FULL_SCALE), (0, -1, 1 - FULL_SCALE),
                                               (0, -FULL_SCALE, 0), (0, FULL_SCALE - 1, -FULL_SCALE)])
def test_offset_is_subtracted_and_saturated(bit, offset, dout):
    outputs = run([bit] * 5 * 256, offset=offset)
    assert outputs[released(outputs)[-1]].dout == dout


# garbled inputs

@pytest.mark.parametrize("field, value", [("bits", 2), ("bits", "1"), ("bits", 0.5), ("bits", None),
                                          ("dec", 4), ("short", -1), ("offset", FULL_SCALE), ("rst_n", 2)])
def test_garbled_input_fails(field, value):
    clocks = 300
    inputs = {"bits": [1] * clocks, "dec": [0] * clocks, "short": [0] * clocks, "offset": [0] * clocks,
              "rst_n": [1] * clocks}
    inputs[field][100] = value
    with pytest.raises(ValueError):
        decimator.decimate(**inputs)


def test_sequences_of_different_lengths_fail():
    with pytest.raises(ValueError):
        decimator.decimate([0] * 10, [0] * 10, [0] * 9, [0] * 10)


# drdy

def test_three_words_held_after_reset():
    outputs = run([1, 0] * 256 * 3)
    assert words(outputs) == [255, 511, 767, 1023, 1279, 1535]
    assert released(outputs) == [1023, 1279, 1535]
    assert all(outputs[clock].dout == 0 for clock in range(1023))


def test_reset_restarts_the_count():
    clocks = 2000
    rst_n = [1] * clocks
    rst_n[700:703] = [0] * 3
    outputs = run([1, 0] * (clocks // 2), rst_n=rst_n)
    assert words(outputs) == [255, 511] + [703 + 256 * number - 1 for number in range(1, 6)]
    assert released(outputs) == [703 + 1023, 703 + 1279]
    assert outputs[701] == decimator.Clock(0, 0, 0, 0)


def test_dec_change_restarts_the_count_and_holds_three_words():
    dec = [0b00] * 1100 + [0b01] * 3000
    outputs = run(([0, 1, 1] * 1367)[:4100], dec)
    assert words(outputs) == [255, 511, 767, 1023] + [1100 + 512 * number for number in range(1, 6)]
    assert released(outputs) == [1023, 1100 + 4 * 512, 1100 + 5 * 512]
    held = outputs[1023].dout
    assert all(outputs[clock].dout == held for clock in range(1023, 1100 + 4 * 512))


def test_short_holds_words_from_its_fall():
    clocks = 4000
    short = [0] * clocks
    short[1100:1101] = [1]
    short[2200:2700] = [1] * 500
    outputs = run([1, 0, 0] * (clocks // 3) + [1], short=short)
    assert released(outputs) == [1023, 2047, 3583, 3839]
    assert not any(outputs[clock].drdy for clock in range(2200, 2701))


def test_short_falling_at_a_boundary_holds_that_word():
    short = [0] * 2600
    short[1200:1535] = [1] * 335
    outputs = run([1] * 2600, short=short)
    assert 1535 in words(outputs)
    assert released(outputs) == [1023, 2559]


# case files

def test_case_files_are_current():
    path = ROOT / "tests" / "cases" / "make_decimator_cases.py"
    spec = importlib.util.spec_from_file_location("make_decimator_cases", path)
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    for name, text in cases.cases().items():
        assert (ROOT / "tests" / "cases" / f"{name}.txt").read_text() == text, name
