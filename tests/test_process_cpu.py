"""Tests of the process CPU reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.process_cpu import ProcessError, simulator_cpu, stat_fields  # noqa: E402


def stat_line(pid, name, parent, user, system):
    # Fields after the name: state, ppid, pgrp, session, tty, tpgid, flags,
    # minflt, cminflt, majflt, cmajflt, utime, stime, ...
    return (f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194560 100 0 0 0 "
            f"{user} {system} 0 0 20 0 1 0 100 1000000 500")


def test_fields_of_a_name_with_spaces_and_parentheses():
    name, parent, ticks = stat_fields(stat_line(7, "ng (x) spice", 3, 120, 30))
    assert (name, parent, ticks) == ("ng (x) spice", 3, 150)


def test_walks_up_to_ngspice_and_adds_user_and_system():
    table = {30: stat_line(30, "python3", 20, 5, 1),
             20: stat_line(20, "sh", 10, 0, 0),
             10: stat_line(10, "ngspice", 1, 250, 50)}
    assert simulator_cpu(30, table.__getitem__, 100) == pytest.approx(3.0)


def test_user_and_system_in_either_order():
    for user, system in ((250, 50), (50, 250)):
        table = {10: stat_line(10, "ngspice", 1, user, system)}
        assert simulator_cpu(10, table.__getitem__, 100) == pytest.approx(3.0)


def test_no_ngspice_above_fails():
    table = {30: stat_line(30, "python3", 20, 5, 1), 20: stat_line(20, "bash", 1, 0, 0)}
    with pytest.raises(ProcessError):
        simulator_cpu(30, table.__getitem__, 100)


def test_garbled_line_fails():
    with pytest.raises(ProcessError):
        stat_fields("12 ngspice S 1")
    with pytest.raises(ProcessError):
        stat_fields("12 (ngspice) S 1 2 3")


def test_ngspice_run_reads_its_own_cpu(tmp_path):
    import re
    import resource
    import subprocess

    script = Path(__file__).resolve().parent.parent / "tools" / "process_cpu.py"
    deck = tmp_path / "busy.sp"
    deck.write_text("busy deck\nR1 1 0 1k\nV1 1 0 sin(0 1 1meg)\n.tran 1n 200u\n"
                    f".control\nset num_threads=1\nrun\nshell python3 {script}\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    found = re.findall(r"^ngspice_cpu_s = (\S+)$", result.stdout, re.M)
    assert len(found) == 1
    # The printer itself and ngspice's exit come after the reading
    assert 0.6 * measured <= float(found[0]) <= 1.05 * measured + 0.02


def test_command_bench_prints_its_cpu_and_keeps_its_status():
    import re
    import subprocess

    script = Path(__file__).resolve().parent.parent / "tools" / "process_cpu.py"
    busy = ("import sys, time\nstart = time.process_time()\n"
            "while time.process_time() - start < 0.4:\n    pass\nsys.exit(3)\n")
    result = subprocess.run([sys.executable, str(script), "--", sys.executable, "-c", busy],
                            capture_output=True, text=True)
    assert result.returncode == 3
    found = re.findall(r"^bench_cpu_s = (\S+)$", result.stdout, re.M)
    assert len(found) == 1
    assert 0.35 <= float(found[0]) <= 0.75


def test_command_bench_usage_and_missing_command():
    import subprocess

    script = Path(__file__).resolve().parent.parent / "tools" / "process_cpu.py"
    assert subprocess.run([sys.executable, str(script), "make"], capture_output=True).returncode == 2
    result = subprocess.run([sys.executable, str(script), "--", "no-such-command-here"],
                            capture_output=True, text=True)
    assert result.returncode == 127 and "bench_cpu_s" not in result.stdout
