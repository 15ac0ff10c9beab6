"""Write margins of the cell, from searches over the WBL driver supplies and the WWL level."""
import argparse
import ctypes
import ctypes.util
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sram256.bisect import BisectError, search
from sram256.waveform import WaveformError, check_time, crossings

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "write_margin.cir"

# cell under test and its probes
CELL = "xcolumn.xcell15"
WORDLINE = "v(wwl15)"
NODE_Q = f"v({CELL}_q)"
NODE_QB = f"v({CELL}_qb)"
NODE_WBL = "v(xcolumn.wbl)"
PROBES = (WORDLINE, NODE_Q, NODE_QB, NODE_WBL)

# The other 15 cells of row 15 share WWL15 and VDDC15 with the cell under test.
# In the inverse word every one of them flips the same way as the cell under
# test. In the single-bit write each holds a 1 and is written 1 again, so only
# the cell under test flips. Cells that hold a 1 pass current from their WBL
# through NW and PL into the collapsed rail, and cells that flip draw on it, so
# the two words load the rail differently and the margin is the worse of them.
OTHER_BITS = range(1, 16)
WORDS = ("inverse", "single")


def other_bits(data, word):
    """(old, new) of each other cell of row 15."""
    return (1 - data, data) if word == "inverse" else (1, 1)

# trial sources by Trial field, and the supplies behind their resistors
SOURCES = {"vddw": "vvddw", "vssw": "vvssw", "wwl_high": "vvdda_row"}
SUPPLIES = {"vddw": "v(vddw)", "vssw": "v(vssw)", "wwl_high": "v(vdda_row)"}

# CLK in the circuit rises at 0.5 ns and falls at 5.5 ns, when WWL closes
STOP_NS = 8.0

# Largest time step. Before the write assist a cell near its threshold drifted
# slowly through the 5 ns pulse, and a 190 ps step moved the wordline threshold
# by 1.2 mV. With the row supply's collapse the cell flips in the first 2 ns,
# and 100 ps put every threshold at ss, VDDP 1.03 V, in the same bisection
# bracket as 50 ps, for a fifth less CPU time. reltol=1e-3 (set in the circuit)
# gives the thresholds of reltol=1e-4 within 0.8 mV at half the iterations.
STEP_PS = 100

# searches: first step and finest bracket, as shares of VDDP for the WBL levels
MARGIN_FIRST_STEP = 1 / 4
MARGIN_FINEST = 1 / 128
WORDLINE_FIRST_STEP = 0.064
WORDLINE_FINEST = 0.002
WORDLINE_BOOST = 0.3
WORDLINE_WARM_STEP = 0.008

# a supply probe must end this close to its trial level
LEVEL_TOLERANCE = 1e-3


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    data: int
    vddw: float
    vssw: float
    wwl_high: float
    word: str = "inverse"

    def label(self):
        return (f"write {self.data} ({self.word} word), VDDW {self.vddw:.4f} V, VSSW {self.vssw:.4f} V, "
                f"WWL {self.wwl_high:.4f} V")


# Waveforms

