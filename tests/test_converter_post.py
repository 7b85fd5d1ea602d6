"""Converter bench figures"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import converter_post as post  # noqa: E402

FCLK = 80e6
PERIOD = 1.0 / FCLK
VDDD = 1.8
REFERENCES = {"vrefp": 0.7, "vcm": 0.4, "vrefn": 0.1}


def dc_codes(volts):
    samples = np.full(post.CONVERSIONS * post.TAPS_PER_FRAME, volts)
    return post.ideal_outputs(samples)


# Ideal filter

def test_first_frame_of_a_unit_step():
    # h = 1/3, 5/9, 19/27, 65/81 after the four shares of frame 0
    assert dc_codes(1.0)[0] == pytest.approx(194.0 / 324.0, rel=1e-12)


def test_dc_gain_is_one():
    samples = np.full(200 * post.TAPS_PER_FRAME, 0.3)
    assert post.ideal_outputs(samples)[-1] == pytest.approx(0.3, rel=1e-9)


def test_three_quarter_scale_lands_below_the_code_edge():
    y = dc_codes(0.45)[4:8] / post.LSB
    assert np.all(y > 47.97) and np.all(y < 48.0)
    assert [post.ideal_code(value) for value in dc_codes(0.45)[4:8]] == [111] * 4


def test_negative_input_floors_away_from_zero():
    assert post.ideal_code(-0.5 * post.LSB) == 63
    assert post.ideal_code(0.5 * post.LSB) == 64
    assert post.ideal_code(-1.0) == 0
    assert post.ideal_code(1.0) == 127


def test_response_matches_the_published_losses():
    assert post.response_db(1e6, FCLK) == pytest.approx(-2.58, abs=0.01)
    assert post.response_db(1.25e6, FCLK) == pytest.approx(-3.73, abs=0.01)
    assert post.response_db(1e3, FCLK) == pytest.approx(0.0, abs=1e-3)
    assert post.response_db(10e6 + 1e3, FCLK) < -60


def test_partial_subbank_fails():
    with pytest.raises(post.BenchError):
        post.subbank_values(np.zeros(6))


# Worst code error

@pytest.mark.parametrize("codes, error", [
    ([111, 111, 111, 111], 0),
    ([110, 111, 111, 111], 1),
    ([111, 111, 111, 113], 2),
    ([110, 113, 111, 111], 2),
    ([113, 110, 111, 111], 2),
])
def test_code_error_against_the_ideal_filter(codes, error):
    expected = [post.ideal_code(value) for value in dc_codes(0.45)[4:8]]
    assert post.worst_error(codes, expected) == error


def test_code_count_mismatch_fails():
    with pytest.raises(post.BenchError):
        post.worst_error([111, 111], [111, 111, 111])
    with pytest.raises(post.BenchError):
        post.worst_error([], [])


# Waveform helpers

def test_falling_edges_ignore_rising_edges():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time % 4e-9) < 1e-9, 1.8, 0.0)
    edges = post.falling_edges(time, wave, 0.9)
    assert edges[0] == pytest.approx(1e-9, abs=2e-11)
    assert np.allclose(np.diff(edges), 4e-9, atol=2e-11)


def test_logic_level_between_rails_fails():
    assert post.logic_level(1.75, VDDD) == 1
    assert post.logic_level(0.05, VDDD) == 0
    with pytest.raises(post.BenchError):
        post.logic_level(0.9, VDDD)


def test_power_of_a_delivering_source_is_positive():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, -100e-6)
    assert post.mean_power(time, current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(180e-6)
    with pytest.raises(post.BenchError):
        post.mean_power(time, current, 1.8, 0.5e-6, 2e-6)


def test_sampling_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(post.BenchError):
        post.sample_at(time, time, [2e-6])


# Data file

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def synthetic_run(codes, valid, alpha=0.82, first=10e-9, volts=0.45):
    """A converter run with known codes, built the way the deck writes it."""
    step = 50e-12
    stop = first + (post.TAPS_PER_FRAME * (post.CONVERSIONS + 1) + 2) * PERIOD
    time = np.arange(0.0, stop, step)
    columns = {"time": time}
    columns["src_p"] = np.full_like(time, 0.4 + volts / 2)
    columns["src_n"] = np.full_like(time, 0.4 - volts / 2)
    columns["tap1_in"] = columns["src_p"]

    # Tap 1 gate high in cycle 0 only
    gate = np.where((time > first - PERIOD / 2) & (time < first), 1.9, 0.0)
    columns["tap1_gate"] = gate

    # DOUT and DVALID change at each load edge
    for bit in range(post.BITS):
        columns[f"dout{bit}"] = np.zeros_like(time)
    columns["dvalid"] = np.zeros_like(time)
    comparator = np.zeros_like(time)
    for conversion, (code, flag) in enumerate(zip(codes, valid), start=1):
        load = first + (post.TAPS_PER_FRAME * conversion + 7) * PERIOD
        after = time >= load
        for bit in range(post.BITS):
            columns[f"dout{bit}"][after] = VDDD * ((code >> bit) & 1)
        columns["dvalid"][after] = VDDD * flag
        move = first + (post.TAPS_PER_FRAME * conversion + 1) * PERIOD
        window = (time >= move) & (time < move + 6 * PERIOD)
        comparator[window] = 0.3 * alpha
    columns["cmp_p"] = comparator / 2
    columns["cmp_n"] = -comparator / 2
    columns["i_vdda"] = np.full_like(time, -200e-6)
    for name in REFERENCES:
        columns[f"i_{name}"] = np.full_like(time, -10e-6)
    return columns


def run_analysis(tmp_path, columns):
    path = tmp_path / post.DATA_FILE
    write_table(path, list(columns), list(columns.values()))
    table = post.read_table(str(path))
    return post.analyse(table, VDDD, 1.8, FCLK, REFERENCES)


def test_analysis_of_a_known_run(tmp_path):
    codes = [10, 20, 30, 40, 111, 110, 113, 111]
    result = run_analysis(tmp_path, synthetic_run(codes, [0, 0, 0, 0, 1, 1, 1, 1]))
    assert result["codes"] == codes
    assert result["ideal_codes"][4:] == [111] * 4
    assert result["code_error_lsb"] == 2
    assert result["alpha"] == pytest.approx(0.82, abs=1e-3)
    assert result["analog_power_uw"] == pytest.approx(360.0, rel=1e-3)
    assert result["reference_power_uw"] == pytest.approx(12.0, rel=1e-3)


def test_msb_is_dout6(tmp_path):
    codes = [0b1101111] * 8
    result = run_analysis(tmp_path, synthetic_run(codes, [0, 0, 0, 0, 1, 1, 1, 1]))
    assert result["codes"][0] == 111


def test_early_dvalid_fails(tmp_path):
    with pytest.raises(post.BenchError):
        run_analysis(tmp_path, synthetic_run([111] * 8, [0, 0, 0, 1, 1, 1, 1, 1]))


def test_missing_vector_fails(tmp_path):
    columns = synthetic_run([111] * 8, [0, 0, 0, 0, 1, 1, 1, 1])
    del columns["cmp_n"]
    with pytest.raises(post.BenchError):
        run_analysis(tmp_path, columns)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v1\n0 1\n1e-9 x\n")
    with pytest.raises(post.BenchError):
        post.read_table(str(path))
    path.write_text("0 1\n1 2\n")
    with pytest.raises(post.BenchError):
        post.read_table(str(path))
    with pytest.raises(post.BenchError):
        post.read_table(str(tmp_path / "absent.dat"))


def test_process_cpu_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 892.0\nngspice_cpu_s = 312.5\n")
    assert post.process_cpu(str(log)) == pytest.approx(312.5)


@pytest.mark.parametrize("text", [
    "Total analysis time (seconds) = 312.5\n",
    "ngspice_cpu_s = \n",
    "ngspice_cpu_s = 31x.5\n",
    "ngspice_cpu_s = nan\n",
    "ngspice_cpu_s = 0.0\n",
    "ngspice_cpu_s = 312.5\nngspice_cpu_s = 12.5\n",
    "process_cpu: no ngspice process above process 4711\n",
])
def test_missing_or_garbled_process_cpu_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(post.BenchError):
        post.process_cpu(str(log))


def test_process_cpu_without_a_log_fails(tmp_path):
    with pytest.raises(post.BenchError):
        post.process_cpu(str(tmp_path / "run.log"))


def run_script(folder, log_text):
    columns = synthetic_run([10, 20, 30, 40, 111, 110, 113, 111], [0, 0, 0, 0, 1, 1, 1, 1])
    write_table(folder / post.DATA_FILE, list(columns), list(columns.values()))
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VREFP="0.7", SIGNOFF_VCM="0.4",
                       SIGNOFF_VREFN="0.1", SIGNOFF_VDDD="1.8", SIGNOFF_VDD="1.8", SIGNOFF_FCLK="8e7")
    script = os.path.join(HERE, "..", "benches", "converter_post.py")
    return subprocess.run([sys.executable, script, "dc"], env=environment, capture_output=True, text=True)


def test_script_prints_the_process_cpu(tmp_path):
    completed = run_script(tmp_path, "Total analysis time (seconds) = 892.0\nngspice_cpu_s = 741.3\n")
    assert completed.returncode == 0, completed.stderr
    assert "ngspice_cpu_s = 741.3" in completed.stdout.splitlines()
    assert "892" not in completed.stdout


@pytest.mark.parametrize("log_text", [None, "Total analysis time (seconds) = 892.0\n", "ngspice_cpu_s = -\n"])
def test_script_fails_without_the_process_cpu(tmp_path, log_text):
    completed = run_script(tmp_path, log_text)
    assert completed.returncode != 0
    assert "ngspice_cpu_s" not in completed.stdout


def test_script_fails_without_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREFP="0.7", SIGNOFF_VCM="0.4",
                       SIGNOFF_VREFN="0.1", SIGNOFF_VDDD="1.8", SIGNOFF_VDD="1.8", SIGNOFF_FCLK="8e7")
    script = os.path.join(HERE, "..", "benches", "converter_post.py")
    completed = subprocess.run([sys.executable, script, "dc"], env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "no data file" in completed.stderr
