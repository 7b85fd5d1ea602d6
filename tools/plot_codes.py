#!/usr/bin/env python3
"""Converter code plot"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import converter_post as post  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_codes.py converter.dat out.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    fclk = float(os.environ.get("SIGNOFF_FCLK", "80e6"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    references = {"vrefp": 0.7, "vcm": 0.4, "vrefn": 0.1}

    # Analyse the run as the post script does
    print(f"reading {source}")
    try:
        result = post.analyse(post.read_table(source), vddd, vddd, fclk, references)
    except post.BenchError as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1

    # Draw codes against the ideal filter
    conversions = range(1, post.CONVERSIONS + 1)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.step(conversions, result["ideal_codes"], where="mid", label="ideal filter code", color="0.6")
    axis.plot(conversions, result["codes"], "o", label="converter code (schematic)", color="C0")
    axis.plot(conversions, [64 + y for y in result["y_lsb"]], "x", label="ideal y + 64 (LSB)", color="C1")
    axis.axvspan(post.FIRST_SCORED - 0.5, post.CONVERSIONS + 0.5, color="C2", alpha=0.08, label="scored")
    axis.set_xlabel("conversion after reset")
    axis.set_ylabel("code")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
