"""Tests of the model bench's figures"""

import numpy as np
import pytest

from model import charge_share, model_post


def tone(amplitude, harmonic=0.0, length=2048, signal_bin=409):
    n = np.arange(length)
    phase = 2 * np.pi * signal_bin * n / length
    return 64 + amplitude * np.sin(phase) + harmonic * np.sin(2 * phase + 0.3)


def test_sndr_of_a_known_harmonic():
    print("tone of 40 with a second harmonic of 4")
    assert model_post.sndr_db(tone(40.0, 4.0)) == pytest.approx(20.0, abs=1e-6)
    assert model_post.sndr_db(tone(40.0, 2.0)) == pytest.approx(26.02, abs=0.01)


def test_sndr_of_a_quantised_tone():
    print("quantised tone of 40 LSB against 10 log10(800 * 12)")
    codes = np.floor(tone(40.0) + 0.5)
    assert model_post.sndr_db(codes) == pytest.approx(39.82, abs=0.5)
    half = np.floor(tone(20.0) + 0.5)
    assert model_post.sndr_db(half) == pytest.approx(33.8, abs=0.6)


def test_sndr_rejects_a_short_or_clean_record():
    with pytest.raises(model_post.PostError):
        model_post.sndr_db([64, 65, 64])
    with pytest.raises(model_post.PostError):
        model_post.sndr_db(tone(40.0))


def test_sndr_record_skips_the_settling_conversions():
    codes = list(range(10)) + [64] * 2048
    assert model_post.sndr_record(codes) == codes[8:2056]
    with pytest.raises(model_post.PostError):
        model_post.sndr_record(codes[:2000])


def test_yield_counts_the_limit_as_a_pass_in_any_order():
    values = [31.0, 29.9, 35.0, 30.0]
    assert model_post.rejection_yield_pct(values) == pytest.approx(75.0)
    assert model_post.rejection_yield_pct(values[::-1]) == pytest.approx(75.0)
    assert model_post.rejection_yield_pct([29.0, 40.0]) == pytest.approx(50.0)
    with pytest.raises(model_post.PostError):
        model_post.rejection_yield_pct([])


def test_rejections_of_the_specified_filter_and_a_bad_tap():
    ideal = charge_share.ideal_weights()
    assert model_post.rejections([(ideal, ideal)])[0] == pytest.approx(35.7, abs=0.1)
    bad = ideal.copy()
    bad[6] *= 1.5
    worse = model_post.rejections([(ideal, bad), (bad, ideal)])
    assert worse[0] == pytest.approx(worse[1])
    assert worse[0] == pytest.approx(29.77, abs=0.01)


def test_gain_at_1m25_is_against_dc_and_picks_the_farther_phase():
    ideal = charge_share.ideal_weights()
    assert model_post.gain_1m25_db(-0.8 * ideal, ideal) == pytest.approx(-3.727, abs=0.002)
    slow = ideal.copy()
    slow[1:5] *= 2.0
    expected = charge_share.gain_db(slow / np.sum(slow), charge_share.GAIN_FREQUENCY)
    assert model_post.gain_1m25_db(ideal, slow) == pytest.approx(expected)
    assert model_post.gain_1m25_db(slow, ideal) == pytest.approx(expected)


def write_weights(path, rows):
    path.write_text("\n".join(" ".join(str(word) for word in row) for row in rows) + "\n")


def test_weights_file_round_trip(tmp_path):
    path = tmp_path / "weights.txt"
    write_weights(path, [(-1, 0, 0.1, 0.2), (-1, 1, 0.3, 0.4), (0, 0, 1, 2), (0, 1, 3, 4)])
    nominal, draws = model_post.read_weights(path)
    assert list(nominal[1]) == [0.3, 0.4]
    assert len(draws) == 1 and list(draws[0][0]) == [1.0, 2.0]


@pytest.mark.parametrize("rows", [
    [(0, 0, 1, 2), (0, 1, 3, 4)],
    [(-1, 0, 0.1, 0.2), (-1, 1, 0.3, "x")],
    [(-1, 0, 0.1, 0.2), (-1, 1, 0.3, 0.4), (0, 0, 1, 2)],
    [(-1, 0, 0.1, 0.2), (-1, 1, 0.3, 0.4), (1, 0, 1, 2), (1, 1, 3, 4)],
    [(-1, 0, 0.1, 0.2), (-1, 1, 0.3, 0.4, 0.5)],
])
def test_weights_file_faults_fail(tmp_path, rows):
    path = tmp_path / "weights.txt"
    write_weights(path, rows)
    with pytest.raises(model_post.PostError):
        model_post.read_weights(path)


def test_codes_file_faults_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("64\n65\n")
    assert model_post.read_codes(path) == [64, 65]
    path.write_text("64\nnan\n")
    with pytest.raises(model_post.PostError):
        model_post.read_codes(path)
    path.write_text("64\n128\n")
    with pytest.raises(model_post.PostError):
        model_post.read_codes(path)


def test_tap_spread_includes_the_pieces_on_the_last_tap():
    matrix = np.diag([10.0, 12.0, 4.0, 3.0])
    assert model_post.tap_spread_ff(matrix, [0, 1], [2, 3]) == pytest.approx(9.0)
    assert model_post.tap_spread_ff(np.diag([12.0, 10.0, 4.0, 3.0]), [0, 1], [2, 3]) == pytest.approx(5.0)
