#!/usr/bin/env python3
"""Types out the macro benches whose stimulus follows a list of clock cycles."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "spice"))

import gen_sram256  # noqa: E402
from sram256 import cycles as timing  # noqa: E402
from sram256.retention import storage_node as storage  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
BITS = timing.BITS
ROWS = timing.WORDS


def ports():
    address = " ".join(f"a{bit}" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    return f"clk ce we {address} {data} {outputs} sleep vdda vddp 0"


def macro(sleep_wave="0", vddp_wave="{vddp}", groups=None):
    """The macro and its supplies; with groups of bits, the grouped macro typed out here."""
    top = [".include ../spice/sram256.spice"] if groups is None else ["", *gen_sram256.netlist(groups).splitlines()]
    lines = [
        ".include ../spice/sram_column.spice",
        *top,
        "",
        "* supplies",
        "vvdda vdda_src 0 {vdd}",
        "rvdda vdda_src vdda 1",
        f"vvddp vddp_src 0 {vddp_wave}",
        "rvddp vddp_src vddp 1",
        f"vsleep sleep_src 0 {sleep_wave}",
        "rsleep sleep_src sleep 100",
        "",
        f"xdut {ports()} {'sram256' if groups is None else 'sram256_grouped'}",
        "",
        "* Q loads",
    ]
    lines += [f"xload{bit} qload{bit} q{bit} vddp 0 sg13g2_inv_1" for bit in range(BITS)]
    return lines


def saved(extra=()):
    nodes = ["v(clk)", "v(vdda)", "v(vddp)"] + [f"v(q{bit})" for bit in range(BITS)]
    return nodes + list(extra)


def wordlines():
    return [f"v(xdut.{kind}{row})" for kind in ("rwl", "wwl") for row in range(ROWS)]


def stop_ns(cycles):
    return timing.edge_ns(len(cycles)) + 0.5


LONG_RUN_OPTIONS = ".options klu"


def initial_state(words, columns=range(BITS)):
    """.ic lines that load each row of the columns with its word."""
    lines = []
    for row, word in words.items():
        for column in columns:
            bit = word >> column & 1
            q = "{vdd}" if bit else "0"
            qb = "0" if bit else "{vdd}"
            lines.append(f".ic {storage(column, row)}={q} {storage(column, row, 'qb')}={qb}")
    return lines


def checkerboard_words():
    return {row: timing.checkerboard(row) for row in range(ROWS)}


def deck(title, cycles, words, control, extra_nodes=(), clock=None, sleep_wave="0", vddp_wave="{vddp}", options=(),
         groups=None):
    nodes = saved(extra_nodes)
    columns = range(BITS) if groups is None else [group[0] for group in groups]
    return "\n".join([
        title,
        "* typed out by benches/gen_benches.py (do not edit by hand)",
        f"* Inputs change {timing.HOLD_NS} ns after each rising edge of CLK.",
        "",
        *macro(sleep_wave, vddp_wave, groups),
        "",
        "* inputs",
        *timing.input_sources(cycles, clock=clock),
        "",
        *(["* array contents", *initial_state(words, columns), ""] if words else []),
        ".save " + " ".join(nodes),
        *options,
        "",
        ".control",
        "set num_threads=1",
        *control(nodes),
        ".endc",
        ".end",
        "",
    ])


def transient(step, stop, file_name):
    """Control lines of a plain transient that writes the saved nodes to file_name."""
    def control(nodes):
        return [
            f"tran {step} {stop:.1f}n",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {file_name} " + " ".join(nodes),
        ]
    return control


def function_deck():
    cycles = timing.function_cycles()
    march = transient("1n", stop_ns(cycles), "function.txt")

    # A run of 69 cycles, where the step control stops with a timestep too
    # small at VDDA unless the charge tolerance is set (see the design
    # failures). With the row supplies and the grouped columns 3e-14 stops at
    # ff, and 2e-14 runs the whole march at every corner.
    def control(nodes):
        return ["option chgtol=2e-14", *march(nodes)]

    # Each cell starts from the inverse of its first write, so that write flips
    # every bit. Left to the operating point, the latches on their row supplies'
    # rails settle half-way, draw about 1 mA between them, and the transient
    # stops with a timestep too small at VDDA as they resolve.
    inverse = {row: ~timing.checkerboard(row) & timing.MASK for row in range(ROWS)}

    # The march drives the even bits alike and the odd bits alike, and the
    # single-bit write moves bit 15 alone, so three columns carry the 16 bits:
    # bit 15's own, and one for each of the even and the odd bits, whose load on
    # the wordlines, row rails, column controls and VDDP is drawn once for each
    # bit that it stands for. Its edges fall within 8 ps of the whole macro's, on
    # under 40 % of the transistors and about a third of the CPU time (see the
    # design failures).
    groups = timing.column_groups(cycles, inverse)
    return deck("* function: checkerboard and inverse in march order, then writes read back at once", cycles, inverse,
                control, extra_nodes=wordlines(), options=["", LONG_RUN_OPTIONS], groups=groups)


ACCESS_CYCLES = timing.access_cycles()


def read_access_deck():
    control = transient("0.25n", stop_ns(ACCESS_CYCLES), "read_access.txt")
    return deck("* read_access: row 15 after row 14 holding the opposite word", ACCESS_CYCLES,
                checkerboard_words(), control, options=["", LONG_RUN_OPTIONS])


ENERGY_CYCLES = timing.energy_cycles()
# CLK stops for the last cycle, which gives the quiet leakage
ENERGY_RUNNING = [True] * (len(ENERGY_CYCLES) - 1) + [False]
# more wire on each Q, for the second run
Q_WIRE = "10f"
SUPPLY_METERS = ("vdda", "vddp", "clk", "inputs")


def moving_inputs(cycles, windows):
    """Ports among CE, WE, A and D that start to move inside any (start, stop) window in ns."""
    moving = []
    for name, value_of in timing.input_signals().items():
        times = [time for time, _level in timing.input_changes(cycles, value_of)]
        if any(start - timing.EDGE_NS < time < stop for time in times for start, stop in windows):
            moving.append(name)
    return moving


def supply_meters(inputs):
    """Power meters of VDDA, VDDP, CLK and the moving inputs.

    An input is counted as a CMOS driver on VDDP would draw it: VDDP times the
    charge pushed into the pin, with nothing taken back when the pin falls.
    """
    pins = " + ".join(f"max(-i(v{name}), 0)" for name in inputs)
    return [
        "",
        "* power meters",
        "bpower_vdda power_vdda 0 v=-v(vdda_src)*i(vvdda)",
        "bpower_vddp power_vddp 0 v=-v(vddp_src)*i(vvddp)",
        "bpower_clk power_clk 0 v=v(vddp_src)*max(-i(vclk), 0)",
        f"bpower_inputs power_inputs 0 v=v(vddp_src)*({pins})",
    ]


def quiet_power(window):
    """Control lines that average each meter over the quiet window and print their sum."""
    start, stop = window
    lines = [f"meas tran p_{meter} avg v(power_{meter}) from={start:.3f}n to={stop:.3f}n" for meter in SUPPLY_METERS]
    return lines + [
        "let p_quiet_nw = (" + " + ".join(f"p_{meter}" for meter in SUPPLY_METERS) + ")*1e9",
        "echo \"p_quiet_nw = $&p_quiet_nw\"",
    ]


def cycle_energy(name, window, quiet="p_{meter}", split=True):
    """Control lines that print the energy of one window by meter and in all, less the quiet leakage."""
    start, stop = window
    lines = []
    for meter in SUPPLY_METERS:
        leakage = quiet.format(meter=meter)
        lines += [
            f"meas tran w_{name}_{meter} integ v(power_{meter}) from={start:.3f}n to={stop:.3f}n",
            f"let e_{name}_{meter}_pj = (w_{name}_{meter} - {leakage}*{timing.PERIOD_NS}e-9)*1e12",
        ]
        if split:
            lines.append(f"echo \"e_{name}_{meter}_pj = $&e_{name}_{meter}_pj\"")
    return lines + [
        f"let e_{name}_pj = " + " + ".join(f"e_{name}_{meter}_pj" for meter in SUPPLY_METERS),
        f"echo \"e_{name}_pj = $&e_{name}_pj\"",
    ]


def energy_windows():
    """(start, stop) in ns of each read energy case and of the quiet leakage, by name."""
    windows = {}
    for name, index in timing.ENERGY_CASES.items():
        start = timing.edge_ns(index)
        windows[name] = (start, start + timing.PERIOD_NS)
    quiet = timing.edge_ns(len(ENERGY_CYCLES) - 1)
    windows["quiet"] = (quiet + 2, quiet + timing.PERIOD_NS)
    return windows


def read_energy_deck():
    words = checkerboard_words() | timing.ENERGY_WORDS
    windows = energy_windows()
    cases = list(timing.ENERGY_CASES)

    # The inputs that move in any case's window (the address bits) are metered.
    # The others stand still from before the first window to after the quiet
    # one, so they draw only gate leakage. An input moving in the quiet window
    # would spoil its leakage.
    if moving_inputs(ENERGY_CYCLES, [windows["quiet"]]):
        raise ValueError("an input moves in the quiet window of the read_energy bench")
    inputs = [name.lower() for name in moving_inputs(ENERGY_CYCLES, [windows[case] for case in cases])]

    def control(nodes):
        lines = [f"tran 0.5n {timing.edge_ns(len(ENERGY_CYCLES)):.1f}n", *quiet_power(windows["quiet"])]
        for case in cases:
            lines += cycle_energy(f"read_{case}", windows[case])
        lines += [
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata read_energy.txt " + " ".join(nodes),
            "",
            "* The cases again with more wire on Q. The wire leaks nothing, so the quiet",
            "* leakage of the first run stands.",
            *[f"set quiet_{meter} = \"$&p_{meter}\"" for meter in SUPPLY_METERS],
            f"alterparam qwire = {Q_WIRE}",
            "reset",
            f"tran 0.5n {loaded_stop_ns():.1f}n",
        ]
        for case in cases:
            lines += cycle_energy(f"read_{case}_loaded", windows[case], quiet="($quiet_{meter})", split=False)
        return lines + ["wrdata read_energy_loaded.txt " + " ".join(nodes)]

    wires = ["", "* more wire on Q, for the second run", ".param qwire=0"]
    wires += [f"cwire{bit} q{bit} 0 {{qwire}}" for bit in range(BITS)]
    nodes = [f"v(power_{meter})" for meter in SUPPLY_METERS]
    return deck("* read_energy: energy of all-zero read cycles from the supplies and inputs, less the quiet leakage",
                ENERGY_CYCLES, words, control, extra_nodes=nodes, clock=timing.clock_pwl(ENERGY_RUNNING),
                options=[*supply_meters(inputs), *wires, "", LONG_RUN_OPTIONS])


def loaded_stop_ns():
    """End of the run with more wire on Q: just past the last case."""
    return timing.edge_ns(max(timing.ENERGY_CASES.values()) + 1) + 0.5


# The full inverse word's window also holds the decode of the rewritten row and
# the WBLs flipping back to the word for the rewrite, which costs what flipping
# them to the inverse cost before the window. The rewrite's window holds the
# latches opening on an unchanged address and word, as in a stream of rewrites
# of one row. The run stops just after the third write's rising edge.
WRITE_ENERGY_CYCLES = timing.write_energy_cycles()


def write_energy_windows():
    """(start, stop) in ns of the full inverse word, the rewrite and the quiet leakage, by name."""
    windows = {}
    for name, index in (("write", timing.INVERSE_CYCLE), ("rewrite", timing.REWRITE_CYCLE)):
        start = timing.edge_ns(index)
        windows[name] = (start, start + timing.PERIOD_NS)

    # The quiet leakage is taken before the first edge, where the macro has sat
    # in the low phase since the operating point with the latches open on the
    # inverse word. After a write the supply currents still decay for tens of
    # ns, and a quiet cycle at the end would also leave the rewrite's window
    # without the first half of the next CLK edge.
    windows["quiet"] = (2.0, timing.edge_ns(0) - 0.5)
    return windows


def write_energy_deck():
    words = checkerboard_words() | timing.WRITE_ENERGY_WORDS
    windows = write_energy_windows()
    written = [storage(column, row, node) for row in (timing.INVERSE_ROW, timing.REWRITE_ROW)
               for column in range(BITS) for node in ("q", "qb")]

    # Each input that moves in either window (A0 and every D, all in the full
    # word's window) is metered. In the rewrite's window these pins stand still
    # and draw only gate leakage.
    if moving_inputs(WRITE_ENERGY_CYCLES, [windows["quiet"]]):
        raise ValueError("an input moves in the quiet window of the write_energy bench")
    inputs = [name.lower() for name in moving_inputs(WRITE_ENERGY_CYCLES, [windows["write"], windows["rewrite"]])]

    def control(nodes):
        lines = [f"tran 0.5n {timing.edge_ns(len(WRITE_ENERGY_CYCLES) - 1) + 0.2:.1f}n", *quiet_power(windows["quiet"])]
        for write in ("write", "rewrite"):
            lines += cycle_energy(write, windows[write])
        return lines + [
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata write_energy.txt " + " ".join(nodes),
        ]

    nodes = [f"v(power_{meter})" for meter in SUPPLY_METERS] + written
    return deck("* write_energy: energy of a full inverse word and of a rewrite by supply, less the quiet leakage",
                WRITE_ENERGY_CYCLES, words, control, extra_nodes=nodes,
                options=[*supply_meters(inputs), "", LONG_RUN_OPTIONS])


# While VDDP is off the inputs on VDDP may sit anywhere from 0 V to VDDA. The bench
# parks every input and CLK at VDDA, the end that draws more from VDDA
# (STANDBY_INPUTS "low" gives the other end, for comparison).
STANDBY_INPUTS = "high"

# VDDC_ret search: the holds fade out by HOLD_END of the sweep, and VDDC is then
# forced from VDDA down to FORCE_FLOOR_V by the end of it
SWEEP_STEP = 0.02
HOLD_END = 0.1
HOLD_SIEMENS = 1e-3
FORCE_FLOOR_V = 0.15
FORCE_ON_OHMS = 1e3
FORCE_OFF_OHMS = 1e15


def vddc(row):
    return f"xdut.vddc{row}"


def retention_search(words):
    """Storage-node holds and VDDC forcing of the DC run that finds each row's VDDC_ret."""
    fade = f"max(0, 1 - {1 / HOLD_END:g}*v(sweep))"
    lines = [
        "* VDDC_ret search",
        f".param rforce={FORCE_ON_OHMS:g}",
        *[f".param vddc_ret{row}={{vdd}}" for row in range(ROWS)],
        "vsweep sweep 0 1",
        f"bforce force 0 v={{vdd}} - ({{vdd}} - {FORCE_FLOOR_V})*max(0, v(sweep) - {HOLD_END})/{1 - HOLD_END:g}",
    ]
    for row in range(ROWS):
        lines += [f"vmeter{row} force meter{row} 0", f"rforce{row} meter{row} {vddc(row)} {{rforce}}"]
    for row, word in words.items():
        for column in range(BITS):
            bit = word >> column & 1
            for node, high in (("q", bit), ("qb", not bit)):
                name = storage(column, row, node)[2:-1]
                target = f"(v({name}) - {{vdd}})" if high else f"v({name})"
                lines.append(f"bhold{column}_{row}{node} {name} 0 i={HOLD_SIEMENS:g}*{target}*{fade}")
    return lines


