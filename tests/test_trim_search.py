"""Trim search logic against a synthetic comparator"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_search", ROOT / "benches" / "trim_search.py")
trim_search = importlib.util.module_from_spec(spec)
sys.modules["trim_search"] = trim_search
spec.loader.exec_module(trim_search)


class Comparator:
    """DEC = 1 while the input plus the trim is below the threshold (mV)."""

    def __init__(self, threshold_mv, step_mv, half=0.5):
        self.threshold = threshold_mv
        self.step = step_mv
        self.half = half
        self.decisions = 0
        self.frames = []

    def trim_mv(self, code, calh):
        sign, magnitude = divmod(code, 16)
        return (1 if sign == 0 else -1) * (magnitude + self.half * calh) * self.step

    def decide(self, code, calh, input_mv=0.0):
        self.decisions += 1
        return int(input_mv + self.trim_mv(code, calh) < self.threshold)

    def frame(self, code):
        """Decisions 1 to 4 with CALH low, 5 to 7 with CALH high."""
        self.frames.append(code)
        return [self.decide(code, 0)] * 4 + [self.decide(code, 1)] * 3

    def residual_mv(self, code):
        return abs(self.threshold - self.trim_mv(code, 0))


def run_search(comparator):
    return trim_search.search_code(comparator.frame)


class Scripted:
    """Frames from a list, one after another."""

    def __init__(self, frames):
        self.frames = list(frames)
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.frames.pop(0)


def test_two_chips_that_read_alike_get_their_nearest_codes():
    print("two chips 2.5 mV apart, one step of 3.3 mV")
    near_four = Comparator(12.8, 3.3)
    near_three = Comparator(10.3, 3.3)
    assert run_search(near_four) == 4
    assert run_search(near_three) == 3
    assert near_four.residual_mv(4) == pytest.approx(0.4)
    assert near_three.residual_mv(3) == pytest.approx(0.4)


def test_negative_offset_takes_sign_one():
    comparator = Comparator(-12.8, 3.3)
    assert run_search(comparator) == 16 + 4


def test_search_uses_five_frames():
    comparator = Comparator(7.0, 3.3)
    run_search(comparator)
    assert comparator.frames == [16, 7, 3, 1, 2]


@pytest.mark.parametrize("threshold", [-51.0, -33.1, -9.9, -1.2, -0.2, 0.3, 1.7, 8.25, 20.0, 47.9])
def test_residual_within_half_a_step(threshold):
    comparator = Comparator(threshold, 3.3)
    code = run_search(comparator)
    print(f"threshold {threshold} mV gives code {code}")
    if abs(threshold) < 15.5 * 3.3:
        assert comparator.residual_mv(code) <= 3.3 / 2 + 1e-9
    else:
        assert code in (15, 31)


def test_search_finds_the_nearest_code():
    print("sweep of thresholds from -48 to 48 mV")
    for tenth in range(-480, 481, 7):
        threshold = tenth / 10
        code = run_search(Comparator(threshold, 3.1))
        magnitude = min(15, round(abs(threshold) / 3.1))
        assert code % 16 == magnitude
        if magnitude:
            assert code // 16 == (0 if threshold > 0 else 1)


def test_short_half_unit_still_lands_within_its_bound():
    comparator = Comparator(10.3, 3.3, half=0.45)
    code = run_search(comparator)
    assert comparator.residual_mv(code) <= 0.55 * 3.3


@pytest.mark.parametrize("frame", [[0.5] * 7, [1, 1, 0, 0, 1, 1], [1, 1, 0, 0, 1, 1, 1, 0],
                                   [1, 2, 0, 0, 1, 1, 1], [1, None, 0, 0, 1, 1, 1], "1100111", []])
def test_garbled_frame_fails(frame):
    with pytest.raises(trim_search.SimulationError):
        trim_search.search_code(lambda code: frame)


@pytest.mark.parametrize("votes, sign", [
    ([1, 1, 1, 1], 0), ([0, 0, 0, 0], 1),
    ([1, 1, 1, 0], 0), ([0, 1, 1, 1], 0),
    ([0, 0, 0, 1], 1), ([1, 0, 0, 0], 1),
    ([1, 1, 0, 0], 0), ([0, 0, 1, 1], 0), ([1, 0, 1, 0], 0), ([0, 1, 0, 1], 0),
])
def test_sign_from_four_votes_and_tie(votes, sign):
    # Decisions 5 to 7 do not take part in the sign
    assert trim_search.sign_from(votes + [1 - votes[0]] * 3) == sign


def test_tie_at_code_16_ends_at_code_0():
    # A part with almost no offset ties 2 to 2, then every CALH-high vote reads the half step
    frames = [[1, 0, 0, 1, 1, 0, 1]] + [[1, 0, 1, 0, 0, 0, 0]] * 4
    frame = Scripted(frames)
    assert trim_search.search_code(frame) == 0
    assert frame.codes == [16, 7, 3, 1, 0]


@pytest.mark.parametrize("frames, value, used", [
    ([[0, 0, 0, 0, 1, 1, 1]], 1, 1),
    ([[1, 1, 1, 1, 0, 0, 0]], 0, 1),
    ([[1, 1, 1, 1, 1, 0, 1], [0, 0, 0, 0, 1, 1, 0], [1, 1, 1, 1, 1, 1, 1]], 1, 3),
    ([[0, 0, 0, 0, 0, 1, 0], [1, 1, 1, 1, 0, 0, 1], [0, 0, 0, 0, 0, 0, 0]], 0, 3),
    ([[0, 0, 0, 0, 1, 0, 1], [0, 0, 0, 0, 1, 1, 1]], 1, 2),
    ([[1, 1, 1, 1, 0, 1, 0], [1, 1, 1, 1, 0, 0, 0]], 0, 2),
])
def test_calh_vote_repeats_until_three_ahead(frames, value, used):
    frame = Scripted(frames)
    assert trim_search.calh_vote(frame, 5) == value
    assert frame.codes == [5] * used


def test_calh_vote_without_a_lead_fails():
    frame = Scripted([[0, 0, 0, 0, 1, 0, 1], [0, 0, 0, 0, 0, 1, 0]] * 4)
    with pytest.raises(trim_search.SimulationError):
        trim_search.calh_vote(frame, 5)


def test_majority_in_both_orders_and_tie():
    assert trim_search.majority([1, 1, 0], None) == 1
    assert trim_search.majority([0, 1, 1], None) == 1
    assert trim_search.majority([0, 0, 1], None) == 0
    assert trim_search.majority([1, 0, 0], None) == 0
    assert trim_search.majority([1, 0], "tie") == "tie"
    with pytest.raises(trim_search.SimulationError):
        trim_search.majority([1, 3, 0], None)
    with pytest.raises(trim_search.SimulationError):
        trim_search.majority([], None)


def test_sign_vote_outvotes_one_stray_decision():
    # One noisy decision of four at code 16 against the offset
    comparator = Comparator(12.8, 3.3)
    frames = iter([[1, 0, 1, 1, 1, 1, 1]])
    code = trim_search.search_code(lambda c: next(frames) if c == 16 else comparator.frame(c))
    assert code == 4


def test_threshold_bisection_finds_a_known_offset():
    comparator = Comparator(2.345, 3.3)
    value = trim_search.find_threshold(lambda x: comparator.decide(16, 0, x), -60.0, 60.0, 16)
    assert value == pytest.approx(2.345, abs=0.01)


def test_threshold_outside_window_fails():
    comparator = Comparator(30.0, 3.3)
    with pytest.raises(trim_search.SimulationError):
        trim_search.find_threshold(lambda x: comparator.decide(16, 0, x), -8.0, 8.0, 10)


def test_swapped_decision_sense_fails():
    with pytest.raises(trim_search.SimulationError):
        trim_search.find_threshold(lambda x: int(x > 1.0), -8.0, 8.0, 10)


def test_parse_measure_reads_the_last_value():
    lines = ["level               =  1.800000e+00", "level = -4.5e-03 at= 1e-9"]
    assert trim_search.parse_measure(lines, "level") == pytest.approx(-4.5e-3)


@pytest.mark.parametrize("lines", [[], ["other = 1.0"], ["level = nan"], ["level = 1.8V?"]])
def test_parse_measure_fails_on_missing_or_garbled(lines):
    with pytest.raises(trim_search.SimulationError):
        trim_search.parse_measure(lines, "level")


def test_error_lines_fail():
    with pytest.raises(trim_search.SimulationError):
        trim_search.check_output(["doAnalyses: TRAN:  Timestep too small"])
    trim_search.check_output(["Circuit: * ALKIR trim search", "level = 1.8"])


def test_code_of_rejects_out_of_range():
    assert trim_search.code_of(1, 15) == 31
    with pytest.raises(ValueError):
        trim_search.code_of(0, 16)
