#!/usr/bin/env python3
"""ALKIR model bench"""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import model_post  # noqa: E402
from tools.process_cpu import own_cpu  # noqa: E402
from model.parameters import (ParameterError, conditions_from_environment,  # noqa: E402
                              read_parameters, write_parameters)

DRAWS = 1000
PARTS = 1000
CONVERSIONS = model_post.SETTLE_CONVERSIONS + model_post.SNDR_CONVERSIONS
SEED = 20261

# The draw loop and the clocked model run the same equations on the same
# events. Between two edges the clocked model's tracking tap follows the input
# while the draw loop holds the sample, which leaves a second-order coupling
# term (0.3 uV at tt). A difference above 10 uV, a thousandth of an LSB at the
# comparator, is a fault of the draw loop.
CHECK_LIMIT_UV = 10.0

# The draw loop and the clocked model are compiled by `make model-build`
BINARY = ROOT / "build" / "model_bench" / "obj" / "model_bench"

TAP_NETS = list(range(7, 31))
PIECES = [31, 32]


class BenchError(RuntimeError):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def built_binary(binary=BINARY):
    if not binary.is_file():
        raise BenchError(f"no model bench binary {binary}: run make model-build first")
    return binary


def run(binary, directory, parameter_file):
    result = subprocess.run([str(binary), f"+parameters={parameter_file}", f"+out={directory}",
                             f"+draws={DRAWS}", f"+parts={PARTS}",
                             f"+conversions={CONVERSIONS}", f"+seed={SEED}"],
                            capture_output=True, text=True, cwd=directory)
    (directory / "model_bench.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "model bench done" not in text or "%Fatal" in text:
        raise BenchError(f"model run failed, see {directory / 'model_bench.log'}")
    return text


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise BenchError(f"the model run printed no value for {name}")


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    conditions = conditions_from_environment()
    print(f"model bench at {conditions['corner']}")

    # Parameters from block simulations at this corner
    start = child_cpu()
    parameter_file = write_parameters(directory / "parameters", header, netlist, conditions)
    parameters = read_parameters(parameter_file)
    print(f"parameters_cpu_s = {child_cpu() - start:.1f}")

    # Model and draw loop, compiled by Verilator beforehand
    binary = built_binary()
    start, wall = child_cpu(), time.time()
    text = run(binary, directory, parameter_file)
    print(f"model_cpu_s = {child_cpu() - start:.1f}")
    print(f"model_wall_s = {time.time() - wall:.1f}")

    # Draw loop against the clocked model
    check = printed(text, "check_difference_uv")
    print(f"check_difference_uv = {check:.6f}")
    if check > CHECK_LIMIT_UV:
        raise BenchError(f"the draw loop differs from the clocked model by {check:.3f} uV")

    # Rejection of the nominal part and of every draw
    nominal, draws = model_post.read_weights(directory / "weights.txt")
    if len(draws) != DRAWS:
        raise BenchError(f"{len(draws)} draws in the weights file, {DRAWS} expected")
    values = model_post.rejections(draws)
    # Tap 16 samples with its split switches closed
    matrix = np.array([[parameters[f"c_{i}_{j}_ff"] for j in range(34)] for i in range(34)])
    sampling = matrix.copy()
    sampling[TAP_NETS[-1], TAP_NETS[-1]] += parameters["split_on_ff"]
    print(f"tap_spread_ff = {model_post.tap_spread_ff(sampling, TAP_NETS, PIECES):.3f}")
    nominal_db = model_post.rejections([nominal])[0]
    routine_db = model_post.routine_rejection_db(matrix, parameters["split_on_ff"])
    print(f"rejection_nominal_db = {nominal_db:.3f}")
    print(f"array_routine_rejection_db = {routine_db:.3f}")
    print(f"rejection_db = {np.min(values):.3f}")
    print(f"rejection_median_db = {np.median(values):.3f}")
    print(f"rejection_yield_pct = {model_post.rejection_yield_pct(values):.2f}")
    print(f"gain_1m25_db = {model_post.gain_1m25_db(*nominal):.4f}")

    # Full-scale tone near 1 MHz
    codes = model_post.read_codes(directory / "codes.txt")
    print(f"sndr_db = {model_post.sndr_db(model_post.sndr_record(codes)):.2f}")

    # Noisy trim search
    for name in ("search_frames_mean", "search_worst_mv", "parts_above_2mv_pct"):
        print(f"{name} = {printed(text, name):.4f}")
    print(f"bench_cpu_s = {own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParameterError, model_post.PostError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
