"""Parameters of the model from the tables and logs that the block benches write."""

import re
import statistics

import numpy as np

import charge_transfer
import settling
import waves
from noise import NoiseError, noise_bandwidth, white_floor

# the white floor of the ota lies above its flicker corner and below the loop's own poles
FLOOR_LOW = 200e3
FLOOR_HIGH = 5e6
# the comparator's floor is read where its flicker noise has gone
COMPARATOR_FLOOR_LOW = 50e6
COMPARATOR_FLOOR_HIGH = 2e9
# the charge error is fitted as a polynomial of this order in the ideal step
CHARGE_ORDER = 2


class ParameterError(Exception):
    pass


def table(path):
    try:
        return waves.read(path)
    except waves.WaveError as error:
        raise ParameterError(str(error)) from None


def gain_table(path):
    """(outputs, inputs) of the ota's static transfer, outputs rising, from the dc sweep."""
    data = table(path)
    if "vout" not in data or "vin" not in data:
        raise ParameterError(f"{path} lacks vout or vin")
    outputs, inputs = np.asarray(data["vout"]), np.asarray(data["vin"])
    order = np.argsort(outputs)
    outputs, inputs = outputs[order], inputs[order]
    if len(outputs) < 10 or np.any(np.diff(outputs) <= 0):
        raise ParameterError(f"{path}: the output does not rise over the sweep")
    return outputs, inputs


def gain_db(gain, output):
    """Incremental dc gain at a differential output voltage."""
    outputs, inputs = gain
    slope = np.gradient(inputs, outputs)
    return float(-20 * np.log10(abs(np.interp(output, outputs, slope))))


def ota_noise(path, clock_rate):
    """OTA input-referred noise in the integrate phase.

    Returns (white rms per clock, flicker frequencies, flicker density): the white floor sampled over the
    closed loop's noise bandwidth, and what lies above the floor below half the clock rate.
    """
    data = table(path)
    for name in ("frequency", "density_in", "density_out"):
        if name not in data:
            raise ParameterError(f"{path} lacks {name}")
    frequencies = np.asarray(data["frequency"])
    density_in, density_out = np.asarray(data["density_in"]), np.asarray(data["density_out"])
    if np.any(density_in <= 0) or np.any(density_out <= 0):
        raise ParameterError(f"{path}: a density is zero or negative")
    try:
        floor = white_floor(frequencies, density_in, FLOOR_LOW, FLOOR_HIGH)
        bandwidth = noise_bandwidth(frequencies, density_out / density_in)
    except NoiseError as error:
        raise ParameterError(f"{path}: {error}") from None
    low = frequencies < clock_rate / 2
    flicker = np.sqrt(np.maximum(density_in[low] ** 2 - floor**2, 0.0))
    return floor * np.sqrt(bandwidth), frequencies[low], flicker, floor, bandwidth


def comparator_noise(path, decide_ns):
    """Comparator input-referred rms: the white floor of its input over a bandwidth of 1 / (2 t_decide)."""
    data = table(path)
    if "density_in" not in data:
        raise ParameterError(f"{path} lacks density_in")
    if not decide_ns > 0:
        raise ParameterError(f"decision time {decide_ns} ns is not positive")
    try:
        floor = white_floor(data["frequency"], data["density_in"], COMPARATOR_FLOOR_LOW, COMPARATOR_FLOOR_HIGH)
    except NoiseError as error:
        raise ParameterError(f"{path}: {error}") from None
    return floor * np.sqrt(1 / (2 * decide_ns * 1e-9))


def charge_error(path):
    """Polynomial in the ideal step (volts) of the relative charge error, mean removed, and the bench's figures.

    The mean is the static gain error, which the leakage term already carries through the ota's gain.
    """
    data = table(path)
    try:
        steps = charge_transfer.steps(data)
        figures = charge_transfer.figures(data)
    except waves.WaveError as error:
        raise ParameterError(f"{path}: {error}") from None
    large = [(ideal, measured) for ideal, measured, _, full in steps if abs(ideal) >= charge_transfer.NULL_SHARE * full]
    if len(large) <= CHARGE_ORDER + 1:
        raise ParameterError(f"{path}: {len(large)} steps are too few for the fit")
    ideal = np.array([step[0] for step in large])
    relative = np.array([measured / step - 1 for step, measured in large])
    coefficients = np.polyfit(ideal, relative - relative.mean(), CHARGE_ORDER)
    return tuple(coefficients), figures


def step_errors(path):
    """Relative error of each integrator's step at the end of an ordinary integrate phase, from integ_step.

    The bench's long integrate phases give the step's path; the ordinary phase width is the median of the
    other integrate phases in the same run.
    """
    data = table(path)
    times, half = data["time"], waves.supply(data) / 2
    rises = waves.crossings(times, data["v(p2)"], half)
    falls = waves.crossings(times, data["v(p2)"], half, rising=False)
    widths = [min(f for f in falls if f > r) - r for r in rises if any(f > r for f in falls)]
    ordinary = [width for width in widths if width < settling.LONG]
    if not ordinary:
        raise ParameterError(f"{path}: no ordinary integrate phase")
    width = statistics.median(ordinary)
    try:
        phases = settling.long_phases(data)
    except waves.WaveError as error:
        raise ParameterError(f"{path}: {error}") from None
    if len(phases) < 2:
        raise ParameterError(f"{path}: {len(phases)} long integrate phases, 2 are needed")
    errors = []
    for (plus, minus), (start, end) in zip(settling.OUTPUTS.values(), phases):
        difference = [a - b for a, b in zip(data[plus], data[minus])]
        begin = waves.value_at(times, difference, start)
        final = waves.value_at(times, difference, end - 1e-9)
        errors.append((waves.value_at(times, difference, start + width) - final) / (final - begin))
    return errors[0], errors[1], width


def printed(log, name):
    """Value printed as 'name = number' in a simulator log; exactly one must be there."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ParameterError(f"{name} is printed {len(found)} times, once is needed")
    try:
        return float(found[0])
    except ValueError:
        raise ParameterError(f"{name} = {found[0]} is not a number") from None
