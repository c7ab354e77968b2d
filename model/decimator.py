"""Sinc3 decimator and output word of the ADC's logic, bit for bit as rtl/decimator.sv computes them.

Every argument and result is per clock: the inputs are the values that the logic samples at a rising CLK
edge, and the outputs are the registers just after that edge.
"""

import operator
from dataclasses import dataclass

WIDTH = 31
RATIOS = {0b00: 256, 0b01: 512, 0b10: 1024, 0b11: 1024}
SHIFTS = {256: 0, 512: 3, 1024: 6}
SETTLING_WORDS = 3
FULL_SCALE = 1 << 23
RAW_BITS = 25


@dataclass(frozen=True)
class Clock:
    word: int
    raw: int
    drdy: int
    dout: int


def wrap(value, bits):
    """Two's complement value of the low bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def scale(difference, ratio):
    """Last differentiator's output to the 25-bit raw word, full scale 2^23 at every ratio."""
    centered = difference - ratio**3 // 2
    shift = SHIFTS[ratio]
    if shift:
        centered = (centered + (1 << (shift - 1))) >> shift
    return wrap(centered, RAW_BITS)


def saturate(value):
    return max(-FULL_SCALE, min(FULL_SCALE - 1, value))


def level(value, name, low, high):
    """An integer input within its range; anything else is refused, never coerced."""
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} {value!r} is not an integer") from None
    if not low <= number <= high:
        raise ValueError(f"{name} {number} is outside {low}..{high}")
    return number


def sampled(bit, dec, short, offset):
    return (level(bit, "bit", 0, 1), level(dec, "dec", 0, 3), level(short, "short", 0, 1),
            level(offset, "offset", -FULL_SCALE, FULL_SCALE - 1))


class Decimator:
    """State of the decimator from reset; clock() takes one rising CLK edge."""

    def __init__(self):
        self.mask = (1 << WIDTH) - 1
        self.integrators = [0, 0, 0]
        self.delays = [0, 0, 0]
        self.count = 0
        self.dec_last = 0
        self.short_last = 0
        self.settling = SETTLING_WORDS
        self.raw = 0
        self.dout = 0

    def clock(self, bit, dec, short, offset):
        bit, dec, short, offset = sampled(bit, dec, short, offset)
        ratio = RATIOS[dec]

        # integrators
        total = bit
        for index in range(3):
            total = (self.integrators[index] + total) & self.mask
            self.integrators[index] = total

        # word boundary, restarted by a new dec; dec_last resets to 00, so another dec restarts it at the first clock
        restart = dec != self.dec_last
        boundary = not restart and self.count == ratio - 1
        self.count = 0 if restart or boundary else self.count + 1
        self.dec_last = dec

        # settling words held back
        hold = short or self.short_last
        self.short_last = short
        ready = boundary and not hold and self.settling == 0
        if restart or hold:
            self.settling = SETTLING_WORDS
        elif boundary and self.settling:
            self.settling -= 1

        # differentiators, and the words
        if boundary:
            difference = total
            for index in range(3):
                difference, self.delays[index] = (difference - self.delays[index]) & self.mask, difference
            self.raw = scale(difference, ratio)
        if ready:
            self.dout = saturate(self.raw - offset)
        return Clock(int(boundary), self.raw, int(ready), self.dout)


def decimate(bits, dec, short, offset, rst_n=None):
    """Outputs at every clock for per-clock inputs, from reset. A clock with rst_n low holds the logic in reset."""
    clocks = len(bits)
    if not len(dec) == len(short) == len(offset) == clocks or rst_n is not None and len(rst_n) != clocks:
        raise ValueError("the input sequences differ in length")
    rst_n = [1] * clocks if rst_n is None else rst_n
    decimator = Decimator()
    outputs = []
    for index in range(clocks):
        if not level(rst_n[index], "rst_n", 0, 1):
            sampled(bits[index], dec[index], short[index], offset[index])
            decimator = Decimator()
            outputs.append(Clock(0, 0, 0, 0))
            continue
        outputs.append(decimator.clock(bits[index], dec[index], short[index], offset[index]))
    return outputs
