#!/usr/bin/env python3
"""Process CPU of the sign-off runs"""

import re
import sys
from pathlib import Path

# A command bench prints its own CPU with its children's into command.log, a
# deck the CPU of its ngspice process into run.log. A bench that prints both
# figures is taken by the first.
LOGS = ("run.log", "command.log")
NAMES = ("bench_cpu_s", "ngspice_cpu_s")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(RuntimeError):
    pass


def run_cpu(text):
    """CPU seconds that one run log prints, or None when it prints none."""
    for name in NAMES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if found:
            if not re.fullmatch(NUMBER, found[-1]) or float(found[-1]) < 0:
                raise TableError(f"garbled {name} value {found[-1]!r}")
            return float(found[-1])
    return None


def run_key(path, top):
    """Configuration, planted fault, bench and corner of one run log."""
    parts = path.relative_to(top).parts
    if "spec" not in parts:
        raise TableError(f"{path} is not a bench run")
    where = parts.index("spec")
    fault = parts[2] if len(parts) > 3 and parts[1] == "faults" else ""
    if len(parts) < where + 4:
        raise TableError(f"{path} names no bench and corner")
    # Mismatch samples of one corner add up in one row
    corner = re.sub(r"_sample_\d+$", "", parts[where + 2])
    return parts[0], fault, parts[where + 1], corner


def collect(top):
    top = Path(top)
    logs = sorted(log for name in LOGS for log in top.glob(f"*/**/spec/*/**/{name}"))
    if not logs:
        raise TableError(f"no bench run under {top}")
    rows, missing = {}, []
    for log in logs:
        key = run_key(log, top)
        seconds = run_cpu(log.read_text(errors="replace"))
        if seconds is None:
            missing.append(str(log))
            continue
        runs, total = rows.get(key, (0, 0.0))
        rows[key] = (runs + 1, total + seconds)
    return rows, missing


def format_table(rows):
    lines = [f"{'configuration':<14} {'fault':<24} {'bench':<24} {'corner':<22} {'runs':>4} {'cpu_s':>9}"]
    for (config, fault, bench, corner), (runs, seconds) in sorted(rows.items()):
        lines.append(f"{config:<14} {fault or '-':<24} {bench:<24} {corner:<22} {runs:>4} {seconds:>9.1f}")
    total = sum(seconds for _, seconds in rows.values())
    lines.append(f"total process CPU of the bench runs: {total:.1f} s ({total / 60:.1f} min)")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py SIGNOFF_BUILD_DIR", file=sys.stderr)
        return 2
    try:
        rows, missing = collect(argv[1])
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(format_table(rows))
    for log in missing:
        print(f"cpu_table: no process CPU in {log}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
