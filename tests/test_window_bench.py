import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
import window  # noqa: E402

# A flat extraction of both followers, with fingers joined and some source and drain pairs reversed
FLAT_CORE = """.subckt fesk_core inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss
X1 outn vbp avdd avdd sky130_fd_pr__pfet_01v8 ad=55.68 w=380 l=0.5 nf=95
X2 x_p b_p outn outn sky130_fd_pr__pfet_01v8_lvt w=200 l=0.65 nf=40
X3 avss vbn x_p avss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=180
X4 xfp_h vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X5 x_p xfp_h xfp_h avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
X6 outn xfp_g avss avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2
X7 xfp_g xfp_h avss sky130_fd_pr__res_high_po_0p35 l=160
X11 outp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=380 l=0.5 nf=95
X12 outp b_n x_n outp sky130_fd_pr__pfet_01v8_lvt w=200 l=0.65 nf=40
X13 x_n vbn avss avss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=180
X14 avdd vbp xfn_h avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X15 xfn_h xfn_h x_n avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
X16 avss xfn_g outp avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2
X20 b_p phi2 vcmi avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X21 b_p a_p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C1 b_p avss 3.2e-14
.ends fesk_core
"""

SCHEMATIC_CORE = """.subckt fesk_core inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss
xcs a_p b_p a_n b_n avss fesk_samplecap
xfp b_p outn x_p vbp vbn avdd avss fesk_ssf
xfn b_n outp x_n vbp vbn avdd avss fesk_ssf
.ends fesk_core
"""

CELLS = """** sch_path: fesk_ssf.sch
.subckt fesk_ssf b out x vbp vbn avdd avss
XMI1 out vbp avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=380 nf=95 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM1 x b out out sky130_fd_pr__pfet_01v8_lvt L=0.65 W=200 nf=40
XMI2 x vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=180 nf=180
XMSH h vbp avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XRSH x g avss sky130_fd_pr__res_high_po W=0.35 L=160 mult=1 m=1
XM2 out g avss avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=2
XMD h h x avss sky130_fd_pr__nfet_01v8_lvt L=3 W=0.42 nf=1
XRSA g h avss sky130_fd_pr__res_high_po W=0.35 L=160 mult=1 m=1
.ends fesk_ssf
.subckt fesk_samplecap a_p b_p a_n b_n avss
XCP0 b_p a_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
XCN0 b_n a_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
.ends fesk_samplecap
.subckt fesk_trimdac x_p x_n t0 t1 vbn vbnc avdd avss
XMSW0 c_p on0 n0 avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMDU0 avdd tb0 n0 avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMU0 n0 vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1.58 nf=1 mult=1 m=1
XMSW1 c_p on1 n1 avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMU1 n1 vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1.58 nf=1 mult=2 m=2
XMCP x_p vbnc c_p avss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
XMCN x_n vbnc c_n avss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
XMSWF c_n avdd nf avss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XMUF nf vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1.58 nf=1 mult=32 m=32
.ends fesk_trimdac
"""

ANALOG = """.subckt fesk_analog inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp
+ avdd avss
xbias ibias pd vbp vbn vbnc vcmi avdd avss fesk_bias
xcore inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss fesk_core
xdac x_p x_n t0 t1 vbn vbnc avdd avss fesk_trimdac
.ends fesk_analog
"""

ROLES = ("M1", "I1", "M2", "I2", "MSH")


def paths(found, side):
    return {role: [device.path for device in devices] for role, devices in found[side]["roles"].items()}


# DEVICES BY CONNECTION
def test_kit_devices_flatten_the_schematic_core():
    devices = deck.kit_devices(SCHEMATIC_CORE.splitlines(), deck.subcircuits(CELLS), "xdut.xcore")
    by_path = {device.path: device for device in devices}
    assert by_path["xdut.xcore.xfp.xmsh"].nets == ("xfp_h", "vbp", "avdd", "avdd")
    assert by_path["xdut.xcore.xfn.xm1"].nets == ("x_n", "b_n", "outp", "outp")
    assert by_path["xdut.xcore.xcs.xcp0"].nets == ("b_p", "a_p")
    assert by_path["xdut.xcore.xfp.xmi1"].vector("vdsat") == "@m.xdut.xcore.xfp.xmi1.msky130_fd_pr__pfet_01v8[vdsat]"
    assert by_path["xdut.xcore.xcs.xcp0"].vector("capacitance") == "@c.xdut.xcore.xcs.xcp0.c1[capacitance]"
    assert len(devices) == 2 + 2 * 8


