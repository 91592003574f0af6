import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables  # noqa: E402
import review_table  # noqa: E402


# DATASHEET
def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_datasheet_takes_the_worst_sample_of_each_corner(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "sfdr,tt,67.7,dBc,schematic",
        "sfdr,ss_hot,59.8,dBc,schematic",
        "sfdr_mismatch,ss_hot sample 1,60.1,dBc,schematic",
        "sfdr_mismatch,ss_hot sample 3,58.3,dBc,schematic",
        "offset_trimmed,tt sample 1,0.2,mV,schematic",
        "offset_trimmed,tt sample 2,0.7,mV,schematic",
    ])
    text = datasheet_tables.table([ROOT / "signoff" / "fesk.toml"], [values], "a test run")
    rows = text.split("   * - ")
    mismatch = next(row for row in rows if row.startswith("sfdr_mismatch"))
    assert "- 58.3\n" in mismatch and "60.1" not in mismatch
    trimmed = next(row for row in rows if row.startswith("offset_trimmed"))
    assert "- 0.7\n" in trimmed
    assert "a test run" in text


def test_datasheet_refuses_an_unread_value(tmp_path):
    values = write_values(tmp_path / "values.csv", ["sfdr,tt,n/a,dBc,schematic"])
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.table([ROOT / "signoff" / "fesk.toml"], [values], "a test run")


# REVIEW RUNS
def write_log(folder, bench, corner, lines):
    path = folder / bench / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{line}\n" for line in lines))


def test_review_marks_misses_and_missing_runs(tmp_path):
    write_log(tmp_path, "forced_offset", "tt", ["code_error = 3", "step_difference_pct = 0.5",
                                                "a line of words = not a figure"])
    (tmp_path / "forced_offset.run").write_text("abc1234, 2026-12-20\n")
    text = review_table.table(tmp_path)
    assert "- 3 FAIL" in text
    assert "- 0.5\n" in text
    assert "Run: ``make review`` at commit abc1234, 2026-12-20." in text
    assert "Run: none recorded." in text
    assert "Figures outside their bounds: 1." in text


def test_review_refuses_a_garbled_figure(tmp_path):
    write_log(tmp_path, "code_sweep", "tt", ["trim_step_mv = 0.7x"])
    with pytest.raises(review_table.TableError):
        review_table.table(tmp_path)
