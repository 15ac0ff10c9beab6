import re
from pathlib import Path

import numpy as np
import pytest

from sram256 import write_margin
from sram256.waveform import read_wrdata
from sram256.write_margin import (Bench, Ngspice, SimulationError, Trial, WaveformError, check_waveform,
                                  flip_time_ns, measure, stored_bit, wbl_at_flip, worst)

CASES = Path(__file__).parent / "cases" / "write_margin"
VDD = 1.08
WRITE_1 = Trial(1, VDD, 0.0, VDD)
WRITE_0 = Trial(0, VDD, 0.0, VDD)


def read_waveform(path):
    return check_waveform(read_wrdata(path), path)


def garbled(tmp_path, edit):
    lines = (CASES / "write1_flips.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "wave.txt"
    path.write_text("".join(edit(lines)))
    return path


# Reading waveforms

def test_read_waveform():
    wave = read_waveform(CASES / "write1_flips.txt")
    assert wave["time"][-1] == pytest.approx(9.5e-9)
    assert wave["v(xcolumn.xcell15_qb)"][0] == pytest.approx(VDD)
    assert len(wave["v(wwl15)"]) == 18


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("v(xcolumn.xcell15_qb)", "v(xcolumn.xcell15.rs)")] + lines[1:],
    lambda lines: lines[:5] + [" 1.2e-09 oops 0.5 0.5\n"] + lines[5:],
    lambda lines: lines[:5] + [lines[5].replace("1.0800000000e+00", "nan", 1)] + lines[6:],
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:3]) + "\n"] + lines[6:],
    lambda lines: lines[:-4],
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
], ids=["empty", "header only", "no header", "wrong column", "text", "nan", "short row",
        "stops early", "time goes back"])
def test_garbled_waveform(tmp_path, edit):
    with pytest.raises(WaveformError):
        read_waveform(garbled(tmp_path, edit))


def test_vector_of_another_length():
    wave = read_wrdata(CASES / "write1_flips.txt")
    wave["v(wwl15)"] = wave["v(wwl15)"][:-1]
    with pytest.raises(WaveformError, match="v\\(wwl15\\)"):
        check_waveform(wave, "trial")


# Stored bit and flip time

def test_stored_bit():
    assert stored_bit(read_waveform(CASES / "write1_flips.txt"), VDD) == 1
    assert stored_bit(read_waveform(CASES / "write1_holds.txt"), VDD) == 0
    assert stored_bit(read_waveform(CASES / "write0_flips.txt"), VDD) == 0


def test_stored_bit_at_the_start():
    assert stored_bit(read_waveform(CASES / "write1_flips.txt"), VDD, 0) == 0
    assert stored_bit(read_waveform(CASES / "write0_flips.txt"), VDD, 0) == 1


def test_nodes_not_yet_parted(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:-1] + [" 9.5e-09 0 0.6 0.58 1.0\n"])
    assert stored_bit(read_waveform(path), VDD) is None


def test_flip_times():
    # WWL passes 0.54 V at 1.075 ns, QB at 1.400 ns falling or 1.650 ns rising
    wave = read_waveform(CASES / "write1_flips.txt")
    assert flip_time_ns(wave, WRITE_1, VDD) == pytest.approx(0.325, abs=1e-6)
    wave = read_waveform(CASES / "write0_flips.txt")
    assert flip_time_ns(wave, WRITE_0, VDD) == pytest.approx(0.575, abs=1e-6)


def test_flip_time_needs_the_right_edge():
    with pytest.raises(WaveformError, match="QB never crosses"):
        flip_time_ns(read_waveform(CASES / "write1_flips.txt"), WRITE_0, VDD)
    with pytest.raises(WaveformError, match="QB never crosses"):
        flip_time_ns(read_waveform(CASES / "write1_holds.txt"), WRITE_1, VDD)


def test_flip_time_needs_the_wordline(tmp_path):
    path = garbled(tmp_path, lambda lines: [lines[0]] + [
        " ".join(line.split()[:1] + ["0"] + line.split()[2:]) + "\n" for line in lines[1:]])
    with pytest.raises(WaveformError, match="WWL"):
        flip_time_ns(read_waveform(path), WRITE_1, VDD)


# ngspice's messages

@pytest.mark.parametrize("line", [
    "stderr Error on line 12: unknown model",
    "stderr doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22",
    "stderr tran simulation(s) aborted",
    "stderr Simulation interrupted due to error!",
])
def test_failure_lines(line):
    assert Ngspice.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "stderr Warning: singular matrix:  check node n.xcontrol.xmnwg.nsg13_lv_nmos#NOI",
    "stderr Note: Starting dynamic gmin stepping",
    "stdout Circuit: * write_margin: write 1 into row 15",
    "stdout xcolumn.xcell15_q                            0",
])
def test_ordinary_lines(line):
    assert not Ngspice.FAILURE.search(line)


