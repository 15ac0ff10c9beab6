"""Input hold time of the data latches, from searches over the time at which D changes after CLK rises."""
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sram256.bisect import BisectError, search
from sram256.waveform import WaveformError, crossings
from sram256.write_margin import Ngspice, SimulationError, check_waveform

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "input_hold.cir"

# CLK crosses 50 % at 1.5 ns rising and at 6.5 ns falling
EDGE_NS = 1.5
STOP_NS = 7.0

# Largest time step. At tt a 5 ps step puts both thresholds in the same 10 ps
# brackets as this one.
STEP_PS = 20
SOURCE_EDGE_NS = 0.15
PARKED_NS = 100.0

# WBL must follow the reference cycle within this share of VDDP
DISTURBANCE = 0.1
# the comparison starts this long before the edge, after the operating point
SETTLED_NS = 0.5

# Search: first step and finest bracket, in ns after the edge. The latches
# hold from about half of DGATE_N's close time (0.07 of 0.137 ns at tt), so
# the walks start there.
START_SHARE = 0.5
FIRST_STEP_NS = 0.04
FINEST_NS = 0.01
EARLIEST_NS = -0.5
LATEST_NS = 2.0

# D at its pin must change within this of the trial's delay
PIN_SKEW_NS = 0.02

CLOCK = "v(clk)"
DATA_GATE = "v(dgate_n)"
INPUT_GATE = "v(xcontrol.gate_n)"


@dataclass(frozen=True)
class Direction:
    name: str
    source: str
    held: int
    data: str
    latch: str
    bitline: str

    def pulse(self, vddp, delay_ns):
        # the source's 50 % crossing lands delay_ns after the CLK edge
        start = EDGE_NS + delay_ns - SOURCE_EDGE_NS / 2
        first, second = (0.0, vddp) if self.held == 0 else (vddp, 0.0)
        return (f"alter @{self.source}[pulse] = [ {first:.6f} {second:.6f} {start:.6f}n "
                f"{SOURCE_EDGE_NS}n {SOURCE_EDGE_NS}n 10n 20n ]")


RISE = Direction("rise", "vdata_rise", 0, "v(d_rise)", "v(xdriver_rise.dl)", "v(wbl_rise)")
FALL = Direction("fall", "vdata_fall", 1, "v(d_fall)", "v(xdriver_fall.dl)", "v(wbl_fall)")
DIRECTIONS = (RISE, FALL)
PROBES = (CLOCK, DATA_GATE, INPUT_GATE, *(name for d in DIRECTIONS for name in (d.data, d.latch, d.bitline)))


# Waveforms

def clock_edges(wave, vddp):
    """The 50 % crossings of CLK, rising and falling, in seconds."""
    time, clock = wave["time"], wave[CLOCK]
    rising = crossings(time, clock, vddp / 2, time[0], time[-1], direction=1)
    falling = crossings(time, clock, vddp / 2, time[0], time[-1], direction=-1)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise WaveformError(f"CLK must rise once and then fall once, not {len(rising)} and {len(falling)} times")
    return rising[0], falling[0]


def close_time(wave, probe, vddp, edge):
    """The first rising 50 % crossing of a latch gate after the CLK edge, in seconds."""
    time = wave["time"]
    found = crossings(time, wave[probe], vddp / 2, edge - 0.2e-9, time[-1], direction=1)
    if not found:
        raise WaveformError(f"{probe} never rises through {vddp / 2:.3f} V after the edge")
    return found[0]


def check_reference(wave, vddp):
    """The cycle with D held: each latch and WBL at its bit, and the input latches closed ahead of the data latches.

    Returns the DGATE_N close time after the CLK edge, in ns.
    """
    edge, fall = clock_edges(wave, vddp)
    time = wave["time"]
    for direction in DIRECTIONS:
        rail = vddp * direction.held
        for at in (edge, fall):
            level = float(np.interp(at, time, wave[direction.bitline]))
            if abs(level - rail) > DISTURBANCE * vddp:
                raise WaveformError(f"WBL of D {direction.name} is at {level:.3f} V, not at {rail:.3f} V, "
                                    f"at {at * 1e9:.3f} ns in the reference cycle")
        if held_bit(wave, direction, vddp, fall) != direction.held:
            raise WaveformError(f"the latch of D {direction.name} does not hold {direction.held} "
                                "in the reference cycle")

    # The address and enable latches close on GATE_N, which must rise ahead of
    # DGATE_N, so that the data latches set the hold time.
    data_close = close_time(wave, DATA_GATE, vddp, edge)
    input_close = close_time(wave, INPUT_GATE, vddp, edge)
    if input_close > data_close:
        raise WaveformError(f"GATE_N closes {(input_close - data_close) * 1e12:.0f} ps after DGATE_N")
    return (data_close - edge) * 1e9


def held_bit(wave, direction, vddp, at):
    level = float(np.interp(at, wave["time"], wave[direction.latch]))
    return 1 if level > vddp / 2 else 0


def disturbance(wave, reference, direction, vddp):
    """Largest distance of WBL from the reference cycle's WBL over the high phase, in V."""
    edge, fall = clock_edges(wave, vddp)
    time = wave["time"]
    inside = (time >= edge - SETTLED_NS * 1e-9) & (time <= fall)
    if inside.sum() < 2:
        raise WaveformError("no points in the high phase")
    expected = np.interp(time[inside], reference["time"], reference[direction.bitline])
    return float(np.max(np.abs(wave[direction.bitline][inside] - expected)))


def keeps(wave, reference, direction, vddp):
    """True where the latch still holds its bit when CLK falls and WBL follows the reference cycle."""
    _, fall = clock_edges(wave, vddp)
    if held_bit(wave, direction, vddp, fall) != direction.held:
        return False
    return disturbance(wave, reference, direction, vddp) <= DISTURBANCE * vddp


