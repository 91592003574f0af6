import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

EXTRACTED = """* fesk_ssf, extracted by Magic
.subckt fesk_ssf b out x vbp vbn avdd avss
X0 x vbn avss avss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=2
X1 avss vbn x avss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=2
X2 x b out out sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.65
X3 out out out out sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10 as=8 ps=60 w=5 l=0.65
X4 x vbp avss avss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=2
X5 avss avss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 x avss sky130_fd_pr__cap_mim_m3_1 l=40 w=40
X7 g x avss sky130_fd_pr__res_high_po_0p35 l=38
Cw0 b out 1.2e-14
.ends fesk_ssf
"""


def test_parallel_fingers_become_one_device_with_nf():
    text, before, after = merge_fingers.merge(EXTRACTED)
    lines = text.splitlines()
    assert (before, after) == (4, 3)
    # X1 runs source to drain the other way, so its areas swap before they add
    assert "X0 x vbn avss avss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.5 ps=5 w=2 l=2 nf=2" in lines
    assert "X2 x b out out sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.65 nf=1" in lines
    assert "X4 x vbp avss avss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=2 nf=1" in lines
    assert not any(line.startswith(("X1 ", "X3 ", "X5 ")) for line in lines)
    assert "X6 x avss sky130_fd_pr__cap_mim_m3_1 l=40 w=40" in lines
    assert "X7 g x avss sky130_fd_pr__res_high_po_0p35 l=38" in lines
    assert "Cw0 b out 1.2e-14" in lines and lines[-1] == ".ends fesk_ssf"


@pytest.mark.parametrize("line, message", [
    ("X9 x vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2", "already a multi-finger"),
    ("X9 x vbn avss avss sky130_fd_pr__nfet_01v8 l=2", "has no w or l"),
    ("X9 x vbn avss avss sky130_fd_pr__nfet_01v8 w=1u l=2", "cannot read the parameter"),
])
def test_unexpected_devices_fail(line, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(EXTRACTED.replace("X4 x vbp", line + "\nX4 x vbp"))


def test_a_netlist_without_transistors_fails(tmp_path, capsys):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a\nC0 a 0 1f\n.ends\n")
    sys.argv = ["merge_fingers.py", str(source), str(tmp_path / "out.spice")]
    assert merge_fingers.main() == 1
    assert "no transistors" in capsys.readouterr().err
