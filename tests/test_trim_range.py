"""Trim range sweep against a behavioural comparator"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim_range.sp"

# DEC is high while the differential at CMP is below the flip of the trim
# code, with a smooth edge of a few microvolts that the transient can follow.
# Sign 1 moves the flip up by step per unit and sign 0 down by step_low, and
# bit 3 can be made to step the other way.
CIRCUIT = """* trim range test
.param vdd=1.8 vddd=1.8 vcm=0.4 vrefp=0.7 vrefn=0.1 fclk=80e6

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {{2f * w * l}}
.ends

.model reset_switch sw vt=0.9 vh=0.05 ron=1k roff=1e12

.subckt alkir_strongarm CMP_P CMP_N CLKC CMPRST CALH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC
+ VREFP VCM VREFN VDDA VSSA
SRP CMP_P VCM CMPRST 0 reset_switch
SRN CMP_N VCM CMPRST 0 reset_switch
BUNITS units 0 V = 8 * {bit3} * (v(trim3) > 0.9) + 4 * (v(trim2) > 0.9)
+ + 2 * (v(trim1) > 0.9) + (v(trim0) > 0.9)
BFLIP flip 0 V = {offset} + (v(trim4) > 0.9 ? {step} : -{step_low}) * v(units)
BDEC DEC 0 V = {{vdd / 2}} * (1 + tanh((v(flip) - v(cmp_p) + v(cmp_n)) / 1u))
.ends
"""


def run_deck(tmp_path, offset_mv, step_mv, bit3=1, step_low_mv=None):
    """Figures and the number of decisions of trim_range.sp on the behavioural comparator."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    body = DECK.read_text().split("\n", 1)[1]
    step_low_mv = step_mv if step_low_mv is None else step_low_mv
    circuit = CIRCUIT.format(offset=f"{offset_mv}m", step=f"{step_mv}m", step_low=f"{step_low_mv}m",
                             bit3=bit3)
    deck = tmp_path / "run.sp"
    deck.write_text(circuit + body)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "ROOT": str(ROOT)})
    text = result.stdout + result.stderr
    figures = {}
    for name in ("span_mv", "step_min_mv", "step_max_mv", "offset16_mv", "ngspice_cpu_s"):
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    decisions = len(re.findall(r"^level\s+=", text, re.MULTILINE))
    print(f"offset {offset_mv} mV, step {step_mv} mV, bit 3 x{bit3}: {figures}, {decisions} decisions")
    return figures, decisions, text


def test_uniform_steps_take_the_narrow_windows(tmp_path):
    figures, decisions, _ = run_deck(tmp_path, 0.5, 3.0)
    assert figures["span_mv"] == pytest.approx(45.0, abs=0.03)
    assert figures["step_min_mv"] == pytest.approx(3.0, abs=0.03)
    assert figures["step_max_mv"] == pytest.approx(3.0, abs=0.03)
    assert figures["offset16_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["ngspice_cpu_s"] > 0
    # code 16 over 2.5 mV, code 17 over 1 mV, every other code over 0.25 mV
    assert decisions == 8 + 6 + 30 * 4


def test_short_and_long_steps_in_both_orders(tmp_path):
    short, _, _ = run_deck(tmp_path, -0.7, 2.8)
    long, _, _ = run_deck(tmp_path, -0.7, 3.6)
    assert short["span_mv"] == pytest.approx(42.0, abs=0.03)
    assert long["span_mv"] == pytest.approx(54.0, abs=0.03)
    assert short["offset16_mv"] == pytest.approx(0.7, abs=0.01)


def test_span_takes_the_shorter_side_in_both_orders(tmp_path):
    low_side, _, _ = run_deck(tmp_path, 0.0, 3.0, step_low_mv=2.8)
    high_side, _, _ = run_deck(tmp_path, 0.0, 2.8, step_low_mv=3.0)
    assert low_side["span_mv"] == pytest.approx(42.0, abs=0.03)
    assert high_side["span_mv"] == pytest.approx(42.0, abs=0.03)
    assert low_side["step_min_mv"] == pytest.approx(2.8, abs=0.03)
    assert high_side["step_max_mv"] == pytest.approx(3.0, abs=0.03)


def test_reversed_bit_falls_back_to_the_wide_windows(tmp_path):
    figures, decisions, _ = run_deck(tmp_path, 0.0, 3.0, bit3=-1)
    # code 31 sits at 7 - 8 units, and codes 23 to 24 step by 15 units
    assert figures["span_mv"] == pytest.approx(3.0, abs=0.03)
    assert figures["step_min_mv"] == pytest.approx(3.0, abs=0.03)
    assert figures["step_max_mv"] == pytest.approx(45.0, abs=0.03)
    assert decisions > 8 + 6 + 30 * 4


def test_flip_beyond_every_window_prints_no_figures(tmp_path):
    figures, _, text = run_deck(tmp_path, 500.0, 3.0)
    assert "error: code" in text
    assert "span_mv" not in figures
