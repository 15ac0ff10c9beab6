#!/usr/bin/env python3
"""Types out spice/sram256.spice, the macro's top level, from the block ports, and the grouped
macro that the function bench inlines (one column for each group of bits driven alike)."""
import pathlib
import sys

ROWS = 16
COLUMNS = 16

# Wire loads at about 0.18 fF/um. The wordlines, the VDDC rails and the column
# controls carry their load across each 5.00 um column in the extracted
# column, so only the stubs from the row drivers, the row supplies and the
# control block stay here. The phase and predecode lines run along the 16 row
# drivers at the drawn cell's 3.36 um row pitch: 54 um, about 10 fF.
WORDLINE_WIRE_FF = 0.5
CONTROL_WIRE_FF = 2
PHASE_WIRE_FF = 10
PREDECODE_WIRE_FF = 10


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


# The lines that every column shares with the others, in the column's port
# order, and the periphery supply that feeds its precharge and write driver.
SHARED_LINES = ([f"WWL{row}" for row in range(ROWS)] + [f"RWL{row}" for row in range(ROWS)]
                + [f"VDDC{row}" for row in range(ROWS)] + ["PCH_B", "SAE", "DGATE_N", "VDDP"])

# A zero-volt source in series made the matrix singular for KLU at the
# operating point; 10 mOhm drops a few microvolts at the largest currents.
SENSE_OHM = 0.01


def column_ports(column, suffix=""):
    """Ports of a column instance; suffix names the shared lines of a column that stands for several."""
    *lines, supply = (f"{net}{suffix}" for net in SHARED_LINES)
    return f"{' '.join(lines)} D{column} Q{column} {supply} {supply} VSS VSS"


def grouped_columns(groups):
    """One column a group of bits, its load on every shared line drawn as many times as the group has bits.

    A small resistor in series with each shared line senses the column's
    current there, and a voltage-controlled source across it draws that current
    again for each other bit of the group. The other bits' Q follow the
    column's Q through unit-gain voltage sources, so that their loads do not
    load the column.
    """
    bits = sorted(bit for group in groups for bit in group)
    if bits != list(range(COLUMNS)):
        raise ValueError(f"the groups hold bits {bits}, not each of the {COLUMNS} bits once")
    lines = []
    for group in groups:
        first, count = group[0], len(group)
        if count == 1:
            lines.append(f"xcolumn{first} {column_ports(first)} sram_column")
            continue
        suffix = f"_c{first}"
        lines.append(f"* column {first} stands for bits {' '.join(map(str, group))}")
        lines.append(f"xcolumn{first} {column_ports(first, suffix)} sram_column")
        for net in SHARED_LINES:
            name = f"{net.lower()}{suffix}"
            lines.append(f"rsense{name} {net} {net}{suffix} {SENSE_OHM}")
            lines.append(f"gcopy{name} {net} VSS {net} {net}{suffix} {(count - 1) / SENSE_OHM:g}")
        lines += [f"eq{bit} Q{bit} VSS Q{first} VSS 1" for bit in group[1:]]
    return lines


def netlist(groups=None):
    """The macro; with groups of bits, the macro with one column a group, as sram256_grouped."""
    name = "sram256" if groups is None else "sram256_grouped"
    lines = [
        "* sram256: 16 words of 16 bits, typed out by spice/gen_sram256.py (do not edit by hand)"
        if groups is None else
        "* sram256_grouped: the macro with one column for each group of bits that a bench drives alike,"
        " typed out by spice/gen_sram256.py",
        "",
        f".subckt {name} CLK CE WE {bus('A', 4)} {bus('D', COLUMNS)} {bus('Q', COLUMNS)} SLEEP VDDA VDDP VSS",
        "",
        "* control and predecode",
        "xcontrol CLK CE WE A0 A1 A2 A3 AL0 AL1 AL2 AL3 RPH_B WPH_B PCH_B SAE DGATE_N VDDP VSS sram_control",
        "xpredecode_low AL0 AL1 PA0 PA1 PA2 PA3 VDDP VSS predecoder",
        "xpredecode_high AL2 AL3 PB0 PB1 PB2 PB3 VDDP VSS predecoder",
        "",
        "* control and predecode wires",
        *[f"xc{net.lower()} {net} VSS cparasitic c={PHASE_WIRE_FF}f" for net in ("RPH_B", "WPH_B")],
        *[f"xc{net.lower()} {net} VSS cparasitic c={CONTROL_WIRE_FF}f" for net in ("PCH_B", "SAE", "DGATE_N")],
        *[f"xc{line.lower()} {line} VSS cparasitic c={PREDECODE_WIRE_FF}f" for line in [f"PA{i}" for i in range(4)] + [f"PB{i}" for i in range(4)]],
        "",
        "* row drivers, row 4*j+i on PA[i] and PB[j]",
    ]
    for row in range(ROWS):
        low, high = row % 4, row // 4
        lines.append(f"xrow{row} PA{low} PB{high} RPH_B WPH_B SLEEP RWL{row} WWL{row} VDDP VDDA VSS row_driver")
    lines += ["", "* row supplies, one VDDC a row, beside the row drivers"]
    for row in range(ROWS):
        lines.append(f"xsupply{row} WWL{row} SLEEP VDDC{row} VDDA VSS row_supply")
    lines += ["", "* wordline wires"]
    for row in range(ROWS):
        lines.append(f"xcrwl{row} RWL{row} VSS cparasitic c={WORDLINE_WIRE_FF}f")
        lines.append(f"xcwwl{row} WWL{row} VSS cparasitic c={WORDLINE_WIRE_FF}f")
        lines.append(f"xcvddc{row} VDDC{row} VSS cparasitic c={WORDLINE_WIRE_FF}f")
    lines += ["", "* columns, write driver on the periphery supply"]
    if groups is None:
        lines += [f"xcolumn{column} {column_ports(column)} sram_column" for column in range(COLUMNS)]
    else:
        lines += grouped_columns(groups)
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("sram256.spice")
    target.write_text(netlist())
