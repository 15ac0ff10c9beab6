#!/usr/bin/env python3
"""Standby current by device: the retention window of a standby run again, with meters on the supply terminals."""
import argparse
import re
import sys
from pathlib import Path

from split_run import run_split

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/standby-split/spec/standby"
ROWS = COLUMNS = 16

# blocks beside the array, the instance of each in row r, and the nets whose terminals are metered
PERIPHERY = {
    "row_supply": ("xsupply{row}", ("VDDA", "VDDC")),
    "row_driver": ("xrow{row}", ("VDDA",)),
}

# device classes of the extracted cell: model, width and length (um)
SIZES = {
    ("sg13_lv_pmos", 0.15, 0.3): "PL",
    ("sg13_lv_pmos", 0.2, 0.5): "PB",
    ("sg13_lv_nmos", 0.15, 1.5): "NL",
    ("sg13_lv_nmos", 3.0, 0.13): "NB or NW",
    ("sg13_lv_nmos", 0.6, 0.13): "NR or NG",
}

# cell groups: label, side, meter in each column (PL and PB have one a row)
CELL_GROUPS = [
    ("PL pull-up, source and bulk", "from VDDC", "vpl"),
    ("PB pull-up, source and bulk", "from VDDC", "vpb"),
    ("NL pull-down", "to VSS", "vnl"),
    ("NB pull-down", "to VSS", "vnb"),
    ("NW bulk", "to VSS", "vnwb"),
    ("NW drain", "to WBL", "vnwd"),
    ("NG, and NR bulk", "to VSS", "vread"),
    ("NR drain", "to RBL", "vnrd"),
]


def fail(message):
    raise SystemExit(f"standby_split: {message}")


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S | re.I)
    if not match:
        fail(f"no {name} in the cells")
    return match


def split_line(line):
    """Name, terminals and the rest of a device line (the rest starts with the model)."""
    tokens = line.split()
    model = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
    if model < 2:
        fail(f"can't read the device line {line!r}")
    return tokens[0], tokens[1:model], tokens[model:]


def each_device(body, rewrite):
    """The lines of a subcircuit with each device line replaced by rewrite(device, terminals, rest), a list of lines."""
    lines = []
    for line in body.splitlines():
        lines.extend(rewrite(*split_line(line)) if line[:1] in "Xx" else [line])
    return lines


def meter_periphery(cells, name, nets):
    """Each device's terminals on nets through a 0 V meter of its own; returns the cells and (meter, net) pairs."""
    match = subckt(cells, name)
    meters = []

    def rewrite(device, terminals, rest):
        lines = []
        for net in nets:
            if any(terminal.upper() == net for terminal in terminals):
                local = f"{net}_{device}"
                meter = f"v{device}_{net}".lower()
                terminals = [local if terminal.upper() == net else terminal for terminal in terminals]
                lines.append(f"{meter} {net} {local} 0")
                meters.append((meter, net))
        return lines + [" ".join([device, *terminals, *rest])]

    lines = each_device(match.group(0), rewrite)
    if not meters:
        fail(f"no device of {name} sits on {', '.join(nets)}")
    return cells[:match.start()] + "\n".join(lines) + cells[match.end():], meters


def size(rest, key):
    found = re.search(rf"\b{key}=([0-9.]+)u\b", " ".join(rest))
    if not found:
        fail(f"a device of the column has no {key} in um: {' '.join(rest)}")
    return round(float(found.group(1)), 3)


def cell_class(terminals, rest):
    """PL, PB, NL, NB, NW, NR or NG from the sizes and nets of an extracted cell device, None for the periphery."""
    cell = {int(found) for terminal in terminals for found in re.findall(r"^xcell(\d+)_", terminal.lower())}
    if not cell:
        return None, None
    if len(cell) > 1:
        fail(f"a device joins cells {sorted(cell)}")
    kind = SIZES.get((rest[0].lower(), size(rest, "w"), size(rest, "l")))
    channel = [terminals[0].lower(), terminals[2].lower()]
    gate = terminals[1].lower()
    if kind == "NB or NW":
        kind = "NW" if "wbl" in channel else "NB" if any(node.endswith("_qb") for node in channel) else None
    elif kind == "NR or NG":
        kind = "NR" if re.fullmatch(r"rwl\d+", gate) else "NG" if gate.endswith("_qb") else None
    if kind is None:
        fail(f"a device of cell {cell.pop()} is none of the seven: {' '.join(terminals + rest)}")
    return kind, cell.pop()


def rewired(kind, row, terminals):
    """New terminals of a cell device, the metered ones on nodes of their own."""
    def replace(index, old, new):
        if terminals[index].upper() != old:
            return
        terminals[index] = new

    terminals = list(terminals)
    for index in (0, 2, 3):
        if kind in ("PL", "PB"):
            replace(index, f"VDDC{row}", f"VDDC{row}_{kind}")
        elif kind in ("NL", "NB"):
            replace(index, "VSS", f"VSS_{kind}")
        elif kind == "NG" or (kind in ("NW", "NR") and index == 3):
            replace(index, "VSS", "VSS_NW" if kind == "NW" else "VSS_RD")
    for index in (0, 2):
        if kind == "NW":
            replace(index, "WBL", "WBL_NW")
        elif kind == "NR":
            replace(index, "RBL", "RBL_NR")
    return terminals


