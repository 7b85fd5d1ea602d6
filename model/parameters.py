#!/usr/bin/env python3
"""ALKIR model parameters from block simulations"""

import ast
import importlib.util
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import charge_share  # noqa: E402


def _bench_module(name, file_name):
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / file_name)
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


noise_bench = _bench_module("noise_bench", "noise.py")
array_taps_post = _bench_module("array_taps_post", "array_taps_post.py")

FILE_NAME = "model_parameters.txt"

CONDITIONS = (("vdd_v", "vdd"), ("vcm_v", "vcm"), ("vrefp_v", "vrefp"), ("vrefn_v", "vrefn"),
              ("fclk_hz", "fclk"), ("temp_c", "temp"))
ENVIRONMENT = {"vdd": "SIGNOFF_VDD", "vddd": "SIGNOFF_VDDD", "vcm": "SIGNOFF_VCM",
               "vrefp": "SIGNOFF_VREFP", "vrefn": "SIGNOFF_VREFN", "fclk": "SIGNOFF_FCLK",
               "temp": "SIGNOFF_TEMP"}

# Units of each piece in port order, with the last three of L_D split into 2 and 1
PIECE_UNITS = {8: (3, 1, 2, 2, 2, 2, 1, 3), 9: (3, 1, 2, 2, 2, 2, 1, 2, 1)}
HISTORY_UNITS = 32
UNITS = 128

# Model nets of one half, as named inside alkir_half (CMP is alkir_core's CMP_P or CMP_N)
MODEL_NETS = ([f"TOP_{name}" for name in charge_share.SUBBANKS] + ["H"]
              + [f"A{tap}" for tap in range(1, 9)] + [f"B{tap}" for tap in range(1, 9)]
              + [f"L{tap}" for tap in range(9, 17)] + ["P2", "P1", "CMP"])
TAP_NETS = list(range(MODEL_NETS.index("A1"), MODEL_NETS.index("L16") + 1))
PIECE_NETS = [MODEL_NETS.index("P2"), MODEL_NETS.index("P1")]
CMP_NET = MODEL_NETS.index("CMP")
CONVERTING_TOPS = [MODEL_NETS.index(f"TOP_{name}") for name in ("A_A", "A_B", "L_C", "L_D")]
CONVERTING_UNITS = list(range(0, 32)) + list(range(64, 96))

MATRIX_FREQUENCY = 1e6
CALH_CODES = (0, 16)
TRIM_CODES = (16, 31, 0, 15)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"


class ParameterError(RuntimeError):
    pass


def parameter_names():
    names = [name for name, _ in CONDITIONS] + ["mim_sigma_pct"]
    names += [f"unit_{unit}_ff" for unit in range(UNITS)]
    names += [f"c_{i}_{j}_ff" for i in range(len(MODEL_NETS)) for j in range(len(MODEL_NETS))]
    names += ["split_on_ff"]
    names += ["share_completion", "inject_q0_fc", "inject_q1_fc_per_v"]
    names += [f"trim_flip_{code}_mv" for code in sorted(TRIM_CODES)]
    names += [f"calh_flip_{code}_mv" for code in CALH_CODES]
    names += ["cmp_noise_mv", "cmp_input_ff"]
    return names


# Parameter file

