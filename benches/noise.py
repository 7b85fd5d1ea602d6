#!/usr/bin/env python3
"""Input-referred noise of the converter"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.process_cpu import own_cpu  # noqa: E402

BOLTZMANN = 1.380649e-23

# Top-plate wiring per side outside the array (routes to the top switches and
# the comparator, switch junctions), estimated; the wiring inside the drawn
# array comes from its extraction in the netlist
WIRING_FF = 90

# Subbank top plates of the MSBa bank and of the LSB bank, which one conversion samples
SAMPLED_TOPS = ("TOP_A_A", "TOP_A_B", "TOP_L_C", "TOP_L_D")
MSBB_TOPS = ("TOP_B_A", "TOP_B_B")
UNITS_PER_SIDE = 64

FREQUENCY_START = 1e3
FREQUENCY_STOP = 1e12

DEVICE = "XDUT cmp_p cmp_n clkc cmprst 0 vdda 0 0 0 0 dec vrefp vcm_pin vrefn vdda 0 alkir_strongarm"

# Code 16 with CMPRST low (trim active, input reset open) in both decks.
SUPPLIES = """VDDA vdda 0 {vdd}
VREFP vrefp 0 {vrefp}
VCM vcm_pin 0 {vcm}
VREFN vrefn 0 {vrefn}
VRST cmprst 0 0
CDEC dec 0 5f
"""

# Clock low: input capacitance at the DAC settling state, then one decision for the
# integration time.
TIMING_DECK = """* ALKIR comparator input capacitance and integration time
.include {header}
.include {netlist}
{supplies}
VINP cmp_p 0 dc {{vcm-0.5m}} ac 1
VINN cmp_n 0 {{vcm+0.5m}}
VCLK clk_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
RCLK clk_src clkc 50
{device}
{capacitors}
.csparam vhalf={{vdd/2}}

.control
set num_threads=1
op
ac lin 1 10meg 10meg
let cin = abs(imag(i(vinp))) / (2 * pi * 10meg)
echo "cin_f = $&cin"
{capacitor_prints}
tran 2p 3n
let outputs = v(xdut.outp) + v(xdut.outn)
meas tran t_start when v(xdut.clkb)=$&vhalf fall=1
meas tran t_trip when outputs=0.1 rise=1
meas tran vx_trip find v(xdut.xp) at=$&t_trip
let t_int = t_trip - t_start
echo "t_int_s = $&t_int"
echo "vx_trip_v = $&vx_trip"
.endc
.end
"""

# Integration state held by DC: the integration nodes sit at half their trip voltage and
# the latch outputs at ground through inductors that are open at every noise frequency.
NOISE_DECK = """* ALKIR comparator noise in the integration state
.include {header}
.include {netlist}
{supplies}
VINP cmp_p 0 dc {{vcm}} ac 1
VINN cmp_n 0 {{vcm}}
VCLK clkc 0 {{vdd}}
{device}
VHOLD hold 0 {hold}
LXP xdut.xp hold 1e9
LXN xdut.xn hold 1e9
LOP xdut.outp 0 1e9
LON xdut.outn 0 1e9

* Sparse 1.3 in place of the configuration's KLU, which breaks .noise
.option sparse

.control
set num_threads=1
noise v(xdut.xp, xdut.xn) vinp dec 20 {start:g} {stop:g}
setplot noise1
wrdata {spectrum} inoise_spectrum
echo "noise_done = 1"
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(RuntimeError):
    pass


def parse_capacitors(text):
    """MIM capacitors of every subcircuit: {subckt: [(name, top, bottom, w, l, m)]}."""
    cells = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in words:
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                width, length = float(settings["w"]), float(settings["l"])
                multiplier = int(settings.get("m", "1"))
            except (KeyError, ValueError) as error:
                raise MeasurementError(f"unreadable capacitor: {line}") from error
            cells[current].append((words[0], words[1], words[2], width, length, multiplier))
    return cells


