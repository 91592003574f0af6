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
    assert f"Runs that gave no value: {32 * len(crossed_table.COLUMNS) - 5}." in text
    assert "- fs_85_1v7_high sample 2: 53.1 FAIL" in text


def test_new_columns_keep_their_digits_and_show_what_is_missing(tmp_path):
    values = crossed_table.read_values(write_values(tmp_path / "values.csv", [
        "stress,fs_m20_1v9_high,1.9495,V,schematic",
        "stress,ff_85_1v9_high,1.9512,V,schematic",
        "forward_bias,ss_m20_1v7_low,0.2004,V,schematic",
        "ctl_lift,ss_m20_1v7_low,0.0,mV,schematic",
        "window_margin,ss_m20_1v7_low,-615.5,mV,schematic",
        "source_margin,ss_m20_1v7_low,120.04,mV,schematic",
        "dac_margin,ss_m20_1v7_low,42.0,mV,schematic",
        "follower_hd3,ss_m20_1v7_low,-61.84,dBc,schematic",
        "noise,ff_85_1v9_low,231.46,uVrms,schematic",
    ]))
    text = crossed_table.table(CONFIG, values, "a test run")
    rows = text.split("   * - ")
    headings = rows[1].split("\n     - ")[1:]
    assert headings[-6:] == ["ctl lift (mV)", "forward bias (V)", "window margin (mV)", "source margin (mV)",
                             "DAC margin (mV)", "HD3 (dBc)\n"]
    stress = next(row for row in rows if row.startswith("fs_m20_1v9_high\n"))
    assert "- 1.9495\n" in stress
    assert "- 1.9512 FAIL" in next(row for row in rows if row.startswith("ff_85_1v9_high\n"))
    cold = next(row for row in rows if row.startswith("ss_m20_1v7_low\n")).split("\n     - ")[1:]
    assert cold[-7:] == ["missing", "0.0", "0.2004 FAIL", "-615.5 FAIL", "120.0", "42.0 FAIL", "-61.8 FAIL\n"]
    assert "- ff_85_1v9_low: 231.5" in text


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
