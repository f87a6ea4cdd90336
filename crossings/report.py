"""Crossings table"""

import re
import sys
import tomllib
from pathlib import Path

DOC = Path("doc/crossings.rst")
START = ".. crossings table start"
END = ".. crossings table end"
COMMAND = "signoff sim {config} {bench} --corner {corner} --samples 0 --out build/crossings/{bench}_{corner}"


# read a configuration with its included files
def read_config(path):
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(name)
        for key in ("corner", "spec"):
            config[key] = other.get(key, []) + config.get(key, [])
    return config


# word a row's limit as signoff does
def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)


# split one run's log into figures, row verdicts and faults
def read_log(path, bench, corner):
    lines = path.read_text(errors="replace").splitlines() if path.exists() else []
    run = {"command": lines[0] if lines else "", "exit": None, "figures": {}, "rows": {}, "fault": "", "other": []}
    if not path.exists():
        run["fault"] = "no log, so the run did not take place"
    head = f"{bench} {corner}: "
    for line in lines[1:]:
        if line.startswith("exit status "):
            run["exit"] = int(line.split()[-1])
        elif line.startswith(head):
            words = re.sub(r" and \d+ more$", "", line[len(head):]).split(", ")
            if all(re.fullmatch(r"\w+=\S+", word) for word in words):
                run["figures"] = dict(word.split("=", 1) for word in words)
            else:
                run["fault"] = line[len(head):]
        elif match := re.match(r"row (\w+), ([^:]+): (.*)", line):
            run["rows"][match[1]] = (match[2], match[3])
        elif line.strip() and not line.startswith("Not a sign-off."):
            run["other"].append(line.strip())
    return run


# list each row's figure with signoff's verdict on it
def judge_run(run, rows):
    lines, misses, failures = [], [], []
    if run["fault"]:
        failures.append(run["fault"])
    elif run["exit"] is None:
        failures.append("the run left no exit status, so it did not finish")
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        value = run["figures"].get(figure, "none").replace("..", " to ")
        shown = "no value" if value == "none" else f"{value} {row.get('unit', '')}".strip()
        status, text = run["rows"].get(row["name"], ("not judged", "signoff printed no verdict for its row"))
        word = "met" if status.startswith("met") else "missed" if status.startswith("missed") else "failed"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"{figure} {shown} ({limit_text(row)}), {word}{stretch}")
        if row.get("stretch"):
            continue
        if word == "missed":
            misses.append(f"{figure} {shown}, {limit_text(row)}")
        elif word == "failed" and not failures:
            failures.append(f"{figure} was not measured, {text}")
    if run["exit"] and not misses and not failures:
        failures.append(f"signoff sim exited with status {run['exit']}: " + " ".join(run["other"][-3:]))
    if failures:
        result = "failed: " + failures[0]
    elif misses:
        result = "missed: " + ", ".join(entry.split()[0] for entry in misses)
    else:
        result = "met"
    return lines, result, misses, failures


# write figure lines as one table cell
def cell(lines):
    return "\n".join(("     - | " if index == 0 else "       | ") + line for index, line in enumerate(lines))


def main():
    config_path, logs = sys.argv[1], [Path(name) for name in sys.argv[2:]]
    config = read_config(config_path)
    corners = {corner["name"]: corner for corner in config["corner"]}
    print(f"reading {len(logs)} logs of {config_path}")

    # collect each run, crossings in configuration order
    results = []
    for log in logs:
        bench, corner = log.stem.split("_", 1)
        rows = [row for row in config["spec"] if row["figure"].startswith(f"{bench}.") and not row.get("samples")]
        run = read_log(log, bench, corner)
        lines, result, misses, failures = judge_run(run, rows)
        expected = COMMAND.format(config=config_path, bench=bench, corner=corner)
        if log.exists() and run["command"] != expected:
            failures.append(f"the log was made by another command ({run['command']})")
            result = "failed: " + failures[0]
        results.append((corner, bench, lines, result, misses, failures))
        print(f"{bench} at {corner}: {result}")
    order = list(corners)
    results.sort(key=lambda entry: order.index(entry[0]))

    # write the crossings and the figures
    text = [
        START,
        "",
        "The two tables and the list below were generated by ``crossings/report.py`` from",
        "``build/crossings/*.log``.",
        "",
        "Each run was made by this command, with the bench and crossing named in its row::",
        "",
        "   " + COMMAND.format(config=config_path, bench="BENCH", corner="CROSSING"),
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply",
        "     - Temperature",
        "     - Resistors and capacitors",
    ]
    for name in dict.fromkeys(entry[0] for entry in results):
        corner = corners[name]
        text += [
            f"   * - {name}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']:g} V",
            f"     - {corner['temp']:g} C",
            f"     - {corner.get('res', 'typical')}",
        ]
    text += [
        "",
        ".. list-table:: Figures at the crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figures and limits",
        "     - Result",
    ]
    for corner, bench, lines, result, _, _ in results:
        text += [f"   * - {corner}", f"     - {bench}", cell(lines or ["no row of the configuration uses this bench"]), f"     - {result}"]
    text += ["", "Misses and failures of this run:", ""]
    problems = [entry for entry in results if entry[4] or entry[5]]
    for corner, bench, _, _, misses, failures in problems:
        for failure in failures:
            text.append(f"- {bench} at {corner} failed: {failure}")
        for miss in misses:
            text.append(f"- {bench} at {corner} missed its row: {miss}")
    if not problems:
        text.append("- none")
    text += ["", END]

    page = DOC.read_text()
    if START not in page or END not in page:
        sys.exit(f"{DOC} has no '{START}' and '{END}' lines to put the table between")
    before, rest = page.split(START, 1)
    after = rest.split(END, 1)[1]
    DOC.write_text(before + "\n".join(text) + after)
    print(f"wrote the table of {DOC}")

    # fail when a crossing misses a row or a run failed
    failed = sum(bool(entry[5]) for entry in results)
    missed = sum(bool(entry[4]) and not entry[5] for entry in results)
    print(f"{len(results)} runs: {len(results) - failed - missed} met, {missed} missed a row, {failed} failed")
    if failed or missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
