import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import run_time  # noqa: E402


def run_folder(root, bench, run, files, start, end):
    """A run folder whose deck was written at start and whose last output at end."""
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, text in files.items():
        path = folder / name
        path.write_text(text)
        stamp = start if name in run_time.FIRST_WRITTEN else end
        os.utime(path, (stamp, stamp))
    return folder


def test_time_and_simulated_time_add_over_runs_and_decks(tmp_path):
    run_folder(tmp_path, "offset", "tt",
               {"header.spice": "", "cells.spice": "",
                "calibration.sp": "t\n.control\ntran 50p 0.86e-6\n.endc\n",
                "codes.sp": "t\ntran 50p 1.7e-07\ntran 50p 170n\n", "codes.log": "done"},
               start=1000.0, end=1150.0)
    run_folder(tmp_path, "offset", "tt_sample_1",
               {"header.spice": "", "calibration.sp": ".tran 50p 1u\n", "calibration.log": "done"},
               start=2000.0, end=2050.0)
    taken, simulated, runs = run_time.bench_time(tmp_path / "offset")
    assert taken == pytest.approx(200.0)
    assert simulated == pytest.approx(0.86e-6 + 0.34e-6 + 1e-6)
    assert runs == 2


def test_report_prints_each_bench(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "function", "tt", {"run.sp": ".tran 50p 440n\n", "run.log": "x"}, 0.0, 44.0)
    run_folder(tmp_path, "noise", "tt", {"run.sp": "noise v(outp,outn) vsp dec 20 10k 20g 1\n", "run.log": "x"},
               0.0, 2.0)
    monkeypatch.setattr(sys, "argv", ["run_time.py", str(tmp_path)])
    assert run_time.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["function", "1", "44.0", "100.0"]
    assert lines[3].split() == ["noise", "1", "2.0", "(no", "tran)"]
    assert lines[4].split() == ["all", "46.0"]


def test_run_without_output_fails(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "power", "tt", {"run.sp": ".tran 50p 300n\n"}, 0.0, 0.0)
    monkeypatch.setattr(sys, "argv", ["run_time.py", str(tmp_path)])
    assert run_time.main() == 1
    assert "time is unknown" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["run_time.py", str(tmp_path / "none")])
    assert run_time.main() == 1
    run_folder(tmp_path / "one", "power", "tt", {"run.sp": ".tran 50p 300n\n", "run.log": "x"}, 0.0, 30.0)
    monkeypatch.setattr(sys, "argv", ["run_time.py", str(tmp_path / "one"), str(tmp_path / "none")])
    assert run_time.main() == 1


def test_totals_add_over_configurations(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path / "whole", "power", "tt", {"run.sp": ".tran 50p 300n\n", "run.log": "x"}, 0.0, 30.0)
    run_folder(tmp_path / "core", "core_gain", "tt", {"run.sp": ".tran 50p 200n\n", "run.log": "x"}, 0.0, 20.0)
    monkeypatch.setattr(sys, "argv", ["run_time.py", str(tmp_path / "whole"), str(tmp_path / "core")])
    assert run_time.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[2:]] == ["power", "core_gain", "all"]
    assert lines[-1].split() == ["all", "50.0"]


def test_stop_times():
    assert run_time.seconds("1.4u") == pytest.approx(1.4e-6)
    assert run_time.seconds("440n") == pytest.approx(440e-9)
    assert run_time.seconds("8.6e-07") == pytest.approx(8.6e-7)
    with pytest.raises(ValueError, match="stop time"):
        run_time.seconds("fast")


def test_fault_runs_are_named_by_their_fault(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "fesk" / "faults" / "vcmi_replica" / "run" / "spec"
    run_folder(spec, "model", "tt", {"run.sp": ".tran 50p 300n\n", "run.log": "x"}, 0.0, 30.0)
    monkeypatch.setattr(sys, "argv", ["run_time.py", str(spec)])
    assert run_time.main() == 0
    assert capsys.readouterr().out.splitlines()[2].split()[0] == "vcmi_replica/model"
