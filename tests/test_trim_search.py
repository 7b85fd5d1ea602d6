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

    def frame(self, code, decisions=7):
        """Decisions 1 to 4 with CALH low, 5 to 7 with CALH high."""
        self.frames.append(code)
        return ([self.decide(code, 0)] * 4 + [self.decide(code, 1)] * 3)[:decisions]

    def residual_mv(self, code):
        return abs(self.threshold - self.trim_mv(code, 0))


def run_search(comparator):
    return trim_search.search_code(comparator.frame)


class Scripted:
    """Frames from a list, one after another."""

    def __init__(self, frames):
        self.frames = list(frames)
        self.codes = []

    def __call__(self, code, decisions=7):
        self.codes.append(code)
        return self.frames.pop(0)[:decisions]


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
        trim_search.search_code(lambda code, decisions=7: frame)


@pytest.mark.parametrize("votes, sign", [
    ([1, 1, 1, 1], 0), ([0, 0, 0, 0], 1),
    ([1, 1, 1, 0], 0), ([0, 1, 1, 1], 0),
    ([0, 0, 0, 1], 1), ([1, 0, 0, 0], 1),
    ([1, 1, 0, 0], 0), ([0, 0, 1, 1], 0), ([1, 0, 1, 0], 0), ([0, 1, 0, 1], 0),
])
def test_sign_from_four_votes_and_tie(votes, sign):
    assert trim_search.sign_from(votes) == sign


@pytest.mark.parametrize("votes", [[1, 1, 1], [1, 1, 1, 1, 0, 0, 0], [1, 1, 2, 1]])
def test_sign_needs_four_votes_of_0_or_1(votes):
    with pytest.raises(trim_search.SimulationError):
        trim_search.sign_from(votes)


def test_sign_frame_stops_after_decision_4():
    comparator = Comparator(7.0, 3.3)
    calls = []

    def frame(code, decisions=7):
        calls.append((code, decisions))
        return comparator.frame(code, decisions)

    trim_search.search_code(frame)
    assert calls[0] == (16, 4)
    assert [count for _, count in calls[1:]] == [7, 7, 7, 7]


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
    frames = iter([[1, 0, 1, 1]])
    code = trim_search.search_code(lambda c, d=7: next(frames) if c == 16 else comparator.frame(c, d))
    assert code == 4


def test_threshold_bisection_finds_a_known_offset():
    comparator = Comparator(2.345, 3.3)
    value = trim_search.find_threshold(lambda x: comparator.decide(16, 0, x), -60.0, 60.0, 16)
    assert value == pytest.approx(2.345, abs=0.01)


@pytest.mark.parametrize("threshold", [30.0, -30.0, 8.001, -8.001])
def test_threshold_outside_window_fails(threshold):
    comparator = Comparator(threshold, 3.3)
    with pytest.raises(trim_search.OutsideWindow):
        trim_search.find_threshold(lambda x: comparator.decide(16, 0, x), -8.0, 8.0, 10)


def test_threshold_inside_window_decides_no_end():
    comparator = Comparator(-1.3, 3.3)
    value = trim_search.find_threshold(lambda x: comparator.decide(16, 0, x), -8.0, 8.0, 10)
    print(f"threshold -1.3 mV found at {value:.4f} mV in {comparator.decisions} decisions")
    assert value == pytest.approx(-1.3, abs=8.0 / 1024)
    assert comparator.decisions == 10


@pytest.mark.parametrize("threshold", [7.995, -7.995])
def test_threshold_in_an_end_cell_decides_that_end(threshold):
    comparator = Comparator(threshold, 3.3)
    value = trim_search.find_threshold(lambda x: comparator.decide(16, 0, x), -8.0, 8.0, 10)
    assert value == pytest.approx(threshold, abs=8.0 / 1024)
    assert comparator.decisions == 11


def test_near_window_lies_on_the_grid_of_the_wide_one():
    assert trim_search.near_window(0.0, 256, 8.0, 10) == (-2.0, 2.0, 8)
    assert trim_search.near_window(-1.2266, 256, 12.0, 11) == pytest.approx((-2.73046875, 0.26953125, 8))
    assert trim_search.near_window(1.2266, 256, 12.0, 11) == pytest.approx((-0.26953125, 2.73046875, 8))
    assert trim_search.near_window(59.5, 128, 60.0, 13) == pytest.approx((58.125, 60.0, 7))
    assert trim_search.near_window(-59.5, 128, 60.0, 13) == pytest.approx((-60.0, -58.125, 7))


