#!/usr/bin/env python3
"""Calibration search figures"""

import importlib.util
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# One copy of converter_post, so that both modules raise the same BenchError
calibration_post = load("calibration_post")
converter_post = calibration_post.converter_post

BenchError = converter_post.BenchError

# The host runs the procedure of the trim search's own frames
trim_search = load("trim_search")

DATA_FILE = "calibration_search.dat"
LOG_FILE = "run.log"
DECISIONS = 7
SIGN_VOTES = 4
TRIM_BITS = 5
MAGNITUDES = 16


def complete_windows(time, cmp_en, threshold, period):
    """Start and end of every comparator window that closed before the run stopped."""
    starts = calibration_post.rising_edges(time, cmp_en, threshold)
    stops = converter_post.falling_edges(time, cmp_en, threshold)
    if len(starts) and len(stops) and stops[0] < starts[0]:
        raise BenchError("CMP_EN falls before it first rises")
    if len(starts) == len(stops) + 1:
        starts = starts[:-1]
    if len(starts) != len(stops):
        raise BenchError(f"CMP_EN rises {len(starts)} times and falls {len(stops)} times")
    windows = list(zip(starts, stops))
    for start, stop in windows:
        if abs((stop - start) - DECISIONS * period) > 0.2 * period:
            raise BenchError(f"comparator window of {(stop - start) * 1e9:.2f} ns is not "
                             f"{DECISIONS} cycles")
    return windows


def trim_code(table, instant, vddd):
    """Trim register as a code, TRIMREG4 first."""
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        code = 2 * code + calibration_post.levels(table, f"trimreg{bit}", [instant], vddd)[0]
    return code


def read_frames(table, vddd, fclk):
    """Every calibration frame of the run: trim code, decisions, DOUT, DVALID and CALH."""
    period = 1.0 / fclk
    time = converter_post.column(table, "time")
    windows = complete_windows(time, converter_post.column(table, "cmp_en"), vddd / 2, period)
    if not windows:
        raise BenchError("no calibration frame was loaded")

    frames = []
    for number, (start, stop) in enumerate(windows):
        # Frames alternate between the MSBa and MSBb banks, frame 0 on MSBa
        bank = "a" if number % 2 == 0 else "b"
        frame = calibration_post.read_conversion(table, start, stop, period, vddd, bank)
        frame["code"] = trim_code(table, start, vddd)
        last = trim_code(table, stop - calibration_post.LEAD, vddd)
        if last != frame["code"]:
            raise BenchError(f"trim code moves from {frame['code']} to {last} inside frame {number + 1}")
        frames.append(frame)
    return frames


def search_code(frame):
    """Trim code from calibration frames, by trim_search's procedure.

    frame(code) gives DOUT of the next calibration frame at a code, all seven
    decisions of it. The sign frame reads decisions 1 to 4 of its frame.
    """
    try:
        return trim_search.search_code(lambda code, count=DECISIONS: frame(code)[:count])
    except trim_search.SimulationError as error:
        raise BenchError(str(error)) from None


def replay(frames):
    """Code of the search fed with the recorded frames in order.

    Each frame that the search asks for must be the next recorded one at the
    code that it asks for, and every recorded frame must be used.
    """
    used = []

    def frame(code):
        if len(used) == len(frames):
            raise BenchError(f"the search asks for a frame at code {code} after the last "
                             f"of {len(frames)} recorded frames")
        recorded = frames[len(used)]
        if recorded["code"] != code:
            raise BenchError(f"frame {len(used) + 1} ran at code {recorded['code']}, "
                             f"the search asks for code {code}")
        decisions = list(recorded["dout"])
        if len(decisions) != DECISIONS or any(decision not in (0, 1) for decision in decisions):
            raise BenchError(f"frame {len(used) + 1} holds {decisions!r}, not {DECISIONS} decisions")
        used.append(recorded)
        return decisions

    code = search_code(frame)
    if len(used) != len(frames):
        raise BenchError(f"the search ends after {len(used)} frames, the run recorded {len(frames)}")
    return code


