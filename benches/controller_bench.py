"""Controller bench: the Icarus reset test, then the self-checking bench of the
incremental controller around the modulator model.

Prints unknown_outputs (output bits that were X or Z after a clear, reset test),
failures (failed checks of the self-checking bench) and cpu_s. Exits non-zero
if a build or a run fails or a figure is not printed.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "incremental_controller.sv"
RESET_TB = ROOT / "rtl" / "tb" / "controller_reset_tb.sv"
BENCH_TB = ROOT / "rtl" / "tb" / "controller_tb.sv"
PACKAGE = re.compile(r"^\s*package\s+\w+", re.MULTILINE)


def read_fs_peak(params):
    """Full-scale peak from the model's parameter file (name value lines, # comments)."""
    for line in params.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and fields[0] == "fs_peak":
            return float(fields[1])
    raise SystemExit(f"no fs_peak in {params}")


def run(command, cwd):
    """Run a tool, show its output, and stop on a non-zero exit."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        for line in (result.stdout + result.stderr).splitlines():
            print("  " + line.replace("=", ":"))
        raise SystemExit(f"{command[0]} exited with status {result.returncode}")
    return result.stdout + result.stderr


def figure(output, name):
    """The one integer figure NAME that a testbench printed; its other lines are relayed
    with '=' replaced, so that only the figure is read as one."""
    pattern = re.compile(rf"^{name} = (\d+)$")
    values = []
    for line in output.splitlines():
        match = pattern.match(line)
        if match:
            values.append(int(match.group(1)))
        elif line.strip():
            print("  " + line.replace("=", ":"))
    if len(values) != 1:
        raise SystemExit(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=str(ROOT / "model"), help="folder of the model's .sv files")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_params_ideal.txt"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "controller")))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Reset test: the controller alone
    print("reset test")
    run(["iverilog", "-g2012", "-Wall", "-s", "controller_reset_tb", "-o", "reset.vvp",
         str(CONTROLLER), str(RESET_TB)], out)
    unknown = figure(run(["vvp", "-n", "reset.vvp"], out), "unknown_outputs")
    print(f"unknown_outputs = {unknown}")

    params = Path(args.params).resolve()
    # Packages first, since Icarus reads the files in order
    model = sorted(Path(args.model).resolve().glob("*.sv"),
                   key=lambda path: (not PACKAGE.search(path.read_text()), path.name))
    if not model:
        raise SystemExit(f"no model files (*.sv) in {args.model}")
    fs_peak = read_fs_peak(params)

    # Self-checking bench around the model
    print("controller bench: " + ", ".join(path.name for path in model) + " with " + str(params))
    run(["iverilog", "-g2012", "-s", "controller_tb", "-o", "controller.vvp",
         *map(str, model), str(CONTROLLER), str(BENCH_TB)], out)
    failures = figure(run(["vvp", "-n", "controller.vvp", f"+params={params}", f"+seed={args.seed}",
                           f"+fs_peak={fs_peak!r}"], out), "failures")

    print(f"failures = {failures}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.exit(main())
