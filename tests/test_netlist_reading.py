import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402

TOP = """* title line
.include $ROOT/inner.spice
.INCLUDE "../inner.spice"
c1 a 0 1p
.subckt Cell in out
+ vdd vss w=2
XM1 out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={2 * w}
+ ad='int((nf+1)/2) * W/nf * 0.29' m=1
xr out vdd sky130_fd_pr__res_high_po_0p35 l=2
.ends Cell
"""


def test_continuations_and_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n+ m=2\n\n* note\n.include 'sub/top.spice'\n")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "top.spice").write_text(TOP)
    lines = deck.logical_lines(tmp_path / "sub" / "top.spice")
    assert [line.split()[:2] for line in lines] == [["r1", "a"], ["c1", "a"], [".subckt", "Cell"], ["XM1", "out"],
                                                    ["xr", "out"], [".ends", "Cell"]]
    assert lines[0].split() == ["r1", "a", "b", "1k", "m=2"]
    assert lines[2].split() == [".subckt", "Cell", "in", "out", "vdd", "vss", "w=2"]


def test_subcircuits_keep_ports_and_instances(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    (tmp_path / "inner.spice").write_text("")
    (tmp_path / "top.spice").write_text(TOP.replace("../inner.spice", "inner.spice"))
    subcircuits = deck.read_subcircuits(deck.logical_lines(tmp_path / "top.spice"))
    assert list(subcircuits) == ["cell"]
    assert subcircuits["cell"]["ports"] == ["in", "out", "vdd", "vss"]
    assert subcircuits["cell"]["instances"] == [
        ("xm1", ["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8"),
        ("xr", ["out", "vdd"], "sky130_fd_pr__res_high_po_0p35"),
    ]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(deck.BenchError, match="none.spice: no such netlist"):
        deck.logical_lines(tmp_path / "none.spice")
    (tmp_path / "top.spice").write_text(".include gone.spice\n")
    with pytest.raises(deck.BenchError, match="gone.spice: no such netlist"):
        deck.logical_lines(tmp_path / "top.spice")
