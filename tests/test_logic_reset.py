"""Sequencer reset test"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "alkir_sequencer.sv"
RESET_TB = ROOT / "rtl" / "tb" / "alkir_sequencer_reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def unknown_outputs(sequencer_source, work):
    image = work / "reset.vvp"
    print("building the reset test on", sequencer_source)
    build = subprocess.run(["iverilog", "-g2012", "-s", "alkir_sequencer_reset_tb", "-o", str(image),
                            str(RESET_TB), str(sequencer_source)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_design_has_no_unknown_output(tmp_path):
    assert unknown_outputs(SEQUENCER, tmp_path) == 0


def test_register_without_reset_is_counted(tmp_path):
    source = SEQUENCER.read_text()
    wrong = source.replace("            dout      <= '0;\n", "", 1)
    assert wrong != source, "the mutation no longer applies"
    mutant = tmp_path / "alkir_sequencer.sv"
    mutant.write_text("// Deliberate test bug: the output register has no reset value\n" + wrong)
    assert unknown_outputs(mutant, tmp_path) == 7


def test_missing_design_fails_to_build(tmp_path):
    image = tmp_path / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "alkir_sequencer_reset_tb", "-o", str(image),
                            str(RESET_TB)], capture_output=True, text=True, timeout=120)
    assert build.returncode != 0
