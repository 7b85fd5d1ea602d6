"""ALKIR charge-conservation weights tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "array_taps_post.py"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import array_taps_post  # noqa: E402
import charge_share  # noqa: E402
from charge_share import FLOAT, HELD  # noqa: E402


def couple(matrix, first, second, value):
    i, j = charge_share.NETS.index(first), charge_share.NETS.index(second)
    matrix[i, i] += value
    matrix[j, j] += value
    matrix[i, j] -= value
    matrix[j, i] -= value


def three_node(c1, c2, coupling, history):
    """Two taps and H, each with its own capacitance to ground."""
    return np.array([[c1 + coupling, -coupling, 0.0],
                     [-coupling, c2 + coupling, 0.0],
                     [0.0, 0.0, history]])


def share_two_taps(matrix, first, second):
    """Sample tap `first`, then tap `second`, then join both with H (net 2)."""
    drive = np.full(3, HELD)
    drive[first] = 0
    sample_first = (drive, [])
    drive = np.full(3, FLOAT)
    drive[second] = 1
    sample_second = (drive, [])
    hold = (np.full(3, FLOAT), [])
    share = (np.full(3, FLOAT), [[0, 1, 2]])
    history = charge_share.step_charge(matrix, [sample_first, sample_second, hold, share], 2)
    return history[-1, 2]


def write_matrix(path, matrix):
    names = ["v" + name.lower() for name in charge_share.NETS]
    lines = ["nets " + " ".join(names)]
    for drive, drive_name in enumerate(names):
        for sense, sense_name in enumerate(names):
            lines.append(f"{drive_name} {sense_name} {matrix[sense, drive]:.6g}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, fclk="80000000.0"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_FCLK", None)
    if fclk is not None:
        environment["SIGNOFF_FCLK"] = fclk
    print("running the post script in", folder)
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                          text=True, timeout=120)


def test_coupling_credits_the_later_tap():
    print("three nets: taps of 10 and 20 fF with 4 fF between them, H of 30 fF")
    matrix = three_node(10.0, 20.0, 4.0, 30.0)
    total = 60.0
    weights = share_two_taps(matrix, 0, 1)
    assert weights[0] == pytest.approx(10.0 / total, abs=1e-12)
    assert weights[1] == pytest.approx((20.0 + 4.0 - 16.0 / 14.0) / total, abs=1e-12)

    print("the same nets with tap 2 sampled first")
    weights = share_two_taps(matrix, 1, 0)
    assert weights[0] == pytest.approx(20.0 / total, abs=1e-12)
    assert weights[1] == pytest.approx((10.0 + 4.0 - 16.0 / 24.0) / total, abs=1e-12)


def test_no_coupling_gives_plain_ratios():
    weights = share_two_taps(three_node(10.0, 20.0, 0.0, 30.0), 0, 1)
    assert weights == pytest.approx([10.0 / 60.0, 20.0 / 60.0], abs=1e-12)


def test_joined_drivers_are_refused():
    drive = np.array([0, 1, FLOAT])
    with pytest.raises(charge_share.ChargeError, match="two drivers"):
        charge_share.step_charge(three_node(10.0, 20.0, 4.0, 30.0), [(drive, [[0, 1]])], 2)


def test_ideal_array_gives_the_specified_filter():
    for unit in (11.6, 14.0, 16.8):
        print(f"ideal array of {unit} fF units")
        matrix = charge_share.ideal_matrix(unit)
        weights_a, weights_b = charge_share.output_weights(matrix)
        ideal = charge_share.ideal_weights(len(weights_a))
        assert np.max(np.abs(weights_a - ideal)) < 1e-9
        assert np.max(np.abs(weights_b - ideal)) < 1e-9
        figures = charge_share.array_figures(matrix)
        assert figures["dc_gain"] == pytest.approx(1.0, abs=1e-6)
        assert figures["rejection_db"] == pytest.approx(35.74, abs=0.01)
        assert figures["gain_1m25_db"] == pytest.approx(-3.727, abs=0.001)
        assert figures["share_ratio"] == pytest.approx(2.0 / 3.0, abs=1e-9)
        assert figures["tap_spread_ff"] == pytest.approx(0.0, abs=1e-9)
        assert figures["coupling_max_ff"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_filter_reference():
    ideal = charge_share.ideal_weights()
    assert ideal[0] == 0.0
    assert ideal[1] == pytest.approx(1.0 / 48.0)
    assert ideal[5] == pytest.approx(1.0 / 48.0 * (1.0 + 2.0 / 3.0))
    assert np.sum(ideal) == pytest.approx(1.0, abs=1e-9)
    assert charge_share.rejection_db(ideal, ideal) == pytest.approx(35.74, abs=0.01)
    assert charge_share.gain_db(ideal, 1.25e6) == pytest.approx(-3.727, abs=0.001)
    band = charge_share.band_frequencies()
    assert band.size == 13 * 13
    assert np.max(np.diff(np.sort(band))) <= 5e6
    assert min(band) == pytest.approx(9.7e6) and max(band) == pytest.approx(70.3e6)


def test_coupling_in_every_subbank_raises_the_dc_gain():
    print("1 fF between every pair of taps of each subbank (design-review case R12)")
    matrix = charge_share.ideal_matrix(14.0)
    for name in charge_share.SUBBANKS:
        pieces = [f"BOT_{name}{piece}" for piece in (1, 3, 5, 7)]
        for first in range(4):
            for second in range(first + 1, 4):
                couple(matrix, pieces[first], pieces[second], 1.0)
    figures = charge_share.array_figures(matrix)
    assert 1.02 < figures["dc_gain"] < 1.03
    assert 33.5 < figures["rejection_db"] < 34.3
    assert figures["coupling_max_ff"] == pytest.approx(1.0, abs=1e-9)


def test_worst_share_ratio_in_both_orders():
    for bank in ("A_A", "L_D"):
        print(f"8 fF more on tap 1 of subbank {bank}")
        matrix = charge_share.ideal_matrix(14.0)
        couple(matrix, f"BOT_{bank}1", "VSSA", 8.0)
        figures = charge_share.array_figures(matrix)
        assert figures["share_ratio"] == pytest.approx(448.0 / (448.0 + 232.0), abs=1e-9)
        assert figures["tap_spread_ff"] == pytest.approx(8.0, abs=1e-9)


def test_worst_phase_in_both_orders():
    reference = charge_share.array_figures(charge_share.ideal_matrix(14.0))
    results = []
    for piece in ("BOT_A_A3", "BOT_B_A3"):
        print(f"4 fF more on {piece}, a tap of one bank only")
        matrix = charge_share.ideal_matrix(14.0)
        couple(matrix, piece, "VSSA", 4.0)
        weights_a, weights_b = charge_share.output_weights(matrix)
        results.append(charge_share.array_figures(matrix))
        assert charge_share.rejection_db(weights_a, weights_b) == \
            charge_share.rejection_db(weights_b, weights_a)
    first, second = results
    for name in ("dc_gain", "rejection_db", "gain_1m25_db"):
        assert first[name] == pytest.approx(second[name], abs=1e-6)
    assert first["rejection_db"] < reference["rejection_db"] - 0.1
    assert abs(first["gain_1m25_db"] - reference["gain_1m25_db"]) > 1e-3

    # A tap's capacitance to ground never moves the DC gain
    assert first["dc_gain"] == pytest.approx(1.0, abs=1e-6)


def test_farthest_in_both_orders():
    assert charge_share.farthest([0.99, 1.02], 1.0) == 1.02
    assert charge_share.farthest([1.02, 0.99], 1.0) == 1.02
    assert charge_share.farthest([-3.5, -3.9], -3.727) == -3.5
    assert charge_share.farthest([-3.9, -3.5], -3.727) == -3.5


@pytest.mark.parametrize("damage", ["missing", "nan", "shape", "asymmetric", "positive", "text",
                                    "empty_tap"])
def test_garbled_matrix_fails(damage):
    matrix = charge_share.ideal_matrix(14.0)
    if damage == "missing":
        matrix = None
    elif damage == "nan":
        matrix[3, 3] = np.nan
    elif damage == "shape":
        matrix = matrix[:-1, :-1]
    elif damage == "asymmetric":
        matrix[8, 0] -= 5.0
    elif damage == "positive":
        matrix[8, 9] = matrix[9, 8] = 3.0
    elif damage == "text":
        matrix = matrix.astype(object)
        matrix[2, 2] = "garbled"
    elif damage == "empty_tap":
        index = charge_share.NETS.index("BOT_L_D9")
        matrix[index, :] = 0.0
        matrix[:, index] = 0.0
    with pytest.raises(charge_share.ChargeError):
        charge_share.array_figures(matrix)


def test_schedule_follows_the_sequencer(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path / "schedule.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "schedule_dump_tb", "-o", str(image),
                            str(CASES / "schedule_dump_tb.sv"), str(ROOT / "rtl" / "alkir_sequencer.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    compared = set()
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 11 or fields[0] != "1":
            continue
        primed, cycle, offset = int(fields[1]), int(fields[2]), int(fields[3])
        half = 2 * cycle + offset
        state = charge_share.schedule(half, bool(primed))
        bits = {
            "samp": (int(fields[4], 16), state["samp"]),
            "park": (int(fields[5], 16), state["park"]),
            "park_s": (int(fields[6], 2), state["park_pieces"][::-1]),
            "share": (int(fields[7], 2), state["share"]),
            "track": (int(fields[8], 2), state["track"]),
            "conn": (int(fields[9], 2), state["conn"]),
            "split": (int(fields[10], 2), [state["split"]]),
        }
        for name, (word, expected) in bits.items():
            got = [bool(word >> bit & 1) for bit in range(len(expected))]
            assert got == [bool(value) for value in expected], f"{name} at half {half}, primed {primed}"
        compared.add((primed, half))
    print(f"compared {len(compared)} half cycles with the sequencer")
    assert len(compared) == 128


def test_post_reads_the_schematic_run(tmp_path):
    shutil.copy(CASES / "array_caps_schematic_tt.txt", tmp_path / "array_caps.txt")
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures["matrix_nets"] == "58"
    assert float(figures["rejection_db"]) == pytest.approx(35.74, abs=0.01)
    assert float(figures["dc_gain"]) == pytest.approx(1.0, abs=1e-5)
    assert float(figures["share_ratio"]) == pytest.approx(2.0 / 3.0, abs=1e-5)
    assert float(figures["gain_1m25_db"]) == pytest.approx(-3.727, abs=0.001)
    assert float(figures["tap_spread_ff"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["coupling_max_ff"]) == pytest.approx(0.0, abs=1e-3)


def test_post_matrix_matches_the_unit():
    matrix = array_taps_post.read_matrix(CASES / "array_caps_schematic_tt.txt")
    top = charge_share.NETS.index("TOP_A_A")
    history = charge_share.NETS.index("H")
    assert matrix[top, top] == pytest.approx(16 * 14.045, rel=1e-4)
    assert matrix[history, history] == pytest.approx(32 * 14.045, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "truncated", "value", "duplicate", "order", "hole"])
def test_post_fails_on_bad_input(tmp_path, damage):
    lines = (CASES / "array_caps_schematic_tt.txt").read_text().splitlines()
    target = tmp_path / "array_caps.txt"
    if damage == "truncated":
        target.write_text("\n".join(lines[:1000]) + "\n")
    elif damage == "value":
        lines[10] = lines[10].rsplit(" ", 1)[0] + " 1.2.3"
        target.write_text("\n".join(lines) + "\n")
    elif damage == "duplicate":
        lines[11] = lines[10]
        target.write_text("\n".join(lines) + "\n")
    elif damage == "order":
        names = lines[0].split()
        names[1], names[2] = names[2], names[1]
        lines[0] = " ".join(names)
        target.write_text("\n".join(lines) + "\n")
    elif damage == "hole":
        del lines[20]
        target.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "rejection_db" not in result.stdout


def test_post_fails_without_a_clock(tmp_path):
    write_matrix(tmp_path / "array_caps.txt", charge_share.ideal_matrix(14.0))
    assert run_post(tmp_path).returncode == 0
    assert run_post(tmp_path, fclk=None).returncode != 0
    assert run_post(tmp_path, fclk="fast").returncode != 0


def test_post_fails_on_a_garbled_matrix(tmp_path):
    matrix = charge_share.ideal_matrix(14.0)
    matrix[8, 9] = matrix[9, 8] = 2.0
    write_matrix(tmp_path / "array_caps.txt", matrix)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "positive" in result.stderr
