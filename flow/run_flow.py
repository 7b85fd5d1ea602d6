#!/usr/bin/env python3
"""ALKIR sequencer flow run"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.process_cpu import own_cpu  # noqa: E402

CONFIG = "flow/config.mk"
WORK_HOME = "build/flow"
DESIGN = "alkir_sequencer"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

TIME_SCALES = {"ps": 1e-3, "ns": 1.0}
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
SECTION_LINE = re.compile(r"^==== (\S+) (setup|hold)\s*$", re.M)


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def time_scale(text):
    match = re.search(r"^time unit (\S+)\s*$", text, re.M)
    if not match or match.group(1) not in TIME_SCALES:
        raise ReportError("corner report gives no time unit in ps or ns")
    return TIME_SCALES[match.group(1)]


def worst_slack(body, corner):
    slacks = SLACK_LINE.findall(body)
    if not slacks:
        raise ReportError(f"no path reported at corner {corner}")

    # Reject any slack line that the pattern did not read
    if len(slacks) != body.count(" slack ("):
        raise ReportError(f"unreadable slack line at corner {corner}")

    # Check that every path was timed at this corner
    path_corners = re.findall(r"^Corner: (\S+)", body, re.M)
    if len(path_corners) != len(slacks) or set(path_corners) != {corner}:
        raise ReportError(f"paths of another corner in the section of {corner}")

    values = []
    for text, verdict in slacks:
        value = float(text)
        if value != 0 and (value < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"slack {text} marked {verdict} at corner {corner}")
        values.append(value)
    return min(values)


def parse_corner_slacks(text, corners=CORNERS):
    scale = time_scale(text)
    pieces = SECTION_LINE.split(text)
    slacks = {}
    for corner, check, body in zip(pieces[1::3], pieces[2::3], pieces[3::3]):
        if (corner, check) in slacks:
            raise ReportError(f"two {check} sections for corner {corner}")
        slacks[(corner, check)] = worst_slack(body, corner) * scale

    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ReportError(f"no {check} section for corner {corner}")
    return slacks


def parse_stock_setup(text, scale):
    values = re.findall(r"^worst slack max (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ReportError("final report has no single worst setup slack")
    try:
        return float(values[0]) * scale
    except ValueError:
        raise ReportError(f"unreadable worst setup slack {values[0]}") from None


def parse_route_violations(drc_text, route_log):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("route log gives no violation count")
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if markers != int(counts[-1]):
        raise ReportError(f"DRC report lists {markers} violations, route log says {counts[-1]}")
    return markers


def collect_figures(reports_dir, logs_dir, results_dir):
    reports_dir, logs_dir, results_dir = Path(reports_dir), Path(logs_dir), Path(results_dir)
    if not (results_dir / "6_final.odb").is_file():
        raise ReportError(f"missing {results_dir / '6_final.odb'}")

    corner_text = read_report(reports_dir / "6_finish_corners.rpt")
    slacks = parse_corner_slacks(corner_text)

    # Cross-check the corner report with the flow's own worst setup slack
    stock_setup = parse_stock_setup(read_report(reports_dir / "6_finish.rpt"), time_scale(corner_text))
    corner_setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    if abs(stock_setup - corner_setup) > 0.01:
        raise ReportError(f"worst setup slack {corner_setup:.4f} ns by corner, "
                          f"{stock_setup:.4f} ns in the final report")

    violations = parse_route_violations(read_report(reports_dir / "5_route_drc.rpt"),
                                        read_report(logs_dir / "5_2_route.log"))

    figures = {"route_violations": violations}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[(corner, "setup")]
        figures[f"hold_slack_{corner}_ns"] = slacks[(corner, "hold")]
    return figures


def run_stages(log_path):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK_HOME}"]

    with open(log_path, "w") as log:
        for stage in STAGES:
            print(f"flow: {stage} ...", flush=True)
            start = time.monotonic()
            result = subprocess.run(command + [stage], cwd=ROOT, stdout=log,
                                    stderr=subprocess.STDOUT)
            if result.returncode != 0:
                return stage
            print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)
    return None


def main():
    os.chdir(ROOT)
    start = time.monotonic()

    # Start from an empty folder so that every report is from this run
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    Path(WORK_HOME).mkdir(parents=True)
    log_path = Path(WORK_HOME) / "flow.log"

    try:
        failed = run_stages(log_path)
        if failed:
            print(f"flow: {failed} failed, last lines of {log_path}:", file=sys.stderr)
            print("".join(log_path.read_text(errors="replace").splitlines(True)[-30:]),
                  file=sys.stderr)
            return 1

        print("flow: reading the final reports", flush=True)
        base = f"{PLATFORM}/{DESIGN}/base"
        figures = collect_figures(f"{WORK_HOME}/reports/{base}", f"{WORK_HOME}/logs/{base}",
                                  f"{WORK_HOME}/results/{base}")
    except (ReportError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)
    print(f"bench_cpu_s = {own_cpu():.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