def capacitance(word):
    """Farads from a SPICE value such as 2.5e-15 or 2.5f."""
    match = re.fullmatch(rf"({NUMBER})([fpn]?)", word.lower())
    if not match:
        raise MeasurementError(f"unreadable capacitance: {word}")
    return float(match.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2)]


def top_wiring(text):
    """Extracted capacitance of the sampled tops, to their own bottom plates and to the rest."""
    own = other = 0.0
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "alkir_cdac_array"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"unreadable capacitor: {raw.strip()}")
            first, second, value = words[1].upper(), words[2].upper(), capacitance(words[3])
            if (first in SAMPLED_TOPS) == (second in SAMPLED_TOPS):
                continue
            top, net = (first, second) if first in SAMPLED_TOPS else (second, first)
            if net.startswith("BOT_" + top[4:]):
                own += value
            else:
                other += value
    return own, other


def sampled_sizes(cells):
    """Sizes and counts of the units that one conversion samples on one side."""
    array = cells.get("alkir_cdac_array")
    if not array:
        raise MeasurementError("no alkir_cdac_array capacitors in the netlist")
    sampled = [c for c in array if c[1].upper() in SAMPLED_TOPS]
    other_bank = [c for c in array if c[1].upper() in MSBB_TOPS]
    units = sum(c[5] for c in sampled)
    if units != UNITS_PER_SIDE:
        raise MeasurementError(f"{units} sampled units per side, expected {UNITS_PER_SIDE}")
    if sum(c[5] for c in other_bank) != sum(c[5] for c in sampled if c[1].upper().startswith("TOP_A")):
        raise MeasurementError("the MSBb bank differs from the MSBa bank")
    return count_sizes(sampled)


def trim_sizes(cells):
    """Sizes and counts of the trim capacitors on CMP_P, checked against CMP_N."""
    comparator = cells.get("alkir_strongarm")
    if not comparator:
        raise MeasurementError("no alkir_strongarm capacitors in the netlist")
    positive = count_sizes([c for c in comparator if c[1].upper() == "CMP_P"])
    negative = count_sizes([c for c in comparator if c[1].upper() == "CMP_N"])
    if not positive or positive != negative:
        raise MeasurementError("the trim arrays on CMP_P and CMP_N differ")
    return positive


def count_sizes(capacitors):
    sizes = {}
    for _, _, _, width, length, multiplier in capacitors:
        sizes[(width, length)] = sizes.get((width, length), 0) + multiplier
    return sizes


def parse_values(text, names):
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not matches:
            raise MeasurementError(f"no value for {name}")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise MeasurementError(f"garbled value for {name}: {matches[-1]!r}")
        values[name] = float(matches[-1])
    return values


def read_spectrum(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from wrdata output."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError) as error:
            raise MeasurementError(f"unreadable spectrum line: {line!r}") from error
    if len(rows) < 10:
        raise MeasurementError(f"spectrum has {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError("spectrum is not finite, positive and ordered")
    return data[:, 0], data[:, 1]


def integrated_noise(frequency, density, integration_time):
    """RMS of the input-referred noise seen through a boxcar integration of the given length.

    The boxcar weights the one-sided density by sinc^2(pi f T), whose integral is 1/(2T).
    """
    if integration_time <= 0:
        raise MeasurementError(f"integration time {integration_time} is not positive")
    weight = np.sinc(frequency * integration_time) ** 2
    power = density ** 2 * weight
    variance = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))
    return math.sqrt(variance)


def ktc_noise(capacitance, temperature_c):
    """Differential kT/C of one sample, kT/C per side, doubled as a bound for the shares."""
    if capacitance <= 0:
        raise MeasurementError(f"sampled capacitance {capacitance} is not positive")
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / capacitance)