def flip(frames, code):
    """CALH-high decisions of every magnitude frame at the final magnitude and at one less."""
    sign, magnitude = divmod(code, 16)
    found = {}
    for trial in (magnitude - 1, magnitude):
        votes = [frame["dout"][SIGN_VOTES:] for frame in frames[1:] if frame["code"] == 16 * sign + trial]
        if trial >= 0 and votes:
            found[trial] = votes
    return found


def offset_bracket(code):
    """Comparator offset in trim steps that the CALH-high decisions bracket (low, high)."""
    magnitude = code % 16
    low = max(magnitude - 0.5, 0.0)
    high = magnitude + 0.5 if magnitude < MAGNITUDES - 1 else None
    return low, high


def check_end(table, code, vddd):
    """The host finished without failing and the trim register holds the code found.

    The run stops while HOST_DONE rises, and a failure rises with it, so both
    are read as having left the low level.
    """
    time = converter_post.column(table, "time")
    if converter_post.column(table, "host_done")[-1] < 0.25 * vddd:
        raise BenchError("the host never finished the search")
    if converter_post.column(table, "host_failed").max() > 0.25 * vddd:
        raise BenchError("the host stopped the search as failed")
    held = trim_code(table, time[-1], vddd)
    if held != code:
        raise BenchError(f"the trim register ends at code {held}, the search found {code}")


def analyse(table, vddd, fclk):
    frames = read_frames(table, vddd, fclk)
    code = replay(frames)
    check_end(table, code, vddd)

    calh_wanted = [int(step > SIGN_VOTES) for step in range(1, DECISIONS + 1)]
    figures = {
        "code": code,
        "frames": len(frames),
        "dout_mismatches": sum(sum(a != b for a, b in zip(frame["dout"], frame["decisions"]))
                               for frame in frames),
        "dvalid_high": sum(frame["dvalid"] for frame in frames),
        "calh_errors": sum(sum(a != b for a, b in zip(frame["calh"], calh_wanted)) for frame in frames),
        "group_move_mv": 1e3 * max(frame["move"] for frame in frames),
    }
    return frames, figures


def bits(values):
    return "".join(str(value) for value in values)


def report(frames, figures):
    code = figures["code"]
    sign, magnitude = divmod(code, 16)
    for number, frame in enumerate(frames, start=1):
        print(f"frame {number} at code {frame['code']}: decisions {bits(frame['decisions'])}, "
              f"DOUT {bits(frame['dout'])}, CALH-high {bits(frame['dout'][SIGN_VOTES:])}, "
              f"DVALID {frame['dvalid']}, CALH {bits(frame['calh'])}")
    print(f"sign {sign} from decisions 1 to 4 at code 16: {bits(frames[0]['dout'][:SIGN_VOTES])}")
    for trial, votes in sorted(flip(frames, code).items()):
        print(f"CALH-high decisions at magnitude {trial} (code {16 * sign + trial}): "
              + " ".join(bits(vote) for vote in votes))
    low, high = offset_bracket(code)
    if high is None:
        print(f"comparator offset above {low:.1f} trim steps, sign {sign} trims it")
    else:
        print(f"comparator offset between {low:.1f} and {high:.1f} trim steps, sign {sign} trims it")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        print(f"reading {os.path.join(folder, DATA_FILE)}")
        table = converter_post.read_table(os.path.join(folder, DATA_FILE))
        frames, figures = analyse(table, converter_post.environment_value("SIGNOFF_VDDD"),
                                  converter_post.environment_value("SIGNOFF_FCLK"))
        converter_post.process_cpu(os.path.join(folder, LOG_FILE))
    except BenchError as error:
        print(f"calibration_search_post: {error}", file=sys.stderr)
        return 1
    report(frames, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
