import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

import crossed_table  # noqa: E402

CONFIG = ROOT / "sweeps" / "crossed.toml"


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_marks_misses_and_targets(tmp_path):
    values = crossed_table.read_values(write_values(tmp_path / "values.csv", [
        "sfdr,fs_85_1v7_low,49.3,dBc,schematic",
        "sfdr,fs_85_1v7_high,55.3,dBc,schematic",
        "sfdr,ss_85_1v7_low,57.0,dBc,schematic",
        "settling,ss_85_1v7_low,1.9,mV,schematic",
        "settling,fs_85_1v7_low,1.2,mV,schematic",
        "sfdr_mismatch,fs_85_1v7_high sample 2,53.1,dBc,schematic",
    ]))
    text = crossed_table.table(CONFIG, values, "a test run")
    rows = text.split("   * - ")
    low = next(row for row in rows if row.startswith("fs_85_1v7_low\n"))
    high = next(row for row in rows if row.startswith("fs_85_1v7_high\n"))
    slow = next(row for row in rows if row.startswith("ss_85_1v7_low\n"))
    assert "- 49.3 FAIL" in low and "- 1.2\n" in low
    assert "- 55.3 (below target)" in high
    assert "- 57.0\n" in slow and "- 1.9 FAIL" in slow
    assert "a test run" in text
    assert f"Runs that gave no value: {32 * 7 - 5}." in text
    assert "- fs_85_1v7_high sample 2: 53.1 FAIL" in text


@pytest.mark.parametrize("line, message", [
    ("sfdr,fs_85_1v7_low,,dBc,schematic", "is not a number"),
    ("sfdr,fs_85_1v7_low,n/a,dBc,schematic", "is not a number"),
    ("sfdr,fs 85,55,dBc,schematic", "cannot read the corner"),
])
def test_garbled_values_fail(tmp_path, line, message):
    with pytest.raises(crossed_table.TableError, match=message):
        crossed_table.read_values(write_values(tmp_path / "values.csv", [line]))


def test_missing_columns_and_empty_files_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(crossed_table.TableError, match="no row, where and value"):
        crossed_table.read_values(path)
    with pytest.raises(crossed_table.TableError, match="no values"):
        crossed_table.read_values(write_values(path, []))
