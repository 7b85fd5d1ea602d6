"""Model parameter measurements"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import parameters  # noqa: E402
from parameters import ParameterError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_WITHOUT_CMIM = CASES / "mim_kit_without_sw_mm_cmim"
KIT_FILES = Path("sky130A") / "libs.tech" / "combined" / "continuous"

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {root}/sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice
.temp 27
"""


def settings(cap="nom", text=HEADER):
    found, flavour = parameters.header_settings(text.format(root=PDK_ROOT, cap=cap))
    assert flavour == cap
    return found


# Kit mismatch

def test_unit_sigma_from_kit():
    print("MIM sigma of a 2.5 um unit from the kit's files")
    sigma, source = parameters.mim_sigma_pct(2.5, 2.5, settings(), pdk_root=PDK_ROOT)
    assert round(sigma, 3) == 0.177
    assert source.name == "models_global.spice"


def test_sigma_follows_area_law_and_cap_corner():
    print("a 5 um unit and the high cap corner")
    small, _ = parameters.mim_sigma_pct(2.5, 2.5, settings(), pdk_root=PDK_ROOT)
    large, _ = parameters.mim_sigma_pct(5.0, 5.0, settings(), pdk_root=PDK_ROOT)
    assert large == pytest.approx(small * 2.65 / 5.15, rel=1e-6)
    high, _ = parameters.mim_sigma_pct(2.5, 2.5, settings("high"), "high", pdk_root=PDK_ROOT)
    assert high == pytest.approx(small * 2.65 / 2.745, rel=1e-6)


def test_kit_without_mismatch_parameter_fails():
    print("kit folder without sw_mm_cmim")
    with pytest.raises(ParameterError, match="sw_mm_cmim"):
        parameters.mim_sigma_pct(2.5, 2.5, settings(), pdk_root=KIT_WITHOUT_CMIM)


def test_case_kit_with_parameter_restored_passes(tmp_path):
    print("the same folder with sw_mm_cmim put back")
    shutil.copytree(KIT_WITHOUT_CMIM, tmp_path / "kit")
    models = tmp_path / "kit" / KIT_FILES / "models_global.spice"
    models.write_text(models.read_text() + "+ sw_mm_cmim = 4.700e-03\n")
    sigma, _ = parameters.mim_sigma_pct(2.5, 2.5, settings(), pdk_root=tmp_path / "kit")
    assert round(sigma, 3) == 0.177


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match="nokit"):
        parameters.mim_sigma_pct(2.5, 2.5, settings(), pdk_root=PDK_ROOT, kit="nokit")


def test_header_without_mismatch_factor_fails():
    text = HEADER.replace(".param mismatch_factor=1\n", "")
    with pytest.raises(ParameterError, match="mismatch_factor"):
        parameters.mim_sigma_pct(2.5, 2.5, settings(text=text), pdk_root=PDK_ROOT)


# Parameter file

def entries():
    return [(name, (index + 1) * 1.25e-3 - 0.5, "kit:/some/models_global.spice" if index == 6 else "corner")
            for index, name in enumerate(parameters.parameter_names())]


def test_file_round_trip(tmp_path):
    print("write and read every parameter")
    path = parameters.write_file(tmp_path / "p.txt", "tt", entries())
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ALKIR model parameters at corner tt")
    assert "model/parameters.py" in lines[0]
    values = parameters.read_parameters(path)
    runs = parameters.read_runs(path)
    assert list(values) == parameters.parameter_names()
    for name, value, run in entries():
        assert values[name] == pytest.approx(value, rel=1e-9)
        assert runs[name] == run
    assert all(len(line.split()) == 3 for line in lines if not line.startswith("#"))


def test_writer_refuses_missing_or_bad_values(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        parameters.write_file(tmp_path / "p.txt", "tt", entries()[:-1])
    bad = entries()
    bad[10] = (bad[10][0], float("nan"), "array_matrix")
    with pytest.raises(ParameterError):
        parameters.write_file(tmp_path / "p.txt", "tt", bad)
    bad = entries()
    bad[10] = (bad[10][0], 1.0, "array matrix")
    with pytest.raises(ParameterError, match="one token"):
        parameters.write_file(tmp_path / "p.txt", "tt", bad)


@pytest.mark.parametrize("edit", ["drop", "garble", "extra_token", "swap"])
def test_reader_refuses_damaged_file(tmp_path, edit):
    path = parameters.write_file(tmp_path / "p.txt", "tt", entries())
    lines = path.read_text().splitlines()
    index = 2 + 300
    if edit == "drop":
        del lines[index]
    elif edit == "garble":
        lines[index] = lines[index].split()[0] + " 1.2.3e-4 half_matrix"
    elif edit == "extra_token":
        lines[index] += " again"
    else:
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ParameterError):
        parameters.read_parameters(path)
    with pytest.raises(ParameterError):
        parameters.read_runs(path)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(ParameterError):
        parameters.read_parameters(tmp_path / "none.txt")


