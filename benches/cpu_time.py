"""CPU time of the ngspice run that calls this script through its shell command."""

import os


def stat_fields(pid):
    """Fields of /proc/PID/stat after the command name, so that field 0 is the state."""
    return open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()


def main():
    # ngspice runs 'shell' through sh, so ngspice is the shell's parent
    ngspice = int(stat_fields(os.getppid())[1])
    name = open(f"/proc/{ngspice}/comm").read().strip()
    if name != "ngspice":
        raise SystemExit(f"expected ngspice two levels up, found {name}")
    fields = stat_fields(ngspice)
    print(f"cpu_s = {(int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'):.1f}")


if __name__ == "__main__":
    main()
