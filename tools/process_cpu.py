#!/usr/bin/env python3
"""Process CPU of a bench"""

import os
import resource
import subprocess
import sys

NAME = "ngspice"


class ProcessError(RuntimeError):
    pass


def stat_fields(text):
    """Name, parent and CPU ticks (user plus system) of one /proc/PID/stat line."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError) as error:
        raise ProcessError(f"garbled stat line {text[:80]!r}") from error


def simulator_cpu(start, read_stat, ticks):
    """CPU seconds of the nearest ancestor of process start that is ngspice."""
    pid = start
    while pid > 1:
        name, parent, used = stat_fields(read_stat(pid))
        if name.startswith(NAME):
            return used / ticks
        pid = parent
    raise ProcessError(f"no {NAME} process above process {start}")


def own_cpu():
    """CPU seconds of this process and of every child that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_proc(pid):
    with open(f"/proc/{pid}/stat") as handle:
        return handle.read()


def run_command(command):
    """Run a bench command, then print the CPU that it took; its status is returned."""
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        print(f"process_cpu: {error}", file=sys.stderr)
        return 127
    print(f"bench_cpu_s = {own_cpu():.1f}", flush=True)
    return status


def main(argv):
    # Run a command bench after --
    if len(argv) > 1:
        if argv[1] != "--" or len(argv) < 3:
            print("usage: process_cpu.py [-- COMMAND ...]", file=sys.stderr)
            return 2
        return run_command(argv[2:])

    # Called from an ngspice control section, which prints what this prints
    try:
        seconds = simulator_cpu(os.getppid(), read_proc, os.sysconf("SC_CLK_TCK"))
    except (OSError, ProcessError) as error:
        print(f"process_cpu: {error}", file=sys.stderr)
        return 1
    print(f"ngspice_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
