#!/usr/bin/env python3
"""Standby current by device: the standby run again, with a meter on each device of the cell and the WWL stage."""
import argparse
import re
import sys
from pathlib import Path

from split_run import run_split

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/standby-split/spec/standby"
ROWS = COLUMNS = 16

# device line in the cells, its new terminals, and the 0 V meters it takes
CELL = [
    ("XMNW WBL WWL Q VSS", "XMNW WBL_NW WWL Q VSS_NW", ["vnwd WBL_NW WBL 0", "vnwb VSS_NW VSS 0"]),
    ("XMPL Q QB VDD VDD", "XMPL Q QB VDD_PL VDD_PL", ["vpl VDD VDD_PL 0"]),
    ("XMNL Q QB VSS VSS", "XMNL Q QB VSS_NL VSS_NL", ["vnl VSS_NL VSS 0"]),
    ("XMPB QB Q VDD VDD", "XMPB QB Q VDD_PB VDD_PB", ["vpb VDD VDD_PB 0"]),
    ("XMNB QB Q VSS VSS", "XMNB QB Q VSS_NB VSS_NB", ["vnb VSS_NB VSS 0"]),
    ("XMNR RBL RWL RS VSS", "XMNR RBL_NR RWL RS VSS_RD", ["vnrd RBL_NR RBL 0"]),
    ("XMNG RS QB VSS VSS", "XMNG RS QB VSS_RD VSS_RD", ["vread VSS_RD VSS 0"]),
]
ROW = [
    ("XMPWS WT SLEEP VDDA VDDA", "XMPWS WT SLEEP VDDA_W VDDA_W", ["vwp VDDA VDDA_W 0"]),
    ("XMPWR WU RS_B WT VDDA", "XMPWR WU RS_B WT VDDA_W", []),
    ("XMPWP WWL WPH_B WU VDDA", "XMPWP WWL WPH_B WU VDDA_W", []),
    ("XMNWR WWL RS_B VSS VSS", "XMNWR WWL RS_B VSS_W VSS_W", ["vwn VSS_W VSS 0"]),
    ("XMNWP WWL WPH_B VSS VSS", "XMNWP WWL WPH_B VSS_W VSS_W", []),
    ("XMNWS WWL SLEEP VSS VSS", "XMNWS WWL SLEEP VSS_W VSS_W", []),
]

# group, the side it is counted on, its meter
GROUPS = [
    ("PL pull-up, source and bulk", "from VDDA", "vpl"),
    ("PB pull-up, source and bulk", "from VDDA", "vpb"),
    ("WWL stage PMOS (MPWS, MPWR, MPWP)", "from VDDA", "vwp"),
    ("NL pull-down", "to VSS", "vnl"),
    ("NB pull-down", "to VSS", "vnb"),
    ("NW bulk", "to VSS", "vnwb"),
    ("NW drain", "to WBL", "vnwd"),
    ("NG, and NR bulk", "to VSS", "vread"),
    ("NR drain", "to RBL", "vnrd"),
    ("WWL stage NMOS (MNWR, MNWP, MNWS)", "to VSS", "vwn"),
]


def fail(message):
    raise SystemExit(f"standby_split: {message}")


def meter(cells, name, devices):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", cells, re.M | re.S)
    if not match:
        fail(f"no {name} in the cells")
    body = match.group(0)
    for old, new, sources in devices:
        lines = "\n".join(sources + [new + " "])
        body, count = re.subn(rf"^{re.escape(old)} ", lambda _match: lines, body, flags=re.M)
        if count != 1:
            fail(f"{name} has {count} lines starting {old!r}")
    return cells[:match.start()] + body + cells[match.end():]


def names(devices):
    return [source.split()[0] for _old, _new, sources in devices for source in sources]


def vectors():
    cells = [(f"xcolumn{column}.xcell{row}", name) for column in range(COLUMNS) for row in range(ROWS) for name in names(CELL)]
    rows = [(f"xrow{row}", name) for row in range(ROWS) for name in names(ROW)]
    return [(name, f"i(v.xdut.{path}.{name})") for path, name in cells + rows]


def substitute(text, pattern, replacement):
    new, count = re.subn(pattern, lambda _match: replacement, text, flags=re.M)
    if count == 0:
        fail(f"no line matches {pattern!r}")
    return new


def split_deck(deck, meters):
    window = re.search(r"^meas tran i_vdda avg i\(vvdda\) (from=\S+ to=\S+)$", deck, re.M)
    if not window or not re.search(r"^set num_threads=1$", deck, re.M):
        fail("the deck lacks its 'meas tran i_vdda avg' or 'set num_threads=1' line")
    measures = [f"meas tran m{index} avg {vector} {window.group(1)}" for index, (_source, vector) in enumerate(meters)]
    deck = substitute(deck, r"^meas tran i_vdda avg .*$", "\n".join([window.group(0)] + measures))
    deck = substitute(deck, r"^\.save .*$", ".save i(vvdda) " + " ".join(vector for _source, vector in meters))
    deck = substitute(deck, r"^\.include cells\.spice$", ".include cells_split.spice")
    return substitute(deck, r"^(linearize|wrdata .*)$", "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/standby_split.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("run", nargs="?", type=Path, help="signoff's standby run folder (default: standby-split at the corner)")
    arguments = parser.parse_args(argv)
    run = arguments.run or RUNS / arguments.corner
    try:
        deck = (run / "run.sp").read_text()
        cells = (run / "cells.spice").read_text()
    except OSError as error:
        print(f"standby_split: {error}; run signoff sim standby at {arguments.corner} first", file=sys.stderr)
        return 2

    meters = vectors()
    cells = meter(meter(cells, "sram7t_cell", CELL), "row_driver", ROW)
    output, status = run_split(run, split_deck(deck, meters), cells)
    found = dict(re.findall(r"^m(\d+)\s+=\s+(\S+)", output, re.M))
    bench = re.search(r"^i_array_na = (\S+)$", output, re.M)
    if status != 0 or len(found) != len(meters) or not bench:
        fail(f"ngspice failed or printed too little, see {run / 'split.log'}")

    total = dict.fromkeys(names(CELL) + names(ROW), 0.0)
    for index, (name, _vector) in enumerate(meters):
        total[name] += float(found[str(index)]) * 1e9
    drawn = sum(total[name] for _label, side, name in GROUPS if side == "from VDDA")
    print(f"| Group ({run.name}) | Side | Current (nA) |\n|---|---|---|")
    for label, side, name in GROUPS:
        print(f"| {label} | {side} | {total[name]:.2f} |")
    print(f"| sum of the groups from VDDA | from VDDA | {drawn:.2f} |")
    print(f"| sum of the groups out | out | {sum(total.values()) - drawn:.2f} |")
    print(f"| i_array_na, this run (bench figure) | from VDDA | {float(bench.group(1)):.2f} |")
    log = run / "run.log"
    signoff = re.search(r"^i_array_na = (\S+)$", log.read_text(errors="replace"), re.M) if log.exists() else None
    if signoff:
        print(f"| i_array_na, signoff's run | from VDDA | {float(signoff.group(1)):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
