"""Datasheet of the modulator macro, generated from one whole sign-off run.

python3 doc/datasheet.py [--run build/signoff] [--commit REV] [--out doc/datasheet.rst]

Reads each configuration's spec/table.md, spec/values.csv and report.json under the run folder,
the configurations, the pending list and the bench fixture at the run's commit (read with git,
and checked against the input hashes in report.json), and a few bench logs of the run, and
writes the datasheet. Without --commit, the commit is the HEAD of the checkout that holds the
run folder. A missing file, a line that does not parse, a row that the tables and the
configuration do not agree on, or an input that differs from the commit stops it before
anything is written.
"""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The run's configurations, in the order of the datasheet
CONFIGS = {"modulator": "signoff/modulator.toml", "macro": "signoff/macro.toml",
           "integrator_core": "signoff/integrator_core.toml", "integrator2_core": "signoff/integrator2_core.toml",
           "integrator1_rc": "signoff/integrator1_rc.toml", "integrator2_rc": "signoff/integrator2_rc.toml",
           "summer": "signoff/summer.toml", "dac": "signoff/dac.toml", "comparator": "signoff/comparator.toml",
           "retimer": "signoff/retimer.toml"}

# The drawn leaves, each with the configuration of its own row
DRAWN = {
    "integrator_core": "Integrator 1's core (OTA1, CMFB1 and bias)",
    "integrator2_core": "Integrator 2's core (OTA2 and CMFB2)",
    "integrator1_rc": "Integrator 1's input array (R1, Rdac, C1 and reset switches)",
    "integrator2_rc": "Integrator 2's passives (R2, C2, CM load and reset switches)",
    "summer": "The summer (Rf1, Rf2, R0 in four segments, Rx, their shunt capacitors and the antenna diodes)",
    "dac": "The DAC's reference switches",
    "comparator": "The comparator (StrongARM and SR latch)",
    "retimer": "The clock gate and re-timer (one row of kit cells)",
}

# Views of the macro for the chip that integrates it
VIEWS = [
    ["GDS", "``build/layout/modulator.gds``", "``make macro`` (Magic, ``layout/*.tcl``); never committed"],
    ["LEF abstract", "``build/layout/modulator.lef``", "``make macro`` (``layout/lef.py``), judged by signoff's lef check"],
    ["Black-box module", "``rtl/modulator_blackbox.v``", "ports and directions for synthesis"],
    ["Schematic netlist", "``circuits/modulator.spice`` and the leaves in ``circuits/``", "hand-written SPICE"],
    ["Extracted netlist", "``build/merged/modulator.spice``", "``make macro``: Magic's extraction, matched by LVS, parallel fingers merged"],
    ["Real-number model", "``model/*.sv``", "SystemVerilog, run by ``model/run_model.py``"],
]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("met", "missed", "measured", "not measured")
FIXTURE = "benches/fixture.spice"

# Command benches simulate no netlist of the macro; what their figures come from
COMMAND_SOURCES = {
    "model": "model",
    "controller": "controller RTL in Icarus around the model",
    "flow": "routed layout of the controller",
}

# In the controller_cosim bench pd falls between rising clock edges 3 and 4 (its deck)
COSIM_PD_EDGE = 4


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- git and the run's inputs

def git(*words, binary=False, cwd=ROOT):
    result = subprocess.run(["git", *words], cwd=cwd, capture_output=True, text=not binary)
    if result.returncode != 0:
        error = result.stderr if not binary else result.stderr.decode(errors="replace")
        raise DatasheetError(f"git {' '.join(words)} failed: {error.strip()}")
    return result.stdout if binary else result.stdout.strip()


def run_commit(run, given):
    """The full hash of the run's commit: --commit, or HEAD of the checkout holding the run."""
    if given:
        return git("rev-parse", "--verify", f"{given}^{{commit}}")
    try:
        top = git("rev-parse", "--show-toplevel", cwd=run)
    except (DatasheetError, OSError):
        raise DatasheetError(f"{run} is in no git checkout; give the run's commit with --commit") from None
    commit = git("rev-parse", "HEAD", cwd=top)
    git("cat-file", "-e", f"{commit}^{{commit}}")  # the commit must be in this repository too
    return commit