def data_change_ns(wave, direction, vddp):
    """D at the pin crossing 50 % after the CLK edge at the pin, in ns."""
    edge, _ = clock_edges(wave, vddp)
    time = wave["time"]
    found = crossings(time, wave[direction.data], vddp / 2, time[0], time[-1],
                      direction=1 if direction.held == 0 else -1)
    if len(found) != 1:
        raise WaveformError(f"D {direction.name} crosses {vddp / 2:.3f} V {len(found)} times, not once")
    return (found[0] - edge) * 1e9


# Simulation

class Bench:
    """One write cycle for each trial, both directions in one transient and one ngspice session."""

    def __init__(self, session, folder, header, netlist, vddp):
        self.session = session
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vddp = vddp
        self.waves = {}
        self.count = 0
        self.loaded = False
        self._reference = None

    def deck(self):
        return "\n".join([
            "* input_hold: one write cycle of row 15, D changing after the CLK edge",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {CIRCUIT}",
            f".save {' '.join(PROBES)}",
            ".end",
            "",
        ])

    def _run(self, delay_ns):
        if not self.loaded:
            path = self.folder / "input_hold.sp"
            path.write_text(self.deck())
            self.session.command(f"source {path}")
            self.loaded = True
        for direction in DIRECTIONS:
            self.session.command(direction.pulse(self.vddp, delay_ns))
        self.session.command(f"tran {STEP_PS}p {STOP_NS}n")
        wave = {name: self.session.vector(name) for name in ("time", *PROBES)}
        self.session.command("destroy all")
        return wave

    def simulate(self, delay_ns):
        """Waveforms with D changing delay_ns after the edge, or held for None."""
        key = None if delay_ns is None else round(delay_ns, 6)
        if key in self.waves:
            return self.waves[key]
        self.count += 1
        label = "the reference cycle" if key is None else f"D changing {key:.3f} ns after CLK"
        wave = self._run(PARKED_NS if key is None else key)
        try:
            checked = check_waveform(wave, label, names=PROBES, stop_ns=STOP_NS)
            if key is not None:
                # CLK reaches its pins about 5 ps after the source, through
                # 100 ohm into 40 fF of gates
                for direction in DIRECTIONS:
                    moved = data_change_ns(checked, direction, self.vddp)
                    if abs(moved - key) > PIN_SKEW_NS:
                        raise WaveformError(f"D {direction.name} changes {moved:.3f} ns after CLK at the pins")
        except WaveformError as error:
            raise SimulationError(f"{label}: {error}") from None
        self.waves[key] = checked
        return checked

    def reference(self):
        if self._reference is None:
            try:
                self._reference = check_reference(self.simulate(None), self.vddp)
            except WaveformError as error:
                raise SimulationError(f"the reference cycle: {error}") from None
        return self._reference

    def keeps(self, direction, delay_ns):
        self.reference()
        return keeps(self.simulate(delay_ns), self.simulate(None), direction, self.vddp)

    def at_pins(self, direction, delay_ns):
        return data_change_ns(self.simulate(delay_ns), direction, self.vddp)


def hold_time(bench, direction, start_ns):
    """The earliest D change at the source, within FINEST_NS, after which the latch keeps its bit."""
    predicate = lambda delay: bench.keeps(direction, delay)
    try:
        limit = EARLIEST_NS if bench.keeps(direction, start_ns) else LATEST_NS
        return search(predicate, start_ns, limit, FIRST_STEP_NS, FINEST_NS)
    except BisectError as error:
        # a failed run stops the bench, while a latch that never holds only loses its figure
        if isinstance(error.__cause__, SimulationError):
            raise error.__cause__ from None
        raise


def measure(bench):
    """Yield (name, value) for every figure, or (name, error) where a search gives none."""
    start = round(START_SHARE * bench.reference() / FINEST_NS) * FINEST_NS
    found = {}
    for direction in DIRECTIONS:
        name = f"t_hold_{direction.name}_ns"
        try:
            # the figure is the passing trial's D change as the pins see it
            found[name] = bench.at_pins(direction, hold_time(bench, direction, start))
            yield name, found[name]
        except BisectError as error:
            yield name, error
    if len(found) == len(DIRECTIONS):
        yield "t_hold_ns", max(found.values())
    else:
        yield "t_hold_ns", BisectError("a direction gave no hold time")


def main():
    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST", "VDDP")}
        vddp = float(environment["VDDP"])
    except (KeyError, ValueError) as error:
        print(f"input_hold: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    problems = []
    failed = False
    bench = None
    try:
        session = Ngspice(Path(environment["DIR"]) / "ngspice.log")
        session.start()
        session.command("optran 1 1 1 1n 100n 0")
        bench = Bench(session, environment["DIR"], environment["HEADER"], environment["NETLIST"], vddp)
        for name, value in measure(bench):
            if isinstance(value, Exception):
                problems.append(f"no {name}: {value}")
            else:
                print(f"{name} = {value:.4f}", flush=True)
    except SimulationError as error:
        problems.append(str(error))
        failed = True

    cpu = resource.getrusage(resource.RUSAGE_SELF)
    closing = f", DGATE_N closes {bench.reference():.3f} ns after CLK" if bench and bench._reference else ""
    print(f"input_hold: {bench.count if bench else 0} transients, {cpu.ru_utime + cpu.ru_stime:.1f} s CPU, "
          f"resolution {FINEST_NS * 1e3:.0f} ps{closing}", file=sys.stderr)
    for problem in problems:
        print(f"input_hold: {problem}", file=sys.stderr)
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
