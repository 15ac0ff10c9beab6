import importlib.util
import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load():
    sys.path.insert(0, str(BENCHES))
    try:
        spec = importlib.util.spec_from_file_location("standby_split", BENCHES / "standby_split.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(BENCHES))
    return module


split = load()

# one cell of the extracted column, as Magic writes it (drain and source may come either way)
CELL = """\
X0 xcell3_q xcell3_qb VDDC3 VDDC3 sg13_lv_pmos ad=0.1p pd=1.34u as=57f ps=0.74u w=0.15u l=0.3u pre_layout=0
X1 VDDC3 xcell3_q xcell3_qb VDDC3 sg13_lv_pmos ad=57f pd=0.74u as=0.1p ps=1.34u w=0.2u l=0.5u pre_layout=0
X2 VSS xcell3_qb xcell3_q VSS sg13_lv_nmos ad=55f pd=0.74u as=0.1p ps=1.34u w=0.15u l=1.5u pre_layout=0
X3 VSS xcell3_q xcell3_qb VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X4 wbl WWL3 xcell3_q VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X5 xcell3_rs RWL3 rbl VSS sg13_lv_nmos ad=54f pd=0.78u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X6 VSS xcell3_qb xcell3_rs VSS sg13_lv_nmos ad=0.2p pd=1.88u as=54f ps=0.78u w=0.6u l=0.13u pre_layout=0
"""


def classes(text):
    found = []
    for line in text.splitlines():
        _name, terminals, rest = split.split_line(line)
        found.append(split.cell_class(terminals, rest))
    return found


def test_cell_devices_are_told_apart_by_size_and_nets():
    assert classes(CELL) == [("PL", 3), ("PB", 3), ("NL", 3), ("NB", 3), ("NW", 3), ("NR", 3), ("NG", 3)]


def test_periphery_devices_are_left_alone():
    line = "X9 rbl PCH_B VDDP VDDP sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0"
    assert classes(line) == [(None, None)]


def test_a_cell_device_of_another_size_fails():
    with pytest.raises(SystemExit):
        classes(CELL.splitlines()[0].replace("l=0.3u", "l=0.35u"))


def test_metered_terminals_move_to_nodes_of_their_own():
    lines = CELL.splitlines()
    rewired = []
    for line, (kind, row) in zip(lines, classes(CELL)):
        _name, terminals, _rest = split.split_line(line)
        rewired.append(split.rewired(kind, row, terminals))
    assert rewired == [
        ["xcell3_q", "xcell3_qb", "VDDC3_PL", "VDDC3_PL"],
        ["VDDC3_PB", "xcell3_q", "xcell3_qb", "VDDC3_PB"],
        ["VSS_NL", "xcell3_qb", "xcell3_q", "VSS_NL"],
        ["VSS_NB", "xcell3_q", "xcell3_qb", "VSS_NB"],
        ["WBL_NW", "WWL3", "xcell3_q", "VSS_NW"],
        ["xcell3_rs", "RWL3", "RBL_NR", "VSS_RD"],
        ["VSS_RD", "xcell3_qb", "xcell3_rs", "VSS_RD"],
    ]


def test_a_column_short_of_a_device_fails():
    column = ".subckt sram_column VDDC3 VSS\n" + CELL + ".ends sram_column\n"
    with pytest.raises(SystemExit):
        split.meter_cells(column)


def test_periphery_meters_each_device_on_its_supply():
    cells = (".subckt row_supply SLEEP VDDC VDDA VSS\n"
             "XMPHEAD VDDC HEAD_G VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1\n"
             "XMNSLP SLEEP_B SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n"
             ".ends row_supply\n")
    text, meters = split.meter_periphery(cells, "row_supply", ("VDDA", "VDDC"))
    assert meters == [("vxmphead_vdda", "VDDA"), ("vxmphead_vddc", "VDDC")]
    assert "vxmphead_vdda VDDA VDDA_XMPHEAD 0" in text
    assert "XMPHEAD VDDC_XMPHEAD HEAD_G VDDA_XMPHEAD VDDA_XMPHEAD sg13_lv_pmos" in text
    assert "XMNSLP SLEEP_B SLEEP VSS VSS sg13_lv_nmos" in text


def test_split_deck_stops_after_the_window():
    deck = "\n".join([
        ".include cells.spice",
        ".save v(clk) v(vdda)",
        ".control",
        "set num_threads=1",
        "  tran 1n 230.0n",
        "  meas tran i_vdda avg i(vvdda) from=10.000n to=110.000n",
        "  wrdata standby.txt v(vdda)",
        ".endc",
    ])
    text = split.split_deck(deck, ["i(v.xdut.xrow0.vxmpws_vdda)"])
    assert "  tran 1n 111.0n" in text
    assert "  meas tran m0 avg i(v.xdut.xrow0.vxmpws_vdda) from=10.000n to=110.000n" in text
    assert ".save i(vvdda) i(v.xdut.xrow0.vxmpws_vdda)" in text
    assert ".include cells_split.spice" in text and "wrdata" not in text
