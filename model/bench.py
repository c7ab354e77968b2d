"""Command benches `model`, `mod_dc` and `noise`: block decks at this corner through signoff's header and netlist, then the model.

    python3 model/bench.py model    SNDR at -6 dBFS over 2^17 clocks, and with each effect alone
    python3 model/bench.py mod_dc   the modulator on transistors over 256 clocks from reset, and the model over the same clocks
    python3 model/bench.py noise    in-band noise of the model with its noise sources alone
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import decimator  # noqa: E402
import density  # noqa: E402
import modulator  # noqa: E402
import noise  # noqa: E402
import parameters  # noqa: E402
import spectrum  # noqa: E402
import waves  # noqa: E402

CLOCK_RATE = 2e6
BAND = 1e3
CLOCKS = 2**17
SIGNAL_DBFS = -6.0
SIGNAL_FREQUENCY = 260.0
SEED = 20261225
COMPARATOR_SEEDS = (11, 12, 13)
DC_INPUT = 0.45 * modulator.FULL_SCALE
# the comparator bench shows a decision at 1 mV, so a bit against integrator 2's sign beyond that is wrong
DECISION_MARGIN = 1e-3
# model_ota's probe of the top gates, between their 1 gohm corner and the loops' bandwidth
GATE_FREQUENCY = 100e3
CELLS = ("ota", "topdrive", "cmfb", "bootsw", "bootref", "strongarm", "srlatch", "clockgen", "bias")

# the ADC's figures through the decimator
SNDR_RATIO = 256
ADC_WORDS = 512
DC_RATIO = 1024
DC_SHARES = np.linspace(-0.9, 0.9, 41)
DC_WORDS = 4
NOISE_WORDS = 64


class BenchError(Exception):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def deck(source, folder, name, mismatch_seed=None):
    """A runnable copy of a bench deck: signoff's header and cells, the deck's own lines, the corner's parameters last.

    The deck's includes of listed cells are dropped, other includes are made absolute, and the header's
    .param lines are repeated at the end, so that they override the deck's own vdd.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if mismatch_seed is not None:
        header = re.sub(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0", ".param MC_MM_SWITCH=1", header)
        header = re.sub(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={mismatch_seed}", header)
        if "MC_MM_SWITCH=1" not in header or f"seed={mismatch_seed}" not in header:
            raise BenchError("the header has no mismatch switch or seed to set")
    source = ROOT / source
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = (source.parent / match.group(1)).resolve()
            if target.parent == ROOT / "circuits" and target.stem in CELLS:
                continue
            line = f".include {target}"
        body.append(line)
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    overrides = [line for line in header.splitlines() if line.lower().startswith(".param")]
    text = "\n".join(
        [lines[0], header, f".include {os.environ['SIGNOFF_NETLIST']}", *body, *overrides, ".end", ""]
    )
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(path, minutes):
    """Run ngspice in the deck's folder; its log is returned, and any failure stops the bench."""
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=path.parent,
            capture_output=True,
            text=True,
            timeout=60 * minutes,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} did not finish within {minutes} minutes") from None
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"{path.name} failed (exit {result.returncode}); its log is {path.with_suffix('.log')}")
    return log


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None


def noise_parameters(folder):
    """The ota's gain and noise and the comparator's noise."""
    found = {}
    log = simulate(deck("benches/model_ota.sp", folder, "model_ota"), 20)
    found["gain"] = parameters.gain_table(folder / "gain.txt")
    for integrator in (1, 2):
        white, frequencies, flicker, floor, bandwidth = parameters.ota_noise(folder / f"noise_int{integrator}.txt", CLOCK_RATE)
        found[f"ota{integrator}"] = (white, frequencies, flicker)
        found[f"ota{integrator}_floor"] = floor
        found[f"ota{integrator}_bandwidth"] = bandwidth
        found[f"gates{integrator}"] = gate_noise(log, integrator)

    log = simulate(deck("benches/model_comparator.sp", folder, "model_comparator"), 10)
    decide_ns = parameters.printed(log, "decide_ns")
    found["comparator_noise"] = parameters.comparator_noise(folder / "comparator_noise.txt", decide_ns)
    return found


