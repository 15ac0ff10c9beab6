"""Block runs that the macro's timing model is fitted to, and the column's read access kept apart from them."""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import numpy as np

from sram256 import model
from sram256.waveform import WaveformError, check_time, crossings

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"

# grid of the DC blocks, the model's own
SUPPLIES = model.SUPPLIES
TEMPERATURES = model.TEMPERATURES
READ_STEP = 0.01
CELL_STEP = 0.005
TRIP_STEP = 0.002

# mismatch blocks
COPIES = 32
MISMATCH_STEP = 0.002
VTC_SUPPLY = 1.08

# Test subcircuits built from the cell's device lines: their ports, the node
# that each cell net of a device becomes, and lines added around them.
CELL_SUBCIRCUITS = {
    "cell_qb_inverter": ("q qb_up qb_down vdd vss",
                         {"XMPB": {"QB": "qb_up", "Q": "q", "VDD": "vdd"},
                          "XMNB": {"QB": "qb_down", "Q": "q", "VSS": "vss"}}, []),
    "cell_q_inverter": ("qb q vdd vss",
                        {"XMPL": {"Q": "q", "QB": "qb", "VDD": "vdd"},
                         "XMNL": {"Q": "q", "QB": "qb", "VSS": "vss"}}, []),
    "cell_write_path": ("wwl d vddw vssw q qb vdd vss",
                        {"XMNW": {"WBL": "wbl", "WWL": "wwl", "Q": "q", "VSS": "vss"},
                         "XMPL": {"Q": "q", "QB": "qb", "VDD": "vdd"},
                         "XMNL": {"Q": "q", "QB": "qb", "VSS": "vss"}},
                        ["xdriver d vss wbl vdd vddw vssw vss wbl_driver"]),
}
CELL_BLOCK = re.compile(r"^\.subckt\s+sram7t_cell\b.*?$(.*?)^\.ends\b", re.I | re.M | re.S)

# AC probe sweep, half decades. The capacitance is read at the lowest point
# where the conductance is at most a tenth of the susceptance, and must hold to
# the next point. The keeper sets that point on RBL (about 3 GHz at tt), and
# the on PMOS of the latch on QB (about 10 GHz).
PROBE_SWEEP = (1e8, 1e11, 4)
POWER_UP_STEP = 0.02
CONDUCTANCE_SHARE = 0.1
CAPACITANCE_AGREEMENT = 0.02

# transients: CLK rises through half supply at these times, high for 5 ns
EDGES_NS = (1.0, 11.0)
HIGH_NS = 5.0
STOP_NS = 16.5
STEP_PS = 25

# a temperature that moves no current by this share has not been applied
SENSITIVITY = 1e-4

# A singular matrix on the way to an operating point is only a warning, when
# gmin stepping then finds it, so it is not on this list.
FAILURE = re.compile(r"error|too small|abort|interrupted|fatal|no convergence|not converge", re.I)
PLACEHOLDER = re.compile(r"@[A-Z0-9_]+@")
MOS_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(\w+?)(_mismatch)?[ \t]*$",
                         re.I | re.M)

NS = 1e-9


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vddp: float
    temp_c: float
    environment: Optional[dict] = None


def _settings(first, rest, named):
    return first if isinstance(first, Settings) else Settings(first, *rest, **named)


# Reading results

def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name, the first as "scale"."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    if len(header) < 2 or data.size == 0 or data.shape[1] != len(header):
        raise BlockError(f"{path}: the header names {len(header)} columns, the data has "
                         f"{data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not a number")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    table["scale"] = data[:, 0]
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise BlockError(f"{path}: no column {', '.join(missing)}")
    return table


def sweep_axis(values, stop, step, where):
    """The grid of a DC sweep from 0 to stop, checked point by point against the one asked for."""
    count = int(round(stop / step)) + 1
    grid = np.linspace(0.0, stop, count)
    if len(values) != count or np.max(np.abs(values - grid)) > step * 1e-3:
        raise BlockError(f"{where}: the sweep is not 0 to {stop:g} V in {step * 1e3:g} mV steps")
    return grid


