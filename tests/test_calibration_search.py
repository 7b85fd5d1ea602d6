"""Calibration search figures from synthetic waveforms"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("calibration_search_post",
                                              ROOT / "benches" / "calibration_search_post.py")
calibration_search_post = importlib.util.module_from_spec(spec)
sys.modules["calibration_search_post"] = calibration_search_post
spec.loader.exec_module(calibration_search_post)

BenchError = calibration_search_post.BenchError

HOST_SOURCES = [ROOT / "rtl" / "tb" / "alkir_calibration_host_tb.sv", ROOT / "rtl" / "tb" / "alkir_calibration_host.sv",
                ROOT / "rtl" / "alkir_sequencer.sv"]

FCLK = 80e6
PERIOD = 1 / FCLK
VDDD = 1.8
VCM = 0.4
NETS = [f"xcore.{half}.{net}" for half in ("xhp", "xhn")
        for net in [f"a{tap}" for tap in range(1, 9)] + [f"b{tap}" for tap in range(1, 9)]
        + [f"l{tap}" for tap in range(9, 17)] + ["p2", "p1"]]


def bits(text):
    return [int(bit) for bit in text]


# Offset of -5.2 trim steps: sign 0, then trials 7, 3, 5 and 4 give code 5
NEGATIVE = [(16, "1111111"), (7, "0000000"), (3, "1111111"), (5, "1111000"), (4, "1111111")]

# Offset of +5.2 trim steps: sign 1, then codes 23, 19, 21 and 20 give code 21
POSITIVE = [(16, "0000000"), (23, "1111111"), (19, "0000000"), (21, "0000111"), (20, "0000000")]

# Sign votes tied 2 to 2: sign 0, and every trial flips, so the code is 0
TIED = [(16, "1100000"), (7, "0000000"), (3, "0000000"), (1, "0000000"), (0, "0000000")]

# The first trial needs three frames before zeros lead by three
REPEATED = [(16, "1111111"), (7, "0000011"), (7, "0000001"), (7, "0000000"),
            (3, "1111111"), (5, "1111000"), (4, "1111111")]


def boundary(cycle):
    """Rising edge that starts a cycle, cycle 0 at the sixth rising edge."""
    return (6 + cycle) * PERIOD


def make_table(frames, final=None, dvalid=None, failed=False, stop_early=False):
    """Waveforms of a run whose frame j is decided in frame j + 1 at the code loaded then.

    The run stops one cycle after the final code reaches the trim register,
    with HOST_DONE half way up.
    """
    count = len(frames)
    final = calibration_search_post.replay([{"code": code, "dout": bits(text)} for code, text in frames]) \
        if final is None else final
    end = boundary(16 * (count + 1) + 1) + 0.1e-9
    time = np.arange(0, end, 0.05e-9)
    table = {"time": time, "vcm": np.full(time.size, VCM), "cmp_p": np.full(time.size, VCM),
             "cmp_n": np.full(time.size, VCM)}
    for name in ("cmp_en", "calh", "dec", "dvalid", "host_cal", "host_done", "host_failed") \
            + tuple(f"dout{bit}" for bit in range(7)) + tuple(f"trimreg{bit}" for bit in range(5)):
        table[name] = np.zeros(time.size)
    for net in NETS:
        table[net] = np.full(time.size, VCM)

    codes = [code for code, _ in frames] + [final]
    for number, code in enumerate(codes):
        held = time >= boundary(16 * (number + 1)) + 0.2e-9
        for bit in range(5):
            table[f"trimreg{bit}"][held] = VDDD * ((code >> bit) & 1)

    for number, (code, text) in enumerate(frames + [(final, "0000000")]):
        start = boundary(16 * (number + 1)) + 0.5 * PERIOD
        stop = start + 7 * PERIOD
        table["cmp_en"][(time >= start) & (time < stop)] = VDDD
        table["calh"][(time >= start + 4 * PERIOD) & (time < stop)] = VDDD
        if number == count:
            break
        decisions = bits(text)
        for step, decision in enumerate(decisions, start=1):
            span = (time >= start + (step - 0.5) * PERIOD) & (time < start + (step + 0.5) * PERIOD)
            table["dec"][span] = VDDD * decision
        loaded = time >= stop + 0.1e-9
        for bit in range(7):
            table[f"dout{6 - bit}"][loaded] = VDDD * decisions[bit]
        table["dvalid"][loaded] = VDDD * (dvalid == number)

    table["host_done"][-1] = 0.8
    if failed:
        table["host_failed"][-1] = 0.8
    if stop_early:
        table["host_done"][-1] = 0.0
    return table


def frame_list(frames):
    return [{"code": code, "dout": bits(text)} for code, text in frames]


def test_negative_offset_gives_sign_0_and_code_5():
    print("known search with sign 0")
    frames, figures = calibration_search_post.analyse(make_table(NEGATIVE), VDDD, FCLK)
    assert figures["code"] == 5
    assert figures["frames"] == 5
    assert [frame["code"] for frame in frames] == [16, 7, 3, 5, 4]
    assert figures["dout_mismatches"] == 0 and figures["dvalid_high"] == 0
    assert figures["calh_errors"] == 0
    assert figures["group_move_mv"] < 1e-6


def test_positive_offset_gives_sign_1_and_code_21():
    print("known search with sign 1")
    _, figures = calibration_search_post.analyse(make_table(POSITIVE), VDDD, FCLK)
    assert figures["code"] == 21
    assert figures["frames"] == 5


def test_flip_shows_final_magnitude_against_one_less():
    print("flip at the found code, both signs")
    assert calibration_search_post.flip(frame_list(NEGATIVE), 5) == {4: [[1, 1, 1]], 5: [[0, 0, 0]]}
    assert calibration_search_post.flip(frame_list(POSITIVE), 21) == {4: [[0, 0, 0]], 5: [[1, 1, 1]]}


def test_tied_sign_votes_take_sign_0():
    print("tied sign votes")
    assert calibration_search_post.replay(frame_list(TIED)) == 0
    _, figures = calibration_search_post.analyse(make_table(TIED), VDDD, FCLK)
    assert figures["code"] == 0


def test_repeated_frames_until_a_lead_of_three():
    print("repeated frames")
    _, figures = calibration_search_post.analyse(make_table(REPEATED), VDDD, FCLK)
    assert figures["code"] == 5
    assert figures["frames"] == 7


def test_frame_at_another_code_fails():
    print("frame at a code the search never asks for")
    wrong = list(NEGATIVE)
    wrong[2] = (11, wrong[2][1])
    with pytest.raises(BenchError, match="asks for code 3"):
        calibration_search_post.replay(frame_list(wrong))


def test_missing_and_extra_frames_fail():
    print("record shorter and longer than the search")
    with pytest.raises(BenchError, match="after the last"):
        calibration_search_post.replay(frame_list(NEGATIVE[:-1]))
    with pytest.raises(BenchError, match="recorded 6"):
        calibration_search_post.replay(frame_list(NEGATIVE + [(5, "1111111")]))


def test_votes_that_never_lead_fail():
    print("eight frames without a lead")
    frames = [(16, "1111111")] + [(7, "0000110" if number % 2 else "0000001") for number in range(8)]
    with pytest.raises(BenchError, match="no decision"):
        calibration_search_post.replay(frame_list(frames))


def test_trim_register_at_the_end_must_hold_the_code():
    print("final code not in the trim register")
    with pytest.raises(BenchError, match="ends at code 6"):
        calibration_search_post.analyse(make_table(NEGATIVE, final=6), VDDD, FCLK)


def test_host_failure_and_unfinished_search_fail():
    print("host failed, host never done")
    with pytest.raises(BenchError, match="failed"):
        calibration_search_post.analyse(make_table(NEGATIVE, failed=True), VDDD, FCLK)
    with pytest.raises(BenchError, match="never finished"):
        calibration_search_post.analyse(make_table(NEGATIVE, stop_early=True), VDDD, FCLK)


def test_dvalid_high_in_a_frame_is_counted():
    print("DVALID high at one load")
    _, figures = calibration_search_post.analyse(make_table(NEGATIVE, dvalid=2), VDDD, FCLK)
    assert figures["dvalid_high"] == 1


def test_missing_vector_fails():
    print("trim register not recorded")
    table = make_table(NEGATIVE)
    del table["trimreg3"]
    with pytest.raises(BenchError, match="trimreg3"):
        calibration_search_post.analyse(table, VDDD, FCLK)


def test_no_frame_fails():
    print("no comparator window")
    table = make_table(NEGATIVE)
    table["cmp_en"][:] = 0.0
    with pytest.raises(BenchError, match="no calibration frame"):
        calibration_search_post.analyse(table, VDDD, FCLK)


def test_offset_bracket():
    print("offset bracket in trim steps")
    assert calibration_search_post.offset_bracket(5) == (4.5, 5.5)
    assert calibration_search_post.offset_bracket(21) == (4.5, 5.5)
    assert calibration_search_post.offset_bracket(16) == (0.0, 0.5)
    assert calibration_search_post.offset_bracket(31) == (14.5, None)


def write_run(folder, table, log="ngspice_cpu_s = 812.5\n"):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(folder / "calibration_search.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.7e")
    if log is not None:
        (folder / "run.log").write_text(log)


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))
    return calibration_search_post.main()


def test_main_prints_the_search(tmp_path, monkeypatch, capsys):
    print("whole post script on a written run")
    write_run(tmp_path, make_table(NEGATIVE))
    assert run_main(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "frame 4 at code 5: decisions 1111000" in out
    assert "CALH-high decisions at magnitude 5 (code 5): 000" in out
    assert "code = 5\n" in out and "frames = 5\n" in out


def test_main_fails_without_data_or_cpu_line(tmp_path, monkeypatch):
    print("missing data file, missing CPU line")
    assert run_main(tmp_path, monkeypatch) == 1
    write_run(tmp_path, make_table(NEGATIVE), log="no figure here\n")
    assert run_main(tmp_path, monkeypatch) == 1


def test_main_fails_on_a_garbled_line(tmp_path, monkeypatch):
    print("garbled data line")
    write_run(tmp_path, make_table(NEGATIVE))
    path = tmp_path / "calibration_search.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, monkeypatch) == 1


def test_host_testbench_passes(tmp_path):
    print("calibration host around the sequencer in Icarus")
    image = tmp_path / "host_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "alkir_calibration_host_tb", "-o", str(image),
                            *map(str, HOST_SOURCES)], capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert found == ["0"], run.stdout[-2000:]
