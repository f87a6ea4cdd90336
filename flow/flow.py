"""Flow bench: synthesise, place and route the incremental controller on sky130hd
with the stock OpenROAD flow ($FLOW_HOME/Makefile, flow/config.mk), in a build
folder outside the sources.

Prints violations (DRC violations after detailed routing), setup_slack_ns and
hold_slack_ns (the worst over the slow and fast corners, 5 % derates in the SDC,
on the extracted final layout) and cpu_s. A failed step, a missing report or an
unparsed number exits non-zero.
"""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "incremental_controller"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def violations(logs):
    """DRC violations that detailed routing left, from its metrics."""
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise SystemExit(f"no detailed-routing metrics: {path}")
    metrics = json.loads(path.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise SystemExit(f"{key} missing from {path}")
    return int(metrics[key])


def slacks(reports):
    """Worst setup and hold slack over the corners, from flow/corner_slack.tcl's report."""
    path = reports / "6_corner_slack.rpt"
    if not path.is_file():
        raise SystemExit(f"no slack report: {path}")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            found[(fields[0], fields[1])] = float(fields[2])
        except (IndexError, ValueError):
            raise SystemExit(f"unparsed line in {path}: {line!r}")
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            if (check, corner) not in found:
                raise SystemExit(f"no {check} slack of corner {corner} in {path}")
            values.append(found[(check, corner)])
            print(f"{check} slack at {corner}: {found[(check, corner)]:.4f} ns")
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--out", default=str(default_out), help="build folder, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not hold the stock flow's Makefile")
    out = Path(args.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    # Each step's log goes to the build folder; only the outcome is printed
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={out}", f"NUM_CORES={args.cores}", "finish"]
    print("flow: " + " ".join(command))
    # Run the flow's make on its own, since the flags of a make that called this script (its
    # jobs and jobserver) broke the flow's order of targets
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(out / "make.log", "w") as log:
        status = subprocess.run(command, cwd=out, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (out / "make.log").read_text().splitlines()[-30:]
        for line in tail:
            print("  " + line.replace("=", ":"))
        raise SystemExit(f"the flow exited with status {status}; see {out / 'make.log'}")

    logs = out / "logs" / PLATFORM / DESIGN / "base"
    reports = out / "reports" / PLATFORM / DESIGN / "base"
    count = violations(logs)
    setup, hold = slacks(reports)
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
