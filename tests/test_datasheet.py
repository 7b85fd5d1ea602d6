"""Tests of the datasheet tool"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import model_post
from tools import datasheet

CASES = Path(__file__).resolve().parent / "cases"
TT_VALUES = CASES / "datasheet_values_tt.csv"
CORNER_VALUES = CASES / "datasheet_values_corners.csv"
AGREEMENT_LOG = CASES / "datasheet_agreement.log"
# A 16-tap boxcar on phase 0, and the same with a 10% heavier first tap on phase 1
WEIGHTS = CASES / "datasheet_weights.txt"


@pytest.fixture(scope="module")
def specification():
    return datasheet.load_rows()


def write_values(path, lines):
    path.write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
    return path


def test_rows_of_both_configurations(specification):
    rows, corners = specification
    print(f"{len(rows)} rows at {corners}")
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert rows["dc_code"].maximum == 1 and rows["dc_code"].corners == ("tt", "ss_cold", "ff_hot")
    assert rows["comparator_delay"].corners == ("ss_cold",)
    assert rows["array_rejection"].configuration == "alkir_array"
    assert rows["trim_common_mode_low"].samples == 20
    assert datasheet.limit_text(rows["model_sndr"]) == "at least 38 dB (stretch)"
    assert datasheet.limit_text(rows["offset_before_trim"]) == "reported (stretch)"


def test_known_values_file(specification):
    rows, corners = specification
    values = datasheet.read_values(TT_VALUES, rows, corners)
    print(f"read {len(values)} values")
    assert len(values) == 6
    noise = [value for value in values if value.row == "input_noise"][0]
    assert noise.corner == "tt" and noise.value == pytest.approx(0.5125)
    assert noise.where == "tt temp=85" and noise.origin == "schematic"
    model = [value for value in values if value.row == "rejection_yield"][0]
    assert model.origin == "model"


def test_worst_sample_is_taken_against_each_limit(specification):
    rows, corners = specification
    cells = datasheet.merge([datasheet.read_values(TT_VALUES, rows, corners)], rows)
    table = "\n".join(datasheet.row_table(rows, corners, cells))
    print(table)
    assert "| 1.398 mV, worst of 2 |" in table
    assert "| 45.05 mV | not run | not run |" in table
    assert "| 0 LSB | n/a | n/a |" in table


def test_merge_in_either_order_gives_the_same_table(specification):
    rows, corners = specification
    first = datasheet.read_values(TT_VALUES, rows, corners)
    second = datasheet.read_values(CORNER_VALUES, rows, corners)
    forward = datasheet.row_table(rows, corners, datasheet.merge([first, second], rows))
    backward = datasheet.row_table(rows, corners, datasheet.merge([second, first], rows))
    assert forward == backward
    table = "\n".join(forward)
    print(table)

    # The smaller span is the worse against a minimum, the larger offset against a maximum
    assert "| 41.50 mV, worst of 2 | 48 mV | not run |" in table
    assert "| 1.398 mV, worst of 3 |" in table
    assert "| 98.50 %, worst of 2 (missed) |" in table
    assert "| 35.79 dB | extracted |" in table


def test_a_row_not_reached_reads_not_run(specification):
    rows, corners = specification
    table = datasheet.row_table(rows, corners, {})
    assert len(table) == len(rows) + 2
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        assert all(cells), line
        assert "0" not in cells[3:]
        assert cells[-1] == "not run"


def test_garbled_values_fail(specification, tmp_path):
    rows, corners = specification
    cases = {
        "text.csv": ["trim_range,tt,forty,mV,schematic"],
        "short.csv": ["trim_range,tt,45.0,mV"],
        "nan.csv": ["trim_range,tt,nan,mV,schematic"],
        "row.csv": ["trim_rang,tt,45.0,mV,schematic"],
        "corner.csv": ["trim_range,sf_cold,45.0,mV,schematic"],
        "unit.csv": ["trim_range,tt,45.0,V,schematic"],
        "netlist.csv": ["trim_range,tt,45.0,mV,drawn"],
    }
    for name, lines in cases.items():
        print(f"garbled case {name}")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(write_values(tmp_path / name, lines), rows, corners)


def test_missing_column_or_file_fails(specification, tmp_path):
    rows, corners = specification
    missing = tmp_path / "missing.csv"
    missing.write_text("row,where,value,unit\ntrim_range,tt,45.0,mV\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(missing, rows, corners)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv", rows, corners)


def test_origin_follows_the_run(specification, tmp_path):
    rows, corners = specification
    run = tmp_path / "run"
    (run / "spec" / "converter_dc" / "tt").mkdir(parents=True)
    (run / "spec" / "converter_dc" / "tt" / "cells.spice").write_text(
        "* The cells of bench converter_dc\n* alkir_cdac_array, extracted by Magic\n")
    (run / "spec" / "trim_range" / "tt").mkdir(parents=True)
    (run / "spec" / "trim_range" / "tt" / "cells.spice").write_text("* alkir_strongarm\n")
    write_values(run / "spec" / "values.csv", ["dc_code,tt,0,LSB,schematic", "trim_range,tt,45,mV,schematic"])
    values = {value.row: value.origin for value in datasheet.read_values(datasheet.values_path(run), rows, corners)}
    assert values == {"dc_code": "extracted array", "trim_range": "schematic"}
    assert datasheet.origin("agreement", "schematic", True) == "model and extracted array"


def test_agreement_log(tmp_path):
    figures = datasheet.read_printed(AGREEMENT_LOG, datasheet.AGREEMENT_FIGURES)
    print(figures)
    assert figures["transistor_gain_db"] == pytest.approx(-3.8653)
    assert figures["model_gain_db"] == pytest.approx(-3.7012)
    assert figures["gain_error_db"] == pytest.approx(0.1641)

    # Fail on a missing, garbled or repeated figure and on a missing log
    text = AGREEMENT_LOG.read_text()
    for name, broken in (("missing", text.replace("model_gain_db = -3.7012\n", "")),
                         ("garbled", text.replace("-3.7012", "-3.70x")),
                         ("repeated", text + "transistor_gain_db = -3.9\n")):
        print(f"agreement log {name}")
        path = tmp_path / f"{name}.log"
        path.write_text(broken)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_printed(path, datasheet.AGREEMENT_FIGURES)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_printed(tmp_path / "absent.log", datasheet.AGREEMENT_FIGURES)


def test_agreement_runs_by_corner(tmp_path):
    folders = []
    for name, corner in (("first", "tt"), ("second", "ss_cold"), ("third", "tt")):
        run = tmp_path / name / "spec" / "agreement" / corner
        run.mkdir(parents=True)
        shutil.copy(AGREEMENT_LOG, run / "command.log")
        folders.append(tmp_path / name)
    corners = ["tt", "ss_cold", "ff_hot"]
    found = datasheet.bench_figures(folders[:2], "agreement", "command.log", datasheet.AGREEMENT_FIGURES, corners)
    assert sorted(found) == ["ss_cold", "tt"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(folders, "agreement", "command.log", datasheet.AGREEMENT_FIGURES, corners)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures([tmp_path / "empty"], "agreement", "command.log", datasheet.AGREEMENT_FIGURES, corners)


def test_relative_response_of_a_boxcar():
    weights = np.zeros(20)
    weights[1:17] = -0.75 / 16
    gains = datasheet.relative_db(weights, [0.0, 2.5e6, 5e6])
    expected = 20 * math.log10(1 / (16 * math.sin(math.pi * 2.5 / 80)))
    print(f"boxcar at 2.5 MHz: {gains[1]:.3f} dB, expected {expected:.3f} dB")
    assert gains[0] == pytest.approx(0.0, abs=1e-9)
    assert gains[1] == pytest.approx(expected, abs=1e-6)
    assert gains[2] < -100
    with pytest.raises(datasheet.DatasheetError):
        datasheet.relative_db(np.zeros(20), [1e6])


def test_filter_plot_writes_a_small_png(tmp_path):
    target = tmp_path / "filter_response.png"
    points = {"tt": datasheet.read_printed(AGREEMENT_LOG, datasheet.AGREEMENT_FIGURES)}
    datasheet.filter_plot(WEIGHTS, points, target, "made-up weights", "made-up agreement log")
    data = target.read_bytes()
    print(f"{target}: {len(data)} bytes")
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 100_000

    # Fail on weights with no nominal part
    garbled = tmp_path / "weights.txt"
    garbled.write_text(WEIGHTS.read_text().replace("-1 1 ", "0 1 ", 1))
    with pytest.raises(model_post.PostError):
        datasheet.filter_plot(garbled, {}, tmp_path / "garbled.png", "", "")


def test_generated_section_is_replaced_once(tmp_path):
    begin, end = datasheet.marker("rows")
    text = f"# Sheet\n\n{begin}\nold\n{end}\n\nafter\n"
    assert datasheet.replace_section(text, "rows", "new") == f"# Sheet\n\n{begin}\nnew\n{end}\n\nafter\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section("# Sheet\n", "rows", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section(text + text, "rows", "new")


def test_numbers_keep_four_digits():
    assert [datasheet.number_text(value) for value in (35.7972, 0.0, 100.0, 1.398, 0.5125, -3.8653)] == [
        "35.80", "0", "100", "1.398", "0.5125", "-3.865"]
