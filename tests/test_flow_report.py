"""Flow report parsing"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
sys.modules["run_flow"] = run_flow
spec.loader.exec_module(run_flow)

ReportError = run_flow.ReportError


def path_text(corner, slack, group="clk"):
    verdict = "VIOLATED" if slack.startswith("-") else "MET"
    return f"""Startpoint: rise_any[45]$_DFF_PN1_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: park[22] (output port clocked by clk)
Path Group: {group}
Path Type: max
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   6.2500    6.2500   clock clk (fall edge)
-------------------------------------------------------------
             4.0500   data required time
            -3.2735   data arrival time
-------------------------------------------------------------
{slack:>19}   slack ({verdict})

"""


def corner_report(slacks, unit="ns"):
    """slacks maps (corner, check) to a list of slack strings, one path each."""
    text = f"time unit {unit}\n"
    for (corner, check), values in slacks.items():
        text += f"\n==== {corner} {check}\n"
        text += "".join(path_text(corner, value) for value in values)
    return text


def full_slacks():
    return {("slow", "setup"): ["0.7765"], ("slow", "hold"): ["0.6567"],
            ("fast", "setup"): ["2.3292"], ("fast", "hold"): ["0.1718"]}


def test_known_answer():
    print("checking the four slacks of a clean report")
    slacks = run_flow.parse_corner_slacks(corner_report(full_slacks()))
    assert slacks[("slow", "setup")] == pytest.approx(0.7765)
    assert slacks[("slow", "hold")] == pytest.approx(0.6567)
    assert slacks[("fast", "setup")] == pytest.approx(2.3292)
    assert slacks[("fast", "hold")] == pytest.approx(0.1718)


def test_negative_slack_stays_negative():
    print("checking a violated setup slack")
    text = corner_report(full_slacks() | {("slow", "setup"): ["-0.1234"]})
    assert run_flow.parse_corner_slacks(text)[("slow", "setup")] == pytest.approx(-0.1234)


def test_picoseconds_are_scaled():
    print("checking a report in ps")
    slacks = {key: [f"{float(value) * 1000:.1f}" for value in values]
              for key, values in full_slacks().items()}
    slacks[("fast", "hold")] = ["-123.4"]
    parsed = run_flow.parse_corner_slacks(corner_report(slacks, unit="ps"))
    assert parsed[("slow", "setup")] == pytest.approx(0.7765)
    assert parsed[("fast", "hold")] == pytest.approx(-0.1234)


@pytest.mark.parametrize("values", [["0.9000", "-0.0500", "3.2000"], ["3.2000", "-0.0500", "0.9000"]])
def test_worst_of_unequal_paths(values):
    print(f"checking the worst of {values}")
    text = corner_report(full_slacks() | {("fast", "setup"): values})
    assert run_flow.parse_corner_slacks(text)[("fast", "setup")] == pytest.approx(-0.05)


@pytest.mark.parametrize("values", [["0.4000", "0.2000"], ["0.2000", "0.4000"]])
def test_worst_of_positive_paths(values):
    print(f"checking the worst of {values}")
    text = corner_report(full_slacks() | {("slow", "hold"): values})
    assert run_flow.parse_corner_slacks(text)[("slow", "hold")] == pytest.approx(0.2)


def test_missing_unit_fails():
    print("checking a report without a time unit")
    text = corner_report(full_slacks()).replace("time unit ns\n", "")
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(text)


def test_unknown_unit_fails():
    print("checking a report in an unknown unit")
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(corner_report(full_slacks(), unit="us"))


def test_missing_section_fails():
    print("checking a report without the fast hold section")
    slacks = full_slacks()
    del slacks[("fast", "hold")]
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(corner_report(slacks))


def test_empty_section_fails():
    print("checking a section with no path")
    text = corner_report(full_slacks() | {("slow", "setup"): []})
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(text)


def test_garbled_slack_fails():
    print("checking an unreadable slack line")
    text = corner_report(full_slacks()).replace("0.7765   slack", "0.77x65   slack")
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(text)


def test_sign_against_verdict_fails():
    print("checking a negative slack marked as met")
    text = corner_report(full_slacks()).replace("0.1718   slack (MET)", "-0.1718   slack (MET)")
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(text)


def test_path_of_other_corner_fails():
    print("checking a fast path in the slow section")
    text = corner_report(full_slacks())
    slow_section = text.index("==== slow setup")
    text = text[:slow_section] + text[slow_section:].replace("Corner: slow", "Corner: fast", 1)
    with pytest.raises(ReportError):
        run_flow.parse_corner_slacks(text)


def test_stock_setup():
    print("checking the final report's worst setup slack")
    text = "finish report_worst_slack\n-----\nworst slack max -0.12\n"
    assert run_flow.parse_stock_setup(text, 1.0) == pytest.approx(-0.12)
    assert run_flow.parse_stock_setup(text, 1e-3) == pytest.approx(-0.00012)
    with pytest.raises(ReportError):
        run_flow.parse_stock_setup("worst slack max n/a\n", 1.0)
    with pytest.raises(ReportError):
        run_flow.parse_stock_setup("tns max 0.00\n", 1.0)


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 36.
Viol/Layer        met1   met2
Short               29      1
[INFO DRT-0195] Start 4th guides tiles iteration.
[INFO DRT-0199]   Number of violations = {count}.
"""

