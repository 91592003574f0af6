import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
import noise  # noqa: E402
import offset  # noqa: E402
import stability  # noqa: E402
import stress  # noqa: E402
import wakeup  # noqa: E402
from fesk import RecordError  # noqa: E402

ANALOG = """* top
.include cells.spice
.subckt fesk_analog inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp
+ avdd avss
xbias ibias pd vbp vbn vbnc vcmi avdd avss fesk_bias
xcore inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss fesk_core
cw_phi1 phi1 avss 30f
.ends fesk_analog
"""

CORE = """.subckt fesk_core inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss
xs1p inp a_p phi1 phi1b avdd avss fesk_bootstrap
xs1n inn a_n phi1 phi1b avdd avss fesk_bootstrap
xcs a_p b_p a_n b_n avss fesk_samplecap
xsw a_p a_n b_p b_n vcmi phi2 phi3 phi3b avdd avss fesk_plate_switch
xfp b_p outn x_p vbp vbn avdd avss fesk_ssf
xfn b_n outp x_n vbp vbn avdd avss fesk_ssf
.ends fesk_core
"""

BOOTSTRAP = """.subckt fesk_bootstrap in out phi1 phi1b avdd avss
XMS1 out gate in bot sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
* dummy on the plate side
XMDM out dummy out out sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8
XRDM dummy phi1b avss sky130_fd_pr__res_high_po w=0.35 l=2
XCB top bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMTG gate ctl top top sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10
.ends fesk_bootstrap
"""

SAMPLECAP = """.subckt fesk_samplecap a_p b_p a_n b_n avss
XCP0 b_p a_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN0 b_n a_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends fesk_samplecap
"""

PLATE_SWITCH = """.subckt fesk_plate_switch a_p a_n b_p b_n vcmi phi2 phi3 phi3b avdd avss
XMS2P b_p phi2 vcmi avss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20
XMS3P a_n phi3b a_p avdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16
.ends fesk_plate_switch
"""

FOLLOWER = """.subckt fesk_ssf b out x vbp vbn avdd avss
XMI1 out vbp avdd avdd sky130_fd_pr__pfet_01v8 l=0.5 w=380
XM1 x b out out sky130_fd_pr__pfet_01v8_lvt l=0.65 w=200
XMI2 x vbn avss avss sky130_fd_pr__nfet_01v8 l=2 w=180
XCC x avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XSINK out g avss avss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=12 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
.ends fesk_ssf
"""


def write_netlist(folder, cells=(BOOTSTRAP, SAMPLECAP, PLATE_SWITCH), core=CORE):
    (folder / "cells.spice").write_text("* cells\n" + "".join(cells) + core + FOLLOWER)
    (folder / "analog.spice").write_text(ANALOG)
    return folder / "analog.spice"


def sampler(folder, **options):
    return stress.sampler_devices(deck.read_subcircuits(deck.logical_lines(write_netlist(folder, **options))))


def fake_ngspice(log, returncode=0):
    """A stand-in for subprocess.run that writes a fixed log."""
    calls = []

    def run(args, cwd, stdout, stderr):
        calls.append((args, cwd))
        stdout.write(log)
        return SimpleNamespace(returncode=returncode)

    return run, calls


def signoff_environment(monkeypatch, folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def macro_folder(tmp_path, monkeypatch, module):
    """A project root with the core and macro netlists, and a run folder with the cells."""
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "fesk_core.spice").write_text(CORE)
    (root / "spice" / "fesk_analog.spice").write_text(ANALOG.replace(".include cells.spice\n", ""))
    folder = tmp_path / "run"
    folder.mkdir()
    signoff_environment(monkeypatch, folder)
    (folder / "cells.spice").write_text(BOOTSTRAP + FOLLOWER)
    monkeypatch.setattr(deck, "ROOT", root)
    if hasattr(module, "ROOT"):
        monkeypatch.setattr(module, "ROOT", root)
    return folder


