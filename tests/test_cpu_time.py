import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_time  # noqa: E402


def run_folder(root, bench, run, logs, decks=()):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
    for name, text in decks:
        (folder / name).write_text(text)
    return folder


def test_cpu_and_simulated_time_add_over_runs_and_decks(tmp_path):
    run_folder(tmp_path, "offset", "tt",
               {"calibration.log": "x\nTotal analysis time (seconds) = 90.5\n",
                "codes.log": "Total analysis time (seconds) = 10\n",
                "command.log": "Total analysis time (seconds) = 1000\n"},
               [("calibration.sp", "t\n.control\ntran 50p 0.86e-6\n.endc\n"),
                ("codes.sp", "t\ntran 50p 1.7e-07\ntran 50p 170n\n")])
    run_folder(tmp_path, "offset", "tt_sample_1",
               {"calibration.log": "Total analysis time (seconds) = 99.5\n"},
               [("calibration.sp", ".tran 50p 1u\n")])
    cpu, simulated, runs = cpu_time.bench_time(tmp_path / "offset")
    assert cpu == pytest.approx(200.0)
    assert simulated == pytest.approx(0.86e-6 + 0.34e-6 + 1e-6)
    assert runs == 2


def test_report_prints_each_bench(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "function", "tt", {"run.log": "Total analysis time (seconds) = 44\n"},
               [("run.sp", ".tran 50p 440n\n")])
    run_folder(tmp_path, "noise", "tt", {"run.log": "Total analysis time (seconds) = 2\n"},
               [("run.sp", "noise v(outp,outn) vsp dec 20 10k 20g 1\n")])
    monkeypatch.setattr(sys, "argv", ["cpu_time.py", str(tmp_path)])
    assert cpu_time.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["function", "1", "44.0", "100.0"]
    assert lines[2].split() == ["noise", "1", "2.0", "(no", "tran)"]
    assert lines[3].split() == ["all", "46.0"]


def test_run_without_timing_fails(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "power", "tt", {"run.log": "avdd_mw = 4.0\n"})
    monkeypatch.setattr(sys, "argv", ["cpu_time.py", str(tmp_path)])
    assert cpu_time.main() == 1
    assert "no ngspice log reports its analysis time" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["cpu_time.py", str(tmp_path / "none")])
    assert cpu_time.main() == 1


def test_garbled_stop_time_fails():
    with pytest.raises(ValueError, match="stop time"):
        cpu_time.seconds("fast")
    assert cpu_time.seconds("1.4u") == pytest.approx(1.4e-6)
    assert cpu_time.seconds("440n") == pytest.approx(440e-9)
