#!/usr/bin/env python3
"""ALKIR datasheet plots and tables"""

import argparse
import csv
import dataclasses
import io
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import charge_share, model_post  # noqa: E402
from tools import plot_codes  # noqa: E402

CONFIGURATIONS = ("signoff/alkir.toml", "signoff/alkir_array.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
AGREEMENT_FIGURES = ("transistor_gain_db", "model_gain_db", "gain_error_db", "ideal_code_gain_db")
CONVERTER_FIGURES = ("analog_power_uw", "reference_power_uw", "alpha")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\*\s*(\w+),\s*extracted\b", re.MULTILINE)

BAND_WIDTH_HZ = 0.6e6
PLOT_STOP_HZ = 75e6
PASSBAND_STOP_HZ = 3e6
REJECTION_LIMIT_DB = 30.0
SECTIONS = ("rows", "power", "filter")
CORNER_STYLES = {"tt": ("o", "C2"), "ss_cold": ("v", "C4"), "ff_hot": ("^", "C3")}

# Benches whose figures come from something other than a netlist
BENCH_ORIGINS = {"model": "model", "logic_bench": "RTL and model", "logic_reset": "RTL",
                 "flow": "stock flow"}


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    configuration: str
    corners: tuple
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    about: str = ""


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    origin: str
    source: str


# Specification rows

def _load_toml(path, root, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    parts = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts += _load_toml(Path(root) / name, root, seen)
    return parts + [data]


def load_rows(configurations=CONFIGURATIONS, root=ROOT):
    """Every [[spec]] row of the configurations, in file order, and the corners."""
    rows, corners = {}, []
    for configuration in configurations:
        parts = _load_toml(Path(root) / configuration, root, set())
        names = [corner["name"] for part in parts for corner in part.get("corner", [])]
        if not names:
            raise DatasheetError(f"{configuration} has no corners")
        corners += [name for name in names if name not in corners]
        for part in parts:
            for entry in part.get("spec", []):
                name = entry["name"]
                if name in rows:
                    raise DatasheetError(f"row {name} appears twice")
                rows[name] = Row(
                    name=name, bench=entry["figure"].split(".")[0],
                    configuration=Path(configuration).stem,
                    corners=tuple(entry.get("corners", names)),
                    minimum=entry.get("min"), maximum=entry.get("max"),
                    unit=entry.get("unit", ""), stretch=bool(entry.get("stretch", False)),
                    samples=int(entry.get("samples", 0)), about=entry.get("about", ""))
    return rows, corners


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}{unit}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}{unit}")
    text = " and ".join(parts) or "reported"
    return text + " (stretch)" * row.stretch


def meets(row, value):
    return ((row.minimum is None or value >= row.minimum)
            and (row.maximum is None or value <= row.maximum))


def worst(row, values):
    """The value that sits worst against the row's limit (the largest where it has none)."""
    if not values:
        raise DatasheetError(f"no value of {row.name}")
    if row.minimum is not None and row.maximum is None:
        return min(values, key=lambda value: (value.value, value.origin, value.source))
    if row.minimum is not None:
        centre = 0.5 * (row.minimum + row.maximum)
        return max(values, key=lambda value: (abs(value.value - centre), value.origin, value.source))
    return max(values, key=lambda value: (value.value, value.origin, value.source))


# Run folders

def run_folder(values_path):
    """The run folder of a spec/values.csv."""
    path = Path(values_path)
    return path.parent.parent if path.parent.name == "spec" else path.parent


def values_path(argument):
    path = Path(argument)
    return path / "spec" / "values.csv" if path.is_dir() else path


