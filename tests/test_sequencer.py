"""ALKIR sequencer tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "alkir_sequencer.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "alkir_sequencer_tb.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run(command, cwd=ROOT):
    print("running", " ".join(str(part) for part in command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


def summary(output):
    found = SUMMARY.findall(output)
    assert len(found) == 1, "no single closing line in the testbench output"
    return int(found[0][0]), int(found[0][1])


def run_testbench(sequencer_source, work):
    image = work / "tb.vvp"
    build = run(["iverilog", "-g2012", "-s", "alkir_sequencer_tb", "-o", str(image),
                 str(TESTBENCH), str(sequencer_source)])
    assert build.returncode == 0, build.stderr
    return run(["vvp", "-n", str(image)])


def test_tools_present():
    for tool in ("iverilog", "vvp", "yosys", "make"):
        assert shutil.which(tool), f"{tool} is not installed"


def test_testbench_passes():
    result = run(["make", "-f", "rtl/sequencer.mk", "sequencer-test"])
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    passed, failed = summary(result.stdout)
    assert failed == 0
    assert passed > 15000
    assert "R6 conversion 1: code 111, 0 groups out of order" in result.stdout
    assert "conversion 5: held 4797/100 LSB, code 111, dvalid 1" in result.stdout


def test_testbench_catches_swapped_group_order(tmp_path):
    # Move group k + 1 on decision k, the reading that the design review rejected
    source = SEQUENCER.read_text()
    wrong = source.replace("up[step] <= dec;", "up[step == 6 ? 6 : step + 1] <= dec;")
    assert wrong != source, "the mutation no longer applies"
    mutant = tmp_path / "alkir_sequencer.sv"
    mutant.write_text("// Deliberate test bug: decision k moves group k + 1\n" + wrong)
    result = run_testbench(mutant, tmp_path)
    print(result.stdout[-1500:])
    assert result.returncode != 0
    passed, failed = summary(result.stdout)
    assert failed > 0
    assert "R6 conversion 1: code 111, 0 groups out of order" not in result.stdout


def test_testbench_catches_early_dvalid(tmp_path):
    source = SEQUENCER.read_text()
    wrong = source.replace("(converted == 3'd4);", "(converted == 3'd3);")
    assert wrong != source, "the mutation no longer applies"
    mutant = tmp_path / "alkir_sequencer.sv"
    mutant.write_text("// Deliberate test bug: dvalid rises with conversion 4\n" + wrong)
    result = run_testbench(mutant, tmp_path)
    assert result.returncode != 0
    assert summary(result.stdout)[1] > 0


CALIBRATION = re.compile(r"^calibration of frame (\d+): decisions ([01]{7}), dout ([01]{7}), "
                         r"dvalid ([01]), calh at decisions 7 to 1 ([01]{7}), (\d+) group moves$",
                         re.MULTILINE)


def sequencer_test_output():
    result = run(["make", "-f", "rtl/sequencer.mk", "sequencer-test"])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return result.stdout


def run_mutant(tmp_path, old, new, note):
    source = SEQUENCER.read_text()
    wrong = source.replace(old, new)
    assert wrong != source, "the mutation no longer applies"
    mutant = tmp_path / "alkir_sequencer.sv"
    mutant.write_text(f"// Deliberate test bug: {note}\n" + wrong)
    result = run_testbench(mutant, tmp_path)
    print(result.stdout[-1500:])
    assert result.returncode != 0
    assert summary(result.stdout)[1] > 0
    return result.stdout


def test_calibration_frames_report():
    frames = CALIBRATION.findall(sequencer_test_output())
    print(frames)
    assert [int(frame[0]) for frame in frames] == [0, 1, 2, 8, 11, 12]
    for frame, decisions, dout, dvalid, calh, moves in frames:
        assert dout == decisions
        assert dvalid == "0"
        assert calh == "1110000"
        assert moves == "0"


def test_cal_raised_in_mid_frame_waits_for_the_boundary(tmp_path):
    output = sequencer_test_output()
    assert "frame 7: CAL plan 0, 16 samples" in output
    assert "frame 8: CAL plan 1, 0 samples" in output
    assert "frame 9: CAL plan 0, 16 samples" in output
    run_mutant(tmp_path, "(active && cycle == 5'd30)", "active",
               "CAL is taken at every rising edge")


def test_dvalid_sequence_around_calibration(tmp_path):
    output = sequencer_test_output()
    assert "dvalid by conversion: 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 1 1" in output
    run_mutant(tmp_path, "            if (calibrating)\n                converted <= '0;\n            else\n",
               "", "a calibration frame does not restart the DVALID count")


def test_dout_carries_the_decisions(tmp_path):
    run_mutant(tmp_path, "dout      <= {sar[6:1], dec};", "dout      <= {dec, sar[6:1]};",
               "decision 7 is loaded into DOUT[6]")


def test_no_group_moves_in_calibration(tmp_path):
    run_mutant(tmp_path, "            if (calibrating) begin\n                if (step == 3'd4)\n"
               "                    calh <= 1'b1;\n            end else if (step == 3'd1) begin",
               "            if (calibrating && step == 3'd4)\n                calh <= 1'b1;\n"
               "            if (step == 3'd1) begin", "groups move in calibration frames")


def test_calibration_frame_does_not_share(tmp_path):
    run_mutant(tmp_path, "share_next[0] = live_a && in_range(h, 7, 8);",
               "share_next[0] = in_range(h, 7, 8);", "subbank MSBa A shares in calibration frames")


@pytest.mark.parametrize("step", ["3", "5"])
def test_calh_steps_after_decision_4(tmp_path, step):
    run_mutant(tmp_path, "if (step == 3'd4)\n                    calh <= 1'b1;",
               f"if (step == 3'd{step})\n                    calh <= 1'b1;",
               f"CALH steps after decision {step}")


def test_trim_reaches_the_comparator_at_frame_boundaries(tmp_path):
    output = sequencer_test_output()
    found = re.findall(r"^(\d+) TRIM changes, (\d+) checks with trim_reg behind TRIM$", output,
                       re.MULTILINE)
    assert len(found) == 1
    assert int(found[0][0]) > 10 and int(found[0][1]) > 0
    run_mutant(tmp_path, "else if (!active || cycle[3:0] == 4'd15)\n            trim_reg <= trim;",
               "else\n            trim_reg <= trim;", "TRIM is loaded at every rising edge")


def test_testbench_fails_without_design(tmp_path):
    empty = tmp_path / "alkir_sequencer.sv"
    empty.write_text("")
    image = tmp_path / "tb.vvp"
    build = run(["iverilog", "-g2012", "-s", "alkir_sequencer_tb", "-o", str(image),
                 str(TESTBENCH), str(empty)])
    assert build.returncode != 0


def test_cosim_image_builds(tmp_path):
    result = run(["make", "-f", "rtl/sequencer.mk", "sequencer"])
    assert result.returncode == 0, result.stderr
    image = ROOT / "build" / "rtl" / "alkir_sequencer.vvp"
    assert image.is_file()
    assert "alkir_sequencer_cosim" in image.read_text(errors="replace")


def test_synthesis_has_no_latch(tmp_path):
    log = tmp_path / "synth.log"
    result = run(["yosys", "-l", str(log), "-p",
                  f"read_slang {SEQUENCER}; synth -top alkir_sequencer; check -assert; stat"])
    text = log.read_text()
    assert result.returncode == 0, text[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in text
    assert not re.search(r"\$_?DLATCH", text, re.IGNORECASE)
    assert not re.search(r"Latch inferred", text)
    cells = re.findall(r"^\s+(\d+) cells$", text, re.MULTILINE)
    assert cells and int(cells[-1]) > 100
    print("synthesised cells:", cells[-1])
