#!/usr/bin/env python3
"""Array filter figures from the capacitance matrix"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import charge_share  # noqa: E402

DATA_FILE = "array_caps.txt"


class BenchError(Exception):
    pass


def read_matrix(path):
    """Read the drive, sense and fF lines that array_taps.sp writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no matrix file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["v" + name.lower() for name in charge_share.NETS]
    if not lines or lines[0][0] != "nets":
        raise BenchError(f"{path}: first line is not the list of nets")
    if lines[0][1:] != expected:
        raise BenchError(f"{path}: the nets are not the ports of alkir_cdac_array in order")
    if lines[-1] != ["end"]:
        raise BenchError(f"{path}: the file stops before its end line")
    index = {name: number for number, name in enumerate(expected)}
    matrix = np.full((len(expected), len(expected)), np.nan)
    for number, fields in enumerate(lines[1:-1], start=2):
        if len(fields) != 3 or fields[0] not in index or fields[1] not in index:
            raise BenchError(f"{path}:{number}: unparsed line")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed value {fields[2]}") from None
        drive, sense = index[fields[0]], index[fields[1]]
        if not np.isnan(matrix[sense, drive]):
            raise BenchError(f"{path}:{number}: {fields[0]} to {fields[1]} given twice")
        matrix[sense, drive] = value
    if np.isnan(matrix).any():
        raise BenchError(f"{path}: {int(np.isnan(matrix).sum())} terms of the matrix are missing")
    return matrix


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    fclk = os.environ.get("SIGNOFF_FCLK")
    try:
        fclk = float(fclk)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_FCLK is {fclk!r}, not a frequency") from None
    matrix = read_matrix(Path(folder) / DATA_FILE)
    print(f"read a {matrix.shape[0]} by {matrix.shape[1]} matrix")
    try:
        figures = charge_share.array_figures(matrix, fclk)
    except charge_share.ChargeError as error:
        raise BenchError(str(error)) from None
    print(f"matrix_nets = {matrix.shape[0]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name in ("dc_gain", "share_ratio") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"array_taps: {error}", file=sys.stderr)
        sys.exit(1)
