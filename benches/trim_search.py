#!/usr/bin/env python3
"""Comparator trim search with shorted inputs"""

import ctypes
import ctypes.util
import os
import re
import sys
from pathlib import Path

# Top-plate wiring per side, the same estimate as the comparator decks
WIRING_FF = 130

DECK = """* ALKIR trim search
.include {header}
.include {netlist}

VDDA vdda 0 {{vdd}}
VREFP vrefp_src 0 {{vrefp}}
VCM vcm_src 0 {{vcm}}
VREFN vrefn_src 0 {{vrefn}}
RREFP vrefp_src vrefp 20
RVCM vcm_src vcm_pin 20
RREFN vrefn_src vrefn 20

.param tper={{1/fclk}}
.param edge=100p
VCLK clk_src 0 pwl(0 0 {{0.5*tper}} 0 {{0.5*tper+edge}} {{vdd}})
RCLK clk_src clkc 50
VRST rst_src 0 pwl(0 {{vdd}} {{0.1*tper}} {{vdd}} {{0.1*tper+edge}} 0)
RRST rst_src cmprst 50

VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VCALH calh 0 0

VBP botp_src 0 pulse({{vcm}} {{vcm}} {{0.2*tper}} {{edge}} {{edge}} {{tper}} {{2*tper}})
VBN botn_src 0 pulse({{vcm}} {{vcm}} {{0.2*tper}} {{edge}} {{edge}} {{tper}} {{2*tper}})
RBP botp_src botp 50
RBN botn_src botn 50

XLP cmp_p botp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=64
XLN cmp_n botn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=64
CWP cmp_p 0 {wiring}f
CWN cmp_n 0 {wiring}f

XDUT cmp_p cmp_n clkc cmprst calh trim4 trim3 trim2 trim1 trim0 dec vrefp vcm_pin vrefn vdda 0 alkir_strongarm
CDEC dec 0 5f

* Tight tolerances: a coarse time step alone leaves 0.1 to 0.5 mV of error in a decision.
.option reltol=1e-4 trtol=1

.end
"""

