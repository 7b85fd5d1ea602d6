#!/usr/bin/env python3
"""Converter bench figures"""

import math
import os
import re
import sys

import numpy as np

LSB = 9.375e-3
CODE_MID = 64
TAPS_PER_FRAME = 16
TAPS_PER_SUBBANK = 4
SHARE_RATIO = 2.0 / 3.0
FIRST_SCORED = 5
CONVERSIONS = 8
BITS = 7
DATA_FILE = "converter.dat"
CPU_LINE = re.compile(r"^ngspice_cpu_s\s*=(.*)$")


class BenchError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BenchError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise BenchError(f"{path}: first line is not a vector header")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise BenchError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise BenchError(f"vector {name} missing from the data") from None


def falling_edges(time, wave, threshold):
    """Times where wave crosses threshold going down, linearly interpolated."""
    above = wave > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for i in index:
        span = wave[i] - wave[i + 1]
        fraction = (wave[i] - threshold) / span if span else 0.0
        edges.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(edges)


def sample_at(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise BenchError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def subbank_values(samples):
    """History-capacitor value after each subbank share, from a zero state."""
    samples = np.asarray(samples, dtype=float)
    if samples.size % TAPS_PER_SUBBANK:
        raise BenchError("tap samples do not fill whole subbanks")
    history = 0.0
    values = []
    for group in samples.reshape(-1, TAPS_PER_SUBBANK):
        history = (1.0 - SHARE_RATIO) * group.mean() + SHARE_RATIO * history
        values.append(history)
    return np.array(values)


def ideal_outputs(samples):
    """Filter output y of each frame: the mean of its four subbank values."""
    values = subbank_values(samples)
    per_frame = TAPS_PER_FRAME // TAPS_PER_SUBBANK
    if values.size % per_frame:
        raise BenchError("tap samples do not fill whole frames")
    return values.reshape(-1, per_frame).mean(axis=1)


def ideal_code(y):
    return int(min(max(math.floor(y / LSB) + CODE_MID, 0), 2 ** BITS - 1))


def response_db(frequency, fclk):
    """Ideal filter gain at one frequency, from its transfer function."""
    z = np.exp(2j * np.pi * frequency / fclk)
    fir = sum(z ** -k for k in range(1, TAPS_PER_FRAME + 1)) / 48.0
    gain = fir / (1.0 - SHARE_RATIO * z ** -TAPS_PER_SUBBANK)
    return 20.0 * math.log10(abs(gain))


def logic_level(value, vddd):
    if value > 0.9 * vddd:
        return 1
    if value < 0.1 * vddd:
        return 0
    raise BenchError(f"logic output at {value:.3f} V is neither low nor high")


def read_code(table, instant, vddd):
    """DOUT6 is the MSB."""
    time = column(table, "time")
    code = 0
    for bit in range(BITS - 1, -1, -1):
        level = sample_at(time, column(table, f"dout{bit}"), [instant])[0]
        code = 2 * code + logic_level(level, vddd)
    return code


def worst_error(codes, ideal):
    if len(codes) != len(ideal) or not codes:
        raise BenchError("codes and ideal codes differ in number")
    return max(abs(code - expected) for code, expected in zip(codes, ideal))


def mean_power(time, current, volts, start, stop):
    """Power that a bench source delivers, from its branch current (ngspice sign)."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("power window lies outside the simulated time")
    mask = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[mask], time[mask])
    return -volts * charge / (time[mask][-1] - time[mask][0])


def process_cpu(log_path):
    """Process CPU seconds that tools/process_cpu.py printed into the run log."""
    if not os.path.isfile(log_path):
        raise BenchError(f"no log {log_path}")
    with open(log_path, errors="replace") as handle:
        found = [match.group(1).strip() for match in map(CPU_LINE.match, handle.read().splitlines())
                 if match]
    if not found:
        raise BenchError(f"{log_path} holds no ngspice_cpu_s line")
    if len(found) > 1:
        raise BenchError(f"{log_path} holds {len(found)} ngspice_cpu_s lines")
    try:
        seconds = float(found[0])
    except ValueError:
        raise BenchError(f"{log_path}: unparsed process CPU {found[0]!r}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise BenchError(f"{log_path}: process CPU {found[0]} is not a positive time")
    return seconds


def analyse(table, vddd, vdd, fclk, references):
    time = column(table, "time")
    period = 1.0 / fclk

    # Locate the first sampling instant of MSBa tap 1
    gate_edges = falling_edges(time, column(table, "tap1_gate") - column(table, "tap1_in"), 0.5)
    if gate_edges.size == 0:
        raise BenchError("tap 1 never samples")
    first = gate_edges[0]

    # Run the ideal filter on the source at the tap instants
    instants = first + period * np.arange(CONVERSIONS * TAPS_PER_FRAME)
    source = column(table, "src_p") - column(table, "src_n")
    y = ideal_outputs(sample_at(time, source, instants))
    expected = [ideal_code(value) for value in y]

    # Read DOUT half a cycle after each load
    codes, valid = [], []
    for conversion in range(1, CONVERSIONS + 1):
        instant = first + (TAPS_PER_FRAME * conversion + 7.5) * period
        codes.append(read_code(table, instant, vddd))
        level = sample_at(time, column(table, "dvalid"), [instant])[0]
        valid.append(logic_level(level, vddd))
    if valid != [0] * (FIRST_SCORED - 1) + [1] * (CONVERSIONS - FIRST_SCORED + 1):
        raise BenchError(f"DVALID over conversions 1 to 8 is {valid}")

    # Measure the top-plate step of the first group move
    alphas = []
    comparator = column(table, "cmp_p") - column(table, "cmp_n")
    for conversion in range(FIRST_SCORED, CONVERSIONS + 1):
        before = first + (TAPS_PER_FRAME * conversion + 0.5) * period - 0.2e-9
        after = before + period
        step = np.diff(sample_at(time, comparator, [before, after]))[0]
        alphas.append(2.0 * abs(step) / (references["vrefp"] - references["vrefn"]))

    # Average supply and reference power over three superframes
    start = first + 15.5 * period
    stop = start + 96 * period
    analog = mean_power(time, column(table, "i_vdda"), vdd, start, stop)
    reference = sum(mean_power(time, column(table, f"i_{name}"), volts, start, stop)
                    for name, volts in references.items())

    scored = slice(FIRST_SCORED - 1, CONVERSIONS)
    return {
        "code_error_lsb": worst_error(codes[scored], expected[scored]),
        "analog_power_uw": analog * 1e6,
        "reference_power_uw": reference * 1e6,
        "alpha": min(alphas),
        "codes": codes,
        "ideal_codes": expected,
        "y_lsb": [value / LSB for value in y],
        "first_sample": first,
    }


def environment_value(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    return float(value)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dc", "tone"):
        print("usage: converter_post.py dc|tone", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        print(f"reading {os.path.join(folder, DATA_FILE)}")
        table = read_table(os.path.join(folder, DATA_FILE))
        references = {"vrefp": environment_value("SIGNOFF_VREFP"),
                      "vcm": environment_value("SIGNOFF_VCM"),
                      "vrefn": environment_value("SIGNOFF_VREFN")}
        result = analyse(table, environment_value("SIGNOFF_VDDD"), environment_value("SIGNOFF_VDD"),
                         environment_value("SIGNOFF_FCLK"), references)
        seconds = process_cpu(os.path.join(folder, "run.log"))
    except BenchError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1

    for conversion, (code, expected, y) in enumerate(
            zip(result["codes"], result["ideal_codes"], result["y_lsb"]), start=1):
        print(f"conversion {conversion}: code {code}, ideal {expected}, y {y:.4f} LSB")
    for conversion in range(FIRST_SCORED, CONVERSIONS + 1):
        print(f"y_lsb_{conversion} = {result['y_lsb'][conversion - 1]:.4f}")
    print(f"code_error_lsb = {result['code_error_lsb']}")
    if argv[1] == "dc":
        print(f"analog_power_uw = {result['analog_power_uw']:.2f}")
        print(f"reference_power_uw = {result['reference_power_uw']:.2f}")
        print(f"alpha = {result['alpha']:.4f}")
    print(f"ngspice_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
