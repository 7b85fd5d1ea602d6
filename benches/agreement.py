#!/usr/bin/env python3
"""Model agreement at one corner"""

import contextlib
import importlib.util
import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.process_cpu import own_cpu  # noqa: E402

spec = importlib.util.spec_from_file_location("converter_post", ROOT / "benches" / "converter_post.py")
converter_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter_post)

AMPLITUDE_V = 0.3
FREQUENCY_HZ = 1.25e6
BITS = converter_post.BITS
FIRST_SCORED = converter_post.FIRST_SCORED
CONVERSIONS = converter_post.CONVERSIONS
TAPS_PER_FRAME = converter_post.TAPS_PER_FRAME
FIT_TERMS = 3

# A fitted amplitude below this share of the input is a flat record, not a gain
NO_TONE = 1e-6

DECK = ROOT / "benches" / "agreement_tone.sp"
DECK_NAME = "agreement_tone.sp"
LOG_NAME = "agreement_tone.log"
MODEL_FOLDER = "model"
MODEL_LOG = "model.log"
NGSPICE = ("ngspice", "-b")
INCLUDE_DEPTH = 4

CONDITIONS = ("vdd", "vddd", "vcm", "vrefp", "vrefn", "fclk", "temp")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR_PATTERN = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


class AgreementError(Exception):
    pass


def run_paths(environment):
    """The run's folder, header and netlist from the SIGNOFF_ variables."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise AgreementError(f"{name} is not set")
    directory = Path(environment["SIGNOFF_DIR"]).resolve()
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise AgreementError(f"no file {path}")
    return directory, header, netlist


def corner_conditions(environment):
    """The corner's bench conditions from the SIGNOFF_ variables."""
    conditions = {}
    for name in CONDITIONS:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            raise AgreementError(f"SIGNOFF_{name.upper()} is not set")
        try:
            conditions[name] = float(text)
        except ValueError:
            raise AgreementError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
    corner = environment.get("SIGNOFF_CORNER")
    if not corner:
        raise AgreementError("SIGNOFF_CORNER is not set")
    conditions["corner"] = corner
    return conditions


def lsb_of(conditions):
    lsb = 2.0 * (conditions["vrefp"] - conditions["vrefn"]) / 2 ** BITS
    if not lsb > 0:
        raise AgreementError(f"references give an LSB of {lsb} V")
    return lsb


