"""Agreement bench measurement code"""

import importlib.util
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("agreement_bench", ROOT / "benches" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
sys.modules["agreement_bench"] = agreement
spec.loader.exec_module(agreement)

FCLK = 80e6
PERIOD = 1.0 / FCLK
LSB = 9.375e-3
FREQUENCY = 1.25e6
CONDITIONS = {"vdd": "1.8", "vddd": "1.8", "vcm": "0.4", "vrefp": "0.7", "vrefn": "0.1",
              "fclk": "80e6", "temp": "27"}

# Conversions 5 to 8 sit at 90, 180, 270 and 360 degrees of the tone, so a sine
# of amplitude A from mid-code reads 64 + A, 64, 64 - A, 64
TRANSISTOR = [64, 64, 64, 64, 84, 64, 44, 64]
MODEL = [64, 64, 64, 64, 85, 64, 43, 64]
TRANSISTOR_GAIN = 20 * math.log10(20 * LSB / 0.3)
MODEL_GAIN = 20 * math.log10(21 * LSB / 0.3)


def sampled_sine(amplitude, phase, offset, frequency=FREQUENCY):
    conversions = np.arange(5, 9)
    return offset + amplitude * np.sin(2 * np.pi * frequency * conversions * 16 / FCLK + phase)


# Sine fit

def test_fit_gives_amplitude_and_offset_of_known_sine():
    values = [0.0] * 4 + list(sampled_sine(17.3, 0.7, 61.2))
    fit = agreement.tone_fit(values, FCLK)
    assert fit["amplitude"] == pytest.approx(17.3, rel=1e-9)
    assert fit["offset"] == pytest.approx(61.2, rel=1e-9)
    assert fit["residual"] == pytest.approx(0.0, abs=1e-9)


def test_fit_keeps_phase_and_sign():
    offset, cosine, sine, _ = agreement.fit_tone(sampled_sine(10.0, 0.0, 0.0), range(5, 9),
                                                 FREQUENCY, FCLK)
    assert sine == pytest.approx(10.0, rel=1e-9)
    assert cosine == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)


def test_fit_reads_only_conversions_5_to_8():
    values = [127, 0, 127, 0] + list(sampled_sine(12.0, 1.1, 64.0))
    assert agreement.tone_fit(values, FCLK)["amplitude"] == pytest.approx(12.0, rel=1e-9)


def test_tone_at_another_frequency_is_not_taken_for_full_amplitude():
    values = [0.0] * 4 + list(sampled_sine(10.0, 0.3, 64.0, frequency=0.625e6))
    assert agreement.tone_fit(values, FCLK)["amplitude"] < 9.0


def test_frequency_that_the_instants_cannot_resolve_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.fit_tone([1.0, 2.0, 3.0, 4.0], range(5, 9), 2.5e6, FCLK)


def test_fewer_than_four_values_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.fit_tone([64.0, 70.0, 64.0], range(5, 8), FREQUENCY, FCLK)
    with pytest.raises(agreement.AgreementError):
        agreement.tone_fit([64] * 7, FCLK)


# Gains

def test_gain_of_known_codes():
    figures = agreement.compare(TRANSISTOR, MODEL, LSB, FCLK)
    assert figures["transistor"]["amplitude"] == pytest.approx(20.0, rel=1e-9)
    assert figures["transistor"]["gain_db"] == pytest.approx(-4.0824, abs=1e-4)
    assert figures["model"]["gain_db"] == pytest.approx(MODEL_GAIN, abs=1e-9)
    assert figures["gain_error_db"] == pytest.approx(0.4238, abs=1e-4)


def test_error_is_the_same_in_both_orders():
    forward = agreement.compare(TRANSISTOR, MODEL, LSB, FCLK)
    backward = agreement.compare(MODEL, TRANSISTOR, LSB, FCLK)
    assert forward["gain_error_db"] == pytest.approx(backward["gain_error_db"], abs=1e-12)
    assert forward["gain_error_db"] > 0.4
    assert backward["transistor"]["gain_db"] == pytest.approx(forward["model"]["gain_db"])


def test_codes_with_no_tone_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.compare([64] * 8, MODEL, LSB, FCLK)


