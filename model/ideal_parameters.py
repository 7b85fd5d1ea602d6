#!/usr/bin/env python3
"""Parameters of an ideal ALKIR part for the logic bench"""

import sys
from pathlib import Path

NETS = 34
H = 6
TAP0 = 7
PIECE2 = 31
PIECE1 = 32
CMP = 33
UNIT_FF = 14.0

# Every net needs some capacitance to a driven net, or a floating top with
# its floating taps would have no defined level. A small stray to ground on
# every net and the comparator's input on CMP give it.
STRAY_FF = 0.01
COMPARATOR_FF = 20.0

# The trim step and comparator noise of the ideal part sit inside the
# architecture's budgets (step 2.9 to 3.6 mV, noise at most 0.8 mV)
TRIM_STEP_MV = 3.2
NOISE_MV = 0.5


def unit_nets():
    """Bottom and top net of each of the 128 units, in the model's order."""
    nets = []
    for bank in range(6):
        sizes = [3, 1, 2, 2, 2, 2, 1, 2, 1] if bank == 5 else [3, 1, 2, 2, 2, 2, 1, 3]
        for piece, size in enumerate(sizes):
            if bank == 5 and piece == 7:
                bottom = PIECE2
            elif bank == 5 and piece == 8:
                bottom = PIECE1
            else:
                bottom = TAP0 + 4 * bank + min(piece // 2, 3)
            nets += [(bottom, bank)] * size
    nets += [(H, None)] * 32
    return nets


def ideal_matrix():
    matrix = [[0.0] * NETS for _ in range(NETS)]
    for net in range(NETS):
        matrix[net][net] += STRAY_FF
    matrix[CMP][CMP] += COMPARATOR_FF
    for bottom, top in unit_nets():
        matrix[bottom][bottom] += UNIT_FF
        if top is not None:
            matrix[top][top] += UNIT_FF
            matrix[bottom][top] -= UNIT_FF
            matrix[top][bottom] -= UNIT_FF
    return matrix


def lines():
    run = "ideal"
    yield "# ALKIR model parameters of an ideal part, written by model/ideal_parameters.py"
    for name, value in (("vdd_v", 1.8), ("vcm_v", 0.4), ("vrefp_v", 0.7), ("vrefn_v", 0.1),
                        ("fclk_hz", 80e6), ("temp_c", 27.0), ("mim_sigma_pct", 0.0)):
        yield f"{name} {value:.9e} {run}"
    for unit in range(128):
        yield f"unit_{unit}_ff {UNIT_FF:.9e} {run}"
    matrix = ideal_matrix()
    for i in range(NETS):
        for j in range(NETS):
            yield f"c_{i}_{j}_ff {matrix[i][j]:.9e} {run}"
    for name, value in (("split_on_ff", 0.0), ("share_completion", 1.0), ("inject_q0_fc", 0.0),
                        ("inject_q1_fc_per_v", 0.0)):
        yield f"{name} {value:.9e} {run}"
    for code in (0, 15, 16, 31):
        sign, magnitude = divmod(code, 16)
        flip = (magnitude if sign else -magnitude) * TRIM_STEP_MV
        yield f"trim_flip_{code}_mv {flip:.9e} {run}"
    yield f"calh_flip_0_mv {-0.5 * TRIM_STEP_MV:.9e} {run}"
    yield f"calh_flip_16_mv {0.5 * TRIM_STEP_MV:.9e} {run}"
    yield f"cmp_noise_mv {NOISE_MV:.9e} {run}"


def main(path):
    Path(path).write_text("\n".join(lines()) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "ideal_parameters.txt"))
