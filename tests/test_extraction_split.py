"""The extraction study's netlist filters: which wire capacitors each variant keeps."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "extraction_split" / "cells.spice").read_text()


def load():
    spec = importlib.util.spec_from_file_location("extraction_split", ROOT / "study" / "extraction_split.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()


def capacitors(text):
    return sorted(line.split()[0] for line in text.splitlines() if line.startswith("C"))


@pytest.mark.parametrize("variant, kept", [
    ("devices", []),
    ("bitlines", ["C0", "C1"]),
    ("vddc", ["C2", "C4"]),
    ("storage", ["C3", "C4", "C6"]),
    ("wordlines", ["C5", "C6"]),
    ("no_vddc", ["C0", "C1", "C3", "C5", "C6"]),
    ("full", ["C0", "C1", "C2", "C3", "C4", "C5", "C6"]),
])
def test_variant_keeps_its_capacitors(variant, kept):
    text = study.variant_netlist(CASE, variant)
    assert capacitors(text) == kept
    # the devices are never touched
    assert "X0 xcell0_q xcell0_qb VSS VSS" in text and "X1 wbl WWL0" in text


def test_variant_with_nothing_to_drop_fails():
    with pytest.raises(SystemExit):
        study.variant_netlist("* no column here\n.subckt other A\nC0 A 0 1f\n.ends other\n", "devices")


def test_inline_cells_names_nodes_as_the_extraction_does():
    schematic = CASE.replace("X0 xcell0_q", "xcell0 WWL0 WBL RWL0 RBL VDDC0 VSS sram7t_cell\nX0 xcell0_q")
    text = study.inline_cells(schematic)
    assert "XMNW_xcell0 WBL WWL0 xcell0_q VSS sg13_lv_nmos" in text
    assert "XMNG_xcell0 xcell0_rs xcell0_qb VSS VSS" in text
    assert "sram7t_cell\n" not in text.split(".subckt sram7t_cell")[0]


def test_inline_cells_without_the_cell_fails():
    with pytest.raises(SystemExit):
        study.inline_cells(".subckt sram_column A\n.ends sram_column\n")