@pytest.mark.parametrize("core, cells, message", [
    (SCHEMATIC_CORE, CELLS.replace(".subckt fesk_samplecap", ".subckt fesk_other"), "fesk_samplecap is neither"),
    (SCHEMATIC_CORE.replace("xfp b_p outn x_p", "xfp b_p outn"), CELLS, "6 nets for the 7 ports"),
])
def test_kit_devices_refuse_an_unknown_cell_or_port_count(core, cells, message):
    with pytest.raises(deck.BenchError, match=message):
        deck.kit_devices(core.splitlines(), deck.subcircuits(cells), "xdut.xcore")


def test_instance_nets_map_ports_to_the_parent():
    cells = deck.subcircuits(CELLS + FLAT_CORE)
    parent = deck.join_continuations(ANALOG)
    name, nets = deck.instance_nets(parent, "fesk_trimdac", cells)
    assert name == "xdac" and nets["vbnc"] == "vbnc" and nets["t1"] == "t1"
    with pytest.raises(deck.BenchError, match="expected one instance of fesk_strongarm, found 0"):
        deck.instance_nets(parent, "fesk_strongarm", cells)


def test_held_core_takes_the_bench_drive_of_b():
    text, _ = deck.held_core(FLAT_CORE.splitlines(), "", probe=False,
                             plates=["vwindow b_p avss pwl(0 -0.25 1u 1.8)", "ewindow b_n avss b_p avss 1"],
                             inside=["iextra avss b_p dc 0"])
    lines = text.splitlines()
    assert "vwindow b_p avss pwl(0 -0.25 1u 1.8)" in lines and "iextra avss b_p dc 0" in lines
    assert not any(line.startswith("lheld_b") for line in lines)
    assert "lheld_ap a_p inp 1000000.0" in lines


@pytest.mark.parametrize("core, cells", [(FLAT_CORE, ""), (SCHEMATIC_CORE, CELLS)])
def test_follower_devices_by_connection(core, cells):
    found = window.follower_devices(deck.kit_devices(core.splitlines(), deck.subcircuits(cells), "xdut.xcore"))
    assert found["p"]["out"] == "outn" and found["n"]["out"] == "outp"
    if cells:
        for side, instance in (("p", "xfp"), ("n", "xfn")):
            assert paths(found, side) == {role: [f"xdut.xcore.{instance}.x{name}"] for role, name in
                                          (("M1", "m1"), ("I1", "mi1"), ("M2", "m2"), ("I2", "mi2"), ("MSH", "msh"))}
    else:
        assert paths(found, "p") == {"M1": ["xdut.xcore.x2"], "I1": ["xdut.xcore.x1"], "M2": ["xdut.xcore.x6"],
                                     "I2": ["xdut.xcore.x3"], "MSH": ["xdut.xcore.x4"]}
        assert paths(found, "n") == {"M1": ["xdut.xcore.x12"], "I1": ["xdut.xcore.x11"], "M2": ["xdut.xcore.x16"],
                                     "I2": ["xdut.xcore.x13"], "MSH": ["xdut.xcore.x14"]}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X2 x_p b_p outn", "X2 x_p b_n outn"), "one PMOS from b_p to x_p"),
    (lambda text: text.replace("X15 xfn_h xfn_h x_n", "X15 xfn_h xfn_h avss"), "no MSH found on side n"),
    (lambda text: text.replace("X3 avss vbn x_p", "X3 avss vbn avss"), "no I2 found on side p"),
    (lambda text: text.replace("X16 avss xfn_g outp", "X16 avss xfn_g avss"), "no M2 found on side n"),
])
def test_follower_devices_missing_one_fail(change, message):
    devices = deck.kit_devices(change(FLAT_CORE).splitlines(), {}, "xdut.xcore")
    with pytest.raises(deck.BenchError, match=message):
        window.follower_devices(devices)


def trim_root(tmp_path, monkeypatch, analog=ANALOG):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "fesk_analog.spice").write_text("* macro\n" + analog)
    monkeypatch.setattr(window, "ROOT", tmp_path)
    monkeypatch.setattr(deck, "ROOT", tmp_path)