def check_waveform(wave, where, names=PROBES, stop_ns=STOP_NS):
    """The probes of one trial, checked to be there and to cover the whole run."""
    missing = [name for name in ("time", *names) if name not in wave]
    if missing:
        raise WaveformError(f"{where}: no vector {', '.join(missing)}")
    time = check_time(wave["time"], where, stop_ns * 1e-9)
    checked = {"time": time}
    for name in names:
        values = np.asarray(wave[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise WaveformError(f"{where}: {name} is not a number at every time point")
        checked[name] = values
    return checked


def stored_bit(wave, vdd, index=-1):
    """The bit held at a point of the run (the last by default), or None while Q and QB have not parted."""
    q, qb = wave[NODE_Q][index], wave[NODE_QB][index]
    if q > vdd / 2 > qb:
        return 1
    if qb > vdd / 2 > q:
        return 0
    return None


def flip_crossing(wave, trial, vdd):
    """(WWL rising through half its high level, QB crossing VDD/2 in the written direction), in s."""
    time = wave["time"]
    rising = crossings(time, wave[WORDLINE], trial.wwl_high / 2, time[0], time[-1], direction=1)
    if not rising:
        raise WaveformError("WWL never rises through half its level")
    start = rising[0]
    # a 1 written pulls QB down, a 0 lets it rise
    ends = crossings(time, wave[NODE_QB], vdd / 2, start, time[-1], direction=-1 if trial.data else 1)
    if not ends:
        raise WaveformError(f"QB never crosses VDD/2 ({trial.label()})")
    return start, ends[0]


def flip_time_ns(wave, trial, vdd):
    """WWL rising through half its high level to QB crossing VDD/2."""
    start, end = flip_crossing(wave, trial, vdd)
    return (end - start) * 1e9


def wbl_at_flip(wave, trial, vdd):
    """The WBL level at the moment the cell flips, which is what the margins are defined on."""
    _start, end = flip_crossing(wave, trial, vdd)
    return float(np.interp(end, wave["time"], wave[NODE_WBL]))


# ngspice

class Ngspice:
    """The shared ngspice library, loaded into this process and fed one command at a time."""

    FAILURE = re.compile(r"error|too small|abort|interrupted", re.I)

    class _Vector(ctypes.Structure):
        _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                    ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                    ("length", ctypes.c_int)]

    def __init__(self, log, library=None):
        name = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"cannot load the ngspice library {name}: {error}") from None
        self.log = open(log, "w")
        self.printed = []
        self.exit_status = None

        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(self._Vector)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # ctypes must keep the callbacks alive for as long as the library may call them
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leaving = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
        self._callbacks = (text(self._print), text(lambda *_: 0), leaving(self._exit))
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.check()

    def _print(self, line, _ident, _user):
        line = line.decode(errors="replace")
        self.printed.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exit_status = status
        return 0

    def check(self, what="starting"):
        problems = [line for line in self.printed if self.FAILURE.search(line)]
        self.printed = []
        if problems or self.exit_status is not None:
            reason = problems[0] if problems else f"ngspice exited with status {self.exit_status}"
            raise SimulationError(f"ngspice failed on {what}: {reason}")

    def command(self, text):
        if self.exit_status is not None:
            raise SimulationError(f"ngspice has exited with status {self.exit_status}")
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0:
            self.printed.append(f"status {status}")
        self.check(f"'{text}'")

    def start(self):
        # The shared library skips .spiceinit, which loads the kit's OSDI
        # models, so we run its lines here.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder:
            try:
                lines = Path(folder, ".spiceinit").read_text().splitlines()
            except OSError as error:
                raise SimulationError(f"cannot read the ngspice start-up file: {error}") from None
            for line in lines:
                if line.strip() and not line.lstrip().startswith(("*", "#")):
                    self.command(line.strip())
        self.command("set num_threads=1")

    def vector(self, name):
        if self.exit_status is not None:
            raise SimulationError(f"ngspice has exited with status {self.exit_status}")
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice holds no real vector {name}")
        vector = info.contents
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def names(self):
        names = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found


# Simulation

