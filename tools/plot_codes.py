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
    if len(argv) not in (3, 4):
        print("usage: plot_codes.py converter.dat out.png [title]", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    title = argv[3] if len(argv) == 4 else "converter_dc, +0.45 V"
    fclk = float(os.environ.get("SIGNOFF_FCLK", "80e6"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    references = {"vrefp": 0.7, "vcm": 0.4, "vrefn": 0.1}

    # Analyse the run as the post script does
    print(f"reading {source}")
    try:
        table = post.read_table(source)
        result = post.analyse(table, vddd, vddd, fclk, references)
    except post.BenchError as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1

    # Draw codes against the ideal filter
    conversions = range(1, post.CONVERSIONS + 1)
    figure, (codes, search) = plt.subplots(1, 2, figsize=(9, 3), dpi=100)
    codes.step(conversions, result["ideal_codes"], where="mid", label="ideal filter code", color="0.6")
    codes.plot(conversions, result["codes"], "o", label="converter code", color="C0")
    codes.plot(conversions, [64 + y for y in result["y_lsb"]], "x", label="ideal y + 64 (LSB)", color="C1")
    codes.axvspan(post.FIRST_SCORED - 0.5, post.CONVERSIONS + 0.5, color="C2", alpha=0.08, label="scored")
    codes.set_xlabel("conversion after reset")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, loc="lower right")
    codes.grid(alpha=0.3)

    # Draw the comparator input through the SAR search of conversion 5
    period = 1.0 / fclk
    start = result["first_sample"] + (post.TAPS_PER_FRAME * post.FIRST_SCORED - 0.5) * period
    stop = start + 8.5 * period
    window = (table["time"] >= start) & (table["time"] <= stop)
    difference = table["cmp_p"][window] - table["cmp_n"][window]
    search.plot((table["time"][window] - start) * 1e9, difference * 1e3, color="C0", linewidth=0.8)
    search.set_xlabel("time from the start of conversion 5 (ns)")
    search.set_ylabel("CMP_P - CMP_N (mV)")
    search.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