def gate_noise(log, integrator):
    """Input-referred rms per clock of the kT/C that the refresh leaves on the two top gates.

    A unit current into one floating gate at GATE_FREQUENCY is a charge of 1 / omega; the gate's own
    voltage gives its capacitance, and the output against the output for a unit input refers the charge
    to the input. The two gates' draws are independent.
    """
    omega = 2 * np.pi * GATE_FREQUENCY
    input_out = parameters.printed(log, f"input_out{integrator}")
    gate_out = parameters.printed(log, f"gate_out{integrator}")
    gate_volts = parameters.printed(log, f"gate_v{integrator}")
    if min(input_out, gate_out, gate_volts) <= 0:
        raise BenchError(f"integrator {integrator}: the top-gate transfer is zero or negative")
    capacitance = 1 / (omega * gate_volts)
    per_charge = gate_out / input_out * omega
    kelvin = temperature() + 273.15
    return float(np.sqrt(2 * modulator.BOLTZMANN * kelvin * capacitance) * per_charge)


def block_parameters(folder, with_charge):
    """Everything the model takes from this corner's blocks."""
    found = noise_parameters(folder)
    offsets = []
    for seed in COMPARATOR_SEEDS:
        log = simulate(deck("benches/comparator_offset.sp", folder, f"comparator_offset_{seed}", mismatch_seed=seed), 10)
        offsets.append(parameters.printed(log, "vos_mv") * 1e-3)
    found["comparator_offsets"] = offsets

    simulate(deck("benches/integ_step.sp", folder, "integ_step"), 20)
    found["step1"], found["step2"], found["phase"] = parameters.step_errors(folder / "step.txt")

    if with_charge:
        simulate(deck("benches/charge_transfer.sp", folder, "charge_transfer"), 45)
        found["charge"], found["charge_figures"] = parameters.charge_error(folder / "charge.txt")
    return found


def build(found, charge):
    """The modulator of this corner with every effect; integrator 1's step error is the charge fit or the settled step."""
    return with_effects(found, EFFECTS, charge)


def noises(found, clocks, seed, kinds):
    rng = np.random.default_rng(seed)
    sequences = {}
    celsius = temperature()
    # every sequence is drawn, used or not, so that switching one effect off leaves the others as they were
    drawn = {
        "sampled1": noise.white(modulator.ktc_sigma(modulator.CS1, celsius), clocks, rng),
        "sampled2": noise.white(modulator.ktc_sigma(modulator.CS2, celsius), clocks, rng),
        "dac2": noise.white(modulator.ktc_sigma(modulator.CD2, celsius), clocks, rng),
    }
    for integrator in (1, 2):
        white, frequencies, flicker = found[f"ota{integrator}"]
        drawn[f"ota{integrator}_white"] = noise.white(white, clocks, rng)
        drawn[f"ota{integrator}_flicker"] = noise.shaped(frequencies, flicker, clocks, CLOCK_RATE, rng)
    drawn["comparator"] = noise.white(found["comparator_noise"], clocks, rng)
    for integrator in (1, 2):
        drawn[f"gates{integrator}"] = noise.white(found[f"gates{integrator}"], clocks, rng)
    if "ktc" in kinds:
        sequences.update(sampled1=drawn["sampled1"], sampled2=drawn["sampled2"], dac2=drawn["dac2"])
    for integrator in (1, 2):
        total = np.zeros(clocks)
        # the top gates' sampled charge acts at the ota input through the integrate phase
        if "ktc" in kinds:
            total = total + drawn[f"gates{integrator}"]
        if "ota_thermal" in kinds:
            total = total + drawn[f"ota{integrator}_white"]
        if "ota_flicker" in kinds:
            total = total + drawn[f"ota{integrator}_flicker"]
        sequences[f"ota{integrator}"] = total
    if "comparator" in kinds:
        sequences["comparator"] = drawn["comparator"]
    return modulator.Noise(**sequences)