# Maxwell matrix from source currents

GROUND = np.array([10.0, 20.0, 5.0])
COUPLING = {(0, 1): 2.0, (0, 2): 1.0, (1, 2): 3.0}
EXPECTED = np.array([[13.0, -2.0, -1.0], [-2.0, 25.0, -3.0], [-1.0, -3.0, 9.0]])


def test_maxwell_matrix_from_known_currents():
    print("three nets with known capacitors, currents as ngspice signs them")
    omega = 2 * math.pi * parameters.MATRIX_FREQUENCY
    currents = np.zeros((3, 3))
    for drive in range(3):
        for sense in range(3):
            if sense == drive:
                total = GROUND[drive] + sum(value for pair, value in COUPLING.items() if drive in pair)
                currents[sense, drive] = -omega * total * 1e-15
            else:
                currents[sense, drive] = omega * COUPLING[tuple(sorted((drive, sense)))] * 1e-15
    assert parameters.maxwell_matrix(currents) == pytest.approx(EXPECTED, rel=1e-12)
    with pytest.raises(ParameterError):
        parameters.maxwell_matrix(-currents)


def test_maxwell_matrix_from_ngspice(tmp_path):
    print("the same three nets in ngspice")
    lines = ["* three nets"]
    lines += [f"C{net}g n{net} 0 {value}f" for net, value in enumerate(GROUND)]
    lines += [f"C{a}{b} n{a} n{b} {value}f" for (a, b), value in COUPLING.items()]
    lines += [f"V{net} n{net} 0 dc 0.4 ac 0" for net in range(3)]
    sources = [f"v{net}" for net in range(3)]
    lines += [".control", "set num_threads=1", parameters.matrix_control(sources, "currents.txt"),
              ".endc", ".end"]
    (tmp_path / "three.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "three.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    matrix = parameters.maxwell_matrix(parameters.read_currents(tmp_path / "currents.txt", sources))
    assert matrix == pytest.approx(EXPECTED, rel=1e-4)


@pytest.mark.parametrize("edit", ["drop", "garble", "no_end"])
def test_damaged_currents_fail(tmp_path, edit):
    lines = ["nets v0 v1"] + [f"v{d} v{s} {-1e-8 if d == s else 1e-9}" for d in range(2) for s in range(2)]
    lines.append("end")
    if edit == "drop":
        del lines[2]
    elif edit == "garble":
        lines[2] = "v0 v1 nan(x)"
    else:
        lines.pop()
    (tmp_path / "c.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ParameterError):
        parameters.read_currents(tmp_path / "c.txt", ["v0", "v1"])


# Units, spread and alpha

def unit_counts(changes=None):
    counts = {}
    for name, pieces in zip(parameters.charge_share.SUBBANKS, parameters.charge_share.PIECES):
        for piece, size in enumerate(parameters.PIECE_UNITS[pieces], start=1):
            counts[(f"TOP_{name}", f"BOT_{name}{piece}")] = size
    counts[("H", "HREF")] = 32
    counts.update(changes or {})
    return counts


def test_unit_values_of_an_exact_array():
    print("units of an exact array")
    units = parameters.unit_values(parameters.charge_share.ideal_matrix(14.0), unit_counts())
    assert units == pytest.approx(np.full(128, 14.0))
    with pytest.raises(ParameterError, match="BOT_A_A1"):
        parameters.unit_values(parameters.charge_share.ideal_matrix(14.0),
                               unit_counts({("TOP_A_A", "BOT_A_A1"): 2}))


@pytest.mark.parametrize("larger", [parameters.TAP_NETS[0], parameters.TAP_NETS[-1]])
def test_tap_spread_either_way(larger):
    matrix = np.diag(np.full(len(parameters.MODEL_NETS), 100.0))
    matrix[parameters.PIECE_NETS, parameters.PIECE_NETS] = 0.0
    matrix[parameters.TAP_NETS[-1], parameters.TAP_NETS[-1]] = 60.0
    matrix[parameters.PIECE_NETS[0], parameters.PIECE_NETS[0]] = 40.0
    matrix[larger, larger] += 1.5
    assert parameters.tap_spread(matrix) == pytest.approx(1.5)


def test_matrix_alpha_of_known_tops():
    matrix = np.diag(np.full(len(parameters.MODEL_NETS), 300.0))
    matrix[parameters.CMP_NET, parameters.CMP_NET] = 100.0
    tops = parameters.CONVERTING_TOPS
    matrix[tops[0], parameters.CMP_NET] = matrix[parameters.CMP_NET, tops[0]] = -50.0
    units = np.full(128, 14.0)
    assert parameters.matrix_alpha(matrix, units) == pytest.approx(64 * 14.0 / (4 * 300 + 100 - 100))


# Injection fit

@pytest.mark.parametrize("order", [1, -1])
def test_injection_fit_either_order(order):
    print("q = 2 - 1.5 x through two points")
    points = [(0.2, 2.0 - 1.5 * 0.2), (-0.3, 2.0 + 1.5 * 0.3)][::order]
    q0, q1 = parameters.injection_fit(points)
    assert q0 == pytest.approx(2.0)
    assert q1 == pytest.approx(-1.5)


def test_injection_fit_needs_two_levels():
    with pytest.raises(ParameterError):
        parameters.injection_fit([(0.2, 1.0), (0.2, 1.1)])
    with pytest.raises(ParameterError):
        parameters.injection_fit([(0.2, 1.0)])


# Flip points printed by the trim deck

def test_flips_read_every_code():
    text = "\n".join(f"trim_flip {code} {0.5 * code - 8:.4f}" for code in range(32))
    flips = parameters.flips(text, "trim_flip", range(32))
    assert flips[0] == pytest.approx(-8.0) and flips[31] == pytest.approx(7.5)
    with pytest.raises(ParameterError):
        parameters.flips(text.replace("trim_flip 5 ", "trim_flip 6 "), "trim_flip", range(32))
    with pytest.raises(ParameterError):
        parameters.flips(text.replace("trim_flip 5 -5.5000", "trim_flip 5 -5.5.0"), "trim_flip", range(32))
    with pytest.raises(ParameterError):
        parameters.flips(text, "calh_flip", (0, 16))


def test_trim_deck_searches_the_end_codes_in_place_of_the_sweep():
    deck = parameters.trim_deck("/h.spice", "/n.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* ALKIR comparator trim range")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "foreach trim_case 32 62 0 30 1 33" in deck
    assert deck.index("let const.alpha =") < deck.index("foreach trim_case") < deck.rindex(".endc")
    assert "offset at every code by bisection" not in deck
    assert "echo \"span_mv" not in deck


def test_trim_deck_fails_without_the_sweep(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "trim_range.sp").write_text("* ALKIR comparator trim range\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(parameters, "ROOT", tmp_path)
    with pytest.raises(ParameterError):
        parameters.trim_deck("/h.spice", "/n.spice")


# Conditions

def test_conditions_must_match_header():
    conditions = {"vdd": 1.8, "vddd": 1.8, "vcm": 0.4, "vrefp": 0.7, "vrefn": 0.1,
                  "fclk": 80e6, "temp": 27, "corner": "tt"}
    header = HEADER + ".param vdd=1.8\n.param vcm=0.4\n.param fclk=80000000.0\n"
    parameters.check_conditions(conditions, header)
    with pytest.raises(ParameterError, match="temp"):
        parameters.check_conditions(dict(conditions, temp=85), header)
    with pytest.raises(ParameterError, match="vcm"):
        parameters.check_conditions(dict(conditions, vcm=0.5), header)
    with pytest.raises(ParameterError, match="vrefn"):
        parameters.check_conditions({k: v for k, v in conditions.items() if k != "vrefn"}, header)


def test_command_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "parameters.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_deck_reads_root_as_signoff_does(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nshell python3 $ROOT/tools/process_cpu.py\n.endc\n.end\n")
    text = parameters._with_includes(deck, "h.spice", "n.spice")
    assert text.splitlines()[:3] == ["title", ".include h.spice", ".include n.spice"]
    assert f"shell python3 {ROOT}/tools/process_cpu.py" in text
    assert "$ROOT" not in text