def single_crossing(x, y, level, where):
    """The one x at which y crosses level, linearly interpolated."""
    try:
        found = crossings(np.asarray(x), np.asarray(y), level, x[0], x[-1])
    except WaveformError as error:
        raise BlockError(f"{where}: {error}") from None
    if len(found) != 1:
        raise BlockError(f"{where}: {len(found)} crossings of {level:.4g}, one expected")
    return found[0]


def capacitance(frequency, conductance, susceptance, where):
    """C = B / (2 pi f) at the lowest frequency where G is small against B, checked at the next one up."""
    order = np.argsort(frequency)
    frequency, conductance, susceptance = frequency[order], conductance[order], susceptance[order]
    if len(frequency) < 2 or frequency[0] <= 0:
        raise BlockError(f"{where}: two or more frequencies are needed")
    values = susceptance / (2 * math.pi * frequency)
    for index in range(len(frequency) - 1):
        if susceptance[index] > 0 and abs(conductance[index]) <= CONDUCTANCE_SHARE * susceptance[index]:
            break
    else:
        raise BlockError(f"{where}: G is not small against B below {frequency[-1]:.3g} Hz")
    value, check = values[index], values[index + 1]
    if abs(check - value) > CAPACITANCE_AGREEMENT * value:
        raise BlockError(f"{where}: C moves from {value:.4g} to {check:.4g} F above {frequency[index]:.3g} Hz")
    return float(value)


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BlockError("a spread needs two or more finite values")
    return float(np.std(values, ddof=1))


def worst_access(read0_ns, read1_ns):
    return {"t_access_ns": max(read0_ns, read1_ns), "t_access_read0_ns": read0_ns,
            "t_access_read1_ns": read1_ns}


def clock_edges(time, clock, supply, edge_ns):
    """CLK's rise through half supply near edge_ns, and its fall after it."""
    start, stop = (edge_ns - 0.5) * NS, (edge_ns + HIGH_NS + 0.25) * NS
    try:
        rising = crossings(time, clock, supply / 2, start, stop, direction=1)
        falling = crossings(time, clock, supply / 2, start, stop, direction=-1)
    except WaveformError as error:
        raise BlockError(f"CLK near {edge_ns} ns: {error}") from None
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise BlockError(f"CLK does not rise and fall once in the cycle at {edge_ns} ns")
    return rising[0], falling[0]


def checked_waves(path, names, stop_ns):
    table = read_table(path, ["time", *names])
    try:
        check_time(table["time"], path, stop_ns * NS)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    return table


def first_after(time, values, level, start, stop, direction, what):
    try:
        found = crossings(time, values, level, start, stop, direction=direction)
    except WaveformError as error:
        raise BlockError(f"{what}: {error}") from None
    if not found:
        raise BlockError(f"{what} does not cross {level:.4g} V")
    return found[0]


def access_time(waves, stored, vddp):
    """CLK rising at the second edge to Q's last crossing of half VDDP before CLK falls, in ns."""
    time, q = waves["time"], waves["v(q)"]
    start, stop = clock_edges(time, waves["v(clk)"], vddp, EDGES_NS[1])
    before = float(np.interp(start, time, q))
    after = float(np.interp(stop, time, q))
    if (after > vddp / 2) != bool(stored):
        raise BlockError(f"Q holds {int(after > vddp / 2)} when CLK falls, the cell holds {stored}")
    if (before > vddp / 2) == bool(stored):
        raise BlockError(f"Q already holds {stored} before the read, so row 14 was not read")
    found = crossings(time, q, vddp / 2, start, stop)
    if not found:
        raise BlockError("Q does not switch in the read")
    return (found[-1] - start) / NS