def ideal():
    return modulator.Modulator()


def with_effects(found, kinds, charge):
    """A modulator with only the listed static effects of this corner."""
    model = ideal()
    if "leakage" in kinds:
        model.first.gain_table = found["gain"]
        model.second.gain_table = found["gain"]
    if "settling" in kinds:
        model.first.step_error = found["charge"] if charge else (found["step1"],)
        model.second.step_error = (found["step2"],)
    if "comparator" in kinds:
        model.comparator_offset = max(found["comparator_offsets"], key=abs)
    return model


EFFECTS = ("leakage", "settling", "ktc", "ota_thermal", "ota_flicker", "comparator")


def sine(clocks):
    signal_bin = spectrum.coherent_bin(SIGNAL_FREQUENCY, clocks, CLOCK_RATE)
    amplitude = modulator.FULL_SCALE * 10 ** (SIGNAL_DBFS / 20)
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(clocks) / clocks), signal_bin


def sndr_of(model, noise_set, inputs, signal_bin):
    bits = model.run(inputs, noise_set)
    band_bin = int(BAND * len(inputs) / CLOCK_RATE)
    return spectrum.sndr_db(2.0 * bits - 1.0, signal_bin, band_bin), bits


def write_spectrum(path, bits):
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(bits)) / len(bits))
    samples = 2.0 * bits - 1.0
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    # full scale sine under the same window is the 0 dBFS reference
    reference = (len(bits) * 0.5 / 2) ** 2
    frequencies = np.fft.rfftfreq(len(bits), 1 / CLOCK_RATE)
    keep = frequencies <= 100e3
    np.savetxt(path, np.column_stack([frequencies[keep], 10 * np.log10(power[keep] / reference + 1e-30)]), header="frequency dbfs")


def run_model(folder):
    found = block_parameters(folder, with_charge=True)
    inputs, signal_bin = sine(CLOCKS)

    model = build(found, charge=True)
    sndr, bits = sndr_of(model, noises(found, CLOCKS, SEED, EFFECTS), inputs, signal_bin)
    write_spectrum(folder / "spectrum.txt", bits)
    say("sndr_db", sndr)
    say("sndr_ideal_db", sndr_of(ideal(), None, inputs, signal_bin)[0])
    for effect in EFFECTS:
        alone = with_effects(found, (effect,), charge=True)
        say(f"sndr_{effect}_db", sndr_of(alone, noises(found, CLOCKS, SEED, (effect,)), inputs, signal_bin)[0])

    adc_figures(found, folder)
    for name, value in found["charge_figures"].items():
        say(name, value)
    say("ota_gain_min_db", min(parameters.gain_db(found["gain"], output) for output in np.linspace(-0.3, 0.3, 13)))
    for integrator in (1, 2):
        say(f"ota{integrator}_white_nv", found[f"ota{integrator}_floor"] * 1e9)
        say(f"ota{integrator}_white_uv_rms", found[f"ota{integrator}"][0] * 1e6)
        say(f"top_gates{integrator}_uv_rms", found[f"gates{integrator}"] * 1e6)
    say("comparator_noise_uv", found["comparator_noise"] * 1e6)
    say("comparator_offset_mv", max(found["comparator_offsets"], key=abs) * 1e3)
    say("step2_error_ppm", found["step2"] * 1e6)
    record(folder, found)


def static_parameters(folder):
    """The ota's static transfer and both integrators' step errors: the model's effects that a noiseless run shows."""
    found = {}
    simulate(deck("benches/model_ota.sp", folder, "model_ota"), 20)
    found["gain"] = parameters.gain_table(folder / "gain.txt")
    simulate(deck("benches/integ_step.sp", folder, "integ_step"), 20)
    found["step1"], found["step2"], found["phase"] = parameters.step_errors(folder / "step.txt")
    return found


