"""Calibration figures from synthetic waveforms"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("calibration_post", ROOT / "benches" / "calibration_post.py")
calibration_post = importlib.util.module_from_spec(spec)
sys.modules["calibration_post"] = calibration_post
spec.loader.exec_module(calibration_post)

BenchError = calibration_post.BenchError

FCLK = 80e6
PERIOD = 1 / FCLK
VDDD = 1.8
VCM = 0.4
NETS = [f"xcore.{half}.{net}" for half in ("xhp", "xhn")
        for net in [f"a{tap}" for tap in range(1, 9)] + [f"b{tap}" for tap in range(1, 9)]
        + [f"l{tap}" for tap in range(9, 17)] + ["p2", "p1"]]

# Decisions 1 to 7 of the three frames at codes 0, 16 and 3
GOOD = ([1, 0, 1, 1, 0, 0, 0], [0, 0, 1, 0, 1, 1, 1], [0, 0, 0, 0, 0, 0, 0])


def window_start(number):
    """Falling edge of cycle 16 (number + 1), cycle 0 starting at the sixth rising edge."""
    return (6 + 16 * (number + 1) + 0.5) * PERIOD


def make_table(decisions=GOOD, dout=None, dvalid=(0, 0, 0), calh_step=4, windows=3, moves=()):
    """moves: (conversion, net, volts) steps at the falling edge of decision 1."""
    time = np.arange(0, 62 * PERIOD, 0.05e-9)
    table = {"time": time, "vcm": np.full(time.size, VCM), "cmp_p": np.full(time.size, VCM),
             "cmp_n": np.full(time.size, VCM)}
    for name in ("cmp_en", "calh", "dec", "dvalid") + tuple(f"dout{bit}" for bit in range(7)):
        table[name] = np.zeros(time.size)
    for net in NETS:
        table[net] = np.full(time.size, VCM)

    for number in range(windows):
        start = window_start(number)
        stop = start + 7 * PERIOD
        table["cmp_en"][(time >= start) & (time < stop)] = VDDD
        table["calh"][(time >= start + calh_step * PERIOD) & (time < stop)] = VDDD
        for step, decision in enumerate(decisions[number], start=1):
            span = (time >= start + (step - 0.5) * PERIOD) & (time < start + (step + 0.5) * PERIOD)
            table["dec"][span] = VDDD * decision
        loaded = time >= stop + 0.1e-9
        word = decisions[number] if dout is None else dout[number]
        for bit in range(7):
            table[f"dout{6 - bit}"][loaded] = VDDD * word[bit]
        table["dvalid"][loaded] = VDDD * dvalid[number]
    for number, net, volts in moves:
        table[net][time >= window_start(number) + PERIOD] += volts
    return table


def analyse(table):
    return calibration_post.analyse(table, VDDD, FCLK)[1]


def test_clean_frames_give_full_counts():
    figures = analyse(make_table())
    print(figures)
    assert figures == {"dout_mismatches": 0, "dvalid_high": 0, "calh_errors": 0,
                       "group_move_mv": pytest.approx(0.0, abs=1e-9),
                       "code0_halfstep_decisions": 3, "code16_halfstep_decisions": 3,
                       "code3_trim_decisions": 7}


def test_half_step_the_wrong_way_reads_zero():
    # Decisions 5 to 7 exchanged between code 0 and code 16
    swapped = ([1, 0, 1, 1, 1, 1, 1], [0, 0, 1, 0, 0, 0, 0], GOOD[2])
    figures = analyse(make_table(swapped))
    assert figures["code0_halfstep_decisions"] == 0
    assert figures["code16_halfstep_decisions"] == 0


def test_stuck_half_step_shows_at_one_code():
    # CALH without effect: decisions 5 to 7 repeat decision 4 at both codes
    stuck = ([1, 0, 1, 0, 0, 0, 0], [0, 0, 1, 0, 0, 0, 0], GOOD[2])
    figures = analyse(make_table(stuck))
    assert figures["code0_halfstep_decisions"] + figures["code16_halfstep_decisions"] == 3


def test_trim_decision_against_the_sign_is_counted():
    one_off = (GOOD[0], GOOD[1], [0, 0, 1, 0, 0, 0, 0])
    assert analyse(make_table(one_off))["code3_trim_decisions"] == 6


def test_reversed_dout_is_counted():
    reversed_words = [list(reversed(word)) for word in GOOD]
    figures = analyse(make_table(dout=reversed_words))
    # 1011000 against 0001101, 0010111 against 1110100, 0000000 against itself
    assert figures["dout_mismatches"] == 4 + 4


def test_dvalid_high_is_counted():
    assert analyse(make_table(dvalid=(0, 1, 1)))["dvalid_high"] == 2


def test_late_calh_is_counted():
    assert analyse(make_table(calh_step=5))["calh_errors"] == 3


@pytest.mark.parametrize("moves", [
    [(0, "xcore.xhp.l15", 0.3), (2, "xcore.xhn.a3", -0.01)],
    [(0, "xcore.xhp.l15", 0.01), (2, "xcore.xhn.a3", -0.3)],
])
def test_largest_group_move_in_both_orders(moves):
    assert analyse(make_table(moves=moves))["group_move_mv"] == pytest.approx(300.0, rel=1e-6)


def test_move_of_the_bank_that_does_not_convert_is_ignored():
    # Conversion 1 converts MSBa, so MSBb is not one of its groups
    figures = analyse(make_table(moves=[(0, "xcore.xhp.b2", 0.3)]))
    assert figures["group_move_mv"] == pytest.approx(0.0, abs=1e-9)


def test_move_of_tap_16_piece_is_seen():
    figures = analyse(make_table(moves=[(1, "xcore.xhn.p1", 0.002)]))
    assert figures["group_move_mv"] == pytest.approx(2.0, rel=1e-6)


def test_missing_window_fails():
    with pytest.raises(BenchError):
        analyse(make_table(windows=2))


@pytest.mark.parametrize("name", ["calh", "cmp_n", "xcore.xhn.p1", "vcm"])
def test_missing_vector_fails(name):
    table = make_table()
    del table[name]
    with pytest.raises(BenchError):
        analyse(table)


def test_comparator_input_is_read_before_each_decision():
    table = make_table()
    time = table["time"]
    start = window_start(2)
    # Three trim steps of 3.2 mV, then half a step more from the falling edge after decision 4
    table["cmp_p"] += np.where(time >= start, 9.6e-3, 0.0)
    table["cmp_p"] += np.where(time >= start + 4 * PERIOD, 1.6e-3, 0.0)
    conversions, _ = calibration_post.analyse(table, VDDD, FCLK)
    assert conversions[2]["comparator"] == pytest.approx([9.6e-3] * 4 + [11.2e-3] * 3)
    assert conversions[1]["comparator"] == pytest.approx([0.0] * 7, abs=1e-12)


def test_undecided_level_fails():
    table = make_table()
    table["dec"][:] = VDDD / 2
    with pytest.raises(BenchError):
        analyse(table)


def write_table(table, path):
    names = list(table)
    names.remove("time")
    rows = np.column_stack([table["time"]] + [table[name] for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(["time"] + names), comments="")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(make_table(), tmp_path / "calibration.dat")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 700.0\nngspice_cpu_s = 612.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))
    assert calibration_post.main() == 0
    output = capsys.readouterr().out
    print(output)
    assert "code0_halfstep_decisions = 3" in output
    assert "code3_trim_decisions = 7" in output
    assert "ngspice_cpu_s = 612.5" in output
    assert "= 700.0" not in output
    assert "calibration 2 at code 16: decisions 0010111, DOUT 0010111, DVALID 0, CALH 0000111" in output
    assert "calibration 3: CMP_P - CMP_N before decisions 1 to 7 (mV): 0.000 0.000" in output


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))
    return calibration_post.main()


def test_main_fails_without_data(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch) == 1


def test_main_fails_on_garbled_data(tmp_path, monkeypatch):
    write_table(make_table(), tmp_path / "calibration.dat")
    with open(tmp_path / "calibration.dat", "a") as handle:
        handle.write("7.7e-07 garbled\n")
    (tmp_path / "run.log").write_text("ngspice_cpu_s = 612.5\n")
    assert run_main(tmp_path, monkeypatch) == 1


@pytest.mark.parametrize("log", ["Total analysis time (seconds) = 612.5\n", "ngspice_cpu_s = 6l2.5\n", None])
def test_main_fails_without_process_cpu(tmp_path, monkeypatch, log):
    write_table(make_table(), tmp_path / "calibration.dat")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    assert run_main(tmp_path, monkeypatch) == 1