# ngspice, stood in for

class FakeSession:
    """Answers every transient with a case waveform and the supplies at their altered levels."""

    def __init__(self, case=None, supply_error=0.0):
        self.commands = []
        self.case = case
        self.supply_error = supply_error
        self.levels = {}
        self.wave = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter"):
            source, level = re.fullmatch(r"alter (\S+) dc = (\S+)", text).groups()
            self.levels[source] = float(level)
        elif text.startswith("tran"):
            data = int(re.search(r" data=(\d)", self.deck.read_text())[1])
            self.wave = read_wrdata(self.case or CASES / f"write{data}_flips.txt")
        elif text.startswith("source"):
            self.deck = Path(text.split()[1])

    def vector(self, name):
        supplies = {"v(vddw)": "vvddw", "v(vssw)": "vvssw", "v(vdda_row)": "vvdda_row"}
        if name in supplies:
            return np.full(len(self.wave["time"]), self.levels[supplies[name]] + self.supply_error)
        # ngspice names a saved node both ways
        return self.wave[name if name in self.wave else f"v({name})"]

    def names(self):
        return ["time", "wwl15", "xcolumn.xcell15_q", "vvdda#branch", "n.xcontrol.xmnwg.nsg13_lv_nmos#NOI"]


def bench(tmp_path, session):
    return Bench(session, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, VDD)


def test_first_trial_captures_the_operating_point(tmp_path):
    session = FakeSession()
    subject = bench(tmp_path, session)
    assert subject.writes(WRITE_1)
    assert subject.count == 1

    deck = (tmp_path / "write_margin_capture.sp").read_text()
    assert ".save" not in deck and ".param vddw=1.080000 vssw=0 wwl_high=1.080000 data=1" in deck
    assert ".ic v(xcolumn.xcell15_q)=0.000000 v(xcolumn.xcell15_qb)=1.080000" in deck
    assert session.commands[0] == f"source {tmp_path / 'write_margin_capture.sp'}"
    assert session.commands[-2:] == ["destroy all", "remcirc"]

    nodesets = (tmp_path / "write_margin_nodesets.inc").read_text().splitlines()
    assert nodesets == [".nodeset v(wwl15)=0", ".nodeset v(xcolumn.xcell15_q)=0"]


def test_later_trials_use_the_nodesets(tmp_path):
    session = FakeSession()
    subject = bench(tmp_path, session)
    subject.writes(WRITE_1)
    assert subject.writes(Trial(1, 0.6, 0.0, 1.0))
    assert subject.writes(Trial(0, VDD, 0.25, VDD))
    assert subject.count == 3

    deck = (tmp_path / "write_margin_1_inverse.sp").read_text()
    assert f".include {tmp_path / 'write_margin_nodesets.inc'}" in deck
    assert ".save v(wwl15) v(xcolumn.xcell15_q) v(xcolumn.xcell15_qb) v(xcolumn.wbl) v(vddw) v(vssw) v(vdda_row)" in deck
    deck = (tmp_path / "write_margin_0_inverse.sp").read_text()
    assert " data=0" in deck and ".ic v(xcolumn.xcell15_q)=1.080000 v(xcolumn.xcell15_qb)=0.000000" in deck

    assert session.commands[-5:-1] == ["alter vvddw dc = 1.080000", "alter vvssw dc = 0.250000",
                                       "alter vvdda_row dc = 1.080000", "tran 100p 8.0n"]
    assert "alter vvddw dc = 0.600000" in session.commands
    assert "alter vvdda_row dc = 1.000000" in session.commands
    assert session.commands.count("remcirc") == 2
    assert session.commands.count("tran 100p 8.0n") == 3


def test_words_of_the_row(tmp_path):
    session = FakeSession()
    subject = bench(tmp_path, session)
    subject.writes(WRITE_1)
    subject.writes(Trial(1, VDD, 0.0, VDD, "single"))
    inverse = (tmp_path / "write_margin_capture.sp").read_text()
    single = (tmp_path / "write_margin_1_single.sp").read_text()
    # in the inverse word every other cell flips from 0 to 1 with the cell under
    # test, in the single-bit write each holds a 1 and is written 1
    for bit in (1, 15):
        assert f"vother{bit} other_source{bit} 0 1.080000" in inverse
        assert f".ic v(xother{bit}.q)=0.000000 v(xother{bit}.qb)=1.080000" in inverse
        assert f"vother{bit} other_source{bit} 0 1.080000" in single
        assert f".ic v(xother{bit}.q)=1.080000 v(xother{bit}.qb)=0.000000" in single
    subject.writes(WRITE_0)
    zero = (tmp_path / "write_margin_0_inverse.sp").read_text()
    assert "vother7 other_source7 0 0.000000" in zero
    assert ".ic v(xother7.q)=1.080000 v(xother7.qb)=0.000000" in zero
    for deck in (inverse, single):
        assert deck.count("vddc15 0 sram7t_cell") == 15
        assert ".ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)=1.080000" in deck


