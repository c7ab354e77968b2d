"""Difference equations of the modulator with the errors of its blocks, in differential volts."""

import bisect
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23

# capacitors per side, farads
CS1 = 1.0e-12
CI1 = 4.0e-12
CS2 = 0.25e-12
CD2 = 0.125e-12
CI2 = 0.5e-12

# summing-node parasitics per side: ota input pair, switch junctions and 15 ff of wire
CP1 = 0.12e-12
CP2 = 0.06e-12

FULL_SCALE = 0.6


def interpolate(value, points, values):
    """np.interp for one value, on lists, with the same clamping and arithmetic."""
    if value <= points[0]:
        return values[0]
    if value >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, value) - 1
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    return slope * (value - points[index]) + values[index]


def polynomial(coefficients, value):
    """np.polyval for one value: Horner's rule, highest power first."""
    result = 0.0
    for coefficient in coefficients:
        result = result * value + coefficient
    return result


@dataclass
class Integrator:
    """One delaying integrator: ideal gains and the errors that the block benches give.

    gain_table holds the differential output voltages and the ota input that holds each one (the static
    transfer of the ota), so that the leakage follows the gain over the output swing. step_error is a
    polynomial in the ideal step (volts), the relative error of the transferred charge.
    """

    sampling: float
    integrating: float
    parasitic: float
    dac: float = 0.0
    gain_table: tuple = None
    step_error: tuple = (0.0,)
    _transfer: tuple = field(default=None, init=False, repr=False, compare=False)

    def summing_error(self, output):
        """Ota input that holds the output, with the sign that the charge balance takes."""
        if self.gain_table is None:
            return 0.0
        outputs, inputs, zero = self.transfer()
        output = float(output)
        held = interpolate(output, outputs, inputs)
        return -((output > 0) - (output < 0)) * abs(held - zero)

    def transfer(self):
        """The gain table as plain lists and the input at zero output, kept while the table stays the same.

        The model calls this four times a clock, and numpy's per-call cost on single values set the
        model bench's run time.
        """
        if self._transfer is None or self._transfer[0] is not self.gain_table:
            outputs, inputs = (list(map(float, part)) for part in self.gain_table)
            self._transfer = (self.gain_table, (outputs, inputs, interpolate(0.0, outputs, inputs)))
        return self._transfer[1]

    def update(self, state, step, noise_now=0.0, noise_before=0.0):
        """State after one integrate phase that adds the ideal step, from the charge at the summing node.

        The summing node ends each phase at the ota input that holds the output plus the ota's own noise.
        Cs joins it in the integrate phase and leaves it in the sample phase, which is where the leakage comes from.
        """
        total = (self.sampling + self.integrating + self.dac + self.parasitic) / self.integrating
        held = (self.integrating + self.parasitic) / self.integrating
        step = step * (1.0 + polynomial(self.step_error, step))
        start = state - held * (self.summing_error(state) + noise_before)
        target = start + step
        new = target
        for _ in range(3):
            new = target + total * (self.summing_error(new) + noise_now)
        return new


@dataclass
class Noise:
    """Per-clock noise sequences in volts, each of the full length of the run (None where switched off)."""

    sampled1: np.ndarray = None
    sampled2: np.ndarray = None
    dac2: np.ndarray = None
    ota1: np.ndarray = None
    ota2: np.ndarray = None
    comparator: np.ndarray = None


@dataclass
class Modulator:
    first: Integrator = field(default_factory=lambda: Integrator(CS1, CI1, CP1))
    second: Integrator = field(default_factory=lambda: Integrator(CS2, CI2, CP2, dac=CD2))
    reference: float = FULL_SCALE
    comparator_offset: float = 0.0

    def run(self, inputs, noise=None):
        """Bits (1 and 0) for a sequence of differential inputs, from reset."""
        return self.trace(inputs, noise)[0]

    def trace(self, inputs, noise=None, reset_bit=None):
        """Bits, and integrator 2's state at each decision, for a sequence of differential inputs, from reset.

        The first decision is taken on integrator 2's reset level, a tie that the comparator's own offset and
        noise break; reset_bit (1 or 0) gives it, and without it a tie gives one.

        The comparator decides on integrator 2's state at the start of each clock, and both integrators then
        integrate the state of the stage before and the bit's reference.
        """
        noise = noise or Noise()
        clocks = len(inputs)

        def sequence(values):
            return np.zeros(clocks + 1) if values is None else np.concatenate(([0.0], values[:clocks]))

        sampled1, sampled2, dac2 = (sequence(values) for values in (noise.sampled1, noise.sampled2, noise.dac2))
        ota1, ota2, comparator = (sequence(values) for values in (noise.ota1, noise.ota2, noise.comparator))
        first, second = self.first, self.second
        y1 = y2 = 0.0
        bits = np.zeros(clocks, dtype=np.int8)
        decided = np.zeros(clocks)
        for clock in range(clocks):
            now = clock + 1
            decided[clock] = y2
            decision = 1 if y2 + comparator[now] >= self.comparator_offset else -1
            if clock == 0 and reset_bit is not None:
                decision = 1 if reset_bit else -1
            bits[clock] = decision > 0
            reference = decision * self.reference
            step1 = first.sampling / first.integrating * (inputs[clock] + sampled1[now] - reference)
            step2 = (second.sampling * (y1 + sampled2[now]) - second.dac * (reference + dac2[now])) / second.integrating
            y1, y2 = (
                first.update(y1, step1, ota1[now], ota1[clock]),
                second.update(y2, step2, ota2[now], ota2[clock]),
            )
        return bits, decided


def ktc_sigma(capacitance, temperature_c):
    """Differential rms of the kT/C noise that one capacitor pair takes in both phases, volts."""
    return np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / capacitance)