class Bench:
    """One write cycle into row 15 for each trial, all in one ngspice session.

    The cell starts from the opposite bit (.ic) with the trial level already in
    the operating point, and the bit that it holds 2.5 ns after CLK falls is the
    answer.
    """

    def __init__(self, session, folder, header, netlist, vdd, vddp):
        self.session = session
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.vddp = vddp
        self.waves = {}
        self.count = 0
        self.loaded = None
        self.nodesets = None

    def deck(self, data, title, probes=True, word="inverse"):
        q, qb = (0.0, self.vdd) if data == 1 else (self.vdd, 0.0)
        lines = [
            f"* write_margin: {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {CIRCUIT}",
            f".param vddw={self.vddp:.6f} vssw=0 wwl_high={self.vdd:.6f} data={data}",
            f".ic v({CELL}_q)={q:.6f} v({CELL}_qb)={qb:.6f}",
            *self.row_lines(data, word),
        ]
        if probes:
            lines.append(f".save {' '.join(PROBES)} {' '.join(SUPPLIES.values())}")
        if self.nodesets is not None:
            lines.append(f".include {self.nodesets}")
        return "\n".join(lines + [".end", ""])

    def row_lines(self, data, word):
        """The other cells of row 15 and the held rows 0 to 14, for one word."""
        level = {0: 0.0, 1: self.vdd}
        lines = ["* rows 0 to 14 of the column hold 0"]
        lines += [f".ic v(xcolumn.xcell{row}_q)=0 v(xcolumn.xcell{row}_qb)={self.vdd:.6f}" for row in range(15)]
        lines.append(f"* the other cells of row 15, {word} word")
        old, new = other_bits(data, word)
        for bit in OTHER_BITS:
            lines += [f"vother{bit} other_source{bit} 0 {self.vddp * new:.6f}",
                      f"rother{bit} other_source{bit} wbl_other{bit} 100",
                      f"xother{bit} wwl15 wbl_other{bit} 0 vddp vddc15 0 sram7t_cell",
                      f".ic v(xother{bit}.q)={level[old]:.6f} v(xother{bit}.qb)={level[1 - old]:.6f}"]
        return lines

    def _source(self, data, name, title, probes=True, word="inverse"):
        if self.loaded is not None:
            self.session.command("remcirc")
            self.loaded = None
        path = self.folder / name
        path.write_text(self.deck(data, title, probes, word))
        self.session.command(f"source {path}")
        self.loaded = (data, word)

    def _run(self, trial):
        for field, source in SOURCES.items():
            self.session.command(f"alter {source} dc = {getattr(trial, field):.6f}")
        self.session.command(f"tran {STEP_PS}p {STOP_NS}n")
        return {name: self.session.vector(name) for name in ("time", *PROBES, *SUPPLIES.values())}

    def _capture(self, trial):
        # The first trial runs with every node saved, and its first point, the
        # operating point, becomes .nodeset for the circuits that follow. Their
        # operating points, at other trial levels too, then take a few dozen
        # iterations in place of hundreds, and they are hard to find at ss and
        # -40 C from scratch.
        self._source(trial.data, "write_margin_capture.sp", "every node saved", probes=False, word=trial.word)
        wave = self._run(trial)
        values = []
        for name in self.session.names():
            # device-internal nodes (with #), branch currents and the scale stay out
            if "#" not in name and name != "time":
                values.append(f".nodeset v({name})={self.session.vector(name)[0]:.9g}")
        if not values:
            raise SimulationError("the capture run saved no node")
        self.nodesets = self.folder / "write_margin_nodesets.inc"
        self.nodesets.write_text("\n".join(values) + "\n")
        self.session.command("destroy all")
        self.session.command("remcirc")
        self.loaded = None
        return wave

    def simulate(self, trial):
        if trial in self.waves:
            return self.waves[trial]
        self.count += 1
        if self.nodesets is None:
            wave = self._capture(trial)
        else:
            if self.loaded != (trial.data, trial.word):
                self._source(trial.data, f"write_margin_{trial.data}_{trial.word}.sp",
                             f"write {trial.data} into row 15, {trial.word} word", word=trial.word)
            wave = self._run(trial)
            self.session.command("destroy all")

        try:
            checked = check_waveform(wave, f"trial {self.count}", names=(*PROBES, *SUPPLIES.values()))
        except WaveformError as error:
            raise SimulationError(f"{trial.label()}: {error}") from None
        # every trial must start from the opposite bit and reach its levels
        if stored_bit(checked, self.vdd, 0) != 1 - trial.data:
            raise SimulationError(f"{trial.label()}: the cell does not start from {1 - trial.data}")
        for field, probe in SUPPLIES.items():
            if abs(checked[probe][-1] - getattr(trial, field)) > LEVEL_TOLERANCE:
                raise SimulationError(f"{trial.label()}: {probe} ends at {checked[probe][-1]:.4f} V")
        self.waves[trial] = checked
        return checked

    def writes(self, trial):
        return stored_bit(self.simulate(trial), self.vdd) == trial.data


def _threshold(bench, make_trial, start, limit, first_step, finest):
    try:
        return search(lambda level: bench.writes(make_trial(level)), start, limit, first_step, finest)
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


def _wbl_margin(bench, trial, written_high):
    try:
        level = wbl_at_flip(bench.simulate(trial), trial, bench.vdd)
    except WaveformError as error:
        return error
    return (bench.vdd - level) * 1e3 if written_high else level * 1e3


def _wordline(bench, word, start=None):
    """VDDA less the lowest WWL level that writes a 1, searched from VDDA, or from start with short steps."""
    vdd, vddp = bench.vdd, bench.vddp
    first = WORDLINE_FIRST_STEP if start is None else WORDLINE_WARM_STEP
    start = vdd if start is None else start
    # A cell that fails at the start is searched up into a boosted wordline, so
    # that it still gets a figure, negative by the boost that it needs.
    limit = 0.0 if bench.writes(Trial(1, vddp, 0.0, start, word)) else vdd + WORDLINE_BOOST
    try:
        level = _threshold(bench, lambda v: Trial(1, vddp, 0.0, v, word), start, limit, first, WORDLINE_FINEST)
    except BisectError as error:
        return error
    return (vdd - level) * 1e3