def retention_state(words):
    """.ic lines that start every row at its own VDDC_ret, its high storage nodes with it."""
    lines = []
    for row, word in words.items():
        level = f"{{vddc_ret{row}}}"
        lines.append(f".ic v({vddc(row)})={level}")
        for column in range(BITS):
            bit = word >> column & 1
            lines.append(f".ic {storage(column, row)}={level if bit else 0} "
                         f"{storage(column, row, 'qb')}={0 if bit else level}")
    return lines


def standby_deck(inputs=STANDBY_INPUTS):
    schedule = timing.standby_schedule(inputs)
    words, _written = timing.standby_words()
    start, stop = schedule.window
    vddp = timing.level_pwl([(0, 0), (schedule.wake, 0), (schedule.ramp_end, 1), (schedule.power_off, 1),
                             (schedule.power_off + timing.POWER_FALL_NS, 0)], "vddp")
    edge = timing.SLEEP_EDGE_NS
    sleep = timing.level_pwl([(0, 1), (schedule.sleep_fall, 1), (schedule.sleep_fall + edge, 0),
                              (schedule.sleep_rise, 0), (schedule.sleep_rise + edge, 1)], "vdd")
    rails = [f"v({vddc(row)})" for row in range(ROWS)]
    cells = [storage(column, row) for row in range(ROWS) for column in range(BITS)]
    nodes = ["v(sleep)", "i(vvdda)"] + rails + cells
    search = ["v(sweep)", "v(force)"] + [f"i(vmeter{row})" for row in range(ROWS)]
    rows = " ".join(str(row) for row in range(ROWS))

    def control(saved_nodes):
        return [
            "",
            "* VDDC_ret of each row, where its meter's current crosses zero for the last time",
            f"dc vsweep 0 1 {SWEEP_STEP}",
            "let top = -1",
            "let sweep_end = -1",
            "meas dc top find v(force) at=0",
            "meas dc sweep_end max v(sweep)",
            "let missing = 0",
            "let lowest = 10",
            "let highest = -10",
            f"foreach row {rows}",
            "  let level = -1",
            "  meas dc level find v(force) when i(vmeter{$row})=0 cross=last",
            f"  if level < {FORCE_FLOOR_V} or level > top - 0.01 or sweep_end < 0.999",
            "    let missing = missing + 1",
            "  else",
            "    if level < lowest",
            "      let lowest = level",
            "    end",
            "    if level > highest",
            "      let highest = level",
            "    end",
            "    alterparam vddc_ret{$row} = $&level",
            "  end",
            "end",
            "",
            "if missing > 0",
            "  echo \"error: no VDDC_ret for $&missing rows from the DC run\"",
            "else",
            "  echo \"vddc_ret_min_v = $&lowest\"",
            "  echo \"vddc_ret_max_v = $&highest\"",
            "",
            "  * vsweep sits at 1 outside the sweep, which takes the holds out, and the forcing goes",
            "  * out through its resistor; every row then starts at its own level",
            f"  alterparam rforce = {FORCE_OFF_OHMS:g}",
            "  reset",
            f"  tran 1n {schedule.end:.1f}n",
            f"  meas tran i_vdda avg i(vvdda) from={start:.3f}n to={stop:.3f}n",
            "  let i_array_na = -i_vdda*1e9",
            "  echo \"i_array_na = $&i_array_na\"",
            "  set wr_singlescale",
            "  set wr_vecnames",
            "  wrdata standby.txt " + " ".join(node for node in saved_nodes if node not in cells),
            "  * storage nodes on a 1 ns grid, read at the two check times",
            "  linearize " + " ".join(cells),
            "  wrdata standby_cells.txt " + " ".join(cells),
            "end",
        ]

    clock = timing.clock_pwl(schedule.running, held=schedule.held)
    extra = ["", *retention_search(words), "", "* every row in retention", *retention_state(words), "",
             ".save " + " ".join(search), "", "* long and mostly quiet", LONG_RUN_OPTIONS, "",
             "* At -40 C the operating points of the retention state fail unless every node has a",
             "* shunt, since the noise node of a PSP device in deep cutoff has next to no conductance",
             "* of its own. 1e13 Ohm is the largest that converges at ss. It adds about 0.1 nA to",
             "* i_array_na at tt (28.54 nA against 28.43 nA with 1e15 Ohm, which converges only warm).",
             ".options rshunt=1e13"]
    return deck(f"* standby: array current in the retention state with VDDP off and the inputs {inputs}, "
                "a hostile wake-up, a write and standby again",
                list(schedule.cycles), {}, control, extra_nodes=nodes, clock=clock, sleep_wave=sleep, vddp_wave=vddp,
                options=extra)


DECKS = {"function.sp": function_deck, "read_access.sp": read_access_deck,
         "read_energy.sp": read_energy_deck, "standby.sp": standby_deck, "write_energy.sp": write_energy_deck}


if __name__ == "__main__":
    for name, make in DECKS.items():
        (HERE / name).write_text(make())