def agreement(transistor_bits, transistor_states, model_bits, model_states):
    """First clock at which the bits differ (the run's length if none), and the rms difference of the states before it."""
    transistor_bits, model_bits = np.asarray(transistor_bits), np.asarray(model_bits)
    if len({len(transistor_bits), len(transistor_states), len(model_bits), len(model_states)}) != 1:
        raise BenchError("the model and the transistors ran different numbers of clocks")
    differing = np.flatnonzero(transistor_bits != model_bits)
    first = int(differing[0]) if len(differing) else len(model_bits)
    if first == 0:
        raise BenchError("the model and the transistors differ at the first decision, so no state before it compares")
    difference = np.asarray(model_states[:first]) - np.asarray(transistor_states[:first])
    return first, float(np.sqrt(np.mean(difference**2)))


def words(bits, ratio):
    """The decimator's words at every boundary after its first three, which the filter has not yet filled.

    The dec register resets to 00, so at 512 and 1024 the count starts one clock later: a run of
    (3 + n) * R + 1 bits gives n words at every ratio.
    """
    code = {256: 0, 512: 1, 1024: 2}[ratio]
    zeros = [0] * len(bits)
    clocks = decimator.decimate([int(bit) for bit in bits], [code] * len(bits), zeros, zeros)
    return np.array([clock.raw for clock in clocks if clock.word][decimator.SETTLING_WORDS:], dtype=float)


def adc_figures(found, folder):
    """The ADC's figures through the decimator, from the model of this corner with every effect.

    SNDR at R = 256 over a record of 512 words at -6 dBFS, the DC transfer over 41 inputs at R = 1024 with
    the gain error and INL against the line through its end points, and the rms noise at zero input over
    64 words at each R. Every run has its own noise seed.
    """
    model = build(found, charge=True)
    full_scale = decimator.FULL_SCALE

    record = ADC_WORDS * SNDR_RATIO
    clocks = record + decimator.SETTLING_WORDS * SNDR_RATIO
    signal_bin = spectrum.coherent_bin(SIGNAL_FREQUENCY, record, CLOCK_RATE)
    amplitude = modulator.FULL_SCALE * 10 ** (SIGNAL_DBFS / 20)
    inputs = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(-decimator.SETTLING_WORDS * SNDR_RATIO, record) / record)
    bits = model.run(inputs, noises(found, clocks, SEED + 1, EFFECTS))
    band_bin = int(BAND * ADC_WORDS * SNDR_RATIO / CLOCK_RATE)
    say("adc_sndr_db", spectrum.sndr_db(words(bits, SNDR_RATIO), signal_bin, band_bin))

    clocks = (decimator.SETTLING_WORDS + DC_WORDS) * DC_RATIO + 1
    codes = []
    for index, share in enumerate(DC_SHARES):
        bits = model.run(np.full(clocks, share * modulator.FULL_SCALE), noises(found, clocks, SEED + 10 + index, EFFECTS))
        codes.append(words(bits, DC_RATIO).mean())
    codes = np.array(codes)
    slope = (codes[-1] - codes[0]) / (DC_SHARES[-1] - DC_SHARES[0])
    line = codes[0] + slope * (DC_SHARES - DC_SHARES[0])
    say("adc_gain_error_pct", 100 * (slope / full_scale - 1))
    say("adc_inl_codes", float(np.max(np.abs(codes - line))))
    say("adc_offset_codes", float(np.interp(0.0, DC_SHARES, codes)))
    np.savetxt(folder / "transfer.txt", np.column_stack([DC_SHARES, codes, codes - line]), header="share_of_full_scale code inl_code")

    for ratio in decimator.SHIFTS:
        clocks = (decimator.SETTLING_WORDS + NOISE_WORDS) * ratio + 1
        bits = model.run(np.zeros(clocks), noises(found, clocks, SEED + 100 + ratio, EFFECTS))
        say(f"adc_noise_codes_{ratio}", float(np.std(words(bits, ratio))))