def test_trim_devices_are_the_units_and_cascodes(tmp_path, monkeypatch):
    trim_root(tmp_path, monkeypatch)
    netlist = CELLS + FLAT_CORE
    found = window.follower_devices(deck.kit_devices(FLAT_CORE.splitlines(), {}, "xdut.xcore"))
    trim = window.trim_devices(netlist, found)
    assert [device.path for device in trim] == ["xdut.xdac.xmu0", "xdut.xdac.xmu1", "xdut.xdac.xmuf",
                                               "xdut.xdac.xmcp", "xdut.xdac.xmcn"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" vbn avss avss sky130_fd_pr__nfet_01v8 L=2", " t0 avss avss sky130_fd_pr__nfet_01v8 L=2"),
     "no trim DAC unit source"),
    (lambda text: text.replace(" vbn avss avss sky130_fd_pr__nfet_01v8 L=2", " vbp avss avss sky130_fd_pr__nfet_01v8 L=2"),
     "no trim DAC unit source"),
])
def test_trim_devices_missing_fail(tmp_path, monkeypatch, change, message):
    trim_root(tmp_path, monkeypatch)
    found = window.follower_devices(deck.kit_devices(FLAT_CORE.splitlines(), {}, "xdut.xcore"))
    with pytest.raises(deck.BenchError, match=message):
        window.trim_devices(change(CELLS) + FLAT_CORE, found)


# WHOLE BENCH
def fake_tables(folder, deck_text, vdd, squeeze):
    """Tables for every wrdata line of the sweep deck: M1 and I1 open a window from 0.3 to 1.0 V.

    squeeze takes 60 mV off the low end of side p's M1 at code 0.
    """
    for code, vectors in re.findall(r"^wrdata window_(\d+)\.txt (.+)$", deck_text, re.M):
        names = vectors.split()
        b = np.round(np.arange(-0.25, vdd + 1e-9, 0.005), 6)
        columns = []
        for name in names:
            if name == "v(xdut.xcore.b_p)":
                columns.append(b)
            elif name in ("v(outn)", "v(outp)"):
                columns.append(0.4 + 0.95 * b)
            elif name == "v(xdut.vcmi)":
                columns.append(np.full(b.size, 0.62))
            elif name.endswith("[vdsat]"):
                columns.append(np.full(b.size, -0.2 if "pfet" in name else 0.2))
            elif name.endswith("[id]"):
                columns.append(np.full(b.size, 1e-12 if ".xmcp." in name and code == "0" else 5e-6))
            elif ".xcore.x2." in name or ".xcore.x12." in name:
                low = 0.3 + (squeeze if code == "0" and ".x2." in name else 0.0)
                columns.append(-(0.25 + b - low))
            elif ".xcore.x1." in name or ".xcore.x11." in name:
                columns.append(0.25 + 1.0 - b)
            else:
                columns.append(np.full(b.size, 0.45))
        table = np.column_stack([np.arange(b.size) * 5e-7] + columns)
        lines = [" time " + " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
        (folder / f"window_{code}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("squeeze", [0.0, 0.06])
def test_window_bench_end_to_end(tmp_path, monkeypatch, capsys, squeeze):
    root = tmp_path / "root"
    root.mkdir()
    trim_root(root, monkeypatch)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text(CELLS + FLAT_CORE)
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", folder / "header.spice"),
                        ("SIGNOFF_NETLIST", folder / "cells.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    decks = {}

    def fake_run(run_folder, name, deck_text):
        decks[name] = deck_text
        if name == "plates":
            time = np.arange(0, 2.5e-7, 1e-10)
            high = time < window.PERIOD * (window.SETTLE_PERIODS + window.LEVEL_PERIODS)
            b_p = np.where(high, 0.40, 0.80)
            np.savetxt(run_folder / "plates.txt", np.column_stack([time, b_p, time, 1.2 - b_p]))
        else:
            fake_tables(run_folder, deck_text, 1.8, squeeze)
        return ""

    monkeypatch.setattr(window, "run", fake_run)
    assert window.main() == 0
    output = capsys.readouterr().out

    assert "vwindow b_p avss pwl(0 -0.25 0.000205 1.8)" in (folder / "fesk_core_held.spice").read_text()
    assert decks["window"].count("tran 5e-07 0.000205") == 3
    assert "alter vt5 dc=1.8" in decks["window"] and "@m.xdut.xdac.xmcp.msky130_fd_pr__nfet_01v8[vdsat]" in decks["window"]
    assert "need_low_v = 0.3700" in output and "need_high_v = 0.8300" in output
    assert f"window_low_v = {0.30 + squeeze:.4f}" in output
    assert "window_high_v = 1.0000" in output
    assert f"margin_mv = {1e3 * (0.07 - squeeze):.2f}" in output
    assert "source_margin_mv = 220.00" in output
    assert "dac_margin_mv = 250.00" in output
    assert "vcmi_error_mv = -30.00" in output
    assert "hd3_dbc = -200.00" in output
    assert "least window margin: side p, code 0, low end, set by M1" in output
