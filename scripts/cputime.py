"""CPU time of the ngspice process whose shell command runs this script, as a figure."""

import os
import sys

TICKS = os.sysconf("SC_CLK_TCK")


def process(pid):
    """(command name, parent pid, user plus system seconds) of one process."""
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / TICKS


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, seconds = process(pid)
        if name == "ngspice":
            print(f"cpu_s = {seconds:.1f}")
            return 0
        pid = parent
    print("cputime: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