def combine(comparator, alpha, ktc):
    """Total referred to the converter input: the comparator part divided by alpha."""
    if not 0 < alpha <= 1:
        raise MeasurementError(f"alpha {alpha} out of range")
    return math.sqrt(ktc ** 2 + (comparator / alpha) ** 2)


def run_ngspice(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=Path(deck).parent)
    Path(log).write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error|aborted|timestep too small", text, re.IGNORECASE):
        raise MeasurementError(f"ngspice failed on {deck}, see {log}")
    return text


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    print(f"noise at {os.environ['SIGNOFF_CORNER']}, {temperature:g} C")

    # capacitors of the netlist
    netlist_text = Path(netlist).read_text()
    cells = parse_capacitors(netlist_text)
    sampled, trim = sampled_sizes(cells), trim_sizes(cells)
    sizes = sorted(set(sampled) | set(trim))
    capacitor_lines = "\n".join(
        f"VC{i} cap{i} 0 dc 0 ac 1\nXC{i} cap{i} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"
        for i, (w, l) in enumerate(sizes))
    capacitor_prints = "\n".join(
        f"let c{i} = abs(imag(i(vc{i}))) / (2 * pi * 10meg)\necho \"cap{i}_f = $&c{i}\""
        for i in range(len(sizes)))

    # input capacitance, unit values and integration time
    supplies = SUPPLIES
    timing_deck = directory / "noise_timing.sp"
    timing_deck.write_text(TIMING_DECK.format(
        header=header, netlist=netlist, supplies=supplies, device=DEVICE,
        capacitors=capacitor_lines, capacitor_prints=capacitor_prints))
    text = run_ngspice(timing_deck, directory / "noise_timing.log")
    names = ["cin_f", "t_int_s", "vx_trip_v"] + [f"cap{i}_f" for i in range(len(sizes))]
    values = parse_values(text, names)
    unit = {size: values[f"cap{i}_f"] for i, size in enumerate(sizes)}
    own_f, other_f = top_wiring(netlist_text)
    sampled_f = sum(count * unit[size] for size, count in sampled.items()) + own_f
    trim_f = sum(count * unit[size] for size, count in trim.items())
    total_f = sampled_f + values["cin_f"] + WIRING_FF * 1e-15 + other_f
    alpha = sampled_f / total_f
    print(f"sampled_ff = {sampled_f * 1e15:.1f}")
    print(f"top_wiring_ff = {(WIRING_FF * 1e-15 + other_f) * 1e15:.1f}")
    print(f"trim_ff = {trim_f * 1e15:.2f}")
    print(f"comparator_input_ff = {values['cin_f'] * 1e15:.2f}")
    print(f"integration_ns = {values['t_int_s'] * 1e9:.4f}")

    # comparator noise in the integration state
    # ngspice has no periodic noise analysis, so this is an estimate: the .noise density
    # of the held integration state, weighted by the boxcar of the measured integration time.
    spectrum = directory / "noise_spectrum.txt"
    noise_deck = directory / "noise_comparator.sp"
    noise_deck.write_text(NOISE_DECK.format(
        header=header, netlist=netlist, supplies=supplies, device=DEVICE,
        hold=0.5 * values["vx_trip_v"], start=FREQUENCY_START, stop=FREQUENCY_STOP,
        spectrum=spectrum))
    text = run_ngspice(noise_deck, directory / "noise_comparator.log")
    parse_values(text, ["noise_done"])
    frequency, density = read_spectrum(spectrum)
    comparator = integrated_noise(frequency, density, values["t_int_s"])

    # kT/C and the total at the converter input
    ktc = ktc_noise(sampled_f, temperature)
    total = combine(comparator, alpha, ktc)
    print(f"alpha = {alpha:.4f}")
    print(f"comparator_mv = {comparator * 1e3:.4f}")
    print(f"ktc_mv = {ktc * 1e3:.4f}")
    print(f"input_referred_mv = {total * 1e3:.4f}")
    print(f"bench_cpu_s = {own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