def extracted(folder, bench):
    """True when a run of the bench held an extracted cell, None when no run of it is kept."""
    found = list((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not found:
        return None
    return any(EXTRACTED.search(path.read_text()) for path in found)


def origin(bench, netlist, holds_extracted):
    if bench in BENCH_ORIGINS:
        return BENCH_ORIGINS[bench]
    if bench == "agreement":
        return "model and extracted array" if holds_extracted else "model and schematic"
    if netlist == "layout":
        return "extracted"
    if holds_extracted:
        return "extracted array"
    return "schematic"


def read_values(path, rows, corners):
    """Values of a spec/values.csv, each with the corner and the run that made it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    # Check every line before any is used
    folder = run_folder(path)
    found, benches = [], {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text_value, unit, netlist = (field.strip() for field in fields)
        if name not in rows:
            raise DatasheetError(f"{path} line {number}: {name!r} is no row of the specification")
        if not where:
            raise DatasheetError(f"{path} line {number}: no corner")
        corner = re.split(r"[\s,]+", where)[0]
        if corner not in corners:
            raise DatasheetError(f"{path} line {number}: {corner!r} is no corner of the specification")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text_value!r} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path} line {number}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path} line {number}: unit {unit!r} where {name} has {rows[name].unit!r}")
        bench = rows[name].bench
        if bench not in benches:
            benches[bench] = extracted(folder, bench)
        found.append(Value(name, where, corner, value, unit, origin(bench, netlist, benches[bench]), str(folder)))
    return found


def merge(sources, rows):
    """{(row, corner): [values]} over every source, the corners that a row does not name left out."""
    cells, left_out = {}, set()
    for values in sources:
        for value in values:
            if value.corner not in rows[value.row].corners:
                left_out.add((value.row, value.corner))
                continue
            cells.setdefault((value.row, value.corner), []).append(value)
    for name, corner in sorted(left_out):
        print(f"datasheet: {name} at {corner} is left out, as the row is not set at that corner")
    return cells


def number_text(value):
    """Four significant digits, trailing zeros kept, whole numbers plain."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.4g}"


def figure_text(row, values):
    chosen = worst(row, values)
    text = number_text(chosen.value) + (f" {row.unit}" if row.unit else "")
    if len(values) > 1:
        text += f", worst of {len(values)}"
    if not meets(row, chosen.value):
        text += " (missed)"
    return text


def row_table(rows, corners, cells):
    """Markdown table of every row at every corner."""
    lines = ["| Row | Measures | Limit | " + " | ".join(corners) + " | From |",
             "|---" * (len(corners) + 4) + "|"]
    for row in rows.values():
        figures, origins = [], set()
        for corner in corners:
            if corner not in row.corners:
                figures.append("n/a")
            elif (row.name, corner) in cells:
                values = cells[(row.name, corner)]
                figures.append(figure_text(row, values))
                origins.add(worst(row, values).origin)
            else:
                figures.append("not run")
        about = row.about.replace("|", r"\|")
        name = row.name if row.configuration == "alkir" else f"{row.name} ({row.configuration})"
        lines.append(f"| {name} | {about} | {limit_text(row)} | " + " | ".join(figures)
                     + f" | {', '.join(sorted(origins)) or 'not run'} |")
    return lines


# Bench logs

def read_printed(path, names):
    """The figures `name = number` that a bench printed, each of the names exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}: {name} is printed twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {word!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} = {word!r} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def bench_figures(folders, bench, log_name, names, corners):
    """{corner: (figures, folder)} of a bench's runs at plain corners in the given run folders."""
    found = {}
    for folder in folders:
        runs = [path for path in sorted((Path(folder) / "spec" / bench).glob("*"))
                if path.is_dir() and path.name in corners]
        if not runs:
            raise DatasheetError(f"{folder} holds no run of {bench} at {', '.join(corners)}")
        for run in runs:
            if run.name in found:
                raise DatasheetError(f"{bench} at {run.name} is in both {found[run.name][1]} and {folder}")
            found[run.name] = (read_printed(run / log_name, names), Path(folder))
    return found


# Filter response

def relative_db(weights, frequencies):
    """|H(f)| / |H(0)| in dB of one output phase's weights."""
    weights = np.asarray(weights, dtype=float)
    dc = abs(np.sum(weights))
    if not dc > 0.0:
        raise DatasheetError("the weights have no DC gain")
    return 20.0 * np.log10(np.maximum(np.abs(charge_share.response(weights, frequencies)) / dc, 1e-9))


def save_small(figure, target):
    """Write the figure as a palette PNG, which keeps a line plot well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    image.save(target, optimize=True)


def filter_plot(weights_path, points, target, model_note, point_note):
    """Draw |H(f)|/|H(0)| of both output phases with the specified filter and the transistor points."""
    nominal, _ = model_post.read_weights(weights_path)
    frequencies = np.linspace(0.0, PLOT_STOP_HZ, 1501)
    passband = np.linspace(0.0, PASSBAND_STOP_HZ, 301)
    specified = charge_share.ideal_weights()
    figure, (wide, narrow) = plt.subplots(1, 2, figsize=(8, 5), dpi=100,
                                          gridspec_kw={"width_ratios": [2.3, 1]})

    # Draw the bands and the rejection limit in each. The limit mark reaches
    # 0.6 MHz past either edge, because a band alone is 3 pixels wide here.
    for index, centre in enumerate(charge_share.BAND_CENTRES):
        low, high = (centre - BAND_WIDTH_HZ / 2) / 1e6, (centre + BAND_WIDTH_HZ / 2) / 1e6
        wide.axvspan(low, high, color="C3", alpha=0.2, linewidth=0)
        wide.plot([low - 0.6, high + 0.6], [-REJECTION_LIMIT_DB] * 2, color="C3", linewidth=1.5,
                  label=f"{REJECTION_LIMIT_DB:g} dB limit, 0.6 MHz bands" if index == 0 else None)

    # Draw the curves in both panels
    for axes, at in ((wide, frequencies), (narrow, passband)):
        axes.plot(at / 1e6, relative_db(specified, at), color="0.55", linewidth=1.6,
                  label="specified filter")
        axes.plot(at / 1e6, relative_db(nominal[0], at), color="C0", linewidth=0.9,
                  label="model, MSBa phase")
        axes.plot(at / 1e6, relative_db(nominal[1], at), color="C1", linewidth=0.9,
                  linestyle="--", label="model, MSBb phase")

    # Mark the transistor gains at 1.25 MHz over the specified filter's code gain
    if points:
        code_gain = np.mean([figures["ideal_code_gain_db"] for figures in points.values()])
        narrow.plot([charge_share.GAIN_FREQUENCY / 1e6], [code_gain], "D", markersize=11,
                    markerfacecolor="none", color="0.3", zorder=3, label="specified filter, from its codes")

    # Set equal points side by side, 0.1 MHz apart, so that none hides another
    order = [corner for corner in CORNER_STYLES if corner in points]
    order += sorted(set(points) - set(order))
    for index, corner in enumerate(order):
        symbol, colour = CORNER_STYLES.get(corner, ("s", "C5"))
        shift = 0.1 * (index - (len(order) - 1) / 2)
        narrow.plot([charge_share.GAIN_FREQUENCY / 1e6 + shift], [points[corner]["transistor_gain_db"]], symbol,
                    color=colour, markersize=6, zorder=4, label=f"transistors, {corner}")

    wide.set_xlim(0, PLOT_STOP_HZ / 1e6)
    wide.set_ylim(-70, 5)
    wide.set_xlabel("frequency (MHz)")
    wide.set_ylabel("|H(f)| / |H(0)| (dB)")
    wide.legend(fontsize=7, loc="upper right")
    narrow.set_xlim(0, PASSBAND_STOP_HZ / 1e6)
    narrow.set_ylim(-7, 0.5)
    narrow.set_xlabel("frequency (MHz)")
    narrow.legend(fontsize=6.5, loc="lower left")
    for axes in (wide, narrow):
        axes.grid(alpha=0.3)
    figure.suptitle("ALKIR filter response, model curves and transistor points", fontsize=10)
    note = textwrap.wrap(f"Curves: {model_note}.", 150) + textwrap.wrap(
        f"Points: {point_note}, set 0.1 MHz apart about 1.25 MHz.", 150)
    figure.text(0.01, 0.01, "\n".join(note), fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, 0.025 * len(note) + 0.015, 1, 1))
    save_small(figure, target)
    print(f"wrote {target}")


# Generated sections of the datasheet

def marker(name):
    return (f"<!-- begin {name}, generated by tools/datasheet.py -->", f"<!-- end {name} -->")


def replace_section(text, name, body):
    begin, end = marker(name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body.strip()}\n{end}{tail}"


def folder_list(folders):
    names = [str(Path(folder)) for folder in folders]
    return ", ".join(f"`{name}`" for name in names) if names else "no run folder"


def agreement_table(agreement, corners):
    lines = ["| Corner | Transistors | Model, same tone | Difference | Specified filter's codes |",
             "|---|---|---|---|---|"]
    for corner in corners:
        if corner in agreement:
            figures = agreement[corner][0]
            lines.append(f"| {corner} | {figures['transistor_gain_db']:.3f} dB | {figures['model_gain_db']:.3f} dB "
                         f"| {figures['gain_error_db']:.3f} dB | {figures['ideal_code_gain_db']:.3f} dB |")
        else:
            lines.append(f"| {corner} | not run | not run | not run | not run |")
    return lines


def power_table(converter, corners):
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name, label, unit in (("analog_power_uw", "Analog power (VDDA) at 80 MHz", " uW"),
                              ("reference_power_uw", "Reference power", " uW"),
                              ("alpha", "Top-plate attenuation alpha", "")):
        cells = [f"{number_text(converter[corner][0][name])}{unit}" if corner in converter else "not run"
                 for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ALKIR datasheet plots and tables")
    parser.add_argument("--model", help="run folder of the model bench at tt")
    parser.add_argument("--agreement", nargs="*", default=[], help="run folders of the agreement bench")
    parser.add_argument("--converter", nargs="*", default=[], help="run folders of converter_dc")
    parser.add_argument("--values", nargs="*", default=[], help="further run folders or spec/values.csv files")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of datasheet.md and the plots")
    arguments = parser.parse_args(argv)
    doc = Path(arguments.doc)
    rows, corners = load_rows()

    # Read the datasheet first, so a lost marker stops the run before any plot
    sheet = doc / "datasheet.md"
    try:
        text = sheet.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {sheet}: {error.strerror}") from None
    for name in SECTIONS:
        replace_section(text, name, "")

    # Merge the rows of every run
    sources = [values_path(folder) for folder in
               ([arguments.model] if arguments.model else []) + arguments.agreement
               + arguments.converter + arguments.values]
    sources = list(dict.fromkeys(sources))
    if not sources:
        raise DatasheetError("no run folder or values.csv given")
    cells = merge([read_values(path, rows, corners) for path in sources], rows)
    print(f"read {len(sources)} values files, {len(cells)} of the rows' corners measured")
    sections = {"rows": [f"Written by tools/datasheet.py from {folder_list(run_folder(path) for path in sources)}.",
                         "", *row_table(rows, corners, cells)]}

    # Draw the filter response
    agreement = bench_figures(arguments.agreement, "agreement", "command.log", AGREEMENT_FIGURES, corners)
    if arguments.model:
        runs = sorted((Path(arguments.model) / "spec" / "model").glob("*/weights.txt"))
        # Take the typical corner of a sign-off run, which holds every corner
        if len(runs) > 1:
            runs = [run for run in runs if run.parent.name == "tt"]
        if len(runs) != 1:
            raise DatasheetError(f"{arguments.model} holds {len(runs)} model runs with weights, expected one")
        weights = runs[0]
        corner = weights.parent.name
        made = "the extracted array" if extracted(arguments.model, "model") else "schematics only"
        model_note = (f"nominal weights of the model bench at {corner}, parameters from block simulations with "
                      f"{made} ({arguments.model})")
        listed = [corner for corner in corners if corner in agreement]
        point_note = (f"1.25 MHz gain of the agreement bench on the transistors at {', '.join(listed) or 'no corner'}"
                      + (f" ({', '.join(str(agreement[corner][1]) for corner in listed)})" if listed else ""))
        filter_plot(weights, {corner: figures for corner, (figures, _) in agreement.items()},
                    doc / "filter_response.png", model_note, point_note)
        sections["filter"] = [f"Written by tools/datasheet.py. The curves are the {model_note}. The points are the "
                              f"{point_note}, fitted to their codes.", "", *agreement_table(agreement, corners)]
    elif agreement:
        raise DatasheetError("the agreement points are drawn on the model's response, so --model is needed")

    # Draw the codes and tabulate the power
    converter = bench_figures(arguments.converter, "converter_dc", "post.log", CONVERTER_FIGURES, corners)
    if converter:
        sections["power"] = [f"Written by tools/datasheet.py from converter_dc in "
                             f"{folder_list(sorted({str(folder) for _, folder in converter.values()}))}.",
                             "", *power_table(converter, corners)]
    if "tt" in converter:
        folder = converter["tt"][1]
        made = "extracted array, other blocks schematic" if extracted(folder, "converter_dc") else "schematic"
        title = f"converter_dc at tt, +0.45 V, {made} ({folder})"
        if plot_codes.main(["plot_codes.py", str(folder / "spec" / "converter_dc" / "tt" / "converter.dat"),
                            str(doc / "converter_codes_tt.png"), title]) != 0:
            raise DatasheetError("plot_codes.py failed")

    # Write the generated sections
    for name, lines in sections.items():
        text = replace_section(text, name, "\n".join(lines))
    sheet.write_text(text)
    print(f"wrote the {', '.join(sections)} sections into {sheet}")
    kept = [name for name in SECTIONS if name not in sections]
    if kept:
        print(f"left as they were, with no run given for them: {', '.join(kept)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, model_post.PostError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
