#!/usr/bin/env python3
"""Comparator trim search with shorted inputs"""

import ctypes
import ctypes.util
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.process_cpu import own_cpu  # noqa: E402

# Top-plate wiring per side, the same estimate as the comparator decks
WIRING_FF = 226

# Repeatability of one draw's offset between runs of a session
REPEAT_MV = 0.1

# A step limit of 100 ps or more moves a threshold at ff_hot by up to 0.17 mV.
TRAN = "tran 50p {stop:.6g}"

# Threshold searches as (half window in mV, iterations). A narrow window of a
# power of 2 cells sits on the grid of the wide one around a guess, so either
# gives the same value, and the wide window is searched only when the narrow
# one misses.
UNTRIMMED = (60.0, 13)
RESIDUAL = (8.0, 10)
RESIDUAL_NEAR = 256
COMMON_MODE = (12.0, 11)
COMMON_MODE_NEAR = 256

# Trim step at the comparator input over every corner, for the guess of the
# untrimmed offset (the budget is 2.9 to 3.6 mV, and 2.79 mV was seen at ff_hot)
STEP_MV = (2.6, 3.8)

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
VCLK clk_src 0 pulse(0 {{vdd}} {{0.5*tper}} {{edge}} {{edge}} {{0.5*tper-edge}} {{tper}})
RCLK clk_src clkc 50
VRST rst_src 0 pwl(0 {{vdd}} {{0.1*tper}} {{vdd}} {{0.1*tper+edge}} 0)
RRST rst_src cmprst 50

VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VCALH calh 0 pulse(0 0 {{4*tper}} {{edge}} {{edge}} {{16*tper}} {{32*tper}})

VBP botp_src 0 pulse({{vcm}} {{vcm}} {{0.2*tper}} {{edge}} {{edge}} {{16*tper}} {{32*tper}})
VBN botn_src 0 pulse({{vcm}} {{vcm}} {{0.2*tper}} {{edge}} {{edge}} {{16*tper}} {{32*tper}})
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
* Device bypass moved the threshold at 0.3 V common mode by 0.13 mV at ff_hot.
.option klu
.save v(dec) v(cmp_p) v(cmp_n)

