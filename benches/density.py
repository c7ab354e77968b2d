"""Ones density over the first clocks from reset, and the integrators' outputs at the decisions, from the bench's bits.txt."""

import sys

import wake_cm
import waves

CLOCKS = 256
STROBE = 100e-9

# integrator 2 is read just before the comparator's clock, where it holds the state that is decided on
BEFORE = 1e-9

# the common mode is read where each phase has settled, just before p1 and p2 fall, as the wake bench reads it
LAST = 64

OUTPUTS = {1: ("v(xdut.y1p)", "v(xdut.y1n)"), 2: ("v(xdut.y2p)", "v(xdut.y2n)")}


def decisions(table, clocks=CLOCKS):
    """Times of the first decisions from the integrators' release on: the rising edges of p1."""
    times, release, phase = (table[name] for name in ("time", "v(xdut.rst)", "v(xdut.p1)"))
    half = waves.supply(table) / 2
    released = waves.crossings(times, release, half, rising=False)
    if not released:
        raise waves.WaveError("rst never falls, so the integrators were never released")
    edges = [time for time in waves.crossings(times, phase, half) if time >= released[0] - 50e-9]
    if len(edges) < clocks:
        raise waves.WaveError(f"only {len(edges)} decisions after the release, {clocks} are needed")
    return edges[:clocks]


def bits(table, edges, strobe=STROBE):
    """The bit a strobe time after each decision, 1 or 0."""
    times, bit = table["time"], table["v(bit)"]
    half = waves.supply(table) / 2
    if edges[-1] + strobe > times[-1]:
        raise waves.WaveError("the run ends before the last bit is strobed")
    return [int(waves.value_at(times, bit, edge + strobe) > half) for edge in edges]


def ones_density(table, clocks=CLOCKS, strobe=STROBE):
    """Sample the bit a strobe time after each rising p1 from the release on, and count the ones."""
    found = bits(table, decisions(table, clocks), strobe)
    return sum(found) / clocks


def decision_errors(bits, states, margin):
    """Decisions whose bit differs from the sign of the state decided on, where the state is beyond the margin."""
    if len(bits) != len(states):
        raise waves.WaveError(f"{len(bits)} bits for {len(states)} states")
    return sum(1 for bit, state in zip(bits, states) if abs(state) > margin and (state > 0) != bool(bit))


def column(table, name):
    if name not in table:
        raise waves.WaveError(f"the run saved no {name}")
    return table[name]


def held(table, integrator, edges, before=BEFORE):
    """Differential output of an integrator just before each decision."""
    times = table["time"]
    plus, minus = (column(table, name) for name in OUTPUTS[integrator])
    return [waves.value_at(times, plus, edge - before) - waves.value_at(times, minus, edge - before) for edge in edges]


def common_mode_error(table, integrator, edges, last=LAST):
    """Largest distance of an integrator's output common mode from vcm at the ends of the phases of the last decisions, in volts."""
    outputs = OUTPUTS[integrator]
    for name in (*outputs, "v(vcm)", "v(xdut.p2)"):
        column(table, name)
    if len(edges) < last:
        raise waves.WaveError(f"{len(edges)} decisions, the last {last} are read")
    period = edges[-1] - edges[-2]
    instants = [time for time in wake_cm.strobes(table, edges[-last]) if time < edges[-1] + period]
    if len(instants) < 2 * last - 1:
        raise waves.WaveError(f"the run does not cover the ends of the phases of the last {last} clocks")
    return max(abs(wake_cm.common_mode(table, outputs, time)) for time in instants)


def main():
    table = waves.read(waves.run_folder() / "bits.txt")
    waves.say("ones_density", ones_density(table))


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"density: {error}")