ERROR_PATTERN = re.compile(r"error|aborted|timestep too small|singular|no convergence", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def parse_measure(lines, name):
    """Value of the last 'name = number' line; raises when it is missing or garbled."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    found = None
    for line in lines:
        match = pattern.match(line)
        if match:
            found = match.group(1)
    if found is None:
        raise SimulationError(f"no value for {name}")
    if not re.fullmatch(NUMBER, found):
        raise SimulationError(f"garbled value for {name}: {found!r}")
    return float(found)


def check_output(lines):
    for line in lines:
        if ERROR_PATTERN.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")


def code_of(sign, magnitude):
    if sign not in (0, 1) or not 0 <= magnitude <= 15:
        raise ValueError(f"no trim code for sign {sign}, magnitude {magnitude}")
    return 16 * sign + magnitude


def search_code(decide):
    """Sign from one decision at code 16, then a binary search of the magnitude with CALH high.

    decide(code, calh) returns DEC with the inputs shorted. With CALH high the trim
    sits half a step further, so the first magnitude at which DEC flips is the code
    nearest to the true zero.
    """
    first = decide(16, 0)
    if first not in (0, 1):
        raise SimulationError(f"decision {first!r} is not 0 or 1")
    sign = 0 if first == 1 else 1
    magnitude = 0
    for weight in (8, 4, 2, 1):
        trial = magnitude + weight - 1
        if decide(code_of(sign, trial), 1) == first:
            magnitude += weight
    return code_of(sign, magnitude)


def find_threshold(decide_at, lower, upper, iterations):
    """Input at which DEC falls from 1 to 0, by bisection inside [lower, upper]."""
    if decide_at(lower) != 1 or decide_at(upper) != 0:
        raise SimulationError(f"threshold not inside {lower * 1e3:.3f} to {upper * 1e3:.3f} mV")
    for _ in range(iterations):
        middle = 0.5 * (lower + upper)
        if decide_at(middle) == 1:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


class Ngspice:
    """One shared-library session, so the mismatch drawn at load time stays fixed."""

    PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                            ctypes.c_int, ctypes.c_void_p)

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(name)
        self.lines = []
        self.exited = False
        self.log = open(log_path, "w")
        self.callbacks = (self.PRINT(self._print), self.STATUS(self._status), self.EXIT(self._exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        self.lines = []
        status = self.library.ngSpice_Command(text.encode())
        if status != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text}'")
        check_output(self.lines)
        return list(self.lines)


class Bench:
    def __init__(self, spice, vdd, vcm):
        self.spice = spice
        self.vdd = vdd
        self.vcm = vcm
        self.alpha = None
        period = 1 / float(os.environ["SIGNOFF_FCLK"])
        self.clock = 0.5 * period + 50e-12
        self.pulse_timing = f"{0.2 * period:.6g} 100p 100p {period:.6g} {2 * period:.6g}"

    def apply(self, code, calh, differential, common):
        sign, magnitude = divmod(code, 16)
        levels = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]
        for name, level in zip(("vt4", "vt3", "vt2", "vt1", "vt0"), levels):
            self.spice.command(f"alter {name} dc = {level * self.vdd}")
        self.spice.command(f"alter vcalh dc = {calh * self.vdd}")
        for name, side in (("vbp", 1), ("vbn", -1)):
            step = self.vcm + common + side * differential / 2
            self.spice.command(f"alter @{name}[pulse] = [ {self.vcm} {step:.9f} {self.pulse_timing} ]")

    def run(self, probes):
        self.spice.command(f"tran 50p {self.clock + 3.1e-9:.6g}")
        values = {}
        for name, expression, time in probes:
            lines = self.spice.command(f"meas tran {name} find {expression} at={time:.6g}")
            values[name] = parse_measure(lines, name)
        self.spice.command("destroy all")
        return values

    def measure_alpha(self, differential=10e-3):
        drive = []
        for step in (differential, 0.0):
            self.apply(16, 0, step, 0.0)
            self.spice.command(f"tran 50p {self.clock:.6g}")
            self.spice.command("let vdiff = v(cmp_p) - v(cmp_n)")
            lines = self.spice.command(f"meas tran drive find vdiff at={self.clock - 100e-12:.6g}")
            drive.append(parse_measure(lines, "drive"))
            self.spice.command("destroy all")
        self.alpha = (drive[0] - drive[1]) / differential
        if not 0.5 < self.alpha < 1.0:
            raise SimulationError(f"alpha {self.alpha:.4f} is out of range")
        return self.alpha

    def decide(self, code, calh, input_mv=0.0, common_mode=None):
        """DEC for a differential input at the comparator (mV) and an input common mode (V)."""
        common = 0.0 if common_mode is None else (common_mode - self.vcm) / self.alpha
        self.apply(code, calh, input_mv * 1e-3 / self.alpha, common)
        level = self.run([("level", "v(dec)", self.clock + 3e-9)])["level"]
        if 0.2 * self.vdd < level < 0.8 * self.vdd:
            raise SimulationError(f"DEC undecided at {level:.3f} V (code {code}, {input_mv:.4f} mV)")
        return int(level > 0.5 * self.vdd)

    def threshold_mv(self, code, window_mv, iterations, common_mode=None):
        return find_threshold(lambda x: self.decide(code, 0, x, common_mode),
                              -window_mv, window_mv, iterations)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    os.chdir(directory)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    deck = directory / "trim_search.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], wiring=WIRING_FF))

    # load the deck once: the mismatch is drawn here
    print(f"trim search at {os.environ['SIGNOFF_CORNER']}, seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    spice = Ngspice(directory / "trim_search.log")
    spice.command(f"source {deck}")
    bench = Bench(spice, vdd, vcm)
    print(f"alpha = {bench.measure_alpha():.4f}")

    # untrimmed offset
    untrimmed = bench.threshold_mv(16, 60.0, 13)
    print(f"untrimmed_mv = {abs(untrimmed):.4f}")

    # sign and magnitude from decisions alone
    code = search_code(lambda trial, calh: bench.decide(trial, calh))
    print(f"code = {code}")

    # residual at the final code, then at the other common modes
    residual = bench.threshold_mv(code, 8.0, 10)
    print(f"residual_mv = {abs(residual):.4f}")
    for label, common_mode in (("cm03", 0.3), ("cm05", 0.5)):
        value = bench.threshold_mv(code, 12.0, 11, common_mode)
        print(f"residual_{label}_mv = {abs(value):.4f}")

    # the draw must not have moved during the session
    resolution = 120.0 / 2 ** 13
    if bench.decide(16, 0, untrimmed - 2 * resolution) != 1 or \
            bench.decide(16, 0, untrimmed + 2 * resolution) != 0:
        raise SimulationError("the offset at code 16 moved during the session")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, KeyError, OSError, ValueError) as error:
        print(f"trim_search failed: {error}", file=sys.stderr)
        sys.exit(1)
