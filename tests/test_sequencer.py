"""ALKIR sequencer tests"""

import re
import shutil
import subprocess
from pathlib import Path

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
    assert passed > 5000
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
