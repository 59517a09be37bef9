import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import overstress  # noqa: E402

NETLIST = """\
.subckt cell a b en vdd vss
XM1 inner en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM2 b inner a vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1
XM3 inner en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends
"""

DECK = """\
title
x1 a b en vdd 0 cell
"""


def raw(names, rows):
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for i, row in enumerate(rows):
        lines.append(f" {i}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["time", "v(a)", "v(b)", "v(en)", "v(vdd)", "v(x1.inner)"]


def waveforms(rows):
    return overstress.read_raw(raw(NAMES, rows))


def test_known_worst_pair():
    # at 2 ns inner dips to -0.5 V below a 1.8 V source and bulk
    rows = [
        [0.0, 0.3, 0.3, 0.0, 1.8, 1.8],
        [1e-9, 0.3, 0.3, 1.8, 1.8, 0.0],
        [2e-9, 0.3, 0.3, 0.0, 1.8, -0.5],
        [3e-9, 0.3, 0.3, 1.8, 1.8, 0.0],
    ]
    found = overstress.worst_stress(NETLIST, DECK, "cell", waveforms(rows))
    assert [s.device for s in found] == ["x1.xm1", "x1.xm3", "x1.xm2"]
    first = found[0]
    assert first.volts == pytest.approx(2.3)
    assert first.pair in (("d", "s"), ("d", "b"))
    assert first.time == pytest.approx(2e-9)
    # XM3 has its gate at en and its source at ground, 1.8 V at most
    assert found[1].volts == pytest.approx(1.8)
    assert found[2].limit == pytest.approx(5.5)


def test_worst_found_in_either_order():
    low_first = [
        [0.0, 0.3, 0.3, 2.1, 1.8, 0.0],
        [1e-9, 0.3, 0.3, 2.5, 1.8, 0.0],
    ]
    high_first = list(reversed([[1e-9 - row[0]] + row[1:] for row in low_first]))
    for rows in (low_first, high_first):
        found = overstress.worst_stress(NETLIST, DECK, "cell", waveforms(rows))
        xm3 = next(s for s in found if s.device == "x1.xm3")
        # en against ground through the gate of XM3
        assert xm3.volts == pytest.approx(2.5)
        assert xm3.time == pytest.approx(1e-9 if rows is low_first else 0.0)
        assert found[0].margin <= found[-1].margin


def test_high_voltage_device_judged_by_its_own_rating():
    # 4 V from drain to bulk suits a 5 V device, while 1.8 V is the most a thin device sees here
    rows = [[0.0, 0.3, 4.0, 0.0, 1.8, 1.8]]
    found = overstress.worst_stress(NETLIST, DECK, "cell", waveforms(rows))
    xm2 = next(s for s in found if s.device == "x1.xm2")
    assert xm2.volts == pytest.approx(4.0)
    assert xm2.pair == ("d", "b")
    assert xm2.margin > 0
    assert max(s.volts for s in found if s.limit < 2) == pytest.approx(1.8)
    rows = [[0.0, 0.3, 6.0, 0.0, 1.8, 1.8]]
    assert overstress.worst_stress(NETLIST, DECK, "cell", waveforms(rows))[0].device == "x1.xm2"


def test_unknown_transistor_fails():
    netlist = NETLIST.replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_20v0")
    rows = [[0.0, 0.3, 0.3, 0.0, 1.8, 1.8]]
    with pytest.raises(ValueError):
        overstress.worst_stress(netlist, DECK, "cell", waveforms(rows))


def test_garbled_raw_fails():
    text = raw(NAMES, [[0.0, 0.3, 0.3, 0.0, 1.8, 1.8], [1e-9, 0.3, 0.3, 0.0, 1.8, 1.8]])
    with pytest.raises(ValueError):
        overstress.read_raw(text.replace("1.800000e+00", "1.8OOOOOe+00", 1))
    with pytest.raises(ValueError):
        overstress.read_raw(text.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        overstress.read_raw("")


def test_missing_node_fails():
    names = NAMES[:-1]
    rows = [[0.0, 0.3, 0.3, 0.0, 1.8]]
    with pytest.raises(KeyError):
        overstress.worst_stress(NETLIST, DECK, "cell", overstress.read_raw(raw(names, rows)))


def test_missing_cell_fails():
    rows = [[0.0, 0.3, 0.3, 0.0, 1.8, 1.8]]
    with pytest.raises(ValueError):
        overstress.worst_stress(NETLIST.replace("cell", "other"), DECK, "cell", waveforms(rows))
    with pytest.raises(ValueError):
        overstress.worst_stress(NETLIST, "title\n", "cell", waveforms(rows))


def test_forward_bias_of_both_diffusions():
    # inner dips to -0.5 V under XM3's body at 1 ns and rises 0.4 V over XM1's well at 2 ns,
    # and a, the source of XM2, dips to -0.35 V at 3 ns
    rows = [
        [0.0, 0.3, 0.3, 0.0, 1.8, 1.8],
        [1e-9, 0.3, 0.3, 0.0, 1.8, -0.5],
        [2e-9, 0.3, 0.3, 0.0, 1.8, 2.2],
        [3e-9, -0.35, 0.3, 0.0, 1.8, 0.9],
    ]
    found = overstress.worst_forward_bias(NETLIST, DECK, "cell", waveforms(rows))
    assert [(f.device, f.terminal) for f in found] == [("x1.xm3", "d"), ("x1.xm1", "d"), ("x1.xm2", "s")]
    assert [f.volts for f in found] == pytest.approx([0.5, 0.4, 0.35])
    assert [f.time for f in found] == pytest.approx([1e-9, 2e-9, 3e-9])
    assert all(f.margin < 0 for f in found)


def test_forward_bias_judged_from_start():
    rows = [
        [0.0, 0.3, 0.3, 0.0, 1.8, -0.5],
        [1e-9, 0.3, 0.3, 0.0, 1.8, 0.9],
    ]
    found = overstress.worst_forward_bias(NETLIST, DECK, "cell", waveforms(rows), start=0.5e-9)
    # XM1's source sits at its well, and every other junction is reversed
    assert found[0].volts == pytest.approx(0.0)
    assert all(f.time == pytest.approx(1e-9) for f in found)
    with pytest.raises(ValueError):
        overstress.worst_forward_bias(NETLIST, DECK, "cell", waveforms(rows), start=2e-9)