def write_file(path, corner, entries):
    """Write (name, value, run) entries in the order of parameter_names()."""
    entries = list(entries)
    names = [entry[0] for entry in entries]
    expected = parameter_names()
    if names != expected:
        missing = [name for name in expected if name not in names]
        raise ParameterError(f"parameter list differs from the model's: missing {missing[:5]}"
                             if missing else "parameter list is not in the model's order")
    lines = [f"# ALKIR model parameters at corner {corner}, written by model/parameters.py",
             "# name value run"]
    for name, value, run in entries:
        value = float(value)
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}")
        if not run or re.search(r"\s", str(run)):
            raise ParameterError(f"{name}: run {run!r} is not one token")
        lines.append(f"{name} {value:.9e} {run}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def _read_file(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or not re.fullmatch(NUMBER, fields[1]):
            raise ParameterError(f"{path}:{number}: unparsed line {line!r}")
        if fields[0] in entries:
            raise ParameterError(f"{path}:{number}: {fields[0]} given twice")
        entries[fields[0]] = (float(fields[1]), fields[2])
    if list(entries) != parameter_names():
        missing = [name for name in parameter_names() if name not in entries]
        raise ParameterError(f"{path}: missing {missing[:5]}" if missing
                             else f"{path}: names differ from the model's or are out of order")
    return entries


def read_parameters(path):
    """Return {name: value}; raises on a missing, extra or garbled line."""
    return {name: value for name, (value, _) in _read_file(path).items()}


def read_runs(path):
    """Return {name: run} of a parameter file, checked as read_parameters checks it."""
    return {name: run for name, (_, run) in _read_file(path).items()}


# Kit mismatch of one MIM unit

def _statements(text):
    """SPICE statements with continuation lines joined and comments removed."""
    statements = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _assignments(text):
    """name = expression pairs of a statement's tail, names in lower case."""
    pieces = re.split(r"([A-Za-z_]\w*)\s*=(?!=)", text)
    pairs = {}
    for name, expression in zip(pieces[1::2], pieces[2::2]):
        pairs[name.lower()] = expression.replace("{", "").replace("}", "").replace("'", "").strip()
    return pairs


def spice_parameters(text):
    """Every .param of a SPICE file, {name: expression}."""
    found = {}
    for statement in _statements(text):
        if statement.lower().startswith(".param"):
            found.update(_assignments(statement[len(".param"):]))
    return found


def evaluate(expression, values, one_sigma=False, depth=0):
    """Value of a kit expression; AGAUSS and GAUSS give their mean, or mean plus one sigma."""
    if depth > 20:
        raise ParameterError(f"parameters nest too deep at {expression!r}")
    try:
        tree = ast.parse(expression.lower().replace("^", "**"), mode="eval")
    except SyntaxError:
        raise ParameterError(f"unparsed kit expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise ParameterError(f"the kit does not define {node.id}")
            bound = values[node.id]
            return bound if isinstance(bound, float) else evaluate(bound, values, one_sigma, depth + 1)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [value(argument) for argument in node.args]
            if node.func.id == "sqrt" and len(arguments) == 1:
                return math.sqrt(arguments[0])
            if node.func.id == "agauss" and len(arguments) == 3:
                return arguments[0] + (arguments[1] / arguments[2] if one_sigma else 0.0)
            if node.func.id == "gauss" and len(arguments) == 3:
                return arguments[0] * (1.0 + (arguments[1] / arguments[2] if one_sigma else 0.0))
        raise ParameterError(f"unsupported term in kit expression {expression!r}")

    return value(tree)


def header_settings(text):
    """Switches and factors that a corner header sets, and its capacitor corner file."""
    settings = {name: float(expression) for name, expression in spice_parameters(text).items()
                if re.fullmatch(NUMBER, expression)}
    match = re.search(r"parameters_cap_(\w+)\.spice", text)
    if not match:
        raise ParameterError("the header includes no parameters_cap file")
    return settings, match.group(1)


def mim_sigma_pct(width, length, settings, cap="nom", pdk_root=None, kit="sky130A"):
    """Relative sigma (%) of one cap_mim_m3_1 of width x length um, and the file of its parameter.

    The kit's own expression for the capacitance is evaluated with the mismatch
    switch on, at its mean and one sigma up, so the area law is the kit's.
    """
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    folder = pdk_root / kit / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise ParameterError(f"no kit models in {folder}")
    files = {"global": folder / "models_global.spice",
             "corner": folder / f"parameters_cap_{cap}.spice",
             "capacitors": folder / "models_capacitors.spice"}
    for path in files.values():
        if not path.is_file():
            raise ParameterError(f"kit file {path} is missing")
    global_parameters = spice_parameters(files["global"].read_text())
    if "sw_mm_cmim" not in global_parameters:
        raise ParameterError(f"{files['global']} does not define sw_mm_cmim")

    # read the unit's defaults and parameters
    cell = re.search(rf"(?ims)^\.subckt\s+{MIM_CELL}\b(.*?)^\.ends", files["capacitors"].read_text())
    if not cell:
        raise ParameterError(f"{files['capacitors']} has no {MIM_CELL}")
    statements = _statements(".subckt" + cell.group(1))
    local = _assignments(statements[0])
    for statement in statements[1:]:
        if statement.lower().startswith(".param"):
            local.update(_assignments(statement[len(".param"):]))
    if "carea" not in local or "sw_mm_cmim" not in local["carea"].lower():
        raise ParameterError(f"{MIM_CELL} has no area term with sw_mm_cmim")
    if "mismatch_factor" not in {name.lower() for name in settings}:
        raise ParameterError("the corner sets no mismatch_factor")

    values = {}
    values.update(global_parameters)
    values.update(spice_parameters(files["corner"].read_text()))
    values.update(local)
    values.update({name.lower(): float(value) for name, value in settings.items()})
    values.update({"w": float(width), "l": float(length), "mult": 1.0, "mc_mm_switch": 1.0})
    mean = evaluate(values["carea"], values)
    high = evaluate(values["carea"], values, one_sigma=True)
    if not mean > 0:
        raise ParameterError(f"{MIM_CELL} of {width} x {length} um has no capacitance")
    return 100.0 * (high / mean - 1.0), files["global"]


# Capacitance matrices from AC source currents

def matrix_control(sources, output, frequency=MATRIX_FREQUENCY):
    """Control lines that drive each source in turn and write every source's imaginary current.

    Each plot is destroyed once read, because 34 plots of the whole core take
    4 GB and twice the CPU time.
    """
    names = " ".join(sources)
    return f"""set sources = ( {names} )
echo nets $sources > {output}
foreach drive $sources
  alter $drive acmag = 1
  ac lin 1 {frequency:g} {frequency:g}
  foreach sense $sources
    let current = imag(i($sense))
    echo "$drive $sense $&current" >> {output}
  end
  alter $drive acmag = 0
  destroy all
end
echo "end" >> {output}
"""


def read_currents(path, sources):
    """Imaginary source currents (A per V of drive) as an array [sense, drive]."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no source currents in {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    sources = [name.lower() for name in sources]
    if not lines or lines[0][0] != "nets" or [name.lower() for name in lines[0][1:]] != sources:
        raise ParameterError(f"{path}: the first line does not list the sources in order")
    if lines[-1] != ["end"]:
        raise ParameterError(f"{path}: the file stops before its end line")
    index = {name: number for number, name in enumerate(sources)}
    currents = np.full((len(sources), len(sources)), np.nan)
    for number, fields in enumerate(lines[1:-1], start=2):
        if len(fields) != 3 or fields[0].lower() not in index or fields[1].lower() not in index \
                or not re.fullmatch(NUMBER, fields[2]):
            raise ParameterError(f"{path}:{number}: unparsed line")
        drive, sense = index[fields[0].lower()], index[fields[1].lower()]
        if not np.isnan(currents[sense, drive]):
            raise ParameterError(f"{path}:{number}: {fields[0]} to {fields[1]} given twice")
        currents[sense, drive] = float(fields[2])
    if np.isnan(currents).any():
        raise ParameterError(f"{path}: {int(np.isnan(currents).sum())} currents are missing")
    return currents


def maxwell_matrix(currents, frequency=MATRIX_FREQUENCY):
    """Maxwell capacitance matrix in fF from imaginary source currents [sense, drive].

    A source's current flows into its positive node, so the driven net's own
    source carries -j omega C_total and every other source +j omega C_coupling.
    """
    matrix = -np.asarray(currents, dtype=float) * 1e15 / (2.0 * math.pi * frequency)
    try:
        return charge_share.check_matrix(matrix, size=matrix.shape[0])
    except charge_share.ChargeError as error:
        raise ParameterError(str(error)) from None


def unit_values(matrix, counts):
    """Capacitance of each of the 128 units (fF) from the array's 58-net matrix.

    counts maps (top, bottom) port pairs to the number of units between them.
    """
    nets = charge_share.NETS
    values = []
    for name, pieces in zip(charge_share.SUBBANKS, charge_share.PIECES):
        top = nets.index(f"TOP_{name}")
        for piece, size in enumerate(PIECE_UNITS[pieces], start=1):
            bottom = f"BOT_{name}{piece}"
            drawn = counts.get((f"TOP_{name}", bottom), 0)
            if drawn != size:
                raise ParameterError(f"{bottom} has {drawn} units under TOP_{name}, expected {size}")
            values += [-matrix[top, nets.index(bottom)] / size] * size
    drawn = counts.get(("H", "HREF"), 0)
    if drawn != HISTORY_UNITS:
        raise ParameterError(f"CH has {drawn} units, expected {HISTORY_UNITS}")
    values += [-matrix[nets.index("H"), nets.index("HREF")] / HISTORY_UNITS] * HISTORY_UNITS
    values = np.array(values)
    if np.any(values <= 0):
        raise ParameterError("a unit has no capacitance to its top plate")
    return values


def array_units(netlist_text):
    """Units of alkir_cdac_array by the pair of nets that they join, and their one drawn size.

    The ring of dummy units, with both plates on VSSA, is left out.
    """
    cells = noise_bench.parse_capacitors(netlist_text)
    array = cells.get("alkir_cdac_array")
    if not array:
        raise ParameterError("the netlist has no alkir_cdac_array with MIM units")
    counts, sizes = {}, set()
    for _, first, second, width, length, multiplier in array:
        if first.upper() == second.upper() == "VSSA":
            continue
        pair = tuple(sorted((first.upper(), second.upper()), key=lambda net: not net.startswith("TOP_")))
        if pair == ("HREF", "H"):
            pair = ("H", "HREF")
        counts[pair] = counts.get(pair, 0) + multiplier
        sizes.add((width, length))
    if sum(counts.values()) != UNITS:
        raise ParameterError(f"alkir_cdac_array holds {sum(counts.values())} units, expected {UNITS}")
    if len(sizes) != 1:
        raise ParameterError(f"alkir_cdac_array mixes unit sizes {sorted(sizes)}")
    return counts, sizes.pop()


def merged_total(matrix, nets):
    """Total capacitance of nets joined into one."""
    return float(np.asarray(matrix)[np.ix_(nets, nets)].sum())


def tap_spread(matrix):
    """Largest minus smallest total of the 24 tap nets, tap 16 joined with P2 and P1."""
    totals = [merged_total(matrix, [net]) for net in TAP_NETS[:-1]]
    totals.append(merged_total(matrix, [TAP_NETS[-1]] + PIECE_NETS))
    return max(totals) - min(totals)


def matrix_alpha(matrix, units):
    """Sampled units of the four converting tops over the total of those tops joined with CMP."""
    sampled = float(np.sum(np.asarray(units)[CONVERTING_UNITS]))
    return sampled / merged_total(matrix, CONVERTING_TOPS + [CMP_NET])


def injection_fit(points):
    """q0 and q1 of q = q0 + q1 x through two (x, q) points."""
    points = list(points)
    if len(points) != 2:
        raise ParameterError(f"the injection fit needs two points, got {len(points)}")
    (x_first, q_first), (x_second, q_second) = points
    if not all(math.isfinite(value) for value in (x_first, q_first, x_second, q_second)):
        raise ParameterError("an injection point is not finite")
    if abs(x_first - x_second) < 1e-3:
        raise ParameterError("the two injection points sit at the same level of H")
    slope = (q_first - q_second) / (x_first - x_second)
    return q_first - slope * x_first, slope


# Simulation runs

class Simulator:
    """One ngspice process at a time, with the CPU time of each."""

    def __init__(self, directory):
        self.directory = Path(directory).resolve()
        self.cpu = {}

    def run(self, name, text):
        deck = self.directory / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            output = noise_bench.run_ngspice(deck, self.directory / f"{name}.log")
        except noise_bench.MeasurementError as error:
            raise ParameterError(str(error)) from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds
        print(f"{name}: {seconds:.1f} s of CPU", flush=True)
        return output


def _includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def _with_includes(deck_path, header, netlist):
    """A bench deck with the header and netlist included under its title line, and
    $ROOT taken as the project's root as signoff takes it."""
    lines = Path(deck_path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise ParameterError(f"{deck_path} is empty")
    return "\n".join([lines[0], _includes(header, netlist)] + lines[1:]) + "\n"


def _values(text, names):
    try:
        return noise_bench.parse_values(text, names)
    except noise_bench.MeasurementError as error:
        raise ParameterError(str(error)) from None


def run_array(simulator, header, netlist):
    """Unit capacitances from the array's own 58-port matrix (array_taps method)."""
    deck = _with_includes(ROOT / "benches" / "array_taps.sp", header, netlist)
    simulator.run("array_matrix", deck)
    try:
        matrix = array_taps_post.read_matrix(simulator.directory / array_taps_post.DATA_FILE)
        matrix = charge_share.check_matrix(matrix)
    except (array_taps_post.BenchError, charge_share.ChargeError) as error:
        raise ParameterError(f"array matrix: {error}") from None
    counts, size = array_units(Path(netlist).read_text())
    return unit_values(matrix, counts), size


def core_ports():
    text = (ROOT / "spice" / "alkir_core.sp").read_text()
    statement = next((s for s in _statements(text) if s.lower().startswith(".subckt alkir_core")), None)
    if statement is None:
        raise ParameterError("spice/alkir_core.sp has no alkir_core")
    return [word for word in statement.split()[2:] if "=" not in word]


def half_deck(header, netlist, output):
    """Whole core with every switch off and a VCM source on each model net of both halves."""
    fixed = {"VINP": "vinp", "VINN": "vinn", "VREFP": "vrefp", "VCM": "vcm", "VREFN": "vrefn",
             "CLKB": "clkb", "DEC": "dec", "VDDA": "vdda", "VSSA": "0", "SPLIT": "split"}
    ports = [fixed.get(port.upper(), "low") for port in core_ports()]
    if ports.count("vinp") != 1 or ports.count("vdda") != 1:
        raise ParameterError("alkir_core's ports are not the expected ones")
    nodes = {"P": [f"xcore.xhp.{net.lower()}" for net in MODEL_NETS[:-1]] + ["xcore.cmp_p"],
             "N": [f"xcore.xhn.{net.lower()}" for net in MODEL_NETS[:-1]] + ["xcore.cmp_n"]}
    sources = "\n".join(f"v{half.lower()}{index} {node} 0 dc {{vcm}} ac 0"
                        for half in ("P", "N") for index, node in enumerate(nodes[half]))
    drives = [f"vp{index}" for index in range(len(MODEL_NETS))]
    return f"""* ALKIR half capacitance matrix
{_includes(header, netlist)}.include {ROOT / "spice" / "alkir_half.sp"}
.include {ROOT / "spice" / "alkir_core.sp"}

* supplies and references, inputs at VCM, clock and every control input low
VDDA vdda 0 {{vdd}}
VREFP vrefp 0 {{vrefp}}
VCM vcm 0 {{vcm}}
VREFN vrefn 0 {{vrefn}}
VINP vinp 0 {{vcm}}
VINN vinn 0 {{vcm}}
VLOW low 0 0
VSPLIT split 0 0
VSPLITHIGH split_high 0 {{vdd}}
XCORE {" ".join(ports)} alkir_core

* model nets of half P (vp) and half N (vn) held at VCM
{sources}

.control
set num_threads=1
{matrix_control(drives, output)}{split_control(output)}.endc
.end
"""


def split_control(output):
    """Tap 16 and its pieces driven together, with the split switches open and then closed.

    The closed switches' channels add capacitance to the joined net that the
    matrix, taken with every switch open, lacks.
    """
    group = [f"vp{MODEL_NETS.index(net)}" for net in ("L16", "P2", "P1")]
    drive = "\n".join(f"alter {name} acmag = 1" for name in group)
    current = " + ".join(f"i({name})" for name in group)
    lines = [drive, "op", "let supply = v(split_high)", 'set supply_level = "$&supply"', "destroy all"]
    for state, level in (("open", "0"), ("closed", "$supply_level")):
        lines += [f"alter vsplit dc = {level}", "ac lin 1 1meg 1meg",
                  f"let group = -imag({current}) * 1e15 / (2 * pi * 1meg)",
                  f'echo "split_{state}_ff $&group" > split_{state}_{output}', "destroy all"]
    return "\n".join(lines) + "\n"


def read_split(directory, output):
    values = {}
    for state in ("open", "closed"):
        path = Path(directory) / f"split_{state}_{output}"
        fields = path.read_text().split() if path.is_file() else []
        if len(fields) != 2 or fields[0] != f"split_{state}_ff" or not re.fullmatch(NUMBER, fields[1]):
            raise ParameterError(f"no capacitance of tap 16 with the split switches {state} in {path}")
        values[state] = float(fields[1])
    extra = values["closed"] - values["open"]
    if not 0.0 <= extra < 0.1 * values["open"]:
        raise ParameterError(f"closing the split switches adds {extra:.3f} fF to tap 16")
    return extra


def run_half(simulator, header, netlist):
    output = "half_currents.txt"
    simulator.run("half_matrix", half_deck(header, netlist, output))
    drives = [f"vp{index}" for index in range(len(MODEL_NETS))]
    matrix = maxwell_matrix(read_currents(simulator.directory / output, drives))
    return matrix, read_split(simulator.directory, output)


SHARE_VALUES = ["share_min_pct", "share_injection_lsb", "hp_before", "hp_after", "hn_before", "hn_after"]

HISTORY_DECK = """* ALKIR history capacitor of the share testbench
{includes}
{subcircuit}

vdda vdda 0 {{vdd}}
vvcm vcm 0 {{vcm}}
vvrefp vrefp 0 {{vrefp}}
vvrefn vrefn 0 {{vrefn}}
vlow low 0 0
vhigh high 0 {{vdd}}
xdshare low gsh gshb vdda 0 alkir_driver

* share switches open and their dummies on, top held by its track switch
xp hp tp tp tp tp gsh gshb high vdda vcm vrefp vrefn 0 share_half
xn hn tn tn tn tn gsh gshb high vdda vcm vrefp vrefn 0 share_half
vhp hp 0 dc {level_p:.6f} ac 1
vtp tp 0 dc {level_p:.6f} ac 0
vhn hn 0 dc {level_n:.6f} ac 1
vtn tn 0 dc {level_n:.6f} ac 0

.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let c_p = -imag(i(vhp)) * 1e15 / (2 * pi * {frequency:g})
let c_n = -imag(i(vhn)) * 1e15 / (2 * pi * {frequency:g})
echo "history_p_ff = $&c_p"
echo "history_n_ff = $&c_n"
.endc
.end
"""


def run_share(simulator, header, netlist, vcm):
    """Share completion and the charge that opening share switches put on H.

    switch_share opens the share of a subbank whose taps and H sit at
    VCM + 0.225 V (half P) and VCM - 0.225 V (half N), so nothing is shared and
    H's step at the opening is the injected charge over H's own capacitance in
    that circuit. That capacitance is measured by AC at each level, and the
    charge (C_H times the step) at the two levels gives q0 and q1.
    """
    source = ROOT / "benches" / "switch_share.sp"
    text = simulator.run("switch_share", _with_includes(source, header, netlist))
    share = _values(text, SHARE_VALUES)
    subcircuit = re.search(r"(?ims)^\.subckt\s+share_half\b.*?^\.ends\s+share_half\b", source.read_text())
    if not subcircuit:
        raise ParameterError(f"{source} has no share_half")
    text = simulator.run("share_history", HISTORY_DECK.format(
        includes=_includes(header, netlist), subcircuit=subcircuit.group(0),
        level_p=share["hp_before"], level_n=share["hn_before"], frequency=MATRIX_FREQUENCY))
    history = _values(text, ["history_p_ff", "history_n_ff"])
    points = [(share[f"h{half}_before"] - vcm,
               history[f"history_{half}_ff"] * (share[f"h{half}_after"] - share[f"h{half}_before"]))
              for half in ("p", "n")]
    q0, q1 = injection_fit(points)
    completion = share["share_min_pct"] / 100.0
    if not 0.5 < completion < 1.01:
        raise ParameterError(f"share completion {completion} is out of range")
    print(f"share history capacitance {history['history_p_ff']:.1f} fF and "
          f"{history['history_n_ff']:.1f} fF, injection {share['share_injection_lsb']:.3f} LSB "
          f"at +0.45 V in switch_share", flush=True)
    return completion, q0, q1


# Flip points of the end codes and of the two zero codes with CALH high, on
# trim_range's circuit and by its bisection. Vectors of the const plot must be
# declared by trim_range before use, so the CALH flag rides in its 'done'. The trim is ratio-defined, so the
# model takes the steps between these ends as equal; trim_range itself holds
# every code to its span and steps.
TRIM_SEARCH = """
* flip points for the model
let const.index = 0
foreach trim_case {cases}
  let const.code = floor($trim_case / 2)
  let const.done = $trim_case - 2 * code
  let const.sign = floor(code / 16)
  let const.magnitude = code - 16 * sign
  let const.level_on = done * vsupply
  alter vcalh dc = $&level_on
  let const.level_on = sign * vsupply
  alter vt4 dc = $&level_on
  let const.level_on = floor(magnitude / 8) * vsupply
  alter vt3 dc = $&level_on
  let const.level_on = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsupply
  alter vt2 dc = $&level_on
  let const.level_on = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsupply
  alter vt1 dc = $&level_on
  let const.level_on = (magnitude - 2 * floor(magnitude / 2)) * vsupply
  alter vt0 dc = $&level_on
  let const.lower = -100m
  let const.upper = 100m
  repeat 14
    let const.middle = (lower + upper) / 2
    let const.vin = middle / alpha
    let const.high = vcm_level + vin / 2
    let const.low = vcm_level - vin / 2
    alter @vbp[pulse] = [ $&vcm_level $&high $&t_delay 100p 100p $&t_width $&t_period ]
    alter @vbn[pulse] = [ $&vcm_level $&low $&t_delay 100p 100p $&t_width $&t_period ]
    tran 50p $&t_stop
    meas tran level find v(dec) at=$&t_read
    if level > vhalf
      let const.lower = middle
    else
      let const.upper = middle
    end
  end
  let const.found = (lower + upper) / 2
  if abs(found) > 0.99 * 100m
    echo "error: code $&code outside the search window"
  end
  let const.middle = 1e3 * found
  if done > 0
    echo "calh_flip $&code $&middle"
  else
    echo "trim_flip $&code $&middle"
  end
end
"""


def trim_deck(header, netlist):
    """trim_range.sp's circuit and alpha step, with the end codes' search in place of its sweep."""
    text = _with_includes(ROOT / "benches" / "trim_range.sp", header, netlist)
    marker = "* offset at every code by bisection"
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith(marker)]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not starts or not ends or starts[0] > ends[-1]:
        raise ParameterError("trim_range.sp has no offset sweep in its control section")
    cases = [2 * code for code in TRIM_CODES] + [2 * code + 1 for code in CALH_CODES]
    block = TRIM_SEARCH.format(cases=" ".join(str(case) for case in cases))
    return "\n".join(lines[:starts[0]] + block.splitlines() + lines[ends[-1]:]) + "\n"


def flips(text, label, codes):
    """{code: flip in mV} from 'label code value' lines, every code exactly once."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != label:
            continue
        if len(fields) != 3 or not re.fullmatch(NUMBER, fields[1]) or not re.fullmatch(NUMBER, fields[2]):
            raise ParameterError(f"unparsed line {line!r}")
        code = int(round(float(fields[1])))
        if code in found:
            raise ParameterError(f"{label} of code {code} printed twice")
        found[code] = float(fields[2])
    if sorted(found) != sorted(codes):
        raise ParameterError(f"{label} printed for codes {sorted(found)}, expected {sorted(codes)}")
    return found


def run_trim(simulator, header, netlist):
    """Flip points of DEC in mV, with DEC = 1 when v(CMP_P) - v(CMP_N) < flip.

    The differential is the part that the input puts on CMP (alpha times the
    bottom-plate step), so the trim's own step is what moves the flip.
    trim_range moves its input up when DEC is high, which is this rule, and it
    agrees with the architecture (a bit is 1 when CMP_P is below CMP_N)
    because the flip at code 16 is near zero. A comparator of the other
    polarity drives the search to its window edge, and the deck then prints an
    error.
    """
    text = simulator.run("trim_range", trim_deck(header, netlist))
    return flips(text, "trim_flip", TRIM_CODES), flips(text, "calh_flip", CALH_CODES)


def run_noise(simulator, header, netlist):
    """Comparator noise and input capacitance with noise.py's decks and integration."""
    timing = noise_bench.TIMING_DECK.format(
        header=header, netlist=netlist, supplies=noise_bench.SUPPLIES, device=noise_bench.DEVICE,
        capacitors="", capacitor_prints="")
    values = _values(simulator.run("noise_timing", timing), ["cin_f", "t_int_s", "vx_trip_v"])
    spectrum = simulator.directory / "noise_spectrum.txt"
    deck = noise_bench.NOISE_DECK.format(
        header=header, netlist=netlist, supplies=noise_bench.SUPPLIES, device=noise_bench.DEVICE,
        hold=0.5 * values["vx_trip_v"], start=noise_bench.FREQUENCY_START,
        stop=noise_bench.FREQUENCY_STOP, spectrum=spectrum)
    _values(simulator.run("noise_comparator", deck), ["noise_done"])
    try:
        frequency, density = noise_bench.read_spectrum(spectrum)
        comparator = noise_bench.integrated_noise(frequency, density, values["t_int_s"])
    except noise_bench.MeasurementError as error:
        raise ParameterError(str(error)) from None
    return comparator * 1e3, values["cin_f"] * 1e15


def check_conditions(conditions, header_text):
    """Each condition must agree with the header that the decks include."""
    missing = [name for name in list(ENVIRONMENT) + ["corner"] if name not in conditions]
    if missing:
        raise ParameterError(f"conditions lack {missing}")
    declared = {name: float(value) for name, value in spice_parameters(header_text).items()
                if re.fullmatch(NUMBER, value)}
    temperature = re.search(rf"(?im)^\.temp\s+({NUMBER})", header_text)
    if temperature:
        declared["temp"] = float(temperature.group(1))
    for name in ENVIRONMENT:
        value = float(conditions[name])
        if name in declared and not math.isclose(declared[name], value, rel_tol=1e-6, abs_tol=1e-9):
            raise ParameterError(f"{name} is {value} but the header sets {declared[name]}")


def write_parameters(directory, header, netlist, conditions):
    """Run the block simulations in directory and write its model_parameters.txt."""
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ParameterError(f"no file {path}")
    header_text = header.read_text()
    check_conditions(conditions, header_text)
    corner = str(conditions["corner"])
    print(f"model parameters at {corner}, {float(conditions['temp']):g} C", flush=True)
    simulator = Simulator(directory)
    entries = [(name, float(conditions[key]), "corner") for name, key in CONDITIONS]

    # measure the units and their kit mismatch
    units, (width, length) = run_array(simulator, header, netlist)
    settings, cap = header_settings(header_text)
    sigma, source = mim_sigma_pct(width, length, settings, cap)
    entries.append(("mim_sigma_pct", sigma, f"kit:{source}"))
    entries += [(f"unit_{unit}_ff", value, "array_matrix") for unit, value in enumerate(units)]
    print(f"units: {units.min():.3f} to {units.max():.3f} fF, sigma {sigma:.4f} % "
          f"for {width} x {length} um", flush=True)

    # measure the half matrix on the core
    matrix, split_on = run_half(simulator, header, netlist)
    entries += [(f"c_{i}_{j}_ff", matrix[i, j], "half_matrix")
                for i in range(len(MODEL_NETS)) for j in range(len(MODEL_NETS))]
    entries.append(("split_on_ff", split_on, "half_matrix"))
    spread, alpha = tap_spread(matrix), matrix_alpha(matrix, units)
    print(f"half matrix: split switches add {split_on:.3f} fF to tap 16, tap nets "
          f"{spread:.3f} fF apart with every switch open, alpha {alpha:.4f}", flush=True)

    # measure the share switches
    completion, q0, q1 = run_share(simulator, header, netlist, float(conditions["vcm"]))
    entries += [("share_completion", completion, "switch_share"),
                ("inject_q0_fc", q0, "switch_share"), ("inject_q1_fc_per_v", q1, "switch_share")]

    # find the comparator's flips and noise
    low, high = run_trim(simulator, header, netlist)
    entries += [(f"trim_flip_{code}_mv", low[code], "trim_range") for code in sorted(TRIM_CODES)]
    entries += [(f"calh_flip_{code}_mv", high[code], "trim_range") for code in CALH_CODES]
    noise_mv, input_ff = run_noise(simulator, header, netlist)
    entries += [("cmp_noise_mv", noise_mv, "noise"), ("cmp_input_ff", input_ff, "noise")]

    path = write_file(directory / FILE_NAME, corner, entries)
    total = sum(simulator.cpu.values())
    print(f"block simulations: {total:.1f} s of CPU")
    print(f"wrote {path}", flush=True)
    return path


def conditions_from_environment():
    conditions = {}
    for name, variable in list(ENVIRONMENT.items()) + [("corner", "SIGNOFF_CORNER")]:
        value = os.environ.get(variable)
        if value is None or not value.strip():
            raise ParameterError(f"{variable} is not set")
        if name != "corner":
            if not re.fullmatch(NUMBER, value.strip()):
                raise ParameterError(f"{variable} is {value!r}, not a number")
            value = float(value)
        conditions[name] = value
    return conditions


def main():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise ParameterError(f"{variable} is not set")
    path = write_parameters(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                            os.environ["SIGNOFF_NETLIST"], conditions_from_environment())
    for name, value in read_parameters(path).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParameterError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        sys.exit(1)