def run_mod_dc(folder):
    """One transistor run of 256 clocks from reset, its figures, and the model against it clock by clock.

    The transient run has no noise and no mismatch, so the model carries only the static effects (the ota's
    gain over the swing and the settled steps). The first decision is a tie at reset that the transistors'
    numerical detail breaks (note on simulation time), so the model takes that bit from them.
    """
    log = simulate(deck("benches/mod_dc.sp", folder, "mod_dc"), 45)
    say("i_active_ua", parameters.printed(log, "i_active_ua"))
    try:
        table = waves.read(folder / "bits.txt")
        edges = density.decisions(table)
        transistors = np.array(density.bits(table, edges))
        held = np.array(density.held(table, 2, edges))
        common_modes = [density.common_mode_error(table, integrator, edges) for integrator in (1, 2)]
    except waves.WaveError as error:
        raise BenchError(f"mod_dc: {error}") from None
    say("ones_density", transistors.mean())
    say("decision_errors", density.decision_errors(transistors, held, DECISION_MARGIN))
    for integrator, error in zip((1, 2), common_modes):
        say(f"cm_error_int{integrator}_mv", error * 1e3)

    found = static_parameters(folder)
    model = with_effects(found, ("leakage", "settling"), charge=False)
    modelled, decided = model.trace(np.full(len(edges), DC_INPUT), reset_bit=transistors[0])
    say("density_model", modelled.mean())
    say("density_error", abs(modelled.mean() - transistors.mean()))
    first, rms = agreement(transistors, held, modelled, decided)
    say("first_difference_clock", first)
    say("y2_rms_difference_mv", rms * 1e3)
    np.savetxt(
        folder / "agreement.txt",
        np.column_stack([np.arange(len(edges)), transistors, modelled, held, decided]),
        header="clock bit_transistors bit_model y2_transistors_v y2_model_v",
    )
    record(folder, found)


def run_noise(folder):
    found = noise_parameters(folder)
    inputs, signal_bin = sine(CLOCKS)
    kinds = ("ktc", "ota_thermal", "ota_flicker", "comparator")
    model = ideal()
    model.first.gain_table = model.second.gain_table = found["gain"]
    snr, _ = sndr_of(model, noises(found, CLOCKS, SEED, kinds), inputs, signal_bin)
    signal_rms = modulator.FULL_SCALE * 10 ** (SIGNAL_DBFS / 20) / np.sqrt(2)
    say("snr_db", snr)
    say("inband_noise_uv", 1e6 * signal_rms / 10 ** (snr / 20))
    for integrator in (1, 2):
        say(f"ota{integrator}_white_nv", found[f"ota{integrator}_floor"] * 1e9)
        say(f"top_gates{integrator}_uv_rms", found[f"gates{integrator}"] * 1e6)
    frequencies, flicker = found["ota1"][1], found["ota1"][2]
    say("ota1_flicker_nv_100hz", float(np.interp(100.0, frequencies, flicker)) * 1e9)


def record(folder, found):
    """The parameters in a form that the datasheet's scripts can read."""
    plain = {}
    for name, value in found.items():
        if isinstance(value, tuple) and len(value) == 3 and isinstance(value[1], np.ndarray):
            value = value[0]
        if isinstance(value, np.ndarray):
            value = value.tolist()
        elif isinstance(value, tuple):
            value = [item.tolist() if isinstance(item, np.ndarray) else item for item in value]
        plain[name] = value
    (folder / "parameters.json").write_text(json.dumps(plain, indent=1, default=float))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "mod_dc", "noise"))
    args = parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: this command runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    {"model": run_model, "mod_dc": run_mod_dc, "noise": run_noise}[args.bench](folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, parameters.ParameterError, noise.NoiseError, spectrum.SpectrumError) as error:
        sys.exit(f"{Path(sys.argv[0]).stem}: {error}")
