"""The macro's views agree on its ports."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLACKBOX = ROOT / "rtl" / "modulator_blackbox.v"
NETLIST = ROOT / "circuits" / "modulator.spice"
LEF = ROOT / "build" / "layout" / "modulator.lef"
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def blackbox_ports():
    text = BLACKBOX.read_text()
    return [(name.lstrip("\\"), DIRECTIONS[direction])
            for direction, name in re.findall(r"^\s*(input|output|inout)\s+wire\s+(\S+?)\s*,?\s*$", text, re.M)]


def netlist_ports():
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "modulator"]:
            return fields[2:]
    raise AssertionError(f"{NETLIST} has no subcircuit modulator")


def lef_pins():
    assert LEF.exists(), f"{LEF} is missing: run make macro"
    text = LEF.read_text()
    return re.findall(r"PIN (\S+)\s+DIRECTION (\S+) ;\s+USE (\S+) ;", text)


def test_blackbox_matches_netlist():
    assert [name for name, _ in blackbox_ports()] == netlist_ports()


def test_lef_matches_blackbox():
    pins = lef_pins()
    assert [(name, direction) for name, direction, _ in pins] == blackbox_ports()
    uses = {name: use for name, _, use in pins}
    assert uses["vdda"] == uses["vddd"] == "POWER"
    assert uses["vss"] == "GROUND"


def test_blackbox_reads_in_yosys():
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on the path"
    result = subprocess.run([yosys, "-q", "-p", f"read_verilog {BLACKBOX}; hierarchy -top modulator"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
