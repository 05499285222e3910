#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu.py   CPU seconds of the ngspice run that calls it
# ----------------------------------------------------------------------------

# A deck calls this through its shell command at the end of its control
# section, then loads the raw file that it writes and echoes cpu_s. Printing
# here would not do, because ngspice does not flush its own output before a
# shell command, so the line could land inside one of the deck's records. The
# ngspice that runs the deck is the nearest ancestor of this process with that
# name; the shell that ngspice starts for the command stands in between.

import os
import sys
from pathlib import Path

SIMULATOR  = "ngspice"
MAX_LEVELS = 4
RAW_FILE   = "cpu_time.raw"


def read_stat(text):
    """Name, parent pid and user plus system clock ticks from one /proc/PID/stat line."""
    head, paren, tail = text.rpartition(")")
    if not paren or "(" not in head:
        raise ValueError(f"not a stat line: {text[:60]!r}")
    name = head.split("(", 1)[1]
    fields = tail.split()
    if len(fields) < 13:
        raise ValueError(f"stat line of {name} has {len(fields)} fields after its name")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise ValueError(f"stat line of {name} holds no numbers where expected") from None
    return name, parent, user + system


def simulator_seconds(pid, ticks_per_second, stat=None):
    """CPU seconds of the nearest ancestor of pid (or pid itself) named ngspice."""
    stat = stat or (lambda number: Path(f"/proc/{number}/stat").read_text())
    for _ in range(MAX_LEVELS):
        name, parent, ticks = read_stat(stat(pid))
        if name == SIMULATOR:
            return ticks / ticks_per_second
        if parent <= 1:
            break
        pid = parent
    raise ValueError(f"no {SIMULATOR} among the {MAX_LEVELS} nearest ancestors")


def raw_text(seconds):
    """ngspice ASCII raw file with the one real vector cpu_s."""
    return "\n".join(["Title: CPU time of this run", "Date: -", "Plotname: CPU time",
                      "Flags: real", "No. Variables: 1", "No. Points: 1", "Variables:",
                      "\t0\tcpu_s\ttime", "Values:", f" 0\t{seconds:.1f}", ""])


def main():
    try:
        seconds = simulator_seconds(os.getppid(), os.sysconf("SC_CLK_TCK"))
        Path(RAW_FILE).write_text(raw_text(seconds))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu.py: {error}")


if __name__ == "__main__":
    main()