@pytest.mark.parametrize("cells", [0, 1, 3, 96, 4096])
def test_near_window_needs_a_power_of_2_cells(cells):
    with pytest.raises(ValueError):
        trim_search.near_window(0.0, cells, 8.0, 10)


@pytest.mark.parametrize("guess", [0.0, 1.0, -1.5, 7.9])
@pytest.mark.parametrize("threshold", [-7.3, -1.9, -0.41, 0.006, 1.234, 1.99, 6.2])
def test_near_window_gives_the_wide_window_value(threshold, guess):
    wide = Comparator(threshold, 3.3)
    near = Comparator(threshold, 3.3)
    expected = trim_search.find_threshold(lambda x: wide.decide(16, 0, x), -8.0, 8.0, 10)
    value = trim_search.find_threshold_near(lambda x: near.decide(16, 0, x), 8.0, 10, guess, 256)
    assert value == expected
    if abs(threshold - guess) < 1.9:
        assert near.decisions <= 9


def test_near_window_miss_outside_the_wide_one_fails():
    comparator = Comparator(9.0, 3.3)
    with pytest.raises(trim_search.OutsideWindow):
        trim_search.find_threshold_near(lambda x: comparator.decide(16, 0, x), 8.0, 10, 0.0, 256)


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


class FakeSpice:
    """Records commands and answers each measure with DEC at a given level."""

    def __init__(self, level):
        self.level = level
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("meas"):
            return [f"{text.split()[2]} = {self.level}"]
        return []


@pytest.fixture
def fake_bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "80e6")
    return lambda level: trim_search.Bench(FakeSpice(level), 1.8, 0.4)


def test_sign_frame_runs_to_decision_4(fake_bench):
    bench = fake_bench(1.79)
    assert bench.frame(16, 4) == [1, 1, 1, 1]
    tran = [text for text in bench.spice.commands if text.startswith("tran")]
    # clock at 6.3 ns, three more periods of 12.5 ns, read 3 ns after the last edge
    assert tran == ["tran 50p 4.69e-08"]
    reads = [text.split("at=")[1] for text in bench.spice.commands if text.startswith("meas")]
    assert reads == ["9.3e-09", "2.18e-08", "3.43e-08", "4.68e-08"]


def test_frame_of_seven_and_undecided_dec(fake_bench):
    assert fake_bench(0.01).frame(5) == [0] * 7
    with pytest.raises(trim_search.SimulationError):
        fake_bench(0.9).frame(5)
    with pytest.raises(ValueError):
        fake_bench(1.79).frame(5, 8)


def test_untrimmed_guess_both_signs():
    cell = 120.0 / 4096
    assert trim_search.untrimmed_guess(2, -1.2339, cell) == (pytest.approx(5.1661), 128)
    assert trim_search.untrimmed_guess(23, 0.77, cell) == (pytest.approx(-21.63), 512)
    assert trim_search.untrimmed_guess(16, 0.3, cell) == (pytest.approx(0.3), 16)
    assert trim_search.untrimmed_guess(0, -0.3, cell) == (pytest.approx(-0.3), 16)


@pytest.mark.parametrize("step", [2.7, 3.0, 3.5])
@pytest.mark.parametrize("threshold", [-47.0, -20.3, -4.9, -0.6, 0.2, 1.55, 9.8, 33.3])
def test_untrimmed_guess_window_holds_the_offset(step, threshold):
    comparator = Comparator(threshold, step, half=0.49)
    code = run_search(comparator)
    residual = threshold - comparator.trim_mv(code, 0)
    cell = 120.0 / 8192
    guess, cells = trim_search.untrimmed_guess(code, residual, cell)
    lower, upper, _ = trim_search.near_window(guess, min(cells, 8192), 60.0, 13)
    print(f"threshold {threshold} mV, code {code}: window {lower:.3f} to {upper:.3f} mV")
    assert lower < threshold < upper