def timing_figures(waves, vdd, vddp, trip):
    """Wordline and sense times of the read of row 15 and the WWL pulse of the write before it."""
    time = waves["time"]

    # write 0 into row 15, first cycle
    start, _ = clock_edges(time, waves["v(clk)"], vddp, EDGES_NS[0])
    end = EDGES_NS[1] * NS - 0.5 * NS
    wwl = waves["v(wwl15)"]
    rise = first_after(time, wwl, vdd / 2, start, end, 1, "WWL15 in the write")
    fall = first_after(time, wwl, vdd / 2, rise, end, -1, "WWL15 in the write")
    if np.interp(end, time, waves["v(xcolumn.xcell15_q)"]) > vdd / 2:
        raise BlockError("the write of 0 into row 15 does not hold")

    # read of row 15, second cycle
    start, stop = clock_edges(time, waves["v(clk)"], vddp, EDGES_NS[1])
    q = waves["v(q)"]
    if np.interp(start, time, q) < vddp / 2:
        raise BlockError("Q is not 1 before the read of row 15")
    if np.interp(stop, time, q) > vddp / 2:
        raise BlockError("Q is not 0 when CLK falls in the read of row 15")
    rwl = first_after(time, waves["v(rwl15)"], vddp / 2, start, stop, 1, "RWL15 in the read")
    rwl_low = first_after(time, waves["v(rwl15)"], 0.1 * vddp, start, stop, 1, "RWL15 in the read")
    rwl_high = first_after(time, waves["v(rwl15)"], 0.9 * vddp, start, stop, 1, "RWL15 in the read")
    rbl = first_after(time, waves["v(xcolumn.rbl)"], trip, start, stop, -1, "RBL in the read")
    try:
        q_falls = crossings(time, q, vddp / 2, rbl, stop, direction=-1)
    except WaveformError as error:
        raise BlockError(f"Q in the read: {error}") from None
    if not q_falls:
        raise BlockError("Q does not fall after RBL crosses the trip point")
    return {"t_wordline_ns": (rwl - start) / NS, "t_wordline_rise_ns": (rwl_high - rwl_low) / NS,
            "t_sense_ns": (q_falls[-1] - rbl) / NS, "wwl_pulse_ns": (fall - rise) / NS}


def mismatch_header(text):
    """The corner header with its MOS library sections swapped for the kit's mismatch sections."""
    changed, count = MOS_LIBRARY.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count == 0:
        raise BlockError("the header has no cornerMOSlv or cornerMOShv .lib line")
    return changed


def cell_subcircuits(netlist_text):
    """The test subcircuits, with each device's model, size and instance parameters as the cell has them."""
    found = CELL_BLOCK.search(netlist_text)
    if not found:
        raise BlockError("the netlist has no subcircuit sram7t_cell")
    devices = {}
    for line in found.group(1).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            devices[fields[0].upper()] = fields
    text = []
    for name, (ports, members, extra) in CELL_SUBCIRCUITS.items():
        text.append(f".subckt {name} {ports}")
        text += extra
        for device, nets in members.items():
            if device not in devices or len(devices[device]) < 6:
                raise BlockError(f"sram7t_cell has no device line {device}")
            fields = devices[device]
            try:
                nodes = [nets[net.upper()] for net in fields[1:5]]
            except KeyError as error:
                raise BlockError(f"{device} of sram7t_cell reaches {error}, which {name} does not hold") from None
            text.append(" ".join([device, *nodes, *fields[5:]]))
        text += [f".ends {name}", ""]
    return "\n".join(text)


def check_finite(value, where="result"):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            check_finite(item, f"{where}[{index}]")
    elif not math.isfinite(value):
        raise BlockError(f"{where} is not finite")


# Running ngspice

