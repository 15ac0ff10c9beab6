"""Write margins of the cell, by bisection of the WBL driver supplies and the WWL level.

Every step is one short transient of benches/write_margin.cir in its own
ngspice run. Row 15 starts in the opposite state (loaded by .ic), one write
cycle of the macro's own control writes it with the trial level, and the
stored bit is read two nanoseconds after the wordline has closed.
"""
import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sram256.bisect import BisectError, bisect, resolution
from sram256.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "write_margin.cir"

# cell under test and its probes
CELL = "xcolumn.xcell15"
WORDLINE = "v(wwl15)"
NODE_Q = f"v({CELL}.q)"
NODE_QB = f"v({CELL}.qb)"

# CLK in the circuit rises at 2 ns and falls at 7 ns, when WWL closes
STOP_NS = 9.5
STEP_PS = 50
STEPS = 7
WORDLINE_BOOST = 0.3


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    data: int
    vddw: float
    vssw: float
    wwl_high: float

    def label(self):
        return (f"write {self.data}, VDDW {self.vddw:.4f} V, VSSW {self.vssw:.4f} V, "
                f"WWL {self.wwl_high:.4f} V")


# Waveforms

def read_waveform(path, names=(WORDLINE, NODE_Q, NODE_QB), stop_ns=STOP_NS):
    """The probes of one step, from its wrdata file, checked to cover the whole run."""
    wave = read_wrdata(path)
    missing = [name for name in ("time", *names) if name not in wave]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    time = wave["time"]
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: fewer than 3 points, or time does not increase")
    if time[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise WaveformError(f"{path}: stops at {time[-1] * 1e9:.3f} ns, short of {stop_ns} ns")
    return {name: wave[name] for name in ("time", *names)}


def stored_bit(wave, vdd):
    """The bit held at the end of the run, or None while Q and QB have not parted."""
    q, qb = wave[NODE_Q][-1], wave[NODE_QB][-1]
    if q > vdd / 2 > qb:
        return 1
    if qb > vdd / 2 > q:
        return 0
    return None


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` at which signal crosses level in the given direction."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else \
        np.flatnonzero(~above[1:] & above[:-1])
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        if t1 < after:
            continue
        v0, v1 = signal[index], signal[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def flip_time_ns(wave, trial, vdd):
    """WWL rising through half its high level to QB crossing VDD/2."""
    time = wave["time"]
    start = crossing(time, wave[WORDLINE], trial.wwl_high / 2, rising=True)
    if start is None:
        raise WaveformError("WWL never rises through half its level")
    # a 1 written pulls QB down, a 0 lets it rise
    end = crossing(time, wave[NODE_QB], vdd / 2, rising=(trial.data == 0), after=start)
    if end is None:
        raise WaveformError(f"QB never crosses VDD/2 ({trial.label()})")
    return (end - start) * 1e9


# Simulation

class Bench:
    def __init__(self, folder, header, netlist, vdd, vddp):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.vddp = vddp
        self.waves = {}
        self.count = 0

    def deck(self, trial, waveform):
        q, qb = (0.0, self.vdd) if trial.data == 1 else (self.vdd, 0.0)
        return "\n".join([
            f"* write_margin step {self.count}: {trial.label()}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {CIRCUIT}",
            f".param vddw={trial.vddw:.6f} vssw={trial.vssw:.6f} "
            f"wwl_high={trial.wwl_high:.6f} data={trial.data}",
            f".ic v({CELL}.q)={q:.6f} v({CELL}.qb)={qb:.6f}",
            f".save {WORDLINE} {NODE_Q} {NODE_QB}",
            ".control",
            "set num_threads=1",
            # the last resort for the operating point, a transient one, fails
            # at ss and -40 C with its default 100 ns step
            "optran 1 1 1 1n 100n 0",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {STEP_PS}p {STOP_NS}n",
            f"wrdata {waveform.name} {WORDLINE} {NODE_Q} {NODE_QB}",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, trial):
        if trial in self.waves:
            return self.waves[trial]
        self.count += 1
        stem = self.folder / f"step{self.count:02d}"
        deck, log, waveform = (stem.with_suffix(suffix) for suffix in (".sp", ".log", ".txt"))
        waveform.unlink(missing_ok=True)
        deck.write_text(self.deck(trial, waveform))

        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace").lower()
        if result.returncode != 0 or "error" in text or "too small" in text or "aborted" in text:
            raise SimulationError(f"ngspice failed on {deck} ({trial.label()}), see {log}")
        try:
            wave = read_waveform(waveform)
        except WaveformError as error:
            raise SimulationError(f"{trial.label()}: {error}") from None
        self.waves[trial] = wave
        return wave

    def writes(self, trial):
        return stored_bit(self.simulate(trial), self.vdd) == trial.data


def _threshold(bench, make_trial, low, high, steps):
    try:
        return bisect(lambda level: bench.writes(make_trial(level)), low, high, steps)
    except BisectError as error:
        # a failed run stops the bench, while a cell that never flips only loses its figure
        if isinstance(error.__cause__, SimulationError):
            raise error.__cause__ from None
        raise


def _nominal_flip_time(bench, trial):
    # QB can cross VDD/2 late in the pulse and still fall back, so a flip time
    # counts only for a write that holds.
    if not bench.writes(trial):
        return WaveformError(f"the cell is not written ({trial.label()})")
    try:
        return flip_time_ns(bench.simulate(trial), trial, bench.vdd)
    except WaveformError as error:
        return error


def measure(bench, steps=STEPS):
    """Yield (name, value) for every figure, or (name, error) where the cell gives none."""
    vdd, vddp = bench.vdd, bench.vddp

    # write 1, WBL high level
    try:
        level = _threshold(bench, lambda v: Trial(1, v, 0.0, vdd), 0.0, vddp, steps)
        yield "write1_margin_mv", (vdd - level) * 1e3
    except BisectError as error:
        yield "write1_margin_mv", error
    yield "t_write1_flip_ns", _nominal_flip_time(bench, Trial(1, vddp, 0.0, vdd))

    # write 0, WBL low level
    try:
        level = _threshold(bench, lambda v: Trial(0, vddp, v, vdd), 0.0, vddp, steps)
        yield "write0_margin_mv", level * 1e3
    except BisectError as error:
        yield "write0_margin_mv", error
    yield "t_write0_flip_ns", _nominal_flip_time(bench, Trial(0, vddp, 0.0, vdd))

    # write 1, WWL high level
    # The bracket reaches above VDDA, so that a cell that needs a boosted
    # wordline still gets a figure, negative by the boost that it needs.
    try:
        level = _threshold(bench, lambda v: Trial(1, vddp, 0.0, v), 0.0, vdd + WORDLINE_BOOST,
                           steps)
        yield "write1_wordline_margin_mv", (vdd - level) * 1e3
    except BisectError as error:
        yield "write1_wordline_margin_mv", error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram256.write_margin")
    parser.add_argument("--steps", type=int, default=STEPS)
    arguments = parser.parse_args(argv)

    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"]
                       for key in ("DIR", "HEADER", "NETLIST", "VDD", "VDDP")}
        vdd, vddp = float(environment["VDD"]), float(environment["VDDP"])
    except (KeyError, ValueError) as error:
        print(f"write_margin: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    bench = Bench(environment["DIR"], environment["HEADER"], environment["NETLIST"], vdd, vddp)
    problems = []
    failed = False
    try:
        for name, value in measure(bench, arguments.steps):
            if isinstance(value, Exception):
                problems.append(f"no {name}: {value}")
            else:
                print(f"{name} = {value:.{3 if name.endswith('_ns') else 1}f}", flush=True)
    except SimulationError as error:
        problems.append(str(error))
        failed = True

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"write_margin: {bench.count} simulations, {cpu.ru_utime + cpu.ru_stime:.1f} s CPU, "
          f"bisection resolution {resolution(0.0, vddp, arguments.steps) * 1e3:.1f} mV",
          file=sys.stderr)
    # A figure that the cell gives no value for is left out, which fails its row.
    for problem in problems:
        print(f"write_margin: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
