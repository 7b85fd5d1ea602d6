#!/usr/bin/env python3
"""Calibration frame figures"""

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

spec = importlib.util.spec_from_file_location(
    "converter_post", Path(__file__).resolve().parent / "converter_post.py")
converter_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter_post)

BenchError = converter_post.BenchError

DATA_FILE = "calibration.dat"
DECISIONS = 7
CALH_HIGH = (5, 6, 7)

# Trim code and converting MSB bank of each calibration conversion of the deck
CODES = (0, 16, 3)
MSB_BANKS = ("a", "b", "a")

# A trim of sign 0 raises CMP_P, and a bit is 1 when CMP_P is below CMP_N
SIGN_DECISION = {0: 0, 1: 1}

HALVES = ("xhp", "xhn")
LSB_NETS = tuple(f"l{tap}" for tap in range(9, 17)) + ("p2", "p1")

# Read levels this long ahead of the clock edge that uses them
LEAD = 0.3e-9
# Read DOUT and DVALID this long after the edge that loads them
DOUT_DELAY = 2e-9


def rising_edges(time, wave, threshold):
    return converter_post.falling_edges(time, -wave, -threshold)


def conversion_windows(time, cmp_en, threshold, period):
    """Start and end of every comparator window, from CMP_EN."""
    starts = rising_edges(time, cmp_en, threshold)
    stops = converter_post.falling_edges(time, cmp_en, threshold)
    if len(starts) != len(stops):
        raise BenchError(f"CMP_EN rises {len(starts)} times and falls {len(stops)} times")
    windows = list(zip(starts, stops))
    for start, stop in windows:
        if abs((stop - start) - DECISIONS * period) > 0.2 * period:
            raise BenchError(f"comparator window of {(stop - start) * 1e9:.2f} ns is not "
                             f"{DECISIONS} cycles")
    return windows


def levels(table, name, instants, vddd):
    values = converter_post.sample_at(converter_post.column(table, "time"),
                                      converter_post.column(table, name), instants)
    return [converter_post.logic_level(value, vddd) for value in values]


def bottom_nets(bank):
    msb = tuple(f"{bank}{tap}" for tap in range(1, 9))
    return [f"xcore.{half}.{net}" for half in HALVES for net in msb + LSB_NETS]


def largest_move(table, nets, reference, instants):
    """Largest excursion of any net from its own level at the reference instant (V)."""
    time = converter_post.column(table, "time")
    worst = 0.0
    for net in nets:
        wave = converter_post.column(table, net)
        start = converter_post.sample_at(time, wave, [reference])[0]
        moved = np.abs(converter_post.sample_at(time, wave, instants) - start)
        worst = max(worst, float(moved.max()))
    return worst


def largest_offset(table, nets, instant):
    """Largest distance of any net from VCM at one instant (V)."""
    time = converter_post.column(table, "time")
    vcm = converter_post.sample_at(time, converter_post.column(table, "vcm"), [instant])[0]
    return max(abs(converter_post.sample_at(time, converter_post.column(table, net),
                                            [instant])[0] - vcm) for net in nets)


def read_conversion(table, start, stop, period, vddd, bank):
    # Decision k is taken at the rising edge of step k and read at its falling edge
    read = [start + step * period - LEAD for step in range(1, DECISIONS + 1)]
    taken = [start + (step - 0.5) * period - LEAD for step in range(1, DECISIONS + 1)]
    loaded = stop + DOUT_DELAY

    dout = [levels(table, f"dout{bit}", [loaded], vddd)[0] for bit in range(DECISIONS - 1, -1, -1)]
    nets = bottom_nets(bank)
    time = converter_post.column(table, "time")
    comparator = converter_post.column(table, "cmp_p") - converter_post.column(table, "cmp_n")
    return {
        "comparator": converter_post.sample_at(time, comparator, taken),
        "decisions": levels(table, "dec", read, vddd),
        "calh": levels(table, "calh", taken, vddd),
        "dout": dout,
        "dvalid": levels(table, "dvalid", [loaded], vddd)[0],
        "move": largest_move(table, nets, taken[0], taken[1:] + [stop - LEAD]),
        "offset": largest_offset(table, nets, taken[0]),
    }


def analyse(table, vddd, fclk, codes=CODES, banks=MSB_BANKS):
    period = 1.0 / fclk
    time = converter_post.column(table, "time")
    windows = conversion_windows(time, converter_post.column(table, "cmp_en"), vddd / 2, period)
    if len(windows) != len(codes):
        raise BenchError(f"{len(windows)} comparator windows, "
                         f"the deck calibrates {len(codes)} times")

    conversions = []
    for (start, stop), code, bank in zip(windows, codes, banks):
        conversion = read_conversion(table, start, stop, period, vddd, bank)
        conversion["code"] = code
        conversions.append(conversion)

    calh_wanted = [int(step in CALH_HIGH) for step in range(1, DECISIONS + 1)]
    figures = {
        "dout_mismatches": sum(sum(a != b for a, b in zip(c["dout"], c["decisions"]))
                               for c in conversions),
        "dvalid_high": sum(c["dvalid"] for c in conversions),
        "calh_errors": sum(sum(a != b for a, b in zip(c["calh"], calh_wanted))
                           for c in conversions),
        "group_move_mv": 1e3 * max(c["move"] for c in conversions),
    }

    # Decisions 5 to 7 follow the half step of CALH where the magnitude is zero
    for conversion in conversions:
        sign, magnitude = divmod(conversion["code"], 16)
        wanted = SIGN_DECISION[sign]
        if magnitude == 0:
            followed = sum(conversion["decisions"][step - 1] == wanted for step in CALH_HIGH)
            figures[f"code{conversion['code']}_halfstep_decisions"] = followed
        else:
            followed = sum(decision == wanted for decision in conversion["decisions"])
            figures[f"code{conversion['code']}_trim_decisions"] = followed
    return conversions, figures


def bits(values):
    return "".join(str(value) for value in values)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        print(f"reading {os.path.join(folder, DATA_FILE)}")
        table = converter_post.read_table(os.path.join(folder, DATA_FILE))
        conversions, figures = analyse(table, converter_post.environment_value("SIGNOFF_VDDD"),
                                       converter_post.environment_value("SIGNOFF_FCLK"))
        seconds = converter_post.process_cpu(os.path.join(folder, "run.log"))
    except BenchError as error:
        print(f"calibration_post: {error}", file=sys.stderr)
        return 1

    for number, conversion in enumerate(conversions, start=1):
        print(f"calibration {number} at code {conversion['code']}: decisions "
              f"{bits(conversion['decisions'])}, DOUT {bits(conversion['dout'])}, "
              f"DVALID {conversion['dvalid']}, CALH {bits(conversion['calh'])}, "
              f"largest bottom-plate move {conversion['move'] * 1e3:.3f} mV, "
              f"largest distance from VCM {conversion['offset'] * 1e3:.3f} mV")
        print(f"calibration {number}: CMP_P - CMP_N before decisions 1 to 7 (mV): "
              + " ".join(f"{value * 1e3:.3f}" for value in conversion["comparator"]))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"ngspice_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