class Runner:
    """Fills the block templates and runs each through batch ngspice, one process at a time."""

    def __init__(self, settings):
        self.folder = Path(settings.folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(settings.header).resolve()
        self.netlist = Path(settings.netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"no file {path}")
        self.vdd, self.vddp, self.temp_c = settings.vdd, settings.vddp, settings.temp_c
        self.environment = settings.environment
        self._mismatch = None

    def mismatch(self):
        # Only the mismatch blocks include this copy of the header.
        if self._mismatch is None:
            text = mismatch_header(self.header.read_text())
            self._mismatch = self.folder / "header_mismatch.spice"
            self._mismatch.write_text("* generated by sram256.blocks: the corner header with the kit's "
                                      "mismatch sections, for the mismatch blocks only\n" + text)
        return self._mismatch

    def run(self, name, template, runs, mismatch=False, **fields):
        text = (BENCHES / template).read_text()
        fields = {"HEADER": self.mismatch() if mismatch else self.header, "NETLIST": self.netlist,
                  "CELL_SUBCIRCUITS": cell_subcircuits(self.netlist.read_text()),
                  "CIRCUIT": BENCHES / "column_read.cir", "RUNS": "\n".join(runs), **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = PLACEHOLDER.findall(text)
        if left:
            raise BlockError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
        title, rest = text.split("\n", 1)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n* generated by sram256.blocks from benches/model/{template}\n{rest}")

        # results of an earlier run must not stand in for a missing one
        for old in self.folder.glob(f"{name}*.txt"):
            old.unlink()
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=self.environment).returncode
        problems = [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if FAILURE.search(line)]
        if status != 0 or problems:
            reason = problems[0] if problems else f"exit status {status}"
            raise BlockError(f"{name}: ngspice failed ({reason}), see {log}")
        return self.folder

    def table(self, name, names):
        return read_table(self.folder / name, names)


def _vector_lines(assignments):
    return [f"let {name} = {expression}" for name, expression in assignments]


# Blocks

def read_stack(runner):
    runs = []
    for temp in TEMPERATURES:
        runs.append(f"option temp={temp}")
        for vdd in SUPPLIES:
            runs += [f"alter vsupply dc={vdd}", f"alter vwwl dc={vdd}", f"alter vrwl dc={vdd}",
                     f"dc vrbl 0 {vdd} {READ_STEP}", "let amps = -i(vrbl)",
                     f"wrdata read_stack_{vdd:.2f}_{temp:g}.txt amps"]
    runner.run("read_stack", "read_stack.sp", runs)

    curves = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            name = f"read_stack_{vdd:.2f}_{temp:g}.txt"
            table = runner.table(name, ["amps"])
            rbl = sweep_axis(table["scale"], vdd, READ_STEP, name)
            curves.append({"vdd": vdd, "temp_c": temp, "rbl_v": rbl.tolist(),
                           "amps": table["amps"].tolist()})
    for curve in curves:
        if curve["amps"][-1] <= 0:
            raise BlockError(f"no read current at {curve['vdd']} V, {curve['temp_c']} C")
    for vdd in SUPPLIES:
        ends = [curve["amps"][-1] for curve in curves if curve["vdd"] == vdd]
        if (max(ends) - min(ends)) < SENSITIVITY * max(ends):
            raise BlockError(f"the read current at {vdd} V does not move with temperature")
    return curves


def read_stack_sigma(runner):
    copies, names = [], []
    for index in range(COPIES):
        copies += [f"vmeter{index} rbl rbl{index} 0",
                   f"xcell{index} wwl wbl rwl rbl{index} vdd 0 sram7t_cell"]
        names.append(f"cell{index}")
    runs = [f"dc vrbl 0 {runner.vdd} {READ_STEP}",
            *_vector_lines((f"cell{index}", f"i(vmeter{index})") for index in range(COPIES)),
            f"wrdata read_stack_mismatch.txt {' '.join(names)}"]
    runner.run("read_stack_mismatch", "read_stack_mismatch.sp", runs, mismatch=True,
               COPIES="\n".join(copies))
    table = runner.table("read_stack_mismatch.txt", names)
    sweep_axis(table["scale"], runner.vdd, READ_STEP, "read_stack_mismatch.txt")
    currents = np.array([table[name][-1] for name in names])
    if np.any(currents <= 0):
        raise BlockError("a mismatch copy has no read current")
    return sigma(currents) / float(np.mean(currents))


def nodeset_lines(table):
    """.nodeset lines for every node at the last point of a wrdata table, leaving out device-internal nodes and currents."""
    lines = [f".nodeset v({name})={values[-1]:.9g}" for name, values in table.items()
             if name not in ("scale", "v-sweep") and "#" not in name and not name.startswith("i(")]
    if not lines:
        raise BlockError("the power-up run saved no node")
    return lines


def power_up_nodesets(runner, name, **fields):
    """Nodesets from a DC ramp of VDDA up from 0 V, along which every write port holds its cell at 0.

    From scratch the operating point at sf, -40 C can land where all 16 cells
    sit at 1 and fight the write driver, and ngspice drops plain .nodeset lines
    on the cells once it falls back to gmin stepping. Every node taken from the
    ramp's end lets the first Newton solve converge there.
    """
    runs = [f"dc vvdda 0 {runner.vdd:.6f} {POWER_UP_STEP}", f"wrdata {name}_power_up.txt all"]
    runner.run(f"{name}_power_up", "column_capacitance.sp", runs, NODESETS="", **fields)
    lines = nodeset_lines(runner.table(f"{name}_power_up.txt", []))
    path = runner.folder / f"{name}_nodesets.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def node_capacitance(runner, name, node, level, state, wordline):
    """Capacitance of one node of the idle column, with every cell checked to hold 0 at the operating point."""
    low, high, points = PROBE_SWEEP
    fields = dict(NODE=node, LEVEL=level, WWL15=wordline)
    nodesets = power_up_nodesets(runner, name, **fields)
    cells = [(f"v(xcolumn.xcell{row}_q)", f"v(xcolumn.xcell{row}_qb)") for row in range(16)]
    probes = [name for pair in cells for name in pair] + ["v(xcolumn.so)"]
    runs = ["dc vd 0 0 1", f"wrdata {name}_state.txt {' '.join(probes)}",
            f"ac dec {points} {low:g} {high:g}",
            "let conductance = real(-i(vprobe))", "let susceptance = imag(-i(vprobe))",
            f"wrdata {name}.txt conductance susceptance"]
    runner.run(name, "column_capacitance.sp", runs, NODESETS=f".include {nodesets}", **fields)

    values = runner.table(f"{name}_state.txt", probes)
    for row, (q, qb) in enumerate(cells):
        if not (values[q][0] < 0.1 * runner.vdd and values[qb][0] > 0.9 * runner.vdd):
            raise BlockError(f"{name}: cell {row} does not hold 0 at the operating point "
                             f"(Q {values[q][0]:.3f} V, QB {values[qb][0]:.3f} V)")
    if state == "precharged" and values["v(xcolumn.so)"][0] > 0.1 * runner.vddp:
        raise BlockError(f"{name}: SO is not low with RBL precharged")

    table = runner.table(f"{name}.txt", ["conductance", "susceptance"])
    return capacitance(table["scale"], table["conductance"], table["susceptance"], name)


def sense_trip(runner):
    """Trip points over the supply grid (VDDA = VDDP), and at the corner's own VDDA and VDDP."""
    points = [(vdd, vdd) for vdd in SUPPLIES]
    corner = (runner.vdd, runner.vddp)
    if corner not in points:
        points.append(corner)
    runs = []
    for index, (vdda, vddp) in enumerate(points):
        runs += [f"alter vvdda dc={vdda}", f"alter vwwl dc={vdda}", f"alter vvddp dc={vddp}",
                 f"alter vpch_b dc={vddp}", f"alter vsae dc={vddp}",
                 f"dc vrbl 0 {vddp} {TRIP_STEP}", "let so = v(xcolumn.so)",
                 f"wrdata sense_trip_{index}.txt so"]
    runner.run("sense_trip", "sense_trip.sp", runs)

    levels = []
    for index, (_vdda, vddp) in enumerate(points):
        name = f"sense_trip_{index}.txt"
        table = runner.table(name, ["so"])
        rbl = sweep_axis(table["scale"], vddp, TRIP_STEP, name)
        so = table["so"]
        if not (so[0] > 0.9 * vddp and so[-1] < 0.1 * vddp):
            raise BlockError(f"{name}: SO does not swing from high to low as RBL rises")
        levels.append(single_crossing(rbl, so, vddp / 2, name))
    grid = [{"vdd": vdd, "v": level} for vdd, level in zip(SUPPLIES, levels)]
    return grid, levels[points.index(corner)]


def column_timing(runner, trip):
    names = ["v(clk)", "v(vdda)", "v(vddp)", "v(wwl15)", "v(rwl15)", "v(xcolumn.rbl)", "v(q)",
             "v(xcolumn.xcell15_q)"]
    runs = [f"tran {STEP_PS}p {STOP_NS}n", f"wrdata column_timing.txt {' '.join(names)}"]
    runner.run("column_timing", "column_timing.sp", runs)
    waves = checked_waves(runner.folder / "column_timing.txt", names, STOP_NS)
    return timing_figures(waves, runner.vdd, runner.vddp, trip)


def cell_dc(runner):
    outputs = {"pull_down": "-i(vpull_down)", "pull_up": "i(vpull_up)", "q_out": "v(q_out)",
               "qb_out": "v(qb_out)", "q_high": "v(q_high)", "q_wwl": "v(q_wwl)", "q_low": "v(q_low)"}
    runs = []
    for temp in TEMPERATURES:
        runs.append(f"option temp={temp}")
        for vdd in SUPPLIES:
            runs += [f"alter vsupply dc={vdd}", f"alter vhalf dc={vdd / 2}",
                     f"dc vsweep 0 {vdd} {CELL_STEP}", *_vector_lines(outputs.items()),
                     f"wrdata cell_dc_{vdd:.2f}_{temp:g}.txt {' '.join(outputs)}"]
    runner.run("cell_dc", "cell_dc.sp", runs)

    inverter, write, vtc = [], [], []
    for vdd in SUPPLIES:
        ends = [runner.table(f"cell_dc_{vdd:.2f}_{temp:g}.txt", ["pull_down"])["pull_down"][-1]
                for temp in TEMPERATURES]
        if (max(ends) - min(ends)) < SENSITIVITY * max(ends):
            raise BlockError(f"the QB inverter at {vdd} V does not move with temperature")
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            name = f"cell_dc_{vdd:.2f}_{temp:g}.txt"
            table = runner.table(name, list(outputs))
            sweep = sweep_axis(table["scale"], vdd, CELL_STEP, name).tolist()
            if table["pull_down"][-1] <= 0 or table["pull_up"][0] <= 0:
                raise BlockError(f"{name}: the QB inverter currents have the wrong sign")
            inverter.append({"vdd": vdd, "temp_c": temp, "q_v": sweep,
                             "pull_down_a": table["pull_down"].tolist(),
                             "pull_up_a": table["pull_up"].tolist()})
            write.append({"vdd": vdd, "temp_c": temp, "wbl_v": sweep, "q_high_v": table["q_high"].tolist(),
                          "wwl_v": sweep, "q_wwl_v": table["q_wwl"].tolist(),
                          "q_low_v": table["q_low"].tolist()})
            vtc.append({"vdd": vdd, "temp_c": temp, "vin": sweep,
                        "q_inverter_out": table["q_out"].tolist(),
                        "qb_inverter_out": table["qb_out"].tolist()})
    return inverter, write, vtc


def cell_mismatch(runner):
    copies = []
    for index in range(COPIES):
        copies += [f"vhold{index} qb{index} half 0",
                   f"xtrip{index} sweep qb{index} qb{index} vdd 0 cell_qb_inverter",
                   f"xq{index} sweep_low q_out{index} vdd_low 0 cell_q_inverter",
                   f"xqb{index} sweep_low qb_out{index} qb_out{index} vdd_low 0 cell_qb_inverter"]
    net = [f"net{index}" for index in range(COPIES)]
    runs = [f"dc vsweep 0 {runner.vdd} {MISMATCH_STEP}",
            *_vector_lines((name, f"i(vhold{index})") for index, name in enumerate(net)),
            f"wrdata cell_mismatch_trip.txt {' '.join(net)}",
            f"dc vsweep_low 0 {VTC_SUPPLY} {MISMATCH_STEP}",
            *_vector_lines((f"q{index}", f"v(q_out{index})") for index in range(COPIES)),
            *_vector_lines((f"qb{index}", f"v(qb_out{index})") for index in range(COPIES)),
            f"wrdata cell_mismatch_vtc.txt {' '.join(f'q{i}' for i in range(COPIES))} "
            f"{' '.join(f'qb{i}' for i in range(COPIES))}"]
    runner.run("cell_mismatch", "cell_mismatch.sp", runs, mismatch=True, COPIES="\n".join(copies))

    # QB held at half supply: the net current out of the hold source is zero where pull-up meets pull-down
    table = runner.table("cell_mismatch_trip.txt", net)
    q = sweep_axis(table["scale"], runner.vdd, MISMATCH_STEP, "cell_mismatch_trip.txt")
    trips = [single_crossing(q, table[name], 0.0, f"QB inverter copy {index}")
             for index, name in enumerate(net)]

    names = [f"q{i}" for i in range(COPIES)] + [f"qb{i}" for i in range(COPIES)]
    table = runner.table("cell_mismatch_vtc.txt", names)
    vin = sweep_axis(table["scale"], VTC_SUPPLY, MISMATCH_STEP, "cell_mismatch_vtc.txt")
    q_thresholds = [single_crossing(vin, table[f"q{i}"] - vin, 0.0, f"Q inverter copy {i}")
                    for i in range(COPIES)]
    qb_thresholds = [single_crossing(vin, table[f"qb{i}"] - vin, 0.0, f"QB inverter copy {i}")
                     for i in range(COPIES)]
    if sigma(trips) == 0 or sigma(q_thresholds) == 0:
        raise BlockError("the mismatch copies are all alike, so no mismatch was drawn")
    return sigma(trips), {"q_inverter": sigma(q_thresholds), "qb_inverter": sigma(qb_thresholds)}


# Entry points

def measure(settings, *rest, **named):
    """Every block run that the model is fitted to, written as blocks.json into the folder and returned.

    Takes a Settings, or its fields in order (folder, header, netlist, vdd, vddp, temp_c).
    """
    settings = _settings(settings, rest, named)
    runner = Runner(settings)
    result = {"corner": {"vdd": settings.vdd, "temp_c": settings.temp_c}}
    result["read_stack"] = read_stack(runner)
    result["rbl_capacitance_f"] = node_capacitance(runner, "rbl_capacitance", "xcolumn.rbl", "{vddp}",
                                                   "precharged", "wwl")
    result["sense_trip"], corner_trip = sense_trip(runner)
    result.update(column_timing(runner, corner_trip))
    result["qb_capacitance_f"] = node_capacitance(runner, "qb_capacitance", "xcolumn.xcell15_qb", "{vdd}",
                                                  "held", "0")
    result["qb_inverter"], result["write_path"], result["vtc"] = cell_dc(runner)
    result["read_stack_sigma_rel"] = read_stack_sigma(runner)
    result["qb_trip_sigma_v"], result["vtc_sigma_v"] = cell_mismatch(runner)
    check_finite(result)
    (runner.folder / "blocks.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def column_access(settings, *rest, **named):
    """Read access of the extracted column, row 15 read right after row 14 holding the opposite bit."""
    settings = _settings(settings, rest, named)
    runner = Runner(settings)
    vddp = settings.vddp
    names = ["v(clk)", "v(vddp)", "v(q)", "v(xcolumn.rbl)"]
    times = {}
    for stored in (0, 1):
        high, low = "{vdd}", "0"
        fields = {"Q15": high if stored else low, "QB15": low if stored else high,
                  "Q14": low if stored else high, "QB14": high if stored else low}
        name = f"column_access_read{stored}"
        runs = [f"tran {STEP_PS}p {STOP_NS}n", f"wrdata {name}.txt {' '.join(names)}"]
        runner.run(name, "column_access.sp", runs, **fields)
        waves = checked_waves(runner.folder / f"{name}.txt", names, STOP_NS)
        times[stored] = access_time(waves, stored, vddp)
    result = worst_access(times[0], times[1])
    check_finite(result)
    return result


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram256.blocks")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddp", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    options = parser.parse_args(argv)

    # Outside signoff, the kit's own start-up file loads the OSDI models.
    folder = Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment and not (folder / ".spiceinit").is_file():
        kit = Path(environment.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not kit.is_file():
            print(f"blocks: no .spiceinit in {folder} and none at {kit}", file=sys.stderr)
            return 2
        shutil.copy(kit, folder / ".spiceinit")
    if "SPICE_USERINIT_DIR" not in environment:
        environment["PDK"] = "ihp-sg13g2"

    temp = int(options.temp) if options.temp == int(options.temp) else options.temp
    settings = Settings(folder, Path(options.header), Path(options.netlist), options.vdd, options.vddp, temp,
                        environment)
    try:
        start = _children_cpu()
        result = measure(settings)
        fitted = _children_cpu()
        access = column_access(settings)
        done = _children_cpu()
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    print(json.dumps(access, indent=1))
    print(f"t_access_ns = {access['t_access_ns']:.4f}")
    print(f"blocks: ngspice CPU {fitted - start:.1f} s for measure, {done - fitted:.1f} s for column_access",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