def test_repeated_trial_is_not_simulated_again(tmp_path):
    session = FakeSession()
    subject = bench(tmp_path, session)
    subject.writes(WRITE_1)
    subject.writes(WRITE_1)
    assert subject.count == 1 and session.commands.count("tran 100p 8.0n") == 1


def test_cell_that_starts_in_the_written_state(tmp_path):
    with pytest.raises(SimulationError, match="does not start from 0"):
        bench(tmp_path, FakeSession(CASES / "write0_flips.txt")).writes(WRITE_1)


def test_supply_that_misses_its_level(tmp_path):
    with pytest.raises(SimulationError, match="v\\(vddw\\) ends at"):
        bench(tmp_path, FakeSession(supply_error=0.01)).writes(WRITE_1)


def test_run_that_stops_early(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:-4])
    with pytest.raises(SimulationError, match="short of"):
        bench(tmp_path, FakeSession(path)).writes(WRITE_1)


# Figures from a cell with known thresholds

class ThresholdBench:
    """Writes a 1 from VDDW 0.52 V and WWL 0.98 V up, and a 0 up to VSSW 0.33 V."""

    vdd = vddp = VDD
    count = 0

    def __init__(self):
        self.trials = set()

    def writes(self, trial):
        self.trials.add(trial)
        if trial.data == 1:
            return trial.vddw >= 0.52 and trial.wwl_high >= 0.98
        return trial.vssw <= 0.33

    def simulate(self, trial):
        name = "write1_flips.txt" if trial.data == 1 else "write0_flips.txt"
        return read_waveform(CASES / name)


def test_figures_from_known_thresholds():
    subject = ThresholdBench()
    figures = dict(measure(subject))
    step = VDD / 128 * 1e3
    assert 560 - step <= figures["write1_margin_mv"] <= 560
    assert 330 - step <= figures["write0_margin_mv"] <= 330
    assert 98 - 1e-9 <= figures["write1_wordline_margin_mv"] <= 100 + 1e-9
    assert figures["t_write1_flip_ns"] == pytest.approx(0.325)
    assert figures["t_write0_flip_ns"] == pytest.approx(0.575)
    # WBL falls 0.1 V a ns in the write-1 case and rises 0.1 V a ns in the
    # write-0 case, and QB crosses VDD/2 at 1.400 and 1.650 ns
    assert figures["write1_wbl_margin_mv"] == pytest.approx(140, abs=0.01)
    assert figures["write0_wbl_margin_mv"] == pytest.approx(165, abs=0.01)
    # the two nominal trials, then walk and bisection: 3 and 6 for the WBL high
    # level, 2 and 5 for WWL in the inverse word, the start 8 mV above that
    # threshold, 2 and 2 for the single-bit write, and 2 and 5 for the WBL low level
    assert len(subject.trials) == 2 + 9 + 7 + 5 + 7


def test_wordline_search_alone():
    subject = ThresholdBench()
    figures = dict(measure(subject, wordline_only=True))
    assert list(figures) == ["write1_wordline_margin_inverse_mv", "write1_wordline_margin_single_mv",
                             "write1_wordline_margin_mv"]
    assert 98 - 1e-9 <= figures["write1_wordline_margin_mv"] <= 100 + 1e-9
    # the nominal write and a walk and bisection on WWL for the inverse word, and
    # a start just above its threshold with a short walk and bisection for the other
    assert len(subject.trials) == (1 + 7) + (1 + 2 + 2)
    single = sorted(trial.wwl_high for trial in subject.trials if trial.word == "single")
    assert single == pytest.approx([0.972, 0.976, 0.978, 0.98, 0.988])