.end
"""

# Decisions of a calibration frame: 1 to 4 with CALH low, then 5 to 7 with CALH high
FRAME_DECISIONS = 7
SIGN_VOTES = 4
MAGNITUDE_LEAD = 3
MAGNITUDE_FRAMES = 8

ERROR_PATTERN = re.compile(r"error|aborted|timestep too small|singular|no convergence", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


class OutsideWindow(SimulationError):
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


def majority(decisions, tie):
    """Value with more votes among decisions, or tie when both have as many."""
    decisions = list(decisions)
    if not decisions or any(decision not in (0, 1) for decision in decisions):
        raise SimulationError(f"decisions {decisions!r} are not all 0 or 1")
    ones = sum(decisions)
    zeros = len(decisions) - ones
    if ones == zeros:
        return tie
    return int(ones > zeros)


def check_frame(decisions):
    decisions = list(decisions)
    if len(decisions) != FRAME_DECISIONS or any(decision not in (0, 1) for decision in decisions):
        raise SimulationError(f"calibration frame {decisions!r} is not "
                              f"{FRAME_DECISIONS} decisions of 0 or 1")
    return decisions


def sign_from(decisions):
    """Sign from decisions 1 to 4 at code 16; DEC 1 asks for sign 0, and a tie takes sign 0."""
    decisions = list(decisions)
    if len(decisions) != SIGN_VOTES or any(decision not in (0, 1) for decision in decisions):
        raise SimulationError(f"sign votes {decisions!r} are not {SIGN_VOTES} decisions of 0 or 1")
    return 1 - majority(decisions, 1)


def calh_vote(frame, code, lead=MAGNITUDE_LEAD, frames=MAGNITUDE_FRAMES):
    """CALH-high decision at a code, from decisions 5 to 7 of repeated frames.

    The frame is repeated until one value has lead votes more than the other.
    """
    ones = zeros = 0
    for _ in range(frames):
        votes = check_frame(frame(code))[SIGN_VOTES:]
        ones += sum(votes)
        zeros += len(votes) - sum(votes)
        if abs(ones - zeros) >= lead:
            return int(ones > zeros)
    raise SimulationError(f"no decision at code {code} after {frames} frames ({ones} to {zeros})")


def search_code(frame):
    """Trim code from calibration frames alone.

    frame(code, decisions) returns the first decisions of one calibration frame with the
    inputs shorted, decisions 1 to 4 with CALH low and 5 to 7 with CALH high. The sign comes
    from decisions 1 to 4 at code 16. With CALH high the trim sits half a step further,
    so the first magnitude at which decisions 5 to 7 flip is the code nearest to the
    true zero.
    """
    # the sign frame stops after decision 4, the last one it uses
    sign = sign_from(frame(16, SIGN_VOTES))
    untrimmed = 1 - sign
    magnitude = 0
    for weight in (8, 4, 2, 1):
        trial = magnitude + weight - 1
        if calh_vote(frame, code_of(sign, trial)) == untrimmed:
            magnitude += weight
    return code_of(sign, magnitude)


def find_threshold(decide_at, lower, upper, iterations):
    """Input at which DEC falls from 1 to 0, by bisection inside [lower, upper].

    An end of the window is decided only when the bisection never moved off it,
    because any other path has already seen DEC = 1 below and DEC = 0 above.
    """
    low, high = lower, upper
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if decide_at(middle) == 1:
            low = middle
        else:
            high = middle
    if (low == lower and decide_at(lower) != 1) or (high == upper and decide_at(upper) != 0):
        raise OutsideWindow(f"threshold not inside {lower:.4f} to {upper:.4f}")
    return 0.5 * (low + high)


def near_window(guess, cells, half_window, iterations):
    """(lower, upper, iterations) of cells grid cells around guess, on the grid of the wide window."""
    if cells < 2 or cells & (cells - 1) or cells > 2 ** iterations:
        raise ValueError(f"{cells} cells is not a power of 2 within {2 ** iterations}")
    cell = 2 * half_window / 2 ** iterations
    first = round((guess + half_window) / cell) - cells // 2
    first = min(max(first, 0), 2 ** iterations - cells)
    lower = -half_window + first * cell
    return lower, lower + cells * cell, cells.bit_length() - 1


def untrimmed_guess(code, residual, cell):
    """Offset at code 16 (mV) from the residual at code, and the cells that hold it.

    A trim unit moves the threshold down with sign 0 and up with sign 1.
    """
    sign, magnitude = divmod(code, 16)
    direction = 1 if sign == 0 else -1
    low, high = STEP_MV
    guess = residual + direction * magnitude * 0.5 * (low + high)
    spread = magnitude * (high - low) + 0.4
    cells = 2
    while cells * cell < spread:
        cells *= 2
    return guess, cells


def find_threshold_near(decide_at, half_window, iterations, guess=None, cells=None):
    """find_threshold over [-half_window, half_window], first over cells grid cells around guess."""
    if guess is not None:
        try:
            return find_threshold(decide_at, *near_window(guess, cells, half_window, iterations))
        except OutsideWindow:
            pass
    return find_threshold(decide_at, -half_window, half_window, iterations)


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
        self.period = period
        self.clock = 0.5 * period + 50e-12
        self.pulse_timing = f"{0.2 * period:.6g} 100p 100p {16 * period:.6g} {32 * period:.6g}"
        self.calh_timing = f"{4 * period:.6g} 100p 100p {16 * period:.6g} {32 * period:.6g}"

    def apply(self, code, calh, differential, common):
        """calh is 0 or 1 for the whole run, or None for a step after decision 4."""
        sign, magnitude = divmod(code, 16)
        levels = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]
        for name, level in zip(("vt4", "vt3", "vt2", "vt1", "vt0"), levels):
            self.spice.command(f"alter {name} dc = {level * self.vdd}")
        first, then = (0, self.vdd) if calh is None else (calh * self.vdd, calh * self.vdd)
        self.spice.command(f"alter @vcalh[pulse] = [ {first} {then} {self.calh_timing} ]")
        for name, side in (("vbp", 1), ("vbn", -1)):
            step = self.vcm + common + side * differential / 2
            self.spice.command(f"alter @{name}[pulse] = [ {self.vcm} {step:.9f} {self.pulse_timing} ]")

    def run(self, probes, decisions=1):
        stop = self.clock + (decisions - 1) * self.period + 3.1e-9
        self.spice.command(TRAN.format(stop=stop))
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
            self.spice.command(TRAN.format(stop=self.clock))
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
        return self.logic(level, f"code {code}, {input_mv:.4f} mV")

    def frame(self, code, decisions=FRAME_DECISIONS):
        """First decisions of a calibration frame at a code, inputs shorted."""
        if not 1 <= decisions <= FRAME_DECISIONS:
            raise ValueError(f"a calibration frame has no {decisions} decisions")
        self.apply(code, None, 0.0, 0.0)
        probes = [(f"decision{step}", "v(dec)", self.clock + (step - 1) * self.period + 3e-9)
                  for step in range(1, decisions + 1)]
        values = self.run(probes, decisions)
        return [self.logic(values[f"decision{step}"], f"code {code}, decision {step}")
                for step in range(1, decisions + 1)]

    def logic(self, level, where):
        if 0.2 * self.vdd < level < 0.8 * self.vdd:
            raise SimulationError(f"DEC undecided at {level:.3f} V ({where})")
        return int(level > 0.5 * self.vdd)

    def threshold_mv(self, code, search, common_mode=None, guess_mv=None, cells=None):
        window_mv, iterations = search
        return find_threshold_near(lambda x: self.decide(code, 0, x, common_mode),
                                   window_mv, iterations, guess_mv, cells)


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

    # sign and magnitude from calibration frames alone
    frames = []

    def frame(trial, count=FRAME_DECISIONS):
        decisions = bench.frame(trial, count)
        frames.append(trial)
        print(f"frame at code {trial}: decisions {''.join(map(str, decisions))}")
        return decisions

    code = search_code(frame)
    print(f"{len(frames)} calibration frames")
    print(f"code = {code}")

    # residual at the final code, then at the other common modes
    residual = bench.threshold_mv(code, RESIDUAL, guess_mv=0.0, cells=RESIDUAL_NEAR)
    print(f"residual_mv = {abs(residual):.4f}")
    for label, common_mode in (("cm03", 0.3), ("cm05", 0.5)):
        value = bench.threshold_mv(code, COMMON_MODE, common_mode, residual, COMMON_MODE_NEAR)
        print(f"residual_{label}_mv = {abs(value):.4f}")

    # untrimmed offset, searched first where the residual and the code put it
    window_mv, iterations = UNTRIMMED
    guess, cells = untrimmed_guess(code, residual, 2 * window_mv / 2 ** iterations)
    untrimmed = bench.threshold_mv(16, UNTRIMMED, guess_mv=guess, cells=min(cells, 2 ** iterations))
    print(f"untrimmed_mv = {abs(untrimmed):.4f}")

    # the draw must not have moved since the residual was found
    # A new draw moves the offset by millivolts, while single decisions of one
    # draw repeat only to about 0.08 mV, so the check allows 0.1 mV.
    if bench.decide(code, 0, residual - REPEAT_MV) != 1 or \
            bench.decide(code, 0, residual + REPEAT_MV) != 0:
        raise SimulationError(f"the offset at code {code} moved during the session")
    print(f"bench_cpu_s = {own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, KeyError, OSError, ValueError) as error:
        print(f"trim_search failed: {error}", file=sys.stderr)
        sys.exit(1)