def worst(values):
    """The lower of the margins, or the first error among them."""
    for value in values:
        if isinstance(value, Exception):
            return value
    if not values:
        raise ValueError("no margin to pick from")
    return min(values)


def measure(bench, wordline_only=False, wordline=True):
    """Yield (name, value) for every figure, or (name, error) where the cell gives none.

    With wordline_only, only the WWL searches run, for corners where the WBL
    margins are not asked for. With wordline False, they are left out.
    """
    vdd, vddp = bench.vdd, bench.vddp
    write_1 = Trial(1, vddp, 0.0, vdd)
    write_0 = Trial(0, vddp, 0.0, vdd)
    first, finest = MARGIN_FIRST_STEP * vddp, MARGIN_FINEST * vddp

    # write 1, WBL high level, down from VDDP
    if not wordline_only:
        try:
            level = _threshold(bench, lambda v: Trial(1, v, 0.0, vdd), vddp, 0.0, first, finest)
            yield "write1_margin_mv", (vdd - level) * 1e3
            yield "write1_wbl_margin_mv", _wbl_margin(bench, Trial(1, level, 0.0, vdd), True)
        except BisectError as error:
            yield "write1_margin_mv", error
        yield "t_write1_flip_ns", _nominal_flip_time(bench, write_1)

    # write 1, WWL high level, for the inverse word and the single-bit write
    if wordline or wordline_only:
        # The second word's threshold lies within a few mV of the first's, so
        # its search starts just above that level with short steps.
        margins, start = {}, None
        for word in WORDS:
            margins[word] = _wordline(bench, word, start)
            if not isinstance(margins[word], Exception):
                start = min(vdd + WORDLINE_BOOST, vdd - margins[word] * 1e-3 + WORDLINE_WARM_STEP)
        for word, margin in margins.items():
            yield f"write1_wordline_margin_{word}_mv", margin
        yield "write1_wordline_margin_mv", worst(list(margins.values()))

    if wordline_only:
        return

    # write 0, WBL low level, up from 0 V
    try:
        level = _threshold(bench, lambda v: Trial(0, vddp, v, vdd), 0.0, vddp, first, finest)
        yield "write0_margin_mv", level * 1e3
        yield "write0_wbl_margin_mv", _wbl_margin(bench, Trial(0, vddp, level, vdd), False)
    except BisectError as error:
        yield "write0_margin_mv", error
    yield "t_write0_flip_ns", _nominal_flip_time(bench, write_0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram256.write_margin")
    searches = parser.add_mutually_exclusive_group()
    searches.add_argument("--wordline-only", action="store_true", help="run the WWL searches alone")
    searches.add_argument("--no-wordline", action="store_true", help="leave the WWL searches out")
    options = parser.parse_args(argv)

    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"]
                       for key in ("DIR", "HEADER", "NETLIST", "VDD", "VDDP")}
        vdd, vddp = float(environment["VDD"]), float(environment["VDDP"])
    except (KeyError, ValueError) as error:
        print(f"write_margin: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    problems = []
    failed = False
    bench = None
    try:
        # ngspice's own output goes to its log, because every "name = value"
        # line on stdout counts as a figure
        session = Ngspice(Path(environment["DIR"]) / "ngspice.log")
        session.start()
        # the last resort for the operating point, a transient one, fails at ss
        # and -40 C with its default 100 ns step
        session.command("optran 1 1 1 1n 100n 0")
        bench = Bench(session, environment["DIR"], environment["HEADER"], environment["NETLIST"],
                      vdd, vddp)
        for name, value in measure(bench, options.wordline_only, not options.no_wordline):
            if isinstance(value, Exception):
                problems.append(f"no {name}: {value}")
            else:
                print(f"{name} = {value:.{3 if name.endswith('_ns') else 1}f}", flush=True)
    except SimulationError as error:
        problems.append(str(error))
        failed = True

    cpu = resource.getrusage(resource.RUSAGE_SELF)
    resolution = f"{WORDLINE_FINEST * 1e3:.1f} mV or finer on WWL"
    if not options.wordline_only:
        resolution = f"{MARGIN_FINEST * vddp * 1e3:.1f} mV on WBL and {resolution}"
    print(f"write_margin: {bench.count if bench else 0} trials, {cpu.ru_utime + cpu.ru_stime:.1f} s CPU, "
          f"resolution {resolution}", file=sys.stderr)
    # A figure that the cell gives no value for is left out, which fails its row.
    for problem in problems:
        print(f"write_margin: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
