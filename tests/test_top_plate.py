"""Top-plate bench measurement code"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("top_plate_bench", ROOT / "benches" / "top_plate.py")
top_plate = importlib.util.module_from_spec(spec)
sys.modules["top_plate_bench"] = top_plate
spec.loader.exec_module(top_plate)
converter_post = top_plate.converter_post

FCLK = 80e6
PERIOD = 1.0 / FCLK
DELAY = 0.47e-9
FIRST = 6.5 * PERIOD + DELAY
STEP = 0.05e-9

# Top plates before each first decision of conversions 1 to 8, in volts
VALUES = [0.0021, -0.0034, 0.0047, -0.0012, 0.0039, -0.0045, 0.0008, 0.0026]
KICKBACK = -0.4e-3
GROUP_MOVE = 0.15


def record(values=VALUES, first=FIRST, stop=144 * PERIOD):
    """A record whose top plates hold each value from the connect to the first decision.

    The connect is half a period before the decision edge. The comparator
    kicks the plates just after the edge, and the first group moves them
    half a period later, so reading on the wrong side of either edge or in
    the wrong cycle gives another number.
    """
    time = np.arange(0.0, stop, STEP)
    difference = np.zeros_like(time)
    falling = first - DELAY
    for conversion, value in enumerate(values, start=1):
        edge = falling + (16 * conversion + 0.5) * PERIOD
        held = (time >= edge - 0.5 * PERIOD) & (time < edge + 0.1e-9)
        kicked = (time >= edge + 0.1e-9) & (time < edge + 0.5 * PERIOD)
        moved = (time >= edge + 0.5 * PERIOD) & (time < edge + 6.5 * PERIOD)
        difference[held] = value
        difference[kicked] = value + KICKBACK
        difference[moved] = value - math.copysign(GROUP_MOVE, value)
    return {"time": time, "cmp_p": 0.4 + 0.5 * difference, "cmp_n": 0.4 - 0.5 * difference}


# Decision instants

def test_first_decision_edges_of_known_conversions():
    edges = top_plate.decision_edges(FIRST, FCLK, [1, 5, 8])
    assert edges == pytest.approx(np.array([23, 87, 135]) * PERIOD, abs=1e-15)


def test_edges_follow_the_sampling_instant_to_its_own_cycle():
    edges = top_plate.decision_edges(FIRST + 3 * PERIOD, FCLK, [1])
    assert edges[0] == pytest.approx(26 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("first", [
    6.5 * PERIOD - 0.2e-9,
    7.0 * PERIOD + DELAY,
    6.5 * PERIOD + 0.3 * PERIOD,
])
def test_sampling_instant_away_from_a_falling_edge_fails(first):
    with pytest.raises(top_plate.TopPlateError):
        top_plate.decision_edges(first, FCLK)


@pytest.mark.parametrize("first, fclk, conversions", [
    (float("nan"), FCLK, [1]),
    (None, FCLK, [1]),
    ("8.2e-8", FCLK, [1]),
    (-FIRST, FCLK, [1]),
    (FIRST, 0.0, [1]),
    (FIRST, -FCLK, [1]),
    (FIRST, True, [1]),
    (FIRST, FCLK, [0]),
    (FIRST, FCLK, [1.5]),
])
def test_garbled_timing_fails(first, fclk, conversions):
    with pytest.raises(top_plate.TopPlateError):
        top_plate.decision_edges(first, fclk, conversions)


def test_values_just_before_each_first_decision():
    values = top_plate.top_plate_values(record(), FIRST, FCLK)
    assert values == pytest.approx(VALUES, abs=1e-12)


def test_values_keep_their_sign_and_order():
    reversed_values = [-value for value in reversed(VALUES)]
    values = top_plate.top_plate_values(record(reversed_values), FIRST, FCLK)
    assert values == pytest.approx(reversed_values, abs=1e-12)


def test_reading_after_the_edge_would_see_the_kickback():
    values = top_plate.top_plate_values(record(), FIRST, FCLK, guard=-0.3e-9)
    assert values == pytest.approx([value + KICKBACK for value in VALUES], abs=1e-12)


def test_missing_top_plate_vector_fails():
    table = record()
    del table["cmp_n"]
    with pytest.raises(converter_post.BenchError):
        top_plate.top_plate_values(table, FIRST, FCLK)


def test_record_that_ends_before_the_last_decision_fails():
    with pytest.raises(converter_post.BenchError):
        top_plate.top_plate_values(record(stop=130 * PERIOD), FIRST, FCLK)


def test_record_that_is_not_finite_at_a_decision_fails():
    table = record()
    table["cmp_p"][:] = np.nan
    with pytest.raises(top_plate.TopPlateError):
        top_plate.top_plate_values(table, FIRST, FCLK)


# Comparison

TRANSISTOR = [0.0] * 4 + [3.0e-3, -4.0e-3, 2.0e-3, 1.0e-3]
MODEL = [0.0] * 4 + [3.1e-3, -4.5e-3, 2.2e-3, 1.0e-3]


def test_largest_difference_of_known_values():
    figures = top_plate.compare(TRANSISTOR, MODEL)
    assert figures["worst_conversion"] == 6
    assert figures["difference_v"] == pytest.approx(-0.5e-3, abs=1e-12)
    assert figures["transistor_largest_v"] == pytest.approx(4.0e-3, abs=1e-12)
    assert figures["fraction"] == pytest.approx(0.125, abs=1e-9)


def test_comparison_in_both_orders():
    backward = top_plate.compare(MODEL, TRANSISTOR)
    assert backward["worst_conversion"] == 6
    assert backward["difference_v"] == pytest.approx(0.5e-3, abs=1e-12)
    assert backward["transistor_largest_v"] == pytest.approx(4.5e-3, abs=1e-12)
    assert backward["fraction"] == pytest.approx(0.5 / 4.5, abs=1e-9)


@pytest.mark.parametrize("differences, worst", [
    ([0.1e-3, 0.0, 0.0, 0.3e-3], 8),
    ([0.3e-3, 0.0, 0.0, 0.1e-3], 5),
    ([0.0, -0.2e-3, 0.1e-3, 0.0], 6),
])
def test_worst_conversion_is_found_wherever_it_lies(differences, worst):
    model = TRANSISTOR[:4] + [value + step for value, step in zip(TRANSISTOR[4:], differences)]
    figures = top_plate.compare(TRANSISTOR, model)
    assert figures["worst_conversion"] == worst
    assert abs(figures["difference_v"]) == pytest.approx(max(map(abs, differences)), abs=1e-12)


def test_model_of_opposite_sign_is_far_off():
    figures = top_plate.compare(TRANSISTOR, [-value for value in TRANSISTOR])
    assert figures["fraction"] == pytest.approx(2.0, abs=1e-9)


def test_conversions_1_to_4_are_not_scored():
    model = [1.0, -1.0, 1.0, -1.0] + TRANSISTOR[4:]
    figures = top_plate.compare(TRANSISTOR, model)
    assert figures["difference_v"] == 0.0
    assert figures["fraction"] == 0.0


def test_zero_transistor_values_fail():
    with pytest.raises(top_plate.TopPlateError):
        top_plate.compare([0.0] * 8, MODEL)


@pytest.mark.parametrize("values", [
    MODEL[:7],
    MODEL + [0.0],
    MODEL[:4] + [None] + MODEL[5:],
    MODEL[:4] + ["3.1e-3"] + MODEL[5:],
    MODEL[:4] + [float("nan")] + MODEL[5:],
    MODEL[:4] + [float("inf")] + MODEL[5:],
    MODEL[:4] + [True] + MODEL[5:],
    "12345678",
    None,
])
def test_garbled_values_fail(values):
    with pytest.raises(top_plate.TopPlateError):
        top_plate.compare(TRANSISTOR, values)
    with pytest.raises(top_plate.TopPlateError):
        top_plate.compare(values, MODEL)


# Deck tone

def test_deck_tone_is_the_model_tone(tmp_path):
    deck = top_plate.agreement.write_deck(tmp_path, "/corner/header.spice", "/corner/cells.spice",
                                          source=top_plate.DECK)
    assert top_plate.deck_tone(deck.read_text().splitlines()) == pytest.approx((0.3, 20.3e6))
    top_plate.check_deck_tone(deck)


def test_deck_at_another_frequency_fails():
    with pytest.raises(top_plate.TopPlateError):
        top_plate.check_deck_tone(top_plate.agreement.DECK)


@pytest.mark.parametrize("number, value", [
    ("20.3meg", 20.3e6), ("20.3MEG", 20.3e6), ("0.15", 0.15), ("-0.15", -0.15),
    ("150m", 0.15), ("150M", 0.15), ("1.5e-1", 0.15), ("0.15v", 0.15),
])
def test_spice_numbers(number, value):
    assert top_plate.spice_number(number) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("lines", [
    ["VINP src_p 0 sin({vcm} 0.15 20.3meg)"],
    ["VINP src_p 0 sin({vcm} 0.15 20.3meg)", "VINN src_n 0 sin({vcm} 0.15 20.3meg)"],
    ["VINP src_p 0 sin({vcm} 0.15 20.3meg)", "VINN src_n 0 sin({vcm} -0.15 20meg)"],
    ["VINP src_n 0 sin({vcm} 0.15 20.3meg)", "VINN src_p 0 sin({vcm} -0.15 20.3meg)"],
    ["VINP src_p 0 sin({vcm} 0.15 20.3meg)", "VINN src_n 0 sin({vcm} -0.15 abc)"],
    ["VINP src_p 0 sin({vcm} 0.15 20.3meg)", "VINN src_n 0 sin({vcm} -0.15 20.3meg)",
     "VINP src_p 0 sin({vcm} 0.2 20.3meg)"],
    [],
])
def test_garbled_deck_tone_fails(lines):
    with pytest.raises(top_plate.TopPlateError):
        top_plate.deck_tone(lines)


# Model alpha

def parameter_file(tmp_path, top_ff):
    """A parameter file with 1 fF units and top_ff on each converting top and CMP."""
    import model.parameters as parameters

    chosen = set(parameters.CONVERTING_TOPS + [parameters.CMP_NET])
    values = {}
    for name in parameters.parameter_names():
        values[name] = 1.0 if name.startswith("unit_") else 0.0
    for net in chosen:
        values[f"c_{net}_{net}_ff"] = top_ff
    path = tmp_path / "model_parameters.txt"
    parameters.write_file(path, "tt", [(name, value, "test") for name, value in values.items()])
    return path


def test_model_alpha_from_the_parameter_file(tmp_path):
    # 64 sampled units of 1 fF over five nets of 20 fF
    assert top_plate.model_alpha(parameter_file(tmp_path, 20.0)) == pytest.approx(0.64, rel=1e-9)


def test_model_alpha_above_one_fails(tmp_path):
    with pytest.raises(top_plate.TopPlateError):
        top_plate.model_alpha(parameter_file(tmp_path, 10.0))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(top_plate.TopPlateError):
        top_plate.model_alpha(tmp_path / "absent.txt")
    path = parameter_file(tmp_path, 20.0)
    path.write_text(path.read_text().replace("unit_5_ff 1", "unit_5_ff x1", 1))
    with pytest.raises(top_plate.TopPlateError):
        top_plate.model_alpha(path)


# Whole command

def test_bench_without_its_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert top_plate.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