def resolve_includes(path, root, depth=0):
    """Lines of a deck file with every $ROOT include read in and $ROOT replaced.

    The sequencer's d_cosim model names its image under $ROOT, which ngspice
    does not expand inside an included file, so such files are read in whole.
    """
    if depth > INCLUDE_DEPTH:
        raise AgreementError(f"includes nest deeper than {INCLUDE_DEPTH} at {path}")
    if not Path(path).is_file():
        raise AgreementError(f"no deck file {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and "$ROOT" in match.group(1):
            included = match.group(1).replace("$ROOT", str(root))
            lines.append(f"* {included}")
            lines += resolve_includes(included, root, depth + 1)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def write_deck(directory, header, netlist, source=DECK, root=ROOT):
    """The converter deck with the corner's header and netlist, in the run folder."""
    lines = resolve_includes(source, root)
    if not lines or lines[0].lstrip().startswith("."):
        raise AgreementError(f"{source} has no title line")
    title, body = lines[0], lines[1:]
    text = [title,
            f".include {header}",
            f".include {netlist}",
            ".control",
            "set num_threads=1",
            ".endc"] + body
    deck = Path(directory) / DECK_NAME
    deck.write_text("\n".join(text) + "\n")
    return deck


def start_transistor_run(deck):
    """ngspice on the deck in its own folder, output to the run log."""
    folder = Path(deck).parent
    with open(folder / LOG_NAME, "w") as log:
        return subprocess.Popen(list(NGSPICE) + [str(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)


def finish_transistor_run(process):
    """Wait for the run and return its CPU seconds; a failed run raises."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = Path(process.args[-1]).parent / LOG_NAME
    if process.returncode != 0:
        raise AgreementError(f"ngspice exited with {process.returncode}, see {log}")
    if not log.is_file():
        raise AgreementError(f"no log {log}")
    for line in log.read_text(errors="replace").splitlines():
        if ERROR_PATTERN.search(line):
            raise AgreementError(f"ngspice: {line.strip()} (see {log})")
    return usage.ru_utime + usage.ru_stime


def transistor_record(directory, conditions):
    """Codes and ideal filter of the run, from converter_post."""
    table = converter_post.read_table(Path(directory) / converter_post.DATA_FILE)
    references = {name: conditions[name] for name in ("vrefp", "vcm", "vrefn")}
    return converter_post.analyse(table, conditions["vddd"], conditions["vdd"],
                                  conditions["fclk"], references)


def model_on_tone(directory, header, netlist, conditions, amplitude_v, frequency_hz, conversions):
    """Parameter file, codes and first-decision top-plate values of the model on a tone.

    The parameter runs print figures of their own, so their output goes to a
    log in the model folder and never reads as a figure of this bench.
    """
    from model.parameters import write_parameters
    from model.run_model import model_run

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    with open(directory / MODEL_LOG, "w") as log, contextlib.redirect_stdout(log):
        parameters = write_parameters(directory, str(header), str(netlist), dict(conditions))
        codes, values = model_run(parameters, directory, amplitude_v=amplitude_v,
                                  frequency_hz=frequency_hz, conversions=conversions)
    return parameters, codes, values


def model_side(directory, header, netlist, conditions):
    """Codes of conversions 1 to 8 from the model on the same stimulus."""
    return model_on_tone(directory, header, netlist, conditions, AMPLITUDE_V,
                         FREQUENCY_HZ, CONVERSIONS)[1]


def check_codes(codes, count=CONVERSIONS):
    """Codes as integers of the output range; anything else raises."""
    try:
        codes = list(codes)
    except TypeError:
        raise AgreementError(f"codes {codes!r} are not a sequence") from None
    if len(codes) < count:
        raise AgreementError(f"{len(codes)} codes, the fit needs conversions 1 to {count}")
    checked = []
    for number, code in enumerate(codes, start=1):
        if isinstance(code, bool) or not isinstance(code, numbers.Real):
            raise AgreementError(f"code of conversion {number} is not a number: {code!r}")
        if not math.isfinite(code) or code != int(code) or not 0 <= code < 2 ** BITS:
            raise AgreementError(f"code of conversion {number} is not an output code: {code!r}")
        checked.append(int(code))
    return checked


def fit_tone(values, conversions, frequency, fclk):
    """Least-squares sine of a known frequency through values at t_k = 16 k / fclk.

    Returns the offset, the cosine and sine terms and the rms residual.
    """
    values = np.asarray(values, dtype=float)
    times = np.asarray(conversions, dtype=float) * TAPS_PER_FRAME / fclk
    if values.size != times.size:
        raise AgreementError(f"{values.size} values for {times.size} conversions")
    if values.size <= FIT_TERMS:
        raise AgreementError(f"{values.size} values, a sine fit needs at least {FIT_TERMS + 1}")
    if not np.all(np.isfinite(values)):
        raise AgreementError("values are not all finite")
    phase = 2 * np.pi * frequency * times
    design = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    if np.linalg.matrix_rank(design) < FIT_TERMS:
        raise AgreementError(f"{frequency:g} Hz is not resolved by the conversion instants")
    terms, _, _, _ = np.linalg.lstsq(design, values, rcond=None)
    residual = math.sqrt(np.mean((values - design @ terms) ** 2))
    return terms[0], terms[1], terms[2], residual


def tone_fit(values, fclk, frequency=FREQUENCY_HZ):
    """Fit over conversions 5 to 8 of a record of conversions 1 to 8."""
    values = list(values)
    if len(values) < CONVERSIONS:
        raise AgreementError(f"{len(values)} values, the fit needs conversions 1 to {CONVERSIONS}")
    conversions = list(range(FIRST_SCORED, CONVERSIONS + 1))
    offset, cosine, sine, residual = fit_tone(values[FIRST_SCORED - 1:CONVERSIONS], conversions,
                                              frequency, fclk)
    return {"offset": offset, "amplitude": math.hypot(cosine, sine), "residual": residual}


def gain_db(amplitude, scale, amplitude_v=AMPLITUDE_V):
    """Gain of a fitted amplitude in units of scale (volts) against the input tone."""
    if not amplitude * scale > NO_TONE * amplitude_v:
        raise AgreementError("the fit finds no tone in the codes")
    return 20.0 * math.log10(amplitude * scale / amplitude_v)


def compare(transistor, model, lsb, fclk):
    """Both gains from their codes and their absolute difference."""
    figures = {}
    for name, codes in (("transistor", transistor), ("model", model)):
        fit = tone_fit(check_codes(codes), fclk)
        figures[name] = dict(fit, gain_db=gain_db(fit["amplitude"], lsb))
    figures["gain_error_db"] = abs(figures["model"]["gain_db"] - figures["transistor"]["gain_db"])
    return figures


def main():
    process = None
    try:
        environment = os.environ
        directory, header, netlist = run_paths(environment)
        conditions = corner_conditions(environment)
        lsb = lsb_of(conditions)
        fclk = conditions["fclk"]
        print(f"agreement at {conditions['corner']}: {AMPLITUDE_V:g} V peak differential at "
              f"{FREQUENCY_HZ / 1e6:g} MHz, LSB {lsb * 1e3:.4f} mV")

        # start the transistor converter
        deck = write_deck(directory, header, netlist)
        process = start_transistor_run(deck)
        print(f"transistor run started on {deck}")

        # run the model while the transistors simulate
        print(f"model parameters and run in {directory / MODEL_FOLDER}, log {MODEL_LOG}")
        try:
            model = model_side(directory / MODEL_FOLDER, header, netlist, conditions)
        except Exception as error:
            raise AgreementError(f"model: {type(error).__name__}: {error}") from error
        model = check_codes(model)
        print(f"model codes {' '.join(map(str, model))}")

        # wait for the transistors and read their codes
        print("waiting for the transistor run")
        run_cpu = finish_transistor_run(process)
        process = None
        # require the deck's own CPU line, which only a finished control section prints
        converter_post.process_cpu(directory / LOG_NAME)
        record = transistor_record(directory, conditions)
        transistor = check_codes(record["codes"])

        # fit both code sets and the ideal filter on the same conversions
        figures = compare(transistor, model, lsb, fclk)
        ideal_volts = [value * converter_post.LSB for value in record["y_lsb"]]
        ideal_gain = gain_db(tone_fit(ideal_volts, fclk)["amplitude"], 1.0)
        ideal_code_gain = gain_db(tone_fit(check_codes(record["ideal_codes"]), fclk)["amplitude"],
                                  converter_post.LSB)
        steady_gain = converter_post.response_db(FREQUENCY_HZ, fclk)
    except (AgreementError, converter_post.BenchError, OSError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        return 1
    finally:
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()

    for conversion in range(1, CONVERSIONS + 1):
        index = conversion - 1
        print(f"conversion {conversion}: transistor {transistor[index]}, model {model[index]}, "
              f"ideal {record['ideal_codes'][index]}, y {record['y_lsb'][index]:.4f} LSB")
    for name in ("transistor", "model"):
        fit = figures[name]
        print(f"{name}_offset_code = {fit['offset']:.3f}")
        print(f"{name}_amplitude_lsb = {fit['amplitude']:.3f}")
        print(f"{name}_residual_lsb = {fit['residual']:.3f}")
    print(f"ideal_gain_db = {ideal_gain:.4f}")
    print(f"ideal_code_gain_db = {ideal_code_gain:.4f}")
    print(f"ideal_steady_gain_db = {steady_gain:.4f}")
    print(f"transistor_gain_db = {figures['transistor']['gain_db']:.4f}")
    print(f"model_gain_db = {figures['model']['gain_db']:.4f}")
    print(f"gain_error_db = {figures['gain_error_db']:.4f}")
    print(f"ngspice_cpu_s = {run_cpu:.1f}")
    print(f"bench_cpu_s = {own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
