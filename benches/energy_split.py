#!/usr/bin/env python3
"""Read energy by block group: the read_energy run again, each group on a supply of its own.

Takes the deck and cells that `signoff sim signoff/sram256.toml read_energy --corner tt`
left in its run folder, puts every block group on its own supply source, runs ngspice
once and prints the energy of each group over the read cycle, less its quiet leakage.
A design study, outside CI (make energy-split).
"""
import argparse
import re
import sys
from pathlib import Path

from split_run import run_split

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/energy/spec/read_energy/tt"

# group, supply net in the split deck, the rail that it takes (vdd or vddp)
# the skewed inverter of rbl_sense; the rest of it is the output latch
SENSE_INVERTER = {"XMPS", "XMNS1", "XMNS2"}

# groups inside the control, by instance name
CONTROL_PARTS = [
    ("control: input latches", "latch", r"xlatch_"),
    ("control: read and write decode", "logic", r"x(read|write|write_next) "),
    ("control: clock inverter", "clock", r"xclock "),
    ("control: latch gate GATE_N", "gate", r"XM[PN]G"),
    ("control: read phase RPH_B", "rph", r"XM[PN]R"),
    ("control: write phase WPH_B", "wph", r"XM[PN]W"),
    ("control: sense enable SAE", "sae", r"xsense "),
    ("control: phase delay line", "delay", r"(xphase_|XM[PN]DLY)"),
    ("control: precharge PCH_B", "pch", r"(XM[PN]P|xpch_delay)"),
    ("control: data gate DGATE_N", "dgate", r"XM[PN]D[CPLW] "),
]

# group, supply net in the split deck, the rail that it takes (vdd or vddp)
GROUPS = [(label, f"vddp_control_{key}", "vddp") for label, key, _pattern in CONTROL_PARTS] + [
    ("predecoders", "vddp_decode", "vddp"),
    ("row drivers, RWL stage", "vddp_row", "vddp"),
    ("row drivers, WWL stage", "vdda_row", "vdd"),
    ("row supplies and array cells", "vdda", "vdd"),
    ("precharge and sense inverter", "vddp_sense", "vddp"),
    ("output latches", "vddp_latch", "vddp"),
    ("write drivers", "vddp_write", "vddp"),
]


def substitute(text, pattern, replacement):
    new, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count == 0:
        raise SystemExit(f"energy_split: no line matches {pattern!r}")
    return new


def split_cells(cells):
    """rbl_sense with its output latch on a supply of its own."""
    match = re.search(r"^\.subckt rbl_sense RBL SAE SO Q VDD VSS\n(.*?)^\.ends rbl_sense", cells, re.M | re.S)
    if not match:
        raise SystemExit("energy_split: no rbl_sense in the cells")
    body = []
    for line in match.group(1).splitlines():
        if line[:1].lower() == "x" and line.split()[0].upper() not in SENSE_INVERTER:
            line = " ".join("VDDL" if field == "VDD" else field for field in line.split())
        body.append(line)
    cells = split_column(split_control(cells))
    return cells + "\n.subckt rbl_sense_split RBL SAE SO Q VDD VDDL VSS\n" + "\n".join(body) + "\n.ends rbl_sense_split\n"


def split_column(cells):
    """sram_column with its precharge and sense inverter, output latch and write driver apart."""
    cells = substitute(cells, r"^(\.subckt sram_column .*) VDDP VDDW VSSW VSS$", r"\1 VDDPS VDDPL VDDPW VDDW VSSW VSS")
    cells = substitute(cells, r"^xprecharge (.*) VDDP VSS rbl_precharge$", r"xprecharge \1 VDDPS VSS rbl_precharge")
    cells = substitute(cells, r"^xsense (.*) VDDP VSS rbl_sense$", r"xsense \1 VDDPS VDDPL VSS rbl_sense_split")
    return substitute(cells, r"^xdriver (.*) VDDP VDDW VSSW VSS wbl_driver$", r"xdriver \1 VDDPW VDDW VSSW VSS wbl_driver")


def split_control(cells):
    """sram_control with each part on a supply of its own."""
    head = ".subckt sram_control CLK CE WE A0 A1 A2 A3 AL0 AL1 AL2 AL3 RPH_B WPH_B PCH_B SAE DGATE_N VDD VSS"
    match = re.search("^" + re.escape(head) + r"\n(.*?)^\.ends sram_control", cells, re.M | re.S)
    if not match:
        raise SystemExit("energy_split: no sram_control in the cells")
    body = []
    for line in match.group(1).splitlines():
        if line[:1].lower() == "x":
            part = [key for _label, key, pattern in CONTROL_PARTS if re.match(pattern, line)]
            if len(part) != 1:
                raise SystemExit(f"energy_split: control line in {len(part)} parts: {line}")
            supply = f"VDD_{part[0].upper()}"
            line = " ".join(supply if field == "VDD" else field for field in line.split())
        body.append(line)
    ports = " ".join(f"VDD_{key.upper()}" for _label, key, _pattern in CONTROL_PARTS)
    split = head.replace("sram_control", "sram_control_split").replace(" VDD VSS", f" {ports} VSS")
    return cells + f"\n{split}\n" + "\n".join(body) + "\n.ends sram_control_split\n"


