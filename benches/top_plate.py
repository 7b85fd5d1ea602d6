#!/usr/bin/env python3
"""Top-plate value at the first decision"""

import importlib.util
import math
import numbers
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.process_cpu import own_cpu  # noqa: E402


def _bench_module(name, file_name):
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / file_name)
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


agreement = _bench_module("agreement_bench", "agreement.py")
converter_post = agreement.converter_post

AMPLITUDE_V = 0.3
FREQUENCY_HZ = 20.3e6
CONVERSIONS = converter_post.CONVERSIONS
FIRST_SCORED = converter_post.FIRST_SCORED
TAPS_PER_FRAME = converter_post.TAPS_PER_FRAME

# Read the top plates this long before the decision edge, ahead of the
# comparator's kickback, which moves them by about 0.4 mV within 0.5 ns
GUARD_S = 0.5e-9

# A tap samples one driver delay after its falling clock edge, well inside a
# quarter period; a larger offset means the record or the clock is not the
# one this bench expects
LATEST_SAMPLE = 0.25

DECK = ROOT / "benches" / "top_plate_tone.sp"
MODEL_FOLDER = "model"
MODEL_LOG = "model.log"

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                          re.IGNORECASE)
SINE_SOURCE = re.compile(r"^\s*(vinp|vinn)\s+(\S+)\s+0\s+sin\(\s*\{vcm\}\s+(\S+)\s+(\S+)\s*\)\s*$",
                         re.IGNORECASE)


class TopPlateError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise TopPlateError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SPICE_SCALE[match.group(2).lower()]
    return value


def deck_tone(lines):
    """Differential peak amplitude and frequency of the VINP and VINN sine sources."""
    sources = {}
    for line in lines:
        match = SINE_SOURCE.match(line)
        if match:
            name = match.group(1).lower()
            if name in sources:
                raise TopPlateError(f"{name.upper()} is given twice")
            sources[name] = (match.group(2).lower(), spice_number(match.group(3)),
                             spice_number(match.group(4)))
    for name, node in (("vinp", "src_p"), ("vinn", "src_n")):
        if name not in sources:
            raise TopPlateError(f"the deck has no {name.upper()} sine source on {{vcm}}")
        if sources[name][0] != node:
            raise TopPlateError(f"{name.upper()} drives {sources[name][0]}, not {node}")
    _, positive, frequency = sources["vinp"]
    _, negative, other_frequency = sources["vinn"]
    if positive <= 0 or not math.isclose(negative, -positive, rel_tol=1e-9):
        raise TopPlateError(f"VINP and VINN amplitudes {positive:g} and {negative:g} V "
                            "are not one differential tone")
    if not math.isclose(frequency, other_frequency, rel_tol=1e-9):
        raise TopPlateError(f"VINP at {frequency:g} Hz and VINN at {other_frequency:g} Hz")
    return 2.0 * positive, frequency


def check_deck_tone(deck, amplitude_v=AMPLITUDE_V, frequency_hz=FREQUENCY_HZ):
    """The written deck must carry the tone that the model receives."""
    amplitude, frequency = deck_tone(Path(deck).read_text().splitlines())
    if not math.isclose(amplitude, amplitude_v, rel_tol=1e-6):
        raise TopPlateError(f"the deck's tone is {amplitude:g} V peak, the model's {amplitude_v:g} V")
    if not math.isclose(frequency, frequency_hz, rel_tol=1e-6):
        raise TopPlateError(f"the deck's tone is at {frequency:g} Hz, the model's at {frequency_hz:g} Hz")


