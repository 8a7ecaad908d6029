"""CPU time of the calling ngspice run."""

import os
import resource
import sys
from pathlib import Path

# A deck calls this through `shell`, which puts one or two shells between it and ngspice.
DEPTH = 6


def parse_stat(text):
    """Command name, parent id and CPU ticks (user plus system) of one /proc/PID/stat line."""
    if "(" not in text or ")" not in text:
        raise ValueError(f"not a stat line: {text[:60]!r}")
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # Fields 4, 14 and 15 of stat, counted from the pid as field 1.
    try:
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (IndexError, ValueError):
        raise ValueError(f"stat line of {name} is short or not numeric") from None


def ancestor_cpu(name, read, pid, depth=DEPTH):
    """CPU ticks of the nearest ancestor called name, reading stat lines through read(pid)."""
    for _ in range(depth):
        found, parent, ticks = parse_stat(read(pid))
        if found == name:
            return ticks
        if parent <= 1:
            break
        pid = parent
    raise LookupError(f"no {name} among the {depth} nearest ancestors")


def process_seconds():
    """CPU time of this process and of every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    def read(pid):
        return Path(f"/proc/{pid}/stat").read_text()

    ticks = ancestor_cpu("ngspice", read, os.getppid())
    seconds = ticks / os.sysconf("SC_CLK_TCK")
    Path("cpu.txt").write_text(f"cpu_s = {seconds:.2f}\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, LookupError, ValueError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
