import re
from pathlib import Path

import numpy as np
import pytest

from sram256 import blocks
from sram256.blocks import BlockError

CASES = Path(__file__).parent / "cases" / "blocks"


def capacitance_of(name):
    table = blocks.read_table(CASES / name, ["conductance", "susceptance"])
    return blocks.capacitance(table["scale"], table["conductance"], table["susceptance"], name)


# Reading tables

def test_read_table():
    table = blocks.read_table(CASES / "sense_trip.txt", ["so"])
    assert table["scale"][-1] == pytest.approx(0.01)
    assert table["so"][0] == pytest.approx(1.2)


def test_missing_file(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_table(tmp_path / "none.txt", ["so"])


def test_garbled_file():
    with pytest.raises(BlockError):
        blocks.read_table(CASES / "garbled.txt", ["so"])


def test_missing_column():
    with pytest.raises(BlockError):
        blocks.read_table(CASES / "sense_trip.txt", ["amps"])


def test_not_a_number(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" v-sweep so\n 0 1.2\n 0.002 nan\n")
    with pytest.raises(BlockError):
        blocks.read_table(path, ["so"])


def test_sweep_axis():
    grid = blocks.sweep_axis(np.array([0.0, 0.005, 0.01]), 0.01, 0.005, "sweep")
    assert grid.tolist() == pytest.approx([0.0, 0.005, 0.01])
    with pytest.raises(BlockError):
        blocks.sweep_axis(np.array([0.0, 0.005]), 0.01, 0.005, "short sweep")


# Measures

def test_capacitance():
    # 20 fF against 10 uS, read at 1 GHz where G is 8 % of B
    assert capacitance_of("capacitance.txt") == pytest.approx(20e-15, rel=1e-6)


def test_capacitance_drifting():
    with pytest.raises(BlockError):
        capacitance_of("capacitance_drift.txt")


def test_capacitance_never_capacitive():
    frequency = np.array([1e8, 1e9])
    with pytest.raises(BlockError):
        blocks.capacitance(frequency, np.array([1e-3, 1e-3]), np.array([1e-6, 1e-5]), "lossy")


def test_sense_trip_crossing():
    table = blocks.read_table(CASES / "sense_trip.txt", ["so"])
    # SO falls from 1.0 to 0.2 V between 4 and 6 mV, so it passes 0.6 V at 5 mV
    assert blocks.single_crossing(table["scale"], table["so"], 0.6, "trip") == pytest.approx(0.005)


def test_switching_threshold():
    q = np.array([0.0, 0.1, 0.2, 0.3])
    net = np.array([3e-6, 1e-6, -1e-6, -3e-6])
    assert blocks.single_crossing(q, net, 0.0, "trip") == pytest.approx(0.15)
    vin = np.array([0.0, 0.4, 0.6, 1.0])
    out = np.array([1.0, 0.9, 0.1, 0.0])
    # out = vin between 0.4 and 0.6 V: 0.5 V, where both are 0.5 V
    assert blocks.single_crossing(vin, out - vin, 0.0, "vtc") == pytest.approx(0.5)


def test_two_crossings_fail():
    x = np.array([0.0, 0.1, 0.2, 0.3])
    with pytest.raises(BlockError):
        blocks.single_crossing(x, np.array([1.0, -1.0, 1.0, 1.0]), 0.0, "bouncing")


def test_no_crossing_fails():
    x = np.array([0.0, 0.1])
    with pytest.raises(BlockError):
        blocks.single_crossing(x, np.array([1.0, 2.0]), 0.0, "flat")


def test_sigma():
    assert blocks.sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    with pytest.raises(BlockError):
        blocks.sigma([1.0])


def test_worst_access_both_orders():
    assert blocks.worst_access(0.7, 0.3)["t_access_ns"] == pytest.approx(0.7)
    assert blocks.worst_access(0.3, 0.7)["t_access_ns"] == pytest.approx(0.7)
    assert blocks.worst_access(0.3, 0.7)["t_access_read0_ns"] == pytest.approx(0.3)


def test_access_time():
    waves = blocks.checked_waves(CASES / "access_read0.txt", ["v(clk)", "v(q)"], blocks.STOP_NS)
    # CLK crosses 0.6 V at 11.0 ns, Q at 11.6 ns
    assert blocks.access_time(waves, 0, 1.2) == pytest.approx(0.6)


def test_access_wrong_value():
    waves = blocks.checked_waves(CASES / "access_read0.txt", ["v(clk)", "v(q)"], blocks.STOP_NS)
    with pytest.raises(BlockError):
        blocks.access_time(waves, 1, 1.2)


def test_access_short_run(tmp_path):
    lines = (CASES / "access_read0.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "short.txt"
    path.write_text("".join(lines[:-1]))
    with pytest.raises(BlockError):
        blocks.checked_waves(path, ["v(clk)", "v(q)"], blocks.STOP_NS)


def test_not_finite():
    with pytest.raises(BlockError):
        blocks.check_finite({"read_stack": [{"amps": [1e-6, float("nan")]}]})


# Decks

def test_mismatch_header():
    text = blocks.mismatch_header((CASES / "header.spice").read_text())
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "res_wcs\n" in text
    assert blocks.mismatch_header(text) == text


def test_mismatch_header_without_mos():
    with pytest.raises(BlockError):
        blocks.mismatch_header(".lib /nokit/models.lib typical\n.temp 27\n")


def test_cell_subcircuits_take_the_netlist_devices():
    text = blocks.cell_subcircuits((CASES / "cell.spice").read_text())
    lines = text.splitlines()
    assert "XMPB qb_up q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1" in lines
    assert "XMNB qb_down q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1" in lines
    assert "XMNW wbl wwl q vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1" in lines
    assert lines.count("XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1") == 2
    assert not any(line.startswith(("XMNR", "XMNG")) for line in lines)


def test_cell_subcircuits_follow_a_changed_cell():
    cell = (CASES / "cell.spice").read_text()
    # a pull-up with its gate on its own drain, and a wider pull-down
    changed = cell.replace("XMPL Q QB VDD VDD", "XMPL Q Q VDD VDD").replace("XMNB QB Q VSS VSS sg13_lv_nmos w=3u",
                                                                         "XMNB QB Q VSS VSS sg13_lv_nmos w=4u")
    lines = blocks.cell_subcircuits(changed).splitlines()
    assert "XMPL q q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1" in lines
    assert "XMNB qb_down q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1" in lines


@pytest.mark.parametrize("damage", ["no cell", "no device", "unreachable net"])
def test_cell_subcircuits_refuse_a_cell_they_cannot_build(damage):
    cell = (CASES / "cell.spice").read_text()
    if damage == "no cell":
        cell = cell.replace("sram7t_cell", "other_cell")
    elif damage == "no device":
        cell = cell.replace("XMNB QB Q VSS VSS", "* XMNB QB Q VSS VSS")
    else:
        cell = cell.replace("XMPB QB Q VDD VDD", "XMPB QB RBL VDD VDD")
    with pytest.raises(BlockError):
        blocks.cell_subcircuits(cell)


def test_templates_have_titles():
    for path in blocks.BENCHES.glob("*.sp"):
        assert re.match(r"\* model block: \S", path.read_text()), path.name


def test_timing_figures():
    names = ["v(clk)", "v(wwl15)", "v(rwl15)", "v(xcolumn.rbl)", "v(q)", "v(xcolumn.xcell15_q)"]
    waves = blocks.checked_waves(CASES / "timing.txt", names, blocks.STOP_NS)
    figures = blocks.timing_figures(waves, 1.2, 1.2, 0.6)
    # CLK at 11.0 ns, RWL15 at 11.3 ns, RBL through 0.6 V at 11.6 ns, Q at 11.8 ns
    assert figures["t_wordline_ns"] == pytest.approx(0.3)
    # RWL15 ramps from 11.2 to 11.4 ns, so 10 % to 90 % takes 0.16 ns
    assert figures["t_wordline_rise_ns"] == pytest.approx(0.16)
    assert figures["t_sense_ns"] == pytest.approx(0.2)
    # WWL15 through 0.6 V at 1.5 and 6.2 ns
    assert figures["wwl_pulse_ns"] == pytest.approx(4.7)


def test_timing_trip_point_moves_sense_time():
    names = ["v(clk)", "v(wwl15)", "v(rwl15)", "v(xcolumn.rbl)", "v(q)", "v(xcolumn.xcell15_q)"]
    waves = blocks.checked_waves(CASES / "timing.txt", names, blocks.STOP_NS)
    # a trip point of 0.9 V is crossed at 11.5 ns
    assert blocks.timing_figures(waves, 1.2, 1.2, 0.9)["t_sense_ns"] == pytest.approx(0.3)


def test_nodeset_lines_take_the_last_point_of_each_node():
    table = {"scale": np.array([0.0, 1.08]), "v-sweep": np.array([0.0, 1.08]),
             "xcolumn.xcell0_q": np.array([0.0, 2e-7]), "xcolumn.wbl": np.array([0.0, 0.25]),
             "n.xcolumn.xcell0.xmnb.nsg13_lv_nmos#gp": np.array([0.1, 0.2]),
             "vvdda#branch": np.array([0.0, -1e-6])}
    assert blocks.nodeset_lines(table) == [".nodeset v(xcolumn.xcell0_q)=2e-07",
                                           ".nodeset v(xcolumn.wbl)=0.25"]


def test_nodeset_lines_need_a_node():
    with pytest.raises(blocks.BlockError):
        blocks.nodeset_lines({"scale": np.array([0.0]), "vvdda#branch": np.array([0.0])})