def test_lsb_from_references():
    conditions = agreement.corner_conditions(signoff_environment())
    assert agreement.lsb_of(conditions) == pytest.approx(LSB, rel=1e-12)
    conditions["vrefp"], conditions["vrefn"] = conditions["vrefn"], conditions["vrefp"]
    with pytest.raises(agreement.AgreementError):
        agreement.lsb_of(conditions)


# Codes and conditions

@pytest.mark.parametrize("codes", [
    MODEL[:7],
    MODEL[:4] + ["x"] + MODEL[5:],
    MODEL[:4] + [None] + MODEL[5:],
    MODEL[:4] + ["85"] + MODEL[5:],
    MODEL[:4] + [84.5] + MODEL[5:],
    MODEL[:4] + [float("nan")] + MODEL[5:],
    MODEL[:4] + [128] + MODEL[5:],
    MODEL[:4] + [-1] + MODEL[5:],
    MODEL[:4] + [True] + MODEL[5:],
    None,
])
def test_garbled_codes_fail(codes):
    with pytest.raises(agreement.AgreementError):
        agreement.check_codes(codes)


def test_numpy_codes_are_read():
    assert agreement.check_codes(np.array(MODEL, dtype=float)) == MODEL


def test_missing_or_garbled_condition_fails():
    environment = signoff_environment()
    del environment["SIGNOFF_VREFN"]
    with pytest.raises(agreement.AgreementError):
        agreement.corner_conditions(environment)
    environment = signoff_environment(vrefn="0.1V")
    with pytest.raises(agreement.AgreementError):
        agreement.corner_conditions(environment)


# Deck

def test_deck_holds_header_netlist_and_tone(tmp_path):
    deck = agreement.write_deck(tmp_path, "/corner/header.spice", "/corner/cells.spice")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("ALKIR")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "set num_threads=1" in lines
    assert "VINP src_p 0 sin({vcm} 0.15 1.25meg)" in lines
    assert "VINN src_n 0 sin({vcm} -0.15 1.25meg)" in lines
    assert any(line.startswith(".tran") for line in lines)
    assert f'sim_args=["{ROOT}/build/rtl/alkir_sequencer.vvp"])' in deck.read_text()
    assert "$ROOT" not in deck.read_text()
    assert lines[-1] == ".end"


def test_deck_with_a_missing_include_fails(tmp_path):
    source = tmp_path / "broken.sp"
    source.write_text("title\n.include $ROOT/benches/nofile.inc\n.end\n")
    with pytest.raises(agreement.AgreementError):
        agreement.write_deck(tmp_path, "h", "n", source=source)


# Whole command with a stand-in simulator and model

def signoff_environment(**changes):
    values = dict(CONDITIONS, **changes)
    environment = {f"SIGNOFF_{name.upper()}": value for name, value in values.items()}
    environment["SIGNOFF_CORNER"] = "tt"
    return environment