@pytest.mark.parametrize("inverse, single", [(0.98, 1.02), (1.02, 0.98)])
def test_wordline_margin_is_the_worse_word(inverse, single):
    class TwoWords(ThresholdBench):
        def writes(self, trial):
            if trial.data == 1:
                return trial.wwl_high >= (inverse if trial.word == "inverse" else single)
            return trial.vssw <= 0.33

    figures = dict(measure(TwoWords(), wordline_only=True))
    assert figures["write1_wordline_margin_inverse_mv"] == pytest.approx((VDD - inverse) * 1e3, abs=2.1)
    assert figures["write1_wordline_margin_single_mv"] == pytest.approx((VDD - single) * 1e3, abs=2.1)
    assert figures["write1_wordline_margin_mv"] == pytest.approx(60, abs=2.1)


def test_worst():
    assert worst([100.0, 60.0]) == 60.0 and worst([60.0, 100.0]) == 60.0
    assert worst([-20.0, 5.0]) == -20.0
    error = WaveformError("no flip")
    assert worst([50.0, error]) is error
    with pytest.raises(ValueError):
        worst([])


def test_wbl_at_flip():
    wave = read_waveform(CASES / "write1_flips.txt")
    assert wbl_at_flip(wave, WRITE_1, VDD) == pytest.approx(0.94, abs=1e-6)
    wave = read_waveform(CASES / "write0_flips.txt")
    assert wbl_at_flip(wave, WRITE_0, VDD) == pytest.approx(0.165, abs=1e-6)
    with pytest.raises(WaveformError):
        wbl_at_flip(read_waveform(CASES / "write1_holds.txt"), WRITE_1, VDD)


def test_cell_that_never_writes_a_one():
    class Stuck(ThresholdBench):
        def writes(self, trial):
            return trial.data == 0 and trial.vssw <= 0.33

        def simulate(self, trial):
            name = "write1_holds.txt" if trial.data == 1 else "write0_flips.txt"
            return read_waveform(CASES / name)

    figures = dict(measure(Stuck()))
    for name in ("write1_margin_mv", "t_write1_flip_ns", "write1_wordline_margin_mv"):
        assert isinstance(figures[name], Exception)
    assert isinstance(figures["write0_margin_mv"], float)


def test_cell_that_needs_a_boosted_wordline():
    class Boosted(ThresholdBench):
        def writes(self, trial):
            if trial.data == 1:
                return trial.vddw >= 0.52 and trial.wwl_high >= 1.15
            return trial.vssw <= 0.33

    figures = dict(measure(Boosted()))
    assert isinstance(figures["write1_margin_mv"], Exception)
    # its waveform shows a flip, but the write does not hold
    assert isinstance(figures["t_write1_flip_ns"], Exception)
    assert -72 - 1e-9 <= figures["write1_wordline_margin_mv"] <= -70 + 1e-9


def test_failed_simulation_stops_the_figures():
    class Broken(ThresholdBench):
        def writes(self, trial):
            raise SimulationError("ngspice failed")

    with pytest.raises(SimulationError):
        dict(measure(Broken()))


def test_main_needs_the_signoff_environment(monkeypatch):
    for key in ("DIR", "HEADER", "NETLIST", "VDD", "VDDP"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert write_margin.main([]) != 0


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    class Failing:
        def __init__(self, log):
            pass

        def start(self):
            raise SimulationError("ngspice failed on 'osdi psp103.osdi'")

    for key, value in {"DIR": tmp_path, "HEADER": tmp_path / "header.spice",
                       "NETLIST": tmp_path / "cells.spice", "VDD": VDD, "VDDP": VDD}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.setattr(write_margin, "Ngspice", Failing)
    assert write_margin.main([]) == 1
    assert capsys.readouterr().out == ""


# The shared library itself, on an RC step with a known answer

def test_ngspice_library(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc step\nvin in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 1n\n.end\n")
    session = Ngspice(tmp_path / "ngspice.log")
    session.start()
    session.command(f"source {deck}")
    session.command("tran 10n 3u")
    time, out = session.vector("time"), session.vector("v(out)")
    # 1 - exp(-1) one time constant after the step
    assert np.interp(1.001e-6, time, out) == pytest.approx(0.632, abs=0.005)
    assert "out" in session.names()
    with pytest.raises(SimulationError):
        session.vector("v(nowhere)")
    session.command("destroy all")

    # ngspice gives up after an error, and so does every later command
    with pytest.raises(SimulationError):
        session.command(f"source {tmp_path / 'none.sp'}")
    with pytest.raises(SimulationError, match="exited"):
        session.command("destroy all")


def test_margins_without_the_wordline_searches():
    subject = ThresholdBench()
    figures = dict(measure(subject, wordline=False))
    assert not any("wordline" in name for name in figures)
    assert 330 - VDD / 128 * 1e3 <= figures["write0_margin_mv"] <= 330
    assert len(subject.trials) == 2 + 9 + 7
