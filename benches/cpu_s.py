"""Print the CPU seconds (user and system) of the ngspice process that runs this as a `shell` command.

A bench deck ends its control section with `shell python3 $ROOT/benches/cpu_s.py`, so that every
bench prints its own cost as the figure cpu_s. ngspice runs the command through a shell, so the
ngspice process is this one's parent or grandparent.
"""

import os
import sys


def stat(pid):
    with open(f"/proc/{pid}/stat") as stream:
        return stream.read().rsplit(")", 1)[1].split()


def name(pid):
    with open(f"/proc/{pid}/comm") as stream:
        return stream.read().strip()


def main():
    pid = os.getppid()
    if name(pid) != "ngspice":
        pid = int(stat(pid)[1])
    if name(pid) != "ngspice":
        print("Error: cpu_s.py found no ngspice process above it")
        return 1
    fields = stat(pid)
    seconds = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