DRC_MARKER = """violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def test_route_violations():
    print("checking the route violation count")
    assert run_flow.parse_route_violations("", ROUTE_LOG.format(count=0)) == 0
    assert run_flow.parse_route_violations(DRC_MARKER * 2, ROUTE_LOG.format(count=2)) == 2


def test_route_count_disagreement_fails():
    print("checking a DRC report that disagrees with the route log")
    with pytest.raises(ReportError):
        run_flow.parse_route_violations("", ROUTE_LOG.format(count=3))
    with pytest.raises(ReportError):
        run_flow.parse_route_violations(DRC_MARKER, "detailed_route finished\n")


def test_missing_report_fails(tmp_path):
    print("checking a missing report")
    with pytest.raises(ReportError):
        run_flow.read_report(tmp_path / "6_finish_corners.rpt")


def write_run(folder, corners_text, stock_setup="0.78"):
    for name in ("reports", "logs", "results"):
        (folder / name).mkdir()
    (folder / "results" / "6_final.odb").write_bytes(b"odb")
    (folder / "reports" / "6_finish_corners.rpt").write_text(corners_text)
    (folder / "reports" / "6_finish.rpt").write_text(f"worst slack max {stock_setup}\n")
    (folder / "reports" / "5_route_drc.rpt").write_text("")
    (folder / "logs" / "5_2_route.log").write_text(ROUTE_LOG.format(count=0))
    return folder / "reports", folder / "logs", folder / "results"


def test_collect_figures(tmp_path):
    print("checking the five figures of a whole run")
    figures = run_flow.collect_figures(*write_run(tmp_path, corner_report(full_slacks())))
    assert figures == {"route_violations": 0,
                       "setup_slack_slow_ns": pytest.approx(0.7765),
                       "hold_slack_slow_ns": pytest.approx(0.6567),
                       "setup_slack_fast_ns": pytest.approx(2.3292),
                       "hold_slack_fast_ns": pytest.approx(0.1718)}


def test_collect_disagreeing_setup_fails(tmp_path):
    print("checking a corner report that disagrees with the final report")
    folders = write_run(tmp_path, corner_report(full_slacks()), stock_setup="0.45")
    with pytest.raises(ReportError):
        run_flow.collect_figures(*folders)


def test_collect_without_layout_fails(tmp_path):
    print("checking a run that left no final database")
    folders = write_run(tmp_path, corner_report(full_slacks()))
    (tmp_path / "results" / "6_final.odb").unlink()
    with pytest.raises(ReportError):
        run_flow.collect_figures(*folders)