def meter_cells(cells):
    """The extracted column with its cells' devices on meters by class; returns the cells and the meter names."""
    match = subckt(cells, "sram_column")
    count = {}

    def rewrite(device, terminals, rest):
        kind, row = cell_class(terminals, rest)
        if kind:
            count[kind] = count.get(kind, 0) + 1
            terminals = rewired(kind, row, terminals)
        return [" ".join([device, *terminals, *rest])]

    lines = each_device(match.group(0), rewrite)
    if count != dict.fromkeys(("PL", "PB", "NL", "NB", "NW", "NR", "NG"), ROWS):
        fail(f"the column's cells have {count} devices by class, not {ROWS} of each")

    meters = [f"vpl{row} VDDC{row} VDDC{row}_PL 0" for row in range(ROWS)]
    meters += [f"vpb{row} VDDC{row} VDDC{row}_PB 0" for row in range(ROWS)]
    meters += ["vnl VSS_NL VSS 0", "vnb VSS_NB VSS 0", "vnwb VSS_NW VSS 0", "vread VSS_RD VSS 0",
               "vnwd WBL_NW wbl 0", "vnrd RBL_NR rbl 0"]
    header, rest = "\n".join(lines).split("\n", 1)
    text = "\n".join([header, *meters, rest])
    return cells[:match.start()] + text + cells[match.end():], [meter.split()[0] for meter in meters]


def substitute(text, pattern, replacement):
    new, count = re.subn(pattern, lambda _match: replacement, text, flags=re.M)
    if count != 1:
        fail(f"{count} lines match {pattern!r}")
    return new


def split_deck(deck, vectors):
    """The bench's deck cut after its retention window, measuring every meter over that window."""
    window = re.search(r"^(\s*)meas tran i_vdda avg i\(vvdda\) from=(\S+) to=(\S+)$", deck, re.M)
    if not window or not re.search(r"^set num_threads=1$", deck, re.M):
        fail("the deck lacks its 'meas tran i_vdda avg' or 'set num_threads=1' line")
    indent, start, stop = window.groups()
    measures = [f"{indent}meas tran m{index} avg {vector} from={start} to={stop}" for index, vector in enumerate(vectors)]
    deck = substitute(deck, r"^\s*meas tran i_vdda avg .*$", "\n".join([window.group(0), *measures]))
    end = float(stop.rstrip("n")) + 1
    deck = substitute(deck, r"^(\s*)tran (\S+) \S+$", f"{indent}tran 1n {end:.1f}n")
    deck = substitute(deck, r"^\.save v\(clk\) .*$", ".save i(vvdda) " + " ".join(vectors))
    deck = substitute(deck, r"^\.include cells\.spice$", ".include cells_split.spice")
    return re.sub(r"^\s*(linearize|wrdata) .*$", "", deck, flags=re.M)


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

    # meter name, instance path, group, sign that makes the printed current positive as labelled
    meters = []
    for name, (instance, nets) in PERIPHERY.items():
        cells, found = meter_periphery(cells, name, nets)
        for meter, net in found:
            device = meter[1:].rsplit("_", 1)[0].upper().removeprefix("X")
            side = "from VDDA" if net == "VDDA" else "into VDDC"
            group = (f"{name}: {device}", side)
            meters += [(meter, instance.format(row=row), group, -1 if net == "VDDC" else 1) for row in range(ROWS)]
    cells, found = meter_cells(cells)
    for meter in found:
        key = meter.rstrip("0123456789")
        label, side, _key = next(group for group in CELL_GROUPS if group[2] == key)
        meters += [(meter, f"xcolumn{column}", (label, side), 1) for column in range(COLUMNS)]

    vectors = [f"i(v.xdut.{path}.{meter})" for meter, path, _group, _sign in meters]
    output, status = run_split(run, split_deck(deck, vectors), cells)
    found = dict(re.findall(r"^m(\d+)\s+=\s+(\S+)", output, re.M))
    bench = re.search(r"^i_array_na = (\S+)$", output, re.M)
    if status != 0 or len(found) != len(meters) or not bench:
        fail(f"ngspice failed or printed too little, see {run / 'split.log'}")

    total = {}
    for index, (_meter, _path, group, sign) in enumerate(meters):
        total[group] = total.get(group, 0.0) + sign * float(found[str(index)]) * 1e9

    def summed(side, prefix=""):
        return sum(value for (label, where), value in total.items() if where == side and label.startswith(prefix))

    print(f"| Group ({run.name}) | Side | Current (nA) |\n|---|---|---|")
    for (label, side), value in total.items():
        print(f"| {label} | {side} | {value:.3f} |")
    print(f"| sum from VDDA | from VDDA | {summed('from VDDA'):.3f} |")
    print(f"| i_array_na, this run (bench figure) | from VDDA | {float(bench.group(1)):.3f} |")
    print(f"| row supplies into VDDC | into VDDC | {summed('into VDDC'):.3f} |")
    print(f"| cells from VDDC | from VDDC | {summed('from VDDC'):.3f} |")
    cells_out = sum(value for (label, side), value in total.items() if side.startswith("to "))
    print(f"| cells out to VSS, WBL and RBL | out | {cells_out:.3f} |")
    log = run / "run.log"
    signoff = re.search(r"^i_array_na = (\S+)$", log.read_text(errors="replace"), re.M) if log.exists() else None
    if signoff:
        print(f"| i_array_na, signoff's run | from VDDA | {float(signoff.group(1)):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