def write_pairs(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


# STRESS NETLIST READING
def test_sampler_devices_follow_the_hierarchy(tmp_path):
    devices, cells = sampler(tmp_path)
    by_name = {device["name"]: device for device in devices}
    assert len(devices) == 12
    assert not any(".xfp." in name or ".xfn." in name for name in by_name)
    assert "xdut.xcore.xs1p.xrdm" not in by_name

    switch = by_name["xdut.xcore.xs1p.xms1"]
    assert switch["kind"] == "nfet"
    assert switch["nodes"] == {"d": "xdut.xcore.a_p", "g": "xdut.xcore.xs1p.gate", "s": "inp",
                               "b": "xdut.xcore.xs1p.bot"}
    assert by_name["xdut.xcore.xs1n.xmtg"]["kind"] == "pfet"
    assert by_name["xdut.xcore.xcs.xcn0"]["nodes"] == {"top": "xdut.xcore.b_n", "bottom": "xdut.xcore.a_n"}
    assert by_name["xdut.xcore.xsw.xms3p"]["nodes"]["b"] == "avdd"

    name, path, ports = switch["cell"]
    assert (name, path) == ("fesk_bootstrap", "xdut.xcore.xs1p")
    assert ports["phi1"] == "xdut.phi1"
    assert ports["out"] == "xdut.xcore.a_p"
    assert sorted(cell[1] for cell in cells) == ["xdut.xcore.xcs", "xdut.xcore.xs1n", "xdut.xcore.xs1p",
                                                 "xdut.xcore.xsw"]


# A flat extraction of the core: bootstrap devices on their inner nets, S1 found by its channel,
# the plate switch and capacitors in the core, follower devices left out
FLAT_SAMPLER_CORE = """.subckt fesk_core inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss
X0 a_p xs1p_gate inp xs1p_bot sky130_fd_pr__nfet_01v8 ad=5.86 w=32 l=0.15 nf=8
X1 inn xs1n_gate a_n xs1n_bot sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
X2 xs1p_gate xs1p_ctl xs1p_top xs1p_top sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
X3 b_p a_p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 b_p phi2 vcmi avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
X5 x_p b_p outn outn sky130_fd_pr__pfet_01v8_lvt w=200 l=0.65 nf=40
X6 avss xfp_g outn avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3
X7 xs1p_dummy phi1b avss sky130_fd_pr__res_high_po_0p35 l=2
C0 b_p avss 2.6e-14
.ends fesk_core
"""


def test_sampler_devices_of_a_flat_core(tmp_path):
    devices, cells = sampler(tmp_path, cells=(), core=FLAT_SAMPLER_CORE)
    by_name = {device["name"]: device for device in devices}
    assert sorted(by_name) == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xcore.x3", "xdut.xcore.x4"]
    assert by_name["xdut.xcore.x0"]["cell"][1] == "xdut.xcore.xs1p"
    assert by_name["xdut.xcore.x1"]["cell"][1] == "xdut.xcore.xs1n"
    assert by_name["xdut.xcore.x2"]["cell"][1] == "xdut.xcore.xs1p"
    assert by_name["xdut.xcore.x4"]["cell"][0] == "fesk_core"
    assert by_name["xdut.xcore.x0"]["nodes"] == {"d": "xdut.xcore.a_p", "g": "xdut.xcore.xs1p_gate", "s": "inp",
                                                 "b": "xdut.xcore.xs1p_bot"}
    switch_cell = by_name["xdut.xcore.x1"]["cell"][2]
    assert (switch_cell["in"], switch_cell["out"], switch_cell["phi1"]) == ("inn", "xdut.xcore.a_n", "xdut.phi1")
    assert [cell[1] for cell in cells] == ["xdut.xcore.xs1p", "xdut.xcore.xs1n", "xdut.xcore"]

    with pytest.raises(stress.StressError, match="xs1n: no devices found"):
        sampler(tmp_path, cells=(), core=FLAT_SAMPLER_CORE.replace("X1 inn xs1n_gate a_n", "X1 outp xs1n_gate a_n"))


@pytest.mark.parametrize("case, message", [
    ("no_top", "fesk_analog is not defined"),
    ("no_cell", "fesk_plate_switch is not in the netlist"),
    ("not_placed", "no instance of fesk_plate_switch"),
    ("ports", "5 nodes for the 6 ports of fesk_bootstrap"),
])
def test_netlist_faults_fail(tmp_path, case, message):
    with pytest.raises(stress.StressError, match=message):
        if case == "no_top":
            write_netlist(tmp_path)
            stress.sampler_devices(deck.read_subcircuits(deck.logical_lines(tmp_path / "cells.spice")))
        elif case == "no_cell":
            sampler(tmp_path, cells=(BOOTSTRAP, SAMPLECAP))
        elif case == "not_placed":
            sampler(tmp_path, core=CORE.replace("xsw a_p", "* xsw a_p"))
        else:
            sampler(tmp_path, core=CORE.replace("xs1n inn a_n", "xs1n a_n"))


# STRESS STIMULUS
def test_over_range_steps_reach_both_ends():
    for sign in (1, -1):
        levels = [value for _, value in stress.input_points(sign)]
        assert max(levels) == pytest.approx(0.9 + 0.2475)
        assert min(levels) == pytest.approx(0.9 - 0.2475)
    times = [time for time, _ in stress.input_points(1)]
    assert times == sorted(times)
    assert times[-1] == pytest.approx(stress.STOP)


def test_third_power_down_is_toggled_mid_hold():
    for edge in (stress.PD_MID_HOLD_ENTRY, stress.PD_MID_HOLD_EXIT):
        assert 6e-9 < edge % 10e-9 < 9e-9  # hold runs from 5 to 10 ns into each period
    points = [float(word) for word in stress.toggle_points(1.8, 0, stress.PD_EDGES).split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    assert np.interp(330e-9, times, levels) == pytest.approx(1.8)
    assert np.interp(340e-9, times, levels) == pytest.approx(0.0)
    assert np.interp(200e-9, times, levels) == pytest.approx(0.0)


def nfet(name, drain, gate, source, bulk, cell=None):
    return {"name": name, "kind": "nfet", "cell": cell,
            "nodes": {"d": drain, "g": gate, "s": source, "b": bulk}}


@pytest.mark.parametrize("first_peak, second_peak", [(1.5, 2.0), (2.0, 1.5)])
def test_worst_pair_wins_in_either_order(first_peak, second_peak):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    waves = {name: np.full(4, 0.9) for name in ("d1", "g1", "s1", "b1")}
    waves["d1"][3] += first_peak
    waves |= {name: np.full(4, 0.5) for name in ("d2", "g2", "s2", "b2")}
    waves["s2"][1] -= second_peak  # below the others, so only |V| finds it
    devices = [nfet("first", "d1", "g1", "s1", "b1"), nfet("second", "d2", "g2", "s2", "b2")]
    expected = sorted([(first_peak, "first", "d", "g", 3e-9), (second_peak, "second", "d", "s", 1e-9)], reverse=True)
    ranking = stress.worst_pairs(devices, time, waves)
    assert [row[1:4] for row in ranking] == [row[1:4] for row in expected]
    assert [row[0] for row in ranking] == pytest.approx([row[0] for row in expected])
    assert [row[4] for row in ranking] == pytest.approx([row[4] for row in expected])


def test_unsaved_node_fails():
    with pytest.raises(stress.StressError, match="node x was not saved"):
        stress.worst_pairs([nfet("m", "x", "0", "0", "0")], np.zeros(3), {})


# STRESS JUNCTIONS
def junction_case(nfet_forward, pfet_forward):
    ports = {"avdd": "avdd", "avss": "avss"}
    cell = ("fesk_bootstrap", "xdut.xcore.xs1p", ports)
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    waves = {
        "avdd": np.full(4, 1.8), "avss": np.zeros(4),
        "pw": np.full(4, 0.5), "dn": np.array([1.0, 1.0, 0.5 - nfet_forward, 1.0]), "sn": np.full(4, 0.9),
        "nw": np.full(4, 1.7), "dp": np.array([1.0, 1.7 + pfet_forward, 1.0, 1.0]), "sp": np.full(4, 1.7),
        "d0": np.array([0.1, 0.1, 0.1, -0.1]), "s0": np.full(4, 0.2),
    }
    devices = [
        nfet("isolated", "dn", "g", "sn", "pw", cell),
        {"name": "pmos", "kind": "pfet", "cell": cell, "nodes": {"d": "dp", "g": "g", "s": "sp", "b": "nw"}},
        nfet("plain", "d0", "g", "s0", "avss", cell),
        {"name": "plate", "kind": "cap_mim", "cell": cell, "nodes": {"top": "dn", "bottom": "dp"}},
    ]
    return devices, time, waves


@pytest.mark.parametrize("nfet_forward, pfet_forward", [(0.5, 0.3), (0.3, 0.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_junctions_pick_the_most_forward(nfet_forward, pfet_forward, reverse):
    devices, time, waves = junction_case(nfet_forward, pfet_forward)
    if reverse:
        devices.reverse()
    summary, forward = stress.junctions(devices, time, waves)

    worst = ("isolated", 2e-9) if nfet_forward > pfet_forward else ("pmos", 1e-9)
    reverse_bias, name, at = summary["drain to bulk"]
    assert reverse_bias == pytest.approx(-max(nfet_forward, pfet_forward))
    assert (name, at) == pytest.approx(worst)
    assert summary["source to bulk"][:2] == (pytest.approx(0.0), "pmos")
    assert summary["p-well to deep n-well"][:2] == (pytest.approx(1.3), "isolated")
    assert summary["deep n-well to substrate"][:2] == (pytest.approx(1.8), "isolated")
    assert summary["n-well to substrate"][:2] == (pytest.approx(1.7), "pmos")
    assert set(summary) == {"drain to bulk", "source to bulk", "p-well to deep n-well",
                            "deep n-well to substrate", "n-well to substrate"}

    assert [row[0] for row in forward] == ["drain to bulk", "drain to bulk"]
    assert [row[1] for row in forward] == pytest.approx(sorted([-nfet_forward, -pfet_forward]))
    assert forward[0][2] == worst[0]


def test_small_forward_bias_is_not_listed():
    devices, time, waves = junction_case(0.15, 0.1)
    summary, forward = stress.junctions(devices, time, waves)
    assert summary["drain to bulk"][0] == pytest.approx(-0.15)
    assert forward == []


@pytest.mark.parametrize("nfet_forward, pfet_forward", [(0.5, 0.3), (0.3, 0.5)])
def test_forward_bias_names_the_worst_junction(nfet_forward, pfet_forward):
    devices, time, waves = junction_case(nfet_forward, pfet_forward)
    volts, kind, device, anode, cathode, at = stress.forward_bias(devices, time, waves)
    assert volts == pytest.approx(max(nfet_forward, pfet_forward))
    assert kind == "drain to bulk"
    if nfet_forward > pfet_forward:
        assert (device["name"], anode, cathode, at) == ("isolated", "pw", "dn", pytest.approx(2e-9))
    else:
        assert (device["name"], anode, cathode, at) == ("pmos", "dp", "nw", pytest.approx(1e-9))


def test_forward_bias_below_the_limit_is_still_the_figure():
    devices, time, waves = junction_case(-0.2, -0.4)
    volts, kind, device, anode, cathode, at = stress.forward_bias(devices, time, waves)
    assert volts == pytest.approx(0.1)
    assert (kind, device["name"], anode, cathode) == ("drain to bulk", "plain", "avss", "d0")
    assert at == pytest.approx(3e-9)

    waves["d0"] = np.full(4, 0.1)
    volts, kind, device, _, _, _ = stress.forward_bias(devices, time, waves)
    assert volts == pytest.approx(0.0)  # the PMOS source sits on its own well
    assert (kind, device["name"]) == ("source to bulk", "pmos")


@pytest.mark.parametrize("lift_p, lift_n", [(0.030, 0.010), (0.010, 0.030)])
def test_ctl_lift_of_each_side(tmp_path, lift_p, lift_n):
    devices, cells = sampler(tmp_path)
    time = np.arange(5) * 1e-9
    waves = {"avdd": np.full(5, 1.8)}
    for side, lift, index in (("p", lift_p, 1), ("n", lift_n, 3)):
        ctl = np.array([1.8, 0.9, 0.2, 0.9, 1.8])
        ctl[index] = 1.8 + lift
        waves[f"xdut.xcore.xs1{side}.ctl"] = ctl
    rows = stress.ctl_lift(devices, cells, time, waves)
    expected = sorted([(lift_p, "xdut.xcore.xs1p", 1e-9), (lift_n, "xdut.xcore.xs1n", 3e-9)], reverse=True)
    assert [row[1] for row in rows] == [row[1] for row in expected]
    assert [row[0] for row in rows] == pytest.approx([row[0] for row in expected])
    assert [row[2] for row in rows] == pytest.approx([row[2] for row in expected])


def test_ctl_lift_needs_both_bootstraps(tmp_path):
    devices, cells = sampler(tmp_path, cells=(), core=FLAT_SAMPLER_CORE)
    time = np.arange(3) * 1e-9
    waves = {"avdd": np.full(3, 1.8), "xdut.xcore.xs1p_ctl": np.array([1.8, 1.83, 0.3])}
    with pytest.raises(stress.StressError, match="xs1n: no ctl node"):
        stress.ctl_lift(devices, cells, time, waves)
    with pytest.raises(stress.StressError, match="expected two bootstraps, found 1"):
        stress.ctl_lift(devices, [cell for cell in cells if cell[1] != "xdut.xcore.xs1n"], time, waves)


def test_unsaved_ctl_fails(tmp_path):
    devices, cells = sampler(tmp_path)
    with pytest.raises(stress.StressError, match="node xdut.xcore.xs1p.ctl was not saved"):
        stress.ctl_lift(devices, cells, np.zeros(3), {"avdd": np.full(3, 1.8)})


# STRESS TRACK START
STEP = 10e-12
STEPS_PER_PERIOD = 1000
TRACK_RISE, TRACK_FALL = 100, 600  # steps into each period


EARLY_EXITS = (20e-9, 250e-9)


def track_waves(devices, spikes, last_period=28, periods=29):
    """phi1 rises 1 ns into each period; gate minus plate is 1 V plus the spikes at (period, step, volts)."""
    steps = np.arange(periods * 1000 + 1)
    time = steps * STEP
    phase = steps % STEPS_PER_PERIOD
    phi1 = np.where((phase >= TRACK_RISE) & (phase < TRACK_FALL) & (steps < (last_period + 1) * 1000), 1.8, 0.0)
    waves = {"xdut.phi1": phi1}
    for device in devices:
        if device["name"].endswith(".xms1"):
            _, path, ports = device["cell"]
            side = path[-1]
            plate = np.full(steps.size, 0.9)
            gate = plate + 1.0
            for period, step, volts in spikes[side]:
                gate[period * STEPS_PER_PERIOD + step] += volts
            waves[ports["out"]] = plate
            waves[device["nodes"]["g"]] = gate
    return time, waves


# Before a rise, after a fall, just past the window and mid-track
TRAPS = [(9, TRACK_RISE - 50, 3.0), (9, TRACK_FALL + 20, 3.0), (12, TRACK_RISE + 70, 3.0), (5, 400, 3.0)]


def test_track_start_peaks(tmp_path):
    devices, _ = sampler(tmp_path)
    spikes = {
        "p": [(10, 120, 1.5), (20, 150, 1.3), (2, 110, 0.4), (3, 110, 0.6), (25, 110, 0.2), (26, 110, 0.1),
              (4, 110, 1.2), (27, 110, 0.9)] + TRAPS,
        "n": [(5, 130, 1.0), (15, 140, 1.2), (2, 110, 0.7), (3, 110, 0.3), (25, 110, 0.05), (26, 110, 0.25)],
    }
    time, waves = track_waves(devices, spikes)
    rows = {row[0]: row[1:] for row in stress.track_start_stress(devices, time, waves, 1.8, EARLY_EXITS)}
    assert set(rows) == {"xdut.xcore.xs1p.xms1", "xdut.xcore.xs1n.xms1"}

    peak, exits, count = rows["xdut.xcore.xs1p.xms1"]
    assert count == 29
    assert peak == pytest.approx((2.5, 101e-9))
    assert exits[0] == pytest.approx((1.6, 31e-9))
    assert exits[1] == pytest.approx((1.2, 251e-9))

    peak, exits, count = rows["xdut.xcore.xs1n.xms1"]
    assert peak == pytest.approx((2.2, 151e-9))
    assert exits[0] == pytest.approx((1.7, 21e-9))
    assert exits[1] == pytest.approx((1.25, 261e-9))


def test_track_start_after_the_mid_hold_exit(tmp_path):
    devices, _ = sampler(tmp_path)
    spikes = {"p": [(34, 120, 0.8), (33, 120, 1.4)], "n": [(34, 130, 0.6)]}
    time, waves = track_waves(devices, spikes, last_period=35, periods=35)
    rows = {row[0]: row[1:] for row in stress.track_start_stress(devices, time, waves, 1.8)}
    _, exits, count = rows["xdut.xcore.xs1p.xms1"]
    assert count == 35
    assert len(exits) == 3
    assert exits[2] == pytest.approx((1.8, 341e-9))
    assert rows["xdut.xcore.xs1n.xms1"][1][2] == pytest.approx((1.6, 341e-9))


def test_track_start_needs_edges_after_power_down(tmp_path):
    devices, _ = sampler(tmp_path)
    time, waves = track_waves(devices, {"p": [], "n": []}, last_period=23)
    with pytest.raises(stress.StressError, match="no track start follows a power-down exit"):
        stress.track_start_stress(devices, time, waves, 1.8, EARLY_EXITS)
    time, waves = track_waves(devices, {"p": [], "n": []}, last_period=28)
    with pytest.raises(stress.StressError, match="no track start follows a power-down exit"):
        stress.track_start_stress(devices, time, waves, 1.8)
    time, waves = track_waves(devices, {"p": [], "n": []}, last_period=8)
    with pytest.raises(stress.StressError, match="only 9 track starts"):
        stress.track_start_stress(devices, time, waves, 1.8, EARLY_EXITS)


def test_rising_edges_ignore_falling_ones():
    time = np.arange(8) * 1.0
    wave = np.array([0, 0, 1, 1, 0, 0, 1, 0])
    assert list(stress.rising_edges(time, wave, 0.5)) == [2.0, 6.0]


# HELD-STATE NETLIST
def test_follower_subckt_is_extracted():
    text = "* cells\n.subckt fesk_ssf_probe a\n.ends\n" + FOLLOWER + ".subckt other a\nr1 a 0 1\n.ends other\n"
    lines = deck.follower_subckt(text)
    assert lines[0] == ".subckt fesk_ssf b out x vbp vbn avdd avss"
    assert lines[-1] == ".ends fesk_ssf"
    assert len(lines) == 7
    assert lines[5].endswith("as='int((nf+2)/2) * W/nf * 0.29' m=1")

    schematic = "**.subckt fesk_ssf b out x\nXM2 out g 0 0 sky130_fd_pr__nfet_01v8\n**.ends\n.end\n"
    assert deck.follower_subckt(schematic)[-1] == "**.ends"


def test_follower_subckt_missing_fails():
    with pytest.raises(deck.BenchError, match="fesk_ssf is not in the netlist"):
        deck.follower_subckt(BOOTSTRAP)


def test_probe_opens_the_loop_at_the_sink_gate():
    lines, gate = deck.probe_copy(deck.follower_subckt(FOLLOWER))
    assert gate == "g"
    assert lines[0] == ".subckt fesk_ssf_probe b out x vbp vbn avdd avss"
    sink = [line for line in lines if line.startswith("XSINK")]
    assert sink == ["XSINK out g_probe avss avss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=12 nf=3 "
                    "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' m=1"]
    assert "XMI2 x vbn avss avss sky130_fd_pr__nfet_01v8 l=2 w=180" in lines
    assert lines[-3:] == ["vprobe g g_probe dc 0 ac 0", "iprobe 0 g_probe dc 0 ac 0", ".ends fesk_ssf_probe"]
    assert sum("g_probe" in line for line in lines) == 3


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XSINK out", "XSINK x"), "found 0"),
    (lambda text: text.replace("XMI2 x vbn", "XMI2 out vbn"), "found 2"),
    (lambda text: text.replace("b out x vbp", "b y x vbp"), "no port named out"),
])
def test_probe_needs_exactly_one_sink(change, message):
    with pytest.raises(deck.BenchError, match=message):
        deck.probe_copy(deck.follower_subckt(change(FOLLOWER)))


def test_held_core_probes_both_schematic_followers():
    text, probes = deck.held_core(CORE.splitlines(), FOLLOWER)
    assert text.startswith(".subckt fesk_core_held inp inn outp outn")
    assert "xfp b_p outn x_p vbp vbn avdd avss fesk_ssf_probe" in text
    assert "xfn b_n outp x_n vbp vbn avdd avss fesk_ssf_probe" in text
    assert text.index("lheld_an a_n inn") < text.index(".ends fesk_core_held") < text.index(".subckt fesk_ssf_probe")
    assert probes["p"] == {"voltage": "v.xdut.xcore.xfp.vprobe", "current": "i.xdut.xcore.xfp.iprobe",
                           "gate": "xdut.xcore.xfp.g", "probe": "xdut.xcore.xfp.g_probe"}
    assert probes["n"]["gate"] == "xdut.xcore.xfn.g"
    with pytest.raises(deck.BenchError, match="found 1"):
        deck.held_core(CORE.replace("xfn b_n", "* xfn b_n").splitlines(), FOLLOWER)


# A flat extraction: fingers joined, devices renumbered, M2's source and drain either way round
FLAT_CORE = """.subckt fesk_core inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss
X0 inp xs1p_gate a_p xs1p_bot sky130_fd_pr__nfet_01v8 ad=5.86 w=32 l=0.15 nf=8
X7 avss xfp_g outn avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3
X8 outp xfn_g avss avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3
X9 x_p b_p outn outn sky130_fd_pr__pfet_01v8_lvt w=200 l=0.65 nf=40
X10 x_p vbn avss avss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=180
C1 b_p avss 2.6e-14
.ends fesk_core
"""


def test_held_core_probes_a_flat_extracted_core():
    text, probes = deck.held_core(FLAT_CORE.splitlines(), "")
    lines = text.splitlines()
    assert "X7 avss g_probe_p outn avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3" in lines
    assert "X8 outp g_probe_n avss avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3" in lines
    assert "X10 x_p vbn avss avss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=180" in lines
    assert "vprobe_p xfp_g g_probe_p dc 0 ac 0" in lines and "iprobe_n 0 g_probe_n dc 0 ac 0" in lines
    assert lines.index("lheld_bp b_p vcmi 1000000.0") < lines.index(".ends fesk_core_held")
    assert probes["p"] == {"voltage": "v.xdut.xcore.vprobe_p", "current": "i.xdut.xcore.iprobe_p",
                           "gate": "xdut.xcore.xfp_g", "probe": "xdut.xcore.g_probe_p"}
    assert probes["n"]["gate"] == "xdut.xcore.xfn_g"
    with pytest.raises(deck.BenchError, match="diffusion on outp, found 2"):
        deck.held_core(FLAT_CORE.replace("X0 inp xs1p_gate a_p", "X0 outp xs1p_gate a_p").splitlines(), "")


def test_simulated_core_prefers_the_drawn_cell(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "fesk_core.spice").write_text(CORE)
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    assert deck.simulated_core(FLAT_CORE + FOLLOWER)[1].startswith("X0 inp")
    assert deck.simulated_core(FOLLOWER)[1].startswith("xs1p inp")
    (tmp_path / "spice" / "fesk_core.spice").write_text(FOLLOWER)
    with pytest.raises(deck.BenchError, match="fesk_core is neither"):
        deck.simulated_core(FOLLOWER)


def test_analog_copy_uses_the_held_core():
    analog = ".include fesk_core.spice\n.subckt fesk_analog a\nxcore a fesk_core\nxbias a fesk_bias\n.ends\n"
    text = deck.analog_copy(analog, FOLLOWER)
    assert text.splitlines()[0] == ".include fesk_core_held.spice"
    assert "xcore a fesk_core_held" in text
    assert ".include fesk_core.spice" not in text and "xbias" not in text


# STABILITY MEASUREMENT
def loop_rows(crossing, margin, start=1e4, stop=2e10):
    """Gain falling 20 dB a decade through 0 dB at crossing, phase linear in log frequency."""
    rows = []
    for frequency in np.logspace(math.log10(start), math.log10(stop), 40 * 6 + 1):
        decades = math.log10(frequency / start) / math.log10(crossing / start)
        rows.append((frequency, 20 * math.log10(crossing / frequency), -90 - (90 - margin) * decades))
    return rows


def test_phase_margin_at_the_crossing():
    margin, crossing = stability.phase_margin(loop_rows(137e6, 52.0))
    assert margin == pytest.approx(52.0, abs=1e-6)
    assert crossing == pytest.approx(137e6, rel=1e-6)


def test_phase_margin_takes_the_first_fall():
    rows = loop_rows(80e6, 65.0)
    bump = [(frequency, db + (12 if 200e6 < frequency < 400e6 else 0), phase) for frequency, db, phase in rows]
    assert stability.phase_margin(bump) == pytest.approx((65.0, 80e6), rel=1e-6)


@pytest.mark.parametrize("rows, message", [
    ([], "below 0 dB at the lowest frequency"),
    ([(1e4, -3.0, 0.0), (1e5, -10.0, -10.0)], "below 0 dB at the lowest frequency"),
    ([(1e4, 20.0, 0.0), (1e5, 10.0, -10.0), (1e6, 0.5, -30.0)], "no unity-gain crossing"),
])
def test_phase_margin_without_crossing_fails(rows, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.phase_margin(rows)


def test_read_loop_columns(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1e4 30 1e4 -1.5 1e4 28 1e4 -2.5\n 1e5 20 1e5 -10 1e5 18 1e5 -12\n")
    sides = stability.read_loop(path)
    assert sides["p"] == [(1e4, 30.0, -1.5), (1e5, 20.0, -10.0)]
    assert sides["n"] == [(1e4, 28.0, -2.5), (1e5, 18.0, -12.0)]


@pytest.mark.parametrize("body, message", [
    (None, "ngspice wrote no result"),
    ("", "no data"),
    (" 1e4 30 1e4 -1.5 1e4 28 1e4 -2.5\n 1e5 20 1e5 -10 1e5 18\n", "line 2: expected 8 finite numbers"),
    (" 1e4 30 1e4 -1.5 1e4 28 1e4 x\n", "line 1: expected 8 finite numbers"),
    (" 1e4 30 1e4 nan 1e4 28 1e4 -2.5\n", "line 1: expected 8 finite numbers"),
])
def test_read_loop_faults_fail(tmp_path, body, message):
    path = tmp_path / "loop.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(stability.StabilityError, match=message):
        stability.read_loop(path)


@pytest.mark.parametrize("worst_first", [True, False])
def test_stability_reports_the_worst_case(tmp_path, monkeypatch, capsys, worst_first):
    macro_folder(tmp_path, monkeypatch, stability)

    def fake_run(args, cwd, stdout, stderr):
        deck_text = (Path(cwd) / args[-1]).read_text()
        results = [line.split()[1] for line in deck_text.splitlines() if line.startswith("wrdata ")]
        assert len(results) == 8
        worst, runner_up = (results[0], results[-1]) if worst_first else (results[-1], results[0])
        for result in results:
            margins = {"p": 70.0, "n": 72.0}
            if result == worst:
                margins["p" if worst_first else "n"] = 41.5
            if result == runner_up:
                margins["n" if worst_first else "p"] = 43.0
            p_rows, n_rows = loop_rows(300e6, margins["p"]), loop_rows(250e6, margins["n"])
            Path(result).write_text("".join(
                f" {p[0]:.10e} {p[1]:.10e} {p[0]:.10e} {p[2]:.10e} {n[0]:.10e} {n[1]:.10e} {n[0]:.10e} {n[2]:.10e}\n"
                for p, n in zip(p_rows, n_rows)))
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(deck.subprocess, "run", fake_run)
    stability.main()
    output = capsys.readouterr().out
    assert "phase_margin_deg = 41.50" in output
    if worst_first:
        assert "worst case: side p, differential, 0.2 pF load, trim code 0" in output
        assert "differential_margin_deg = 41.50" in output
        assert "common_mode_margin_deg = 43.00" in output
    else:
        assert "worst case: side n, common-mode, 1 pF load, trim code 63" in output
        assert "differential_margin_deg = 43.00" in output
        assert "common_mode_margin_deg = 41.50" in output
    assert "left out: xbias (fesk_bias is not among the bench's cells)" in output


# SHARED BENCH PARTS
def hold_steps(path, values, track_level=0.5, periods=None):
    """A waveform at 0.1 ns steps that holds values[k] in the second half of period k."""
    periods = len(values) if periods is None else periods
    steps = np.arange(periods * 100 + 1)
    period = np.minimum(steps // 100, len(values) - 1)
    wave = np.where(steps % 100 >= 50, np.asarray(values)[period], track_level)
    write_pairs(path, steps * 1e-10, wave)


def test_held_samples_late_in_each_hold(tmp_path):
    hold_steps(tmp_path / "wave.txt", np.arange(10) * 1e-3)
    instants, values = deck.held_samples(tmp_path, "wave.txt", 3 * deck.PERIOD, 4)
    assert instants == pytest.approx([39.5e-9, 49.5e-9, 59.5e-9, 69.5e-9])
    assert values == pytest.approx([3e-3, 4e-3, 5e-3, 6e-3])


def test_held_samples_second_column(tmp_path):
    time = np.arange(201) * 1e-10
    write_pairs(tmp_path / "wave.txt", time, np.zeros(201), 1e9 * time)
    _, values = deck.held_samples(tmp_path, "wave.txt", 0.0, 2, column=1, columns=4)
    assert values == pytest.approx([9.5, 19.5])


def test_held_samples_faults_fail(tmp_path):
    with pytest.raises(RecordError, match="no such waveform"):
        deck.held_samples(tmp_path, "none.txt", 0.0, 1)
    hold_steps(tmp_path / "wave.txt", np.zeros(4))
    with pytest.raises(RecordError, match="outside"):
        deck.held_samples(tmp_path, "wave.txt", 0.0, 5)


@pytest.mark.parametrize("levels, code", [
    ([1.8, 0, 0, 0, 0, 0], 1),
    ([0, 0, 0, 0, 0, 1.8], 32),
    ([1.8, 0, 1.8, 0, 0, 1.8], 37),
    ([0.5, 1.3, 0.5, 1.3, 0.5, 1.3], 42),
    (np.full(6, 1.79), 63),
])
def test_code_of(levels, code):
    assert deck.code_of(levels, 1.8) == code


def test_code_of_rejects_a_middle_level():
    with pytest.raises(deck.BenchError, match="t3 sits at 0.900 V"):
        deck.code_of([0, 0, 0, 0.9, 0, 0], 1.8)


CLEAN_LOG = """Note: No compatibility mode selected!
Circuit: fesk offset: calibration run
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 17210
"""

FAILED_OPERATING_POINT = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b"
tran simulation(s) aborted
Error: no such vector v(b)
"""


def test_run_returns_a_clean_log(tmp_path, monkeypatch):
    fake, calls = fake_ngspice(CLEAN_LOG)
    monkeypatch.setattr(deck.subprocess, "run", fake)
    assert deck.run(tmp_path, "calibration", "title\n.end\n") == CLEAN_LOG
    assert calls == [(["ngspice", "-b", "calibration.sp"], tmp_path)]
    assert (tmp_path / "calibration.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "calibration.log").read_text() == CLEAN_LOG


@pytest.mark.parametrize("log, returncode, message", [
    (FAILED_OPERATING_POINT, 1, r"exit 1\): Error: Transient op failed"),
    (CLEAN_LOG + "Error: no such vector v(outp)\n", 0, "no such vector"),
    (CLEAN_LOG + "Warning: singular matrix:  check nodes xdut.a_p and xdut.a_p\n", 0, "singular matrix"),
    (CLEAN_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n", 0, "Timestep too small"),
    (CLEAN_LOG + "tran simulation interrupted\n", 0, "simulation interrupted"),
    (CLEAN_LOG, 1, r"exit 1\): $"),
])
def test_run_detects_failures(tmp_path, monkeypatch, log, returncode, message):
    monkeypatch.setattr(deck.subprocess, "run", fake_ngspice(log, returncode)[0])
    with pytest.raises(deck.BenchError, match=message):
        deck.run(tmp_path, "calibration", "title\n.end\n")


# OFFSET
PARK_STEP, READY_STEP = 3003, 7201  # 300.3 ns and 720.1 ns
FINAL_CODE = 37


def offset_record(ready_step=READY_STEP, park=True):
    steps = np.arange(8601)
    time = steps * 1e-10
    period, hold = steps // 100, steps % 100 >= 50
    held = np.full(steps.size, 40e-3)
    held[(period >= 25) & (period <= 28)] = 2.0e-3 + 1e-4 * (period[(period >= 25) & (period <= 28)] - 25)
    later = (period >= 75) & (period <= 82)
    held[later] = -0.3e-3 + 1e-5 * (period[later] - 75)
    difference = np.where(hold, held, 0.5)

    high = np.full(steps.size, 1.8)
    controls = {"park": np.where(steps >= PARK_STEP, 1.8, 0.0) if park else np.zeros(steps.size),
                "ready": np.where(steps >= ready_step, 1.8, 0.0),
                "sat": np.where((steps > 4000) & (steps < 5000), 1.8, 0.0)}
    for bit in range(6):
        final = 1.8 if FINAL_CODE >> bit & 1 else 0.0
        controls[f"t{bit}"] = np.where(steps < ready_step, high, final)
    return time, difference, [controls[name] for name in offset.CONTROLS]


def fake_offset_run(**options):
    def run(folder, name, deck_text):
        if name == "calibration":
            time, difference, controls = offset_record(**options)
            write_pairs(folder / "difference.txt", time, difference)
            write_pairs(folder / "controls.txt", time, *controls)
        else:
            assert name == "codes"
            hold_steps(folder / "code0.txt", [0.3] * 10 + [24.0e-3] * 6)
            hold_steps(folder / "code63.txt", [0.3] * 10 + [-23.25e-3] * 6)
        return ""
    return run


def test_offset_bench_figures(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(offset, "calibration_logic", lambda: "")
    monkeypatch.setattr(offset, "run", fake_offset_run())
    assert offset.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == ["untrimmed_mv = 2.1500", "trimmed_mv = 0.2650", f"code = {FINAL_CODE}", "sat = 0",
                         "ready_ns = 720.1"]
    assert "untrimmed +2.150 mV, trimmed -0.265 mV (spread 0.070 mV)" in lines[5]
    assert lines[6:] == ["trim_step_mv = 0.7500", "V(0) - V(63) = +47.250 mV"]


def test_offset_mismatch_sample_leaves_out_the_trim_step(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(offset, "calibration_logic", lambda: "")
    monkeypatch.setattr(offset, "run", fake_offset_run())
    assert offset.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["untrimmed_mv = 2.1500", "trimmed_mv = 0.2650"]
    assert lines[-1] == "trim step not measured: mismatch sample 3"
    assert not any(line.startswith("trim_step_mv") for line in lines)


@pytest.mark.parametrize("options, message", [
    ({"ready_step": 7901}, "ready rose at 790.1 ns, too late"),
    ({"park": False}, "park never rose"),
])
def test_offset_calibration_faults_fail(tmp_path, monkeypatch, options, message):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(offset, "calibration_logic", lambda: "")
    monkeypatch.setattr(offset, "run", fake_offset_run(**options))
    with pytest.raises(deck.BenchError, match=message):
        offset.calibration_run(tmp_path, 1.8)


# WAKE-UP
WAKEUP_COUNT = 109  # held samples in the run


def fake_wakeup_run(last_outside, ready_step, unsettled=False):
    def run(folder, name, deck_text):
        final, settled = 0.2, WAKEUP_COUNT - wakeup.SETTLED_PERIODS
        error = np.zeros(111)
        error[:last_outside + 1] = 2 * deck.LSB * (-1) ** np.arange(last_outside + 1)
        error[last_outside + 1:settled] = 0.9 * deck.LSB * (-1) ** np.arange(settled - last_outside - 1)
        if unsettled:
            error[WAKEUP_COUNT - 3] = 0.6 * deck.LSB
        hold_steps(folder / "difference.txt", final + error, track_level=0.9)
        steps = np.arange(11001)
        ready = np.where(steps >= ready_step, 1.8, 0.0) if ready_step else np.zeros(steps.size)
        write_pairs(folder / "ready.txt", steps * 1e-10, ready)
        return ""
    return run


@pytest.mark.parametrize("last_outside, ready_step, valid_ns", [
    (69, 5003, 709.5),   # settling sets the time
    (29, 7201, 729.5),   # ready sets the time
])
def test_wakeup_time(tmp_path, monkeypatch, capsys, last_outside, ready_step, valid_ns):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(wakeup, "calibration_logic", lambda: "")
    monkeypatch.setattr(wakeup, "run", fake_wakeup_run(last_outside, ready_step))
    assert wakeup.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"time_us = {(valid_ns - 20.5) * 1e-3:.4f}",
                     f"ready_us = {(ready_step * 0.1 - 20.5) * 1e-3:.4f}",
                     "settled_mv = 200.000"]


@pytest.mark.parametrize("options, message", [
    ({"last_outside": 40, "ready_step": 5003, "unsettled": True}, "has not settled"),
    ({"last_outside": 40, "ready_step": 0}, "ready never rose"),
    ({"last_outside": 40, "ready_step": 10500}, "leaves the 1 LSB band or ready is low"),
])
def test_wakeup_faults_fail(tmp_path, monkeypatch, options, message):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(wakeup, "calibration_logic", lambda: "")
    monkeypatch.setattr(wakeup, "run", fake_wakeup_run(**options))
    with pytest.raises(deck.BenchError, match=message):
        wakeup.main()


# NOISE
GAIN_LINES = {"follower_gain": 0.95, "mim_p": 0.95e-12, "mim_n": 0.95e-12, "wiring_p": 0.05e-12, "wiring_n": 0.05e-12,
              "plates_re": 3.0, "plates_im": -2 / (1.1e-12 * 2 * math.pi * 1e6)}


def gain_log(**changes):
    values = dict(GAIN_LINES, **changes)
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items() if value is not None)


def fake_noise_run(log):
    def run(folder, name, deck_text):
        assert "noise v(outp,outn) vsp" in deck_text
        assert "let mim_p = @c.xdut.xcore.xcs.xcp0.c1[capacitance]" in deck_text
        held = (folder / "fesk_core_held.spice").read_text()
        assert "lheld_bp b_p vcmi" in held and "iheld_gain_p avss b_p dc 0 ac 1" in held
        assert "xfp b_p outn x_p vbp vbn avdd avss fesk_ssf\n" in held
        return log
    return run


def noise_folder(tmp_path, monkeypatch):
    folder = macro_folder(tmp_path, monkeypatch, noise)
    follower = FOLLOWER.replace(".ends fesk_ssf", "XRSH x g avss sky130_fd_pr__res_high_po w=0.35 l=160\n.ends fesk_ssf")
    (folder / "cells.spice").write_text(BOOTSTRAP + SAMPLECAP + PLATE_SWITCH + follower)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return folder


def test_noise_finds_the_follower_resistors_in_a_flat_core():
    core = FLAT_CORE.replace("C1 b_p", "X11 xfp_g x_p avss sky130_fd_pr__res_high_po_0p35 l=160\n"
                                       "X12 x_n xfn_xz avss sky130_fd_pr__res_high_po w=2 l=8.6\n"
                                       "X13 xs1p_dummy phi1b avss sky130_fd_pr__res_high_po_0p35 l=2\nC1 b_p")
    assert noise.follower_resistors(core.splitlines(), "") == [
        "onoise_total_r.xdut.xcore.x11.x0.rbody", "onoise_total_r.xdut.xcore.x12.rbody"]
    with pytest.raises(deck.BenchError, match="no poly resistor"):
        noise.follower_resistors(FLAT_CORE.splitlines(), "")


def test_noise_finds_the_sampling_capacitors():
    schematic = noise.sampling_capacitors(CORE.splitlines(), SAMPLECAP + PLATE_SWITCH + BOOTSTRAP + FOLLOWER)
    assert schematic["p"] == {"mim": ["@c.xdut.xcore.xcs.xcp0.c1[capacitance]"], "wiring": []}
    assert schematic["n"]["mim"] == ["@c.xdut.xcore.xcs.xcn0.c1[capacitance]"]

    flat = FLAT_CORE.replace("C1 b_p", "X20 b_p a_p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
                                       "X21 a_p b_p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
                                       "X22 b_n a_n sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
                                       "Cw17 a_p b_p 6.38e-14\nCw4 a_n b_p 2.07e-15\nC1 b_p")
    found = noise.sampling_capacitors(flat.splitlines(), "")
    assert found["p"] == {"mim": ["@c.xdut.xcore.x20.c1[capacitance]", "@c.xdut.xcore.x21.c1[capacitance]"],
                          "wiring": ["@c.xdut.xcore.cw17[capacitance]"]}
    assert found["n"] == {"mim": ["@c.xdut.xcore.x22.c1[capacitance]"], "wiring": []}
    with pytest.raises(deck.BenchError, match="no MIM capacitor between a_n and b_n"):
        noise.sampling_capacitors(flat.replace("X22 b_n a_n", "X22 b_n avss").splitlines(), "")


def test_sampled_noise_through_the_held_gain():
    values = {"plates_re": 0.0, "plates_im": -2 / (1.2e-12 * 2 * math.pi * 1e6), "follower_gain": 0.96,
              "cs_p": 1.0e-12, "cs_n": 1.0e-12}
    result = noise.sampled_noise(values, 300.0)
    assert result["alpha"] == pytest.approx(1.0 / 1.2, rel=1e-9)
    assert result["held_gain"] == pytest.approx(0.96 / 1.2, rel=1e-9)
    assert result["b_capacitance"] == pytest.approx(1.2e-12, rel=1e-9)
    assert result["output"] == pytest.approx(0.96 * math.sqrt(2 * 1.380649e-23 * 300.0 / 1.2e-12), rel=1e-9)

    larger = noise.sampled_noise(dict(values, plates_im=values["plates_im"] / 2), 300.0)
    assert larger["b_capacitance"] == pytest.approx(2.4e-12, rel=1e-9)
    assert larger["output"] == pytest.approx(result["output"] / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"plates_im": 2e5}, "not a capacitance"),
    ({"plates_re": 1e5}, "not a capacitance"),
    ({"cs_n": 0.0}, "not all positive"),
    ({"cs_p": 1.5e-12, "cs_n": 1.5e-12}, "no capacitive divider"),
])
def test_sampled_noise_refuses_a_node_that_is_not_a_divider(changes, message):
    values = dict({"plates_re": 0.0, "plates_im": -2 / (1.2e-12 * 2 * math.pi * 1e6), "follower_gain": 0.96,
                   "cs_p": 1.0e-12, "cs_n": 1.0e-12}, **changes)
    with pytest.raises(deck.BenchError, match=message):
        noise.sampled_noise(values, 300.0)


def test_noise_adds_the_sampled_ktc(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, monkeypatch)
    log = ("onoise_total = 2.000000e-04\n"
           "onoise_total_r.xdut.xcore.xfp.xrsh.rbody = 1.200000e-05\n"
           "onoise_total_r.xdut.xcore.xfn.xrsh.rbody = 1.600000e-05\n") + gain_log()
    monkeypatch.setattr(noise, "run", fake_noise_run(log))
    assert noise.main() == 0
    output = capsys.readouterr().out
    sampled = 0.95 * math.sqrt(2 * 1.380649e-23 * 300.15 / 1.1e-12)
    assert f"ktc_uvrms = {sampled * 1e6:.2f}" in output
    assert f"out_uvrms = {math.hypot(2e-4, sampled) * 1e6:.2f}" in output
    assert f"held_gain = {0.95 / 1.1:.4f}" in output
    assert "cs_p_pf = 1.0000" in output and "cs_n_pf = 1.0000" in output
    assert "follower poly resistors 20.0 uVrms" in output
    assert "estimate" in output


@pytest.mark.parametrize("log, message", [
    ("onoise_total = 2e-4\n" + gain_log(), "0 values of onoise_total_r"),
    ("onoise_total = 2e-4\nonoise_total_r.xdut.xcore.xfp.xrsh.rbody = 0\n"
     "onoise_total_r.xdut.xcore.xfn.xrsh.rbody = 0\n" + gain_log(), "show no noise"),
    ("onoise_total_r.xdut.xcore.xfp.xrsh.rbody = 1e-5\n" + gain_log(), "0 values of onoise_total\\b"),
    ("onoise_total = 2e-4\nonoise_total_r.xdut.xcore.xfp.xrsh.rbody = 1e-5\n"
     "onoise_total_r.xdut.xcore.xfn.xrsh.rbody = 1e-5\n" + gain_log(mim_n=None), "0 values of mim_n"),
    ("onoise_total = 2e-4\nonoise_total_r.xdut.xcore.xfp.xrsh.rbody = 1e-5\n"
     "onoise_total_r.xdut.xcore.xfn.xrsh.rbody = 1e-5\n" + gain_log(plates_im=-1e3, plates_re=5e2), "not a capacitance"),
])
def test_noise_without_its_figures_fails(tmp_path, monkeypatch, log, message):
    noise_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(noise, "run", fake_noise_run(log))
    with pytest.raises(deck.BenchError, match=message):
        noise.main()
