"""Logic bench of the sequencer around the model"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sar_decision2_moves_msb.patch"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^failures = (.*)$", re.MULTILINE)


def read_failures(text):
    """Failed checks from the bench's one 'failures = N' line."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'failures = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"garbled figure line: failures = {found[0]}")
    return int(found[0])


def start_bench(directory, *arguments):
    print("running the logic bench in", directory, *arguments)
    return subprocess.Popen(["make", "-s", "logic-bench", *arguments], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def patched_copy(work):
    copy = work / "tree"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench on the tree and on a copy with the planted fault, side by side."""
    copy = patched_copy(tmp_path_factory.mktemp("logic_fault"))
    processes = {"tree": start_bench(ROOT), "fault": start_bench(copy)}
    results = {}
    for name, process in processes.items():
        output, _ = process.communicate()
        results[name] = (process.returncode, output)
    return results


def test_bench_passes_on_the_tree(runs):
    status, output = runs["tree"]
    print(output[-1200:])
    assert status == 0
    assert read_failures(output) == 0
    for name in ("dc_codes", "tone_10mhz", "tone_1m25", "r6_group_order", "reset_mid_frame",
                 "dvalid_after_reset", "cal_mid_frame", "trim_search"):
        assert re.search(rf"^case {name}: [1-9]\d* checks, 0 failed$", output, re.MULTILINE), name


def test_bench_catches_the_planted_fault(runs):
    status, output = runs["fault"]
    print(output[-1200:])
    assert status == 0
    assert read_failures(output) > 0
    assert re.search(r"^case r6_group_order: \d+ checks, [1-9]\d* failed$", output, re.MULTILINE)


def test_fault_patch_is_marked_and_not_applied_to_the_tree():
    assert FAULT.read_text().startswith("Deliberate test bug")
    forward = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(FAULT)], cwd=ROOT,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert forward.returncode == 0, "the patch does not apply, or the tree already carries it"


def test_reader_takes_the_figure():
    text = "case dc_codes: 12 checks, 3 failed\nfailures = 3\n"
    assert read_failures(text) == 3
    assert read_failures("failures = 12\ncase x: 1 checks, 0 failed\n") == 12


@pytest.mark.parametrize("text", ["", "case dc_codes: 12 checks, 0 failed\n", "failures = \n",
                                  "failures = none\n", "failures = -1\n", "failures = 2.5\n",
                                  "failures = 0\nfailures = 0\n", "failures=0\n"])
def test_reader_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        read_failures(text)


@pytest.mark.parametrize("case", ["logic_bench_silent_tb.sv", "logic_bench_garbled_tb.sv",
                                  "logic_bench_fatal_tb.sv"])
def test_make_target_fails_without_a_clean_figure(case, tmp_path):
    print("make target on", case)
    result = subprocess.run(["make", "-s", "logic-bench", f"LOGIC_BENCH_TB={CASES / case}",
                             f"LOGIC_BENCH_DIR={tmp_path}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0, result.stdout


def test_make_target_fails_on_a_time_out(tmp_path):
    print("make target with a limit of 100 clock cycles")
    result = subprocess.run(["make", "-s", "logic-bench", f"LOGIC_BENCH_DIR={tmp_path}",
                             "LOGIC_BENCH_FLAGS=+cycle_limit=100"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "time-out after 100 clock cycles" in result.stdout
    assert not FIGURE.search(result.stdout)