def tracked(commit, path):
    result = subprocess.run(["git", "cat-file", "-e", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
    return result.returncode == 0


def show(commit, path):
    if not tracked(commit, path):
        raise DatasheetError(f"commit {commit[:7]} has no {path}")
    return git("show", f"{commit}:{path}")


def check_inputs(report, commit, name):
    """Compare the hash of each input that the commit tracks; return (checked, untracked)."""
    checked, untracked = 0, []
    for path, digest in sorted(report["inputs"].items()):
        if not tracked(commit, path):
            untracked.append(path)
            continue
        if hashlib.sha256(git("show", f"{commit}:{path}", binary=True)).hexdigest() != digest:
            raise DatasheetError(f"{name}: the run's {path} differs from commit {commit[:7]}, so the run was not made on it")
        checked += 1
    if not checked:
        raise DatasheetError(f"{name}: report.json names no input that commit {commit[:7]} tracks")
    return checked, untracked


# ---------------------------------------------------------------- configurations

def read_config(commit, path, parents=()):
    """A configuration at the commit as signoff merges it: included rows first, corners by name.

    Each row gets "_included" when an included file gave it.
    """
    if path in parents:
        raise DatasheetError(f"{path} includes itself")
    try:
        config = tomllib.loads(show(commit, path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} at {commit[:7]}: {error}") from None
    included = config.pop("include", [])
    whole = {"spec": [], "corner": [], "bench": []}
    for other in [included] if isinstance(included, str) else included:
        part = read_config(commit, other, (*parents, path))
        whole["spec"] += [dict(row, _included=True) for row in part["spec"]]
        whole["corner"] += part["corner"]
        whole["bench"] += part["bench"]
    whole["spec"] += config.get("spec", [])
    names = [corner["name"] for corner in whole["corner"]]
    whole["corner"] += [corner for corner in config.get("corner", []) if corner["name"] not in names]
    whole["bench"] += config.get("bench", [])
    whole["library"] = config.get("library", {})
    for row in whole["spec"]:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row has no name or no figure")
    return whole


def read_pending(commit):
    """{key: reason} of signoff/pending at the commit."""
    pending = {}
    for number, line in enumerate(show(commit, "signoff/pending").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"signoff/pending line {number} has no reason: {line!r}")
        pending[words[0]] = words[1].strip()
    return pending


def pending_reason(pending, config_name, row_name):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and re.fullmatch(parts[0].replace("*", ".*"), config_name) \
                and re.fullmatch(parts[2].replace("*", ".*"), row_name):
            return reason
    return ""


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{FIXTURE}: {text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}[match[2]]
    return float(match[1]) * scale


def read_fixture(commit):
    """The bench conditions every deck runs under: clock period, vcm, full scale and ibias."""
    text = show(commit, FIXTURE)
    values = {}
    for name in ("tclk", "vcm_ref", "fs_peak"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if not match:
            raise DatasheetError(f"{FIXTURE} at {commit[:7]} has no '.param {name} = VALUE' line")
        values[name] = spice_number(match[1])
    match = re.search(r"(?m)^iibias\s+\S+\s+ibias\s+pwl\(0 0 \{tpower\} (\S+)\)\s*$", re.sub(r"(?i)^I", "i", text))
    if not match:
        raise DatasheetError(f"{FIXTURE} at {commit[:7]}: the ibias source is not 'iibias NODE ibias pwl(0 0 {{tpower}} VALUE)'")
    values["ibias"] = spice_number(match[1])
    return values


# ---------------------------------------------------------------- the run's tables

def split_markdown(line):
    """The cells of one markdown table line; '\\|' stays in its cell."""
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path, rows):
    """{row name: {column: text}} from spec/table.md, whose lines follow the configuration's rows."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_markdown(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: the header is not the specification table's")
    body = [line for line in lines[2:] if line.strip()]
    if len(body) != len(rows):
        raise DatasheetError(f"{path}: {len(body)} rows where the configuration has {len(rows)}")
    table = {}
    for number, (line, row) in enumerate(zip(body, rows), 3):
        cells = split_markdown(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number} does not parse: {line!r}")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] != (row.get("about") or row["name"]):
            raise DatasheetError(f"{path} line {number} is not the row {row['name']}: {entry['Row']!r}")
        status = entry["Status"].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in STATUSES:
            raise DatasheetError(f"{path} line {number}: unknown status {entry['Status']!r}")
        entry["status"] = status
        table[row["name"]] = entry
    return table


def read_values(path, rows):
    """{row name: [(where, value, netlist)]} from spec/values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    by_name = {row["name"]: row for row in rows}
    values = {}
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(CSV_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(CSV_HEADER):
            raise DatasheetError(f"{path} line {number} does not parse: {','.join(fields)!r}")
        name, where, text, unit, netlist = fields
        if name not in by_name:
            raise DatasheetError(f"{path} line {number}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text!r} is not finite")
        if unit != by_name[name].get("unit", ""):
            raise DatasheetError(f"{path} line {number}: unit {unit!r}, where the row {name} has {by_name[name].get('unit', '')!r}")
        if netlist not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{path} line {number}: unknown netlist {netlist!r}")
        if not where.strip():
            raise DatasheetError(f"{path} line {number}: no corner")
        values.setdefault(name, []).append((where, value, netlist))
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def printed_figures(path):
    """{name: value} of the 'name = number' lines of a bench log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def folder(where):
    """The run folder that signoff gives a point."""
    return re.sub(r"[^\w.+-]", "_", where)


def extracted_cells(spec_dir, bench, wheres):
    """(extracted cells, schematic cells, co-simulated) of a deck bench, from the first of its runs.

    cells.spice names each library cell with how it was netlisted; the deck (run.sp) shows
    whether logic runs in d_cosim.
    """
    for where in wheres:
        path = spec_dir / bench / folder(where) / "cells.spice"
        if path.is_file():
            extracted, schematic = [], []
            for line in path.read_text(errors="replace").splitlines():
                if match := re.fullmatch(r"\* (\S+), extracted by Magic", line):
                    extracted.append(match[1])
                elif match := re.fullmatch(r"\* (\w+)", line):
                    schematic.append(match[1])
            deck = path.with_name("run.sp")
            if not deck.is_file():
                raise DatasheetError(f"{deck}: no such file")
            return extracted, schematic, "d_cosim" in deck.read_text(errors="replace")
    raise DatasheetError(f"no cells.spice in {spec_dir / bench} for {', '.join(wheres)}")


# ---------------------------------------------------------------- rows of the datasheet

def typical_corner(config):
    typical = [corner["name"] for corner in config["corner"]
               if corner.get("process") == "tt" and corner.get("res", "typ") in ("typ", "typical") and corner.get("cap", "typ") in ("typ", "typical")]
    if len(typical) != 1:
        raise DatasheetError(f"the configuration has {len(typical)} typical corners, where one is needed")
    return typical[0]


def conditions(row, typical):
    """The conditions of a row: its corners, changed conditions and samples (at the typical corner unless named)."""
    named = row.get("corners") or []
    words = []
    if row.get("samples"):
        words.append(f"{row['samples']} mismatch samples at {', '.join(named) or typical}")
        if row.get("statistic", "worst") != "worst":
            words.append(f"{row['statistic']} of the samples")
    else:
        words.append(", ".join(named) if named else "every corner")
    for name, value in sorted(row.get("at", {}).items()):
        shown = ", ".join(f"{one:g}" for one in value) if isinstance(value, list) else f"{value:g}"
        words.append(f"{name} = {shown}" + {"vdd": " V", "temp": " C"}.get(name, ""))
    return "; ".join(words)


def summary(row, values, typical):
    """(least, typical, greatest, typical's note) of a row's values."""
    if not values:
        return None, None, None, ""
    numbers = [value for _, value, _ in values]
    at_typical = [value for where, value, _ in values if where == typical]
    note = ""
    if at_typical:
        typ = at_typical[0]
    elif samples := [value for where, value, _ in values if where.startswith(f"{typical} sample ")]:
        typ, note = statistics.fmean(samples), "mean"
    else:
        typ = None
    return min(numbers), typ, max(numbers), note


def source_of(config_name, row, values, spec_dir, benches):
    bench = row["figure"].split(".", 1)[0]
    entry = benches.get(bench)
    if entry is None and not values:
        return COMMAND_SOURCES.get(bench, "")  # a row whose bench is not built yet
    if entry is None:
        raise DatasheetError(f"{config_name}: the row {row['name']} names bench {bench}, which is not in the configuration")
    if "command" in entry:
        if bench not in COMMAND_SOURCES:
            raise DatasheetError(f"{config_name}: command bench {bench} has no source in doc/datasheet.py's COMMAND_SOURCES")
        return COMMAND_SOURCES[bench]
    if not values:
        return ""
    netlists = {netlist for _, _, netlist in values}
    if netlists == {"layout"}:
        return "extracted layout"
    extracted, schematic, cosim = extracted_cells(spec_dir, bench, [where for where, _, _ in values])
    own = [cell for cell in extracted if not cell.startswith("sky130_fd_sc_")]
    if cosim and not own and not schematic:
        return "controller RTL in d_cosim, kit cells extracted"
    words = f"extracted layout of {', '.join(own)}, schematics of the other blocks" if own else "schematic"
    return words + ", controller RTL in d_cosim" * cosim


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    text = ", ".join(words) or "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def number(value, note=""):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return f"{text} ({note})" if note else text


def rows_of(config_name, config, table, values, spec_dir, pending):
    typical = typical_corner(config)
    benches = {entry["name"]: entry for entry in config["bench"]}
    found = []
    for row in config["spec"]:
        entry, numbers = table[row["name"]], values.get(row["name"], [])
        if entry["status"] == "not measured" and numbers:
            raise DatasheetError(f"{config_name}: the row {row['name']} is not measured in table.md but has values")
        if entry["status"] != "not measured" and not numbers:
            raise DatasheetError(f"{config_name}: the row {row['name']} is {entry['status']} in table.md but has no values")
        least, typ, greatest, note = summary(row, numbers, typical)
        result = entry["status"]
        reason = pending_reason(pending, config_name, row["name"])
        found.append({
            "config": config_name, "name": row["name"], "about": row.get("about") or row["name"],
            "figure": row["figure"], "bench": row["figure"].split(".", 1)[0], "unit": row.get("unit", ""),
            "conditions": conditions(row, typical), "least": least, "typ": typ, "greatest": greatest, "note": note,
            "limit": limit_text(row), "result": result, "pending": reason, "stretch": bool(row.get("stretch")),
            "included": bool(row.get("_included")),
            "source": source_of(config_name, row, numbers, spec_dir, benches),
        })
    return found


# ---------------------------------------------------------------- the page

def cell_text(text):
    return str(text).replace("\n", " ").strip() or "\\-"


def list_table(title, header, lines, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header] + lines:
        text += [("   * - " if index == 0 else "     - ") + cell_text(item) for index, item in enumerate(line)]
    return text + [""]


def figure_table(title, rows):
    lines = []
    for row in rows:
        result = row["result"] + (f"; pending: {row['pending']}" if row["pending"] and row["result"] != "met" else "")
        lines.append([row["about"], row["conditions"], number(row["least"]), number(row["typ"], row["note"]),
                      number(row["greatest"]), row["unit"], row["limit"], result, row["source"] or "not measured",
                      f"``{row['figure']}``"])
    return list_table(title, ["Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Result", "From", "Figure"],
                      lines, [22, 12, 6, 7, 6, 4, 8, 12, 12, 9])


def sentence(row):
    """One row's figures in words."""
    if row["least"] is None:
        return f"{row['about']}: not measured in this run" + (f" ({row['pending']})" if row["pending"] else "") + "."
    unit = f" {row['unit']}" if row["unit"] else ""
    words = [f"{number(row['typ'])}{unit} at tt" + (" (mean of the samples)" if row["note"] else "")] if row["typ"] is not None else []
    if row["least"] == row["greatest"] and row["typ"] is None:
        words.append(f"{number(row['least'])}{unit} at {row['conditions']}")
    elif row["least"] != row["greatest"]:
        words.append(f"{number(row['least'])} to {number(row['greatest'])}{unit} over {row['conditions']}")
    return f"{row['about']}: {', '.join(words)}; limit {row['limit']}{unit}, {row['result']} (``{row['figure']}``)."


def noise_section(rows, spec_dir, corners):
    """Input noise from the model bench's parameter files, which take it from .noise."""
    model_rows = [row for row in rows if row["bench"] == "model"]
    text = ["Input noise", "-----------", ""]
    measured = [row for row in model_rows if row["least"] is not None]
    if not measured:
        reasons = sorted({row["pending"] for row in model_rows if row["pending"]})
        text += ["Not measured in this run: no row of the model bench has a value" + (f" ({'; '.join(reasons)})" if reasons else "") + ".",
                 "The input noise is the model bench's ``noise_in_rms``, an estimate from ``.noise``.", ""]
        return text
    lines = []
    for corner in corners:
        path = spec_dir / "model" / folder(corner) / "params.txt"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file, where the model rows are measured")
        found = [line.split()[1] for line in path.read_text().splitlines() if line.split()[:1] == ["noise_in_rms"]]
        if len(found) != 1:
            raise DatasheetError(f"{path} names noise_in_rms {len(found)} times")
        lines.append([corner, f"{float(found[0]) * 1e6:.4g}"])
    text += ["Input-referred noise in the 4 kHz band. It is an estimate from ``.noise`` of the blocks at each",
             "corner (resistors and OTAs), which the model bench writes into the model's parameters; it is not",
             "a measurement of a transient run, whose devices are silent.", ""]
    return text + list_table("Input-referred noise, estimate from .noise", ["Corner", "uV rms in 4 kHz"], lines)


CURVES = [
    ("psd_tt.png", "Spectrum of the transistor-level bitstream at tt, -5 dBFS, 1 kHz, 2048 periods (tran)."),
    ("psd_model_tt.png", "Spectrum of the real-number model at tt, -5 dBFS, 1 kHz, 16384 periods, with its "
                         "noise from .noise (an estimate), on the parameters that the model bench measured at tt."),
    ("wakeup.png", "Wake-up of the whole macro extracted at ss_cold: the vdda current and both output CMs after pd falls (wakeup)."),
    ("model_sweep.png", "SNDR of the model against RC scale and clock duty, and against input level "
                        "(make model-sweep, document Model sweep)."),
] + [("modulator.png", "Layout of the whole macro, drawn by layout/modulator.tcl from the leaves below.")] + [
    (f"{cell}.png", f"Layout of {title[0].lower() + title[1:]}, drawn by layout/{cell}.tcl.")
    for cell, title in DRAWN.items()]


def page(commit, run, reports, rows, checks, fixture, corners, cosim, spec_dirs):
    modulator = [row for row in rows if row["config"] == "modulator"]
    by_bench = {}
    for row in modulator:
        by_bench.setdefault(row["bench"], []).append(row)
    vdds = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    tclk, vcm, fs_peak, ibias = fixture["tclk"], fixture["vcm_ref"], fixture["fs_peak"], fixture["ibias"]
    areas = {}
    for cell in DRAWN:
        areas[cell] = reports[cell]["figures"].get(f"{cell}.area_um2")
        if areas[cell] is None:
            raise DatasheetError(f"{cell}'s report.json has no {cell}.area_um2")
    macro_area = reports["macro"]["figures"].get("modulator.area_um2")
    if macro_area is None:
        raise DatasheetError("the macro's report.json has no modulator.area_um2")
    pd_figures = {row["figure"]: row for row in by_bench.get("powerdown", [])}

    text = [
        f".. Generated by doc/datasheet.py from the sign-off run in {run}, commit {commit[:7]}. Do not edit.",
        "",
        "Datasheet: second-order CT sigma-delta modulator macro, SKY130",
        "==============================================================",
        "",
        f"This page is generated by ``doc/datasheet.py`` (``make datasheet``) from one whole sign-off run",
        f"on commit {commit[:7]}, and is not edited by hand. Every figure comes from that run's results:",
        "the specification tables (``spec/table.md``, ``spec/values.csv``) and ``report.json`` of each",
        "configuration, and the logs of the benches it names. The bench conditions come from the bench",
        "fixture at the same commit.",
        "",
        "The macro is a duty-cycled, microwatt, second-order continuous-time sigma-delta modulator for",
        "a multiplexed ECoG recording chip. It has a single-bit quantizer, runs free for spectral use or",
        "in incremental mode (conversions from reset, decimated by a second-order cascade of",
        "integrators), and has a power-down pin with a defined wake-up.",
        "",
        "Run",
        "---",
        "",
    ]
    lines = []
    for name, report in reports.items():
        checked, untracked = checks[name]
        lines.append([name, f"``{CONFIGS[name]}``", report["verdict"], f"{checked} inputs match commit {commit[:7]}; "
                      + (f"built and not in git: {', '.join(untracked)}" if untracked else "all in git")])
    text += list_table("Sign-off run", ["Configuration", "File", "Verdict", "Inputs"], lines)
    text += ["Corners of the run:", ""]
    text += list_table("Corners", ["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                         corner.get("res", "typical")] for corner in corners])

    text += ["Electrical characteristics", "--------------------------", "",
             "Min and max are over every corner, condition and mismatch sample that the row names; Typ is",
             "the tt corner, or the mean of the tt samples where a row has only mismatch samples. From says",
             "which netlists the figure was simulated on: the real-number model, the schematics, or the",
             "extracted layouts of every leaf (the macro's own rows: the whole macro extracted flat, top",
             "wiring included). Devices are silent in a transient, so transistor SNDR holds quantization",
             "and distortion, not circuit noise.",
             ""]
    text += figure_table("Rows of the specification", [row for row in modulator if row["included"]])
    text += figure_table("Design rows of the project", [row for row in modulator if not row["included"]])
    text += figure_table("The whole macro, drawn", [row for row in rows if row["config"] == "macro"])
    for cell, title in DRAWN.items():
        text += figure_table(f"{title}, drawn", [row for row in rows if row["config"] == cell])
        text += [f"The drawn cell {cell} is {areas[cell]:.6g} um2 (``{cell}.area_um2``, report.json).", ""]

    text += noise_section(modulator, spec_dirs["modulator"], [corner["name"] for corner in corners])

    supply = f"{min(vdds):g} to {max(vdds):g} V"
    text += ["Pins", "----", "",
             "Every signal pin is referred to vss. The analog pins are on the left and bottom edges, the",
             "digital pins on the right edge (LEF abstract).", ""]
    text += list_table("Pins", ["Signal", "Direction", "Domain", "Range", "Description"], [
        ["vdda", "supply", "analog", supply, "integrators, DAC switches, summer and comparator"],
        ["vddd", "supply", "digital", supply, "clock gate and re-timer; the chip joins it to vdda or feeds it from the same supply"],
        ["vss", "ground", "both", "0 V", "one ground for both domains and the substrate"],
        ["inp, inn", "input", "analog", f"vcm +-{fs_peak / 2:.4g} V", f"differential input, full scale {2 * fs_peak:.4g} Vpp ({fs_peak:.4g} V differential peak)"],
        ["vrefp, vrefn", "input", "analog", f"vcm +-{fs_peak / 2:.5g} V", "DAC references; one DAC level equals the full-scale peak"],
        ["vcm", "input", "analog", f"{vcm:.3g} V +-15 mV", "common-mode reference of the input, the DAC and both CMFB loops"],
        ["ibias", "input", "analog", f"{ibias * 1e9:.4g} nA", "bias current, sunk into an NMOS diode; held at vss in power-down"],
        ["clk", "input", "digital", "0 to vddd", f"{1e-3 / tclk:.4g} kHz, 48 to 52 % duty, 5 ns edges; the comparator decides on the rising edge, the bit is re-timed on the falling edge"],
        ["pd", "input", "digital", "0 to vddd", "power-down, active high"],
        ["rst", "input", "digital", "0 to vddd", "integrator reset, active high, re-timed inside the macro on the falling clock edge"],
        ["bit", "output", "digital", "0 to vddd", "modulator output, one value per period, re-timed on the falling clock edge"],
    ])

    text += ["Supply and bias", "---------------", "",
             f"Both supplies run from {supply} over {min(temps):g} to {max(temps):g} C (the corners of the run).",
             f"The benches tie vdda and vddd together and drive vcm at {vcm:.3g} V, vrefp and vrefn at vcm plus and",
             f"minus {fs_peak / 2:.5g} V and ibias at {ibias * 1e9:.4g} nA, each from a bench source; power counts the",
             "supply current of both pins, ibias and the reference currents.", ""]
    text += [f"- {sentence(row)}" for bench in ("tran",) for row in by_bench.get(bench, []) if row["figure"].endswith("power_uw")]
    text += [""]

    text += ["Application notes", "-----------------", "",
             "Input source. R1 is 2 Mohm a side, so the source resistance adds to it: a source of 1 kohm a",
             "side, as on every bench, is a gain error of 0.05 %, and any mismatch between the two sides'",
             "sources moves the input common mode by its share of the differential signal. The input",
             "draws the signal current through R1, up to the full-scale peak over 2 Mohm a side.",
             "",
             "References and bias. The references carry the DAC current through Rdac (2 Mohm a side) and",
             "should come from a low-impedance buffer, since their error enters the conversion gain",
             "directly. In power-down every DAC switch opens, so vrefp and vrefn carry only leakage, and",
             "ibias is clamped to vss, so a bias source that stays on keeps its current flowing into the",
             "macro. Gate the bias source with pd to save it.",
             "",
             "vcm. The OTAs are designed for vcm at 0.60 V +-15 mV; at ss_cold and 1.62 V the top mirror has",
             "about 40 mV of headroom left above its compliance point, which a higher vcm takes away.",
             "",
             "Clock. The duty must stay within 48 to 52 %, because the clock high time is the loop's excess",
             "delay, which the direct path through R0 compensates. Clock jitter was not characterised.",
             "",
             "Power-up order. Bring up vdda and vddd first, or together, then the references and vcm. A",
             "reference above vdda forward-biases the junctions of the DAC's PMOS switches.", ""]
    for figure in ("powerdown.ipd_reference_na",):
        if figure in pd_figures:
            text += [f"- {sentence(pd_figures[figure])}", ""]
    text += ["Simulation. Simulate the macro's netlists in ngspice with reltol = 1e-4, because at the",
             "default reltol (1e-3) single time steps across a clock edge can flip the re-timer's",
             "flip-flops and the comparator's latch in the simulator alone.", ""]

    text += ["Views and area", "--------------", "",
             f"The macro is {macro_area:.6g} um2 (``modulator.area_um2``, report.json of the macro), drawn whole",
             "from its leaves with explicit top-level wiring.", ""]
    text += list_table("Views", ["View", "File", "Made by"], VIEWS)

    text += ["Power-down and wake-up", "----------------------", "",
             "With pd high, the bias clamps pull every mirror gate to its rail, so the OTAs and CMFBs carry",
             "no current, and the clock is gated in the first cell it enters. pd also forces the internal",
             "reset high, the bit low and the comparator's latch clear, asynchronously, so the state is",
             "defined after a supply ramp without any clock edge. The internal reset is released only at a",
             "falling clock edge after pd has fallen, and the integrators come up as followers. The",
             "wake-up figure is the later of two times after pd falls: the vdda current, averaged over each",
             "clock period, within 2 % of a run that was never powered down, and both integrators' output CM,",
             "averaged likewise, within 10 mV of vcm.", ""]
    text += [f"- {sentence(row)}" for bench in ("powerdown", "wakeup", "retimer") for row in by_bench.get(bench, [])]
    text += [f"- {sentence(row)}" for row in rows if row["config"] == "macro"]
    text += [""]

    text += ["Incremental mode timing", "-----------------------", "",
             "The controller raises rst, releases it for a window of whole DAC pulses, samples each bit on",
             "the rising edge in the middle of its pulse and reports D = 2 acc2 - acc1, where acc1 is the sum",
             "of the bits (as +1 and -1) and acc2 the sum of acc1. D over the window length squared is the",
             "input over full scale. pd aborts a conversion and holds rst high.", ""]
    text += [f"- Window: {cosim['window_periods']:.2f} clock periods; reset between back-to-back windows:",
             f"  {cosim['gap_periods']:.2f} periods; rst falls {cosim['drop_edge'] - COSIM_PD_EDGE:.2f} periods after the first rising",
             "  clock edge after pd falls (``controller_cosim`` at tt, controller in d_cosim).",
             f"- Conversion time: {cosim['window_periods'] * tclk * 1e6:.4g} us of window at the {1e-3 / tclk:.4g} kHz clock."]
    text += [f"- {sentence(row)}" for bench in ("incremental", "controller_cosim", "controller") for row in by_bench.get(bench, [])]
    text += [""]

    text += ["Curves", "------", "",
             "``doc/plots.py`` draws the first three from the same run (``make datasheet`` runs it first);",
             "``model/sweep.py`` (``make model-sweep``) draws the fourth and ``layout/picture.py`` the layouts.", ""]
    for image, caption in CURVES:
        if not (ROOT / "doc" / image).is_file():
            raise DatasheetError(f"doc/{image} is missing")
        text += [f".. figure:: {image}", "   :width: 90%", "", f"   {caption}", ""]

    unmeasured = [row for row in rows if row["result"] == "not measured"]
    text += ["Rows not measured in this run", "-----------------------------", ""]
    text += [f"- ``{row['config']}:spec:{row['name']}``: "
             + (row["pending"] or ("a stretch row" if row["stretch"] else "not on the pending list")) for row in unmeasured] or ["- none"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff", help="the sign-off run's folder, holding one folder per configuration")
    parser.add_argument("--commit", help="the run's commit (default: HEAD of the checkout that holds the run)")
    parser.add_argument("--out", default="doc/datasheet.rst", help="the page to write")
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such folder")
    commit = run_commit(run, args.commit)
    pending = read_pending(commit)
    fixture = read_fixture(commit)

    reports, checks, rows, spec_dirs, corners = {}, {}, [], {}, None
    for name, path in CONFIGS.items():
        config = read_config(commit, path)
        folder_ = run / name
        spec_dirs[name] = folder_ / "spec"
        reports[name] = read_report(folder_ / "report.json")
        if reports[name]["name"] != name:
            raise DatasheetError(f"{folder_ / 'report.json'} is the report of {reports[name]['name']}")
        checks[name] = check_inputs(reports[name], commit, name)
        table = read_table(folder_ / "spec" / "table.md", config["spec"])
        values = read_values(folder_ / "spec" / "values.csv", config["spec"])
        rows += rows_of(name, config, table, values, folder_ / "spec", pending)
        if name == "modulator":
            corners = config["corner"]
            cosim = printed_figures(folder_ / "spec" / "controller_cosim" / folder(typical_corner(config)) / "run.log")
            for figure in ("drop_edge", "window_periods", "gap_periods"):
                if figure not in cosim:
                    raise DatasheetError(f"the controller_cosim log at tt prints no {figure}")

    text = page(commit, relative(run), reports, rows, checks, fixture, corners, cosim, spec_dirs)
    out = Path(args.out)
    out.write_text(text)
    print(f"wrote {out} from {relative(run)} at commit {commit[:7]}: {len(rows)} rows, "
          f"{sum(row['result'] == 'not measured' for row in rows)} not measured")


def relative(path):
    """A path inside a checkout, relative to that checkout's top, so no machine's folder is printed."""
    path = Path(path).resolve()
    try:
        top = Path(git("rev-parse", "--show-toplevel", cwd=path if path.is_dir() else path.parent)).resolve()
    except (DatasheetError, OSError):
        top = ROOT
    return str(path.relative_to(top)) if path.is_relative_to(top) else path.name


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
