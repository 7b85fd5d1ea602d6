"""Noise bench measurement code"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(spec)
sys.modules["noise_bench"] = noise
spec.loader.exec_module(noise)

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5"


def array_netlist(lsb_units=32, msbb_units=32):
    lines = [".subckt alkir_cdac_array TOP_A_A TOP_A_B TOP_B_A TOP_B_B TOP_L_C TOP_L_D H HREF"]
    for top, count in (("TOP_A_A", 16), ("TOP_A_B", 16), ("TOP_B_A", msbb_units // 2),
                       ("TOP_B_B", msbb_units - msbb_units // 2), ("TOP_L_C", 16),
                       ("TOP_L_D", lsb_units - 16), ("H", 32)):
        lines += [f"X{top}_{i} {top} BOT_{top}_{i} {UNIT}" for i in range(count)]
    lines.append(".ends alkir_cdac_array")
    return "\n".join(lines)


def comparator_netlist(negative_units=15):
    lines = [".subckt alkir_strongarm CMP_P CMP_N CLKC CMPRST CALH",
             "* half unit",
             "XCPH CMP_P TPH sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08",
             "XCNH CMP_N TNH sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08",
             "XCXP XP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3"]
    lines += [f"XCP{i} CMP_P TP{i} sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6" for i in range(15)]
    lines += [f"XCN{i} CMP_N TN{i} sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6" for i in range(negative_units)]
    lines.append(".ends alkir_strongarm")
    return "\n".join(lines)


def test_sampled_units_are_msba_and_lsb():
    print("sampled capacitance from a synthetic array")
    cells = noise.parse_capacitors(array_netlist())
    assert noise.sampled_sizes(cells) == {(2.5, 2.5): 64}


def test_short_lsb_bank_fails():
    cells = noise.parse_capacitors(array_netlist(lsb_units=30))
    with pytest.raises(noise.MeasurementError):
        noise.sampled_sizes(cells)


def test_unequal_msb_banks_fail():
    cells = noise.parse_capacitors(array_netlist(msbb_units=30))
    with pytest.raises(noise.MeasurementError):
        noise.sampled_sizes(cells)


def test_trim_arrays_counted_on_cmp_p_only():
    cells = noise.parse_capacitors(comparator_netlist())
    assert noise.trim_sizes(cells) == {(1.08, 1.08): 1, (1.6, 1.6): 15}


def test_unequal_trim_arrays_fail():
    cells = noise.parse_capacitors(comparator_netlist(negative_units=14))
    with pytest.raises(noise.MeasurementError):
        noise.trim_sizes(cells)


def test_missing_cells_fail():
    with pytest.raises(noise.MeasurementError):
        noise.sampled_sizes({})
    with pytest.raises(noise.MeasurementError):
        noise.trim_sizes(noise.parse_capacitors(array_netlist()))


def test_garbled_capacitor_fails():
    text = ".subckt alkir_cdac_array TOP_A_A\nXC1 TOP_A_A B sky130_fd_pr__cap_mim_m3_1 w=two l=2.5\n.ends"
    with pytest.raises(noise.MeasurementError):
        noise.parse_capacitors(text)


def test_multiplier_counts():
    text = ".subckt alkir_strongarm CMP_P CMP_N\nXC1 CMP_P B sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4\n" \
           "XC2 CMP_N C sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4\n.ends"
    assert noise.trim_sizes(noise.parse_capacitors(text)) == {(1.0, 1.0): 4}


def test_white_noise_integrates_to_half_over_time():
    print("white density through a 200 ps boxcar")
    frequency = np.logspace(3, 13, 4001)
    density = np.full_like(frequency, 10e-9)
    value = noise.integrated_noise(frequency, density, 200e-12)
    expected = 10e-9 * math.sqrt(1 / (2 * 200e-12))
    assert value == pytest.approx(expected, rel=0.02)
    doubled = noise.integrated_noise(frequency, density, 400e-12)
    assert doubled == pytest.approx(expected / math.sqrt(2), rel=0.02)


def test_zero_integration_time_fails():
    frequency = np.logspace(3, 12, 100)
    with pytest.raises(noise.MeasurementError):
        noise.integrated_noise(frequency, np.ones_like(frequency), 0.0)


def test_ktc_matches_the_budget():
    print("kT/C of 64 units at 85 C")
    assert noise.ktc_noise(898.9e-15, 85) * 1e3 == pytest.approx(0.148, abs=0.002)
    assert noise.ktc_noise(743.7e-15, 85) > noise.ktc_noise(898.9e-15, 85)
    with pytest.raises(noise.MeasurementError):
        noise.ktc_noise(0.0, 85)


def test_combine_divides_only_the_comparator_part():
    assert noise.combine(0.4e-3, 0.8, 0.3e-3) == pytest.approx(math.hypot(0.5e-3, 0.3e-3))
    assert noise.combine(0.4e-3, 0.8, 0.3e-3) != pytest.approx(noise.combine(0.3e-3, 0.8, 0.4e-3))
    with pytest.raises(noise.MeasurementError):
        noise.combine(0.4e-3, 1.3, 0.3e-3)


def test_parse_values_takes_the_last_and_fails_on_garbage():
    text = "cin_f = 1e-15\nnoise\ncin_f = 9.5e-14\nt_int_s = 1.7e-10\n"
    assert noise.parse_values(text, ["cin_f", "t_int_s"]) == {"cin_f": 9.5e-14, "t_int_s": 1.7e-10}
    with pytest.raises(noise.MeasurementError):
        noise.parse_values(text, ["vx_trip_v"])
    with pytest.raises(noise.MeasurementError):
        noise.parse_values("t_int_s = \n", ["t_int_s"])
    with pytest.raises(noise.MeasurementError):
        noise.parse_values("t_int_s = 1.7e-10s\n", ["t_int_s"])


def test_read_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f" {f:e}  {1e-8:e}\n" for f in np.logspace(3, 6, 12)))
    frequency, density = noise.read_spectrum(path)
    assert len(frequency) == 12 and density[0] == pytest.approx(1e-8)


@pytest.mark.parametrize("text", ["", "1e3 1e-8\n" * 3, "".join(f"{f} x\n" for f in range(20)),
                                  "".join(f"{20 - f} 1e-8\n" for f in range(20)),
                                  "".join(f"{f + 1} nan\n" for f in range(20))])
def test_bad_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(noise.MeasurementError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_extracted_top_wiring_split():
    print("extracted wiring of the sampled tops, own bottom plates apart")
    text = "\n".join([
        ".subckt alkir_cdac_array TOP_A_A TOP_A_B TOP_B_A TOP_B_B TOP_L_C TOP_L_D H HREF",
        "C1 TOP_A_A BOT_A_A1 2f",
        "C2 TOP_A_A VSSA 3e-15",
        "C3 BOT_A_B2 TOP_L_C 1f",
        "C4 TOP_A_A TOP_A_B 5f",
        "C5 TOP_B_A VSSA 7f",
        "C6 BOT_L_D9 TOP_L_D 0.5f",
        "C7 TOP_A_B BOT_A_A3 0.25f",
        ".ends alkir_cdac_array",
        "C8 TOP_A_A 0 9f",
    ])
    own, other = noise.top_wiring(text)
    assert own == pytest.approx(2.5e-15)
    assert other == pytest.approx(4.25e-15)


def test_schematic_array_has_no_top_wiring():
    assert noise.top_wiring(array_netlist()) == (0.0, 0.0)


def test_garbled_top_wiring_fails():
    text = ".subckt alkir_cdac_array TOP_A_A\nC1 TOP_A_A VSSA three\n.ends"
    with pytest.raises(noise.MeasurementError):
        noise.top_wiring(text)
    with pytest.raises(noise.MeasurementError):
        noise.top_wiring(".subckt alkir_cdac_array TOP_A_A\nC1 TOP_A_A\n.ends")
