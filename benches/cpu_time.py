"""CPU time of the ngspice run that calls this script through its shell command."""

import os


def process_seconds(pid):
    """User and system CPU time of a process, from /proc."""
    fields = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def parent_of(pid):
    return int(open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[1])


def main():
    # ngspice runs 'shell' through sh, so ngspice is the shell's parent
    ngspice = parent_of(os.getppid())
    name = open(f"/proc/{ngspice}/comm").read().strip()
    if name != "ngspice":
        raise SystemExit(f"expected ngspice two levels up, found {name}")
    print(f"cpu_s = {process_seconds(ngspice):.1f}")


if __name__ == "__main__":
    main()
