import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from logic_bench import SimulationError, read_output  # noqa: E402

FINISH = "benches/cal_bench.sv:301: $finish called at 209395000 (1ps)"

PASSED = f"""case offset_p9: offset +9.000 mV, code 44: pass
case rail_high: offset +30.000 mV, code 63: pass
failures = 0
{FINISH}
"""

MISSED = f"""FAIL rail_high: sat 0, expected 1
FAIL rail_high: final code 62, the model's decisions give 63 (A 63, B 63)
case rail_high: offset +30.000 mV, code 62: 2 of 6 checks failed
failures = 2
{FINISH}
"""


def test_passed_run():
    assert read_output(PASSED, "failures", "FAIL") == 0


def test_misses_are_counted():
    assert read_output(MISSED, "failures", "FAIL") == 2


def test_missing_finish():
    with pytest.raises(SimulationError, match="without"):
        read_output(PASSED.replace(FINISH, ""), "failures", "FAIL")


def test_unexpected_line():
    with pytest.raises(SimulationError, match="unexpected line"):
        read_output("WARNING: something odd\n" + PASSED, "failures", "FAIL")


def test_figure_missing_or_misnamed():
    with pytest.raises(SimulationError):
        read_output(PASSED.replace("failures = 0", "unknown_outputs = 0"), "failures", "FAIL")
    with pytest.raises(SimulationError, match="no line"):
        read_output(PASSED.replace("failures = 0\n", ""), "failures", "FAIL")


def test_figure_against_misses():
    with pytest.raises(SimulationError, match="2 lines"):
        read_output(MISSED.replace("failures = 2", "failures = 0"), "failures", "FAIL")


def test_lines_after_the_figure():
    with pytest.raises(SimulationError, match="unexpected line"):
        read_output(PASSED.replace("failures = 0\n", "failures = 0\ncase late: pass\n"), "failures", "FAIL")


def test_no_case():
    with pytest.raises(SimulationError, match="no case"):
        read_output(f"failures = 0\n{FINISH}\n", "failures", "FAIL")