def decision_edges(first, fclk, conversions=range(1, CONVERSIONS + 1)):
    """Rising clock edge of the first decision of each conversion.

    Conversion c is frame c - 1, whose tap 1 samples at the record's first
    sampling instant. Its first decision falls 16 c + 0.5 periods after the
    falling edge that sampled tap 1. The bench clock rises at whole periods
    from time zero, so the edge is that instant taken back to the period grid.
    """
    for name, value in (("first sampling instant", first), ("clock frequency", fclk)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TopPlateError(f"{name} {value!r} is not a number")
    if not fclk > 0:
        raise TopPlateError(f"clock frequency {fclk!r} is not positive")
    if not first > 0:
        raise TopPlateError(f"first sampling instant {first!r} is not after time zero")
    period = 1.0 / fclk

    # place the sampling instant on the clock grid
    cycles = math.floor(first / period - 0.5)
    delay = first - (cycles + 0.5) * period
    if not 0.0 <= delay < LATEST_SAMPLE * period:
        raise TopPlateError(f"tap 1 samples {delay * 1e9:.3f} ns after a falling clock edge, "
                            f"not within {LATEST_SAMPLE:g} of a period")

    # count on to each conversion's first decision
    edges = []
    for conversion in conversions:
        if isinstance(conversion, bool) or not isinstance(conversion, numbers.Integral) or conversion < 1:
            raise TopPlateError(f"conversion {conversion!r} is not a conversion number")
        edges.append((cycles + TAPS_PER_FRAME * conversion + 1) * period)
    return np.array(edges)


def top_plate_values(table, first, fclk, conversions=range(1, CONVERSIONS + 1), guard=GUARD_S):
    """cmp_p - cmp_n just before each first decision, in volts."""
    time = converter_post.column(table, "time")
    difference = converter_post.column(table, "cmp_p") - converter_post.column(table, "cmp_n")
    instants = decision_edges(first, fclk, conversions) - guard
    values = converter_post.sample_at(time, difference, instants)
    if not np.all(np.isfinite(values)):
        raise TopPlateError("the record's top-plate difference is not finite at a decision")
    return [float(value) for value in values]


def check_values(values, count=CONVERSIONS, name="values"):
    """Finite top-plate values of conversions 1 to count; anything else raises."""
    if isinstance(values, (str, bytes)):
        raise TopPlateError(f"{name} {values!r} are not a sequence of numbers")
    try:
        values = list(values)
    except TypeError:
        raise TopPlateError(f"{name} {values!r} are not a sequence") from None
    if len(values) != count:
        raise TopPlateError(f"{len(values)} {name}, expected conversions 1 to {count}")
    checked = []
    for number, value in enumerate(values, start=1):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TopPlateError(f"{name} of conversion {number} is not a number: {value!r}")
        checked.append(float(value))
    return checked


def compare(transistor, model, first=FIRST_SCORED, last=CONVERSIONS):
    """Largest model-minus-transistor difference over conversions first to last."""
    transistor = check_values(transistor, last, "transistor values")
    model = check_values(model, last, "model values")
    scored = range(first, last + 1)
    differences = {conversion: model[conversion - 1] - transistor[conversion - 1]
                   for conversion in scored}
    worst = max(scored, key=lambda conversion: abs(differences[conversion]))
    largest = max(abs(transistor[conversion - 1]) for conversion in scored)
    if not largest > 0:
        raise TopPlateError("the transistor top plates are zero at every decision")
    return {
        "differences": differences,
        "worst_conversion": worst,
        "difference_v": differences[worst],
        "transistor_largest_v": largest,
        "fraction": abs(differences[worst]) / largest,
    }


def model_alpha(parameter_file):
    """Top-plate attenuation of the model from its parameter file."""
    from model.parameters import MODEL_NETS, UNITS, ParameterError, matrix_alpha, read_parameters

    try:
        parameters = read_parameters(parameter_file)
    except ParameterError as error:
        raise TopPlateError(f"model parameters: {error}") from error
    nets = range(len(MODEL_NETS))
    matrix = np.array([[parameters[f"c_{i}_{j}_ff"] for j in nets] for i in nets])
    units = np.array([parameters[f"unit_{unit}_ff"] for unit in range(UNITS)])
    alpha = matrix_alpha(matrix, units)
    if not 0.0 < alpha < 1.0:
        raise TopPlateError(f"model alpha {alpha} lies outside 0 to 1")
    return alpha


def model_side(directory, header, netlist, conditions):
    """Parameter file, codes and first-decision top-plate values of the model."""
    return agreement.model_on_tone(directory, header, netlist, conditions, AMPLITUDE_V,
                                   FREQUENCY_HZ, CONVERSIONS)


def main():
    process = None
    try:
        environment = os.environ
        directory, header, netlist = agreement.run_paths(environment)
        conditions = agreement.corner_conditions(environment)
        fclk = conditions["fclk"]
        print(f"top plate at {conditions['corner']}: {AMPLITUDE_V:g} V peak differential at "
              f"{FREQUENCY_HZ / 1e6:g} MHz, ideal filter gain "
              f"{converter_post.response_db(FREQUENCY_HZ, fclk):.2f} dB", flush=True)

        # start the transistor converter
        deck = agreement.write_deck(directory, header, netlist, source=DECK)
        check_deck_tone(deck)
        process = agreement.start_transistor_run(deck)
        print(f"transistor run started on {deck}, log {agreement.LOG_NAME}", flush=True)

        # run the model while the transistors simulate
        print(f"model parameters and run in {directory / MODEL_FOLDER}, log {MODEL_LOG}", flush=True)
        try:
            parameter_file, model_codes, model_values = model_side(
                directory / MODEL_FOLDER, header, netlist, conditions)
        except Exception as error:
            raise TopPlateError(f"model: {type(error).__name__}: {error}") from error
        alpha = model_alpha(parameter_file)
        model_codes = agreement.check_codes(model_codes)
        model_values = check_values(model_values, name="model values")
        print(f"model codes {' '.join(map(str, model_codes))}, alpha {alpha:.4f}", flush=True)

        # wait for the transistors and read the top plates
        print("waiting for the transistor run", flush=True)
        run_cpu = agreement.finish_transistor_run(process)
        process = None
        # require the deck's own CPU line, which only a finished control section prints
        converter_post.process_cpu(directory / agreement.LOG_NAME)
        record = agreement.transistor_record(directory, conditions)
        table = converter_post.read_table(directory / converter_post.DATA_FILE)
        transistor_values = top_plate_values(table, record["first_sample"], fclk)
        transistor_codes = agreement.check_codes(record["codes"])
        figures = compare(transistor_values, model_values)
    except (TopPlateError, agreement.AgreementError, converter_post.BenchError, OSError) as error:
        print(f"top plate failed: {error}", file=sys.stderr)
        return 1
    finally:
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()

    for conversion in range(FIRST_SCORED, CONVERSIONS + 1):
        index = conversion - 1
        y = record["y_lsb"][index] * converter_post.LSB
        print(f"conversion {conversion}: transistor {transistor_values[index] * 1e3:.3f} mV, "
              f"model {model_values[index] * 1e3:.3f} mV, -alpha y {-alpha * y * 1e3:.3f} mV, "
              f"y {y * 1e3:.3f} mV, codes {transistor_codes[index]} and {model_codes[index]}")
    for conversion in range(FIRST_SCORED, CONVERSIONS + 1):
        index = conversion - 1
        y = record["y_lsb"][index] * converter_post.LSB
        print(f"transistor_mv_{conversion} = {transistor_values[index] * 1e3:.4f}")
        print(f"model_mv_{conversion} = {model_values[index] * 1e3:.4f}")
        print(f"ideal_top_plate_mv_{conversion} = {-alpha * y * 1e3:.4f}")
    print(f"model_alpha = {alpha:.4f}")
    print(f"worst_conversion = {figures['worst_conversion']}")
    print(f"top_plate_difference_mv = {abs(figures['difference_v']) * 1e3:.4f}")
    print(f"top_plate_difference_fraction = {figures['fraction']:.4f}")
    print(f"ngspice_cpu_s = {run_cpu:.1f}")
    print(f"bench_cpu_s = {own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