def record_text(codes):
    """A converter.dat as converter_record.inc writes it, with the given DOUT codes."""
    time = np.arange(0.0, 146 * PERIOD, PERIOD / 4)
    first = 6.3 * PERIOD
    signal = 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    columns = {"src_p": 0.4 + signal, "src_n": 0.4 - signal,
               "tap1_gate": np.where(time < first, 1.8, 0.0), "tap1_in": np.zeros_like(time)}
    frame = np.floor((time - first) / (16 * PERIOD)).astype(int)
    code = np.array([codes[k - 1] if 1 <= k <= 8 else 0 for k in frame])
    for bit in range(6, -1, -1):
        columns[f"dout{bit}"] = 1.8 * ((code >> bit) & 1)
    columns["dvalid"] = np.where((frame >= 5) & (frame <= 8), 1.8, 0.0)
    for name in ("cmp_p", "cmp_n", "i_vdda", "i_vrefp", "i_vcm", "i_vrefn"):
        columns[name] = np.zeros_like(time)
    names = list(columns)
    rows = [" ".join(["time"] + names)]
    for index, instant in enumerate(time):
        rows.append(" ".join(f"{value:.9e}" for value in [instant] + [columns[n][index] for n in names]))
    return "\n".join(rows) + "\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Run folder, stand-in ngspice and stand-in model; returns the settings to change."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in signoff_environment().items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    settings = {"record": record_text(TRANSISTOR),
                "log": "Total analysis time (seconds) = 9.5\nngspice_cpu_s = 1.5\n",
                "exit": 0, "model": list(MODEL), "model_error": None, "calls": []}

    def fake_ngspice():
        record = tmp_path / "record.dat"
        if settings["record"] is not None:
            record.write_text(settings["record"])
        script = tmp_path / "fake_ngspice.py"
        script.write_text(
            "import pathlib, shutil, sys\n"
            f"record = pathlib.Path({str(record)!r})\n"
            "if record.is_file():\n"
            "    shutil.copy(record, 'converter.dat')\n"
            f"sys.stdout.write({settings['log']!r})\n"
            f"sys.exit({settings['exit']})\n")
        return (sys.executable, str(script))

    def write_parameters(directory, header, netlist, conditions):
        settings["calls"].append((directory, header, netlist, conditions))
        print("unit_ff = 14.0")
        path = Path(directory) / "parameters.txt"
        path.write_text("stand-in\n")
        return path

    def model_run(parameter_file, directory, amplitude_v, frequency_hz, conversions):
        settings["calls"].append((amplitude_v, frequency_hz, conversions))
        if settings["model_error"]:
            raise settings["model_error"]
        return settings["model"], [0.0] * len(settings["model"])

    parameters = types.ModuleType("model.parameters")
    parameters.write_parameters = write_parameters
    run_model = types.ModuleType("model.run_model")
    run_model.model_run = model_run
    monkeypatch.setitem(sys.modules, "model.parameters", parameters)
    monkeypatch.setitem(sys.modules, "model.run_model", run_model)

    def run():
        monkeypatch.setattr(agreement, "NGSPICE", fake_ngspice())
        return agreement.main()

    settings["run"] = run
    settings["folder"] = folder
    return settings


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return figures


def test_command_prints_both_gains_and_their_error(bench, capsys):
    assert bench["run"]() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["transistor_gain_db"] == pytest.approx(TRANSISTOR_GAIN, abs=1e-4)
    assert figures["model_gain_db"] == pytest.approx(MODEL_GAIN, abs=1e-4)
    assert figures["gain_error_db"] == pytest.approx(0.4238, abs=1e-4)
    assert figures["ngspice_cpu_s"] >= 0.0
    assert "cpu_time_s" not in figures
    assert -6.0 < figures["ideal_gain_db"] < -2.0
    assert figures["ideal_steady_gain_db"] == pytest.approx(-3.727, abs=1e-3)
    conditions = bench["calls"][0][3]
    assert conditions["corner"] == "tt"
    assert conditions["vrefp"] == pytest.approx(0.7) and conditions["fclk"] == pytest.approx(80e6)
    assert bench["calls"][1] == (0.3, 1.25e6, 8)
    assert (bench["folder"] / "agreement_tone.sp").is_file()
    assert "unit_ff" not in figures
    assert "unit_ff = 14.0" in (bench["folder"] / "model" / "model.log").read_text()


def test_command_prints_the_process_cpu_of_its_simulator(bench, capsys, monkeypatch):
    wait4 = agreement.os.wait4

    def known_usage(pid, options):
        finished, status, _ = wait4(pid, options)
        return finished, status, types.SimpleNamespace(ru_utime=412.25, ru_stime=3.5)

    monkeypatch.setattr(agreement.os, "wait4", known_usage)
    assert bench["run"]() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ngspice_cpu_s"] == pytest.approx(415.8, abs=0.06)


@pytest.mark.parametrize("change", [
    {"record": None},
    {"record": "time dout6\n"},
    {"log": "Error: time reversal\nTotal analysis time (seconds) = 1.5\n"},
    {"log": ""},
    {"log": "Total analysis time (seconds) = 1.5\n"},
    {"log": "ngspice_cpu_s = 1.5s\n"},
    {"exit": 1},
    {"model": MODEL[:4] + ["x"] + MODEL[5:]},
    {"model": MODEL[:3]},
    {"model_error": RuntimeError("parameter run failed")},
])
def test_command_fails_without_printing_a_figure(bench, capsys, change):
    bench.update(change)
    assert bench["run"]() == 1
    output = capsys.readouterr()
    assert printed_figures(output.out) == {}
    assert "agreement failed" in output.err


def test_command_fails_without_its_environment(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench["run"]() == 1
    assert printed_figures(capsys.readouterr().out) == {}
