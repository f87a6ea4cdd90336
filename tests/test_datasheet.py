"""Tests of the datasheet generator's readers on hand-written results."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, conditions, read_table, read_values, summary  # noqa: E402

VALUES = ROOT / "tests" / "cases" / "datasheet_values.csv"
ROWS = [
    {"name": "sndr_transistors", "figure": "tran.sndr_db", "min": 55, "unit": "dB", "corners": ["tt"],
     "about": "SNDR | transistors"},
    {"name": "power", "figure": "tran.power_uw", "max": 40, "unit": "uW", "corners": ["tt"]},
    {"name": "wakeup", "figure": "wakeup.wake_us", "max": 20, "unit": "us"},
    {"name": "incremental_mismatch", "figure": "incremental.error_pct_fs", "max": 2, "unit": "% FS", "samples": 3},
    {"name": "retimer_powerdown_ff_low_vdd", "figure": "retimer.pd_force_ok", "min": 1, "corners": ["ff_hot"],
     "at": {"vdd": 1.62}},
    {"name": "sndr", "figure": "model.sndr_db", "min": 55, "unit": "dB"},
]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR \\| transistors | at least 55 | 67.48 | dB | tt | 67.48 | 67.48 | met on the schematic |
| power | at most 40 | 10.04 | uW | tt | 10.04 | 10.04 | met on the schematic |
| wakeup | at most 20 | 8.79 | us | ss_cold | 8.06 | 8.79 | met on the schematic |
| incremental_mismatch | at most 2 | 0.48 | % FS | tt sample 2 | 0.12 | 0.48 | met on the schematic |
| retimer_powerdown_ff_low_vdd | at least 1 | 1 |  | ff_hot vdd=1.62 | 1 | 1 | met on the schematic |
| sndr | at least 55 |  | dB |  |  |  | not measured |
"""


def test_values_give_min_typical_and_max():
    values = read_values(VALUES, ROWS)
    assert set(values) == {row["name"] for row in ROWS[:5]}
    by_name = {row["name"]: row for row in ROWS}
    assert summary(by_name["wakeup"], values["wakeup"], "tt") == (8.06, 8.06, 8.79, "")
    least, typical, greatest, note = summary(by_name["incremental_mismatch"], values["incremental_mismatch"], "tt")
    assert (least, greatest, note) == (0.12, 0.48, "mean")
    assert typical == pytest.approx(0.3)
    # a row held at ff_hot alone has no typical value
    assert summary(by_name["retimer_powerdown_ff_low_vdd"], values["retimer_powerdown_ff_low_vdd"], "tt")[1] is None
    assert summary(by_name["sndr"], [], "tt") == (None, None, None, "")


def test_conditions_in_words():
    by_name = {row["name"]: row for row in ROWS}
    assert conditions(by_name["wakeup"], "tt") == "every corner"
    assert conditions(by_name["incremental_mismatch"], "tt") == "3 mismatch samples at tt"
    assert conditions(by_name["retimer_powerdown_ff_low_vdd"], "tt") == "ff_hot; vdd = 1.62 V"


@pytest.mark.parametrize("line", [
    "wakeup,tt,fast,us,schematic",         # not a number
    "wakeup,tt,nan,us,schematic",          # not finite
    "wakeup,tt,8.06,ms,schematic",         # another unit than the row's
    "wakeup,tt,8.06,us",                   # a field short
    "unknown_row,tt,1.0,,schematic",       # no such row
    "wakeup,tt,8.06,us,drawn",             # no such netlist
])
def test_an_unparsed_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + line + "\n")
    with pytest.raises(DatasheetError):
        read_values(path, ROWS)


def test_table_follows_the_configuration(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    table = read_table(path, ROWS)
    assert table["sndr_transistors"]["status"] == "met"
    assert table["sndr"]["status"] == "not measured"
    # rows out of order, a short line, an unknown status and a missing file all fail
    path.write_text(TABLE.replace("| power |", "| wakeup |", 1))
    with pytest.raises(DatasheetError):
        read_table(path, ROWS)
    path.write_text(TABLE.replace(" | met on the schematic |\n| power", " |\n| power", 1))
    with pytest.raises(DatasheetError):
        read_table(path, ROWS)
    path.write_text(TABLE.replace("| met on the schematic |\n| power", "| fine |\n| power", 1))
    with pytest.raises(DatasheetError):
        read_table(path, ROWS)
    with pytest.raises(DatasheetError):
        read_table(tmp_path / "absent.md", ROWS)


def test_a_run_without_results_fails(tmp_path):
    head = datasheet.git("rev-parse", "HEAD")
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.main(["--run", str(tmp_path), "--commit", head, "--out", str(tmp_path / "datasheet.rst")])
    assert not (tmp_path / "datasheet.rst").exists()
