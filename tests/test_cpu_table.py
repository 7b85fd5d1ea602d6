"""Tests of the CPU table of the sign-off runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import cpu_table  # noqa: E402


def write(top, relative, text):
    path = top / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_rows_by_bench_corner_and_fault(tmp_path):
    write(tmp_path, "alkir/spec/converter_dc/tt/run.log", "x\nngspice_cpu_s = 500.0\n")
    write(tmp_path, "alkir/spec/converter_dc/tt/post.log", "ngspice_cpu_s = 9999\n")
    write(tmp_path, "alkir/spec/trim_search/ss_cold_sample_1/command.log", "bench_cpu_s = 12.5\n")
    write(tmp_path, "alkir/spec/trim_search/ss_cold_sample_2/command.log", "bench_cpu_s = 7.5\n")
    write(tmp_path, "alkir/faults/trim_swap/run/spec/trim_range/ff_hot/run.log", "ngspice_cpu_s = 80\n")
    rows, missing = cpu_table.collect(tmp_path)
    assert missing == []
    assert rows == {("alkir", "", "converter_dc", "tt"): (1, 500.0),
                    ("alkir", "", "trim_search", "ss_cold"): (2, 20.0),
                    ("alkir", "trim_swap", "trim_range", "ff_hot"): (1, 80.0)}
    table = cpu_table.format_table(rows)
    assert "600.0 s (10.0 min)" in table


def test_bench_figure_before_ngspice_figure_in_either_order():
    assert cpu_table.run_cpu("ngspice_cpu_s = 30\nbench_cpu_s = 40\n") == 40
    assert cpu_table.run_cpu("bench_cpu_s = 40\nngspice_cpu_s = 30\n") == 40
    assert cpu_table.run_cpu("ngspice_cpu_s = 30\n") == 30


def test_run_without_figure_is_listed_and_fails(tmp_path, capsys):
    write(tmp_path, "alkir/spec/noise/tt_temp_85/command.log", "input_referred_mv = 0.5\n")
    write(tmp_path, "alkir/spec/converter_dc/tt/run.log", "ngspice_cpu_s = 500.0\n")
    rows, missing = cpu_table.collect(tmp_path)
    assert len(missing) == 1 and "noise" in missing[0]
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1
    assert "no process CPU" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_cpu("ngspice_cpu_s = 12.x\n")
    write(tmp_path, "alkir/spec/converter_dc/tt/run.log", "ngspice_cpu_s = -3\n")
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1


def test_no_run_fails(tmp_path):
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1
    assert cpu_table.main(["cpu_table.py", str(tmp_path / "absent")]) == 1