def split_deck(deck):
    # top level
    control = " ".join(f"VDDP_CONTROL_{key.upper()}" for _label, key, _pattern in CONTROL_PARTS)
    ports = f"SLEEP VDDA {control} VDDP_DECODE VDDP_ROW VDDA_ROW VDDP_SENSE VDDP_LATCH VDDP_WRITE VSS"
    deck = substitute(deck, r"^(\.subckt sram256 .*) SLEEP VDDA VDDP VSS$", rf"\1 {ports}")
    deck = substitute(deck, r"^(xcontrol .*) VDDP VSS sram_control$", rf"\1 {control} VSS sram_control_split")
    deck = substitute(deck, r"^(xpredecode_\w+ .*) VDDP VSS predecoder$", r"\1 VDDP_DECODE VSS predecoder")
    deck = substitute(deck, r"^(xrow\d+ .*) VDDP VDDA VSS row_driver$", r"\1 VDDP_ROW VDDA_ROW VSS row_driver")
    deck = substitute(deck, r"^(xcolumn\d+ .*) VDDP VDDP VSS VSS sram_column$",
                      r"\1 VDDP_SENSE VDDP_LATCH VDDP_WRITE VDDP_WRITE VSS VSS sram_column")
    deck = substitute(deck, r"^(xdut .*) sleep vdda vddp 0 sram256$",
                      rf"\1 sleep vdda {control.lower()} vddp_decode vddp_row vdda_row vddp_sense vddp_latch vddp_write 0 sram256")

    # one source and power meter a group; vddp itself stays for the bench's inputs and loads
    sources = []
    for _label, net, rail in GROUPS:
        if net == "vdda":
            continue
        sources += [f"v{net} {net}_src 0 {{{rail}}}", f"r{net} {net}_src {net} 1"]
    meters = [f"bsplit_{net} split_{net} 0 v=-v({net}_src)*i(v{net})" for _label, net, _rail in GROUPS]
    deck = substitute(deck, r"^(bpower_inputs power_inputs 0 v=.*)$", r"\1\n" + "\n".join(sources + meters))
    deck = substitute(deck, r"^(\.save .*)$", r"\1 " + " ".join(f"v(split_{net})" for _label, net, _rail in GROUPS))
    return deck


def measures(deck, case):
    """Per-group measures over one case's window, in place of the deck's own energy lines."""
    window = re.search(rf"^meas tran w_read_{case}_vdda integ v\(power_vdda\) from=(\S+) to=(\S+)$", deck, re.M)
    quiet = re.search(r"^meas tran p_vdda avg v\(power_vdda\) from=(\S+) to=(\S+)$", deck, re.M)
    if not (window and quiet):
        raise SystemExit(f"energy_split: the deck has no energy measures of the case {case}")
    period = float(window.group(2).rstrip("n")) - float(window.group(1).rstrip("n"))
    lines = []
    for index, (_label, net, _rail) in enumerate(GROUPS):
        lines += [
            f"meas tran e{index} integ v(split_{net}) from={window.group(1)} to={window.group(2)}",
            f"meas tran p{index} avg v(split_{net}) from={quiet.group(1)} to={quiet.group(2)}",
            f"let group_pj = (e{index} - p{index}*{period}e-9)*1e12",
            f"echo \"group {index} = $&group_pj\"",
        ]
    return lines


def first_run(deck):
    """The deck without its loaded run, which the split does not need."""
    return substitute(deck, r"(?s)^set quiet_vdda .*?(?=^\.endc$)", "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/energy_split.py")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="signoff's read_energy run folder at tt")
    parser.add_argument("--case", default="alternate", help="the read energy case whose cycle is split")
    arguments = parser.parse_args(argv)
    run = arguments.run
    try:
        deck = (run / "run.sp").read_text()
        cells = (run / "cells.spice").read_text()
    except OSError as error:
        print(f"energy_split: {error}; run signoff sim read_energy at tt first", file=sys.stderr)
        return 2

    # The deck names the storage nodes as the extracted column does; the
    # schematic column holds each cell as a subcircuit.
    if not re.search(r"^xcell0 ", cells, re.M):
        print("energy_split: the run holds no schematic column; run signoff sim with --schematic", file=sys.stderr)
        return 2
    deck = re.sub(r"\.(xcell\d+)_(qb?)\)", r".\1.\2)", deck)
    deck = first_run(split_deck(deck)).replace("cells.spice", "cells_split.spice")
    extra = measures(deck, arguments.case)
    deck = substitute(deck, r"^(echo \"p_quiet_nw = .*)$", "\\1\n" + "\n".join(extra).replace("\\", "\\\\"))
    deck = re.sub(r"^wrdata .*$", "", deck, flags=re.M)
    output, status = run_split(run, deck, split_cells(cells))
    found = dict(re.findall(r"^group (\d+) = (\S+)$", output, re.M))
    # With the macro's parts on their own supplies, the bench's own meters are
    # left with the array (VDDA), the Q loads (VDDP), CLK and the address pins.
    own = {meter: re.search(rf"^e_read_{arguments.case}_{meter}_pj = (\S+)$", output, re.M)
           for meter in ("vddp", "clk", "inputs")}
    if status != 0 or len(found) != len(GROUPS) or not all(own.values()):
        print(f"energy_split: ngspice failed or printed too little, see {run / 'split.log'}", file=sys.stderr)
        return 1

    rows = [(label, float(found[str(index)])) for index, (label, _net, _rail) in enumerate(GROUPS)]
    rows += [("Q loads of the bench", float(own["vddp"].group(1))), ("CLK pin", float(own["clk"].group(1))),
             ("address pins", float(own["inputs"].group(1)))]
    print(f"Read energy of the case {arguments.case}\n")
    print("| Group | Energy (pJ) |\n|---|---|")
    for label, energy in rows:
        print(f"| {label} | {energy:.3f} |")
    print(f"| whole read cycle | {sum(energy for _label, energy in rows):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
