import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sram256 import write_margin
from sram256.write_margin import (Bench, SimulationError, Trial, WaveformError, flip_time_ns,
                                  measure, read_waveform, stored_bit)

CASES = Path(__file__).parent / "cases" / "write_margin"
VDD = 1.08
WRITE_1 = Trial(1, VDD, 0.0, VDD)
WRITE_0 = Trial(0, VDD, 0.0, VDD)


def garbled(tmp_path, edit):
    lines = (CASES / "write1_flips.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "wave.txt"
    path.write_text("".join(edit(lines)))
    return path


# Reading wrdata

def test_read_waveform():
    wave = read_waveform(CASES / "write1_flips.txt")
    assert wave["time"][-1] == pytest.approx(9.5e-9)
    assert wave["v(xcolumn.xcell15.qb)"][0] == pytest.approx(VDD)
    assert len(wave["v(wwl15)"]) == 18


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("v(xcolumn.xcell15.qb)", "v(xcolumn.xcell15.rs)")] + lines[1:],
    lambda lines: lines[:5] + [" 1.2e-09 oops 0.5 0.5\n"] + lines[5:],
    lambda lines: lines[:5] + [lines[5].replace("1.0800000000e+00", "nan", 1)] + lines[6:],
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:3]) + "\n"] + lines[6:],
    lambda lines: lines[:-4],
    lambda lines: lines[:6] + lines[5:],
], ids=["empty", "header only", "no header", "wrong column", "text", "nan", "short row",
        "stops early", "time repeats"])
def test_garbled_waveform(tmp_path, edit):
    with pytest.raises(WaveformError):
        read_waveform(garbled(tmp_path, edit))


# Stored bit and flip time

def test_stored_bit():
    assert stored_bit(read_waveform(CASES / "write1_flips.txt"), VDD) == 1
    assert stored_bit(read_waveform(CASES / "write1_holds.txt"), VDD) == 0
    assert stored_bit(read_waveform(CASES / "write0_flips.txt"), VDD) == 0


def test_nodes_not_yet_parted(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:-1] + [" 9.5e-09 0 0.6 0.58\n"])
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


# Runs of ngspice, stood in for

def fake_ngspice(monkeypatch, log, wave=None, returncode=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        deck = Path(cwd) / command[-1]
        if wave is not None:
            shutil.copy(wave, deck.with_suffix(".txt"))
        return subprocess.CompletedProcess(command, returncode)

    monkeypatch.setattr(write_margin.subprocess, "run", run)


def bench(tmp_path):
    return Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, VDD)


def test_simulate_reads_its_step(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "No. of Data Rows : 17\n", CASES / "write1_flips.txt")
    subject = bench(tmp_path)
    assert subject.writes(WRITE_1)
    assert subject.count == 1
    deck = (tmp_path / "step01.sp").read_text()
    assert deck.startswith("* write_margin step 1")
    assert "set num_threads=1" in deck and ".param vddw=1.080000 vssw=0.000000" in deck


@pytest.mark.parametrize("log, returncode", [
    ("Error on line 12: unknown model\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("", 1),
])
def test_failed_simulation(tmp_path, monkeypatch, log, returncode):
    fake_ngspice(monkeypatch, log, CASES / "write1_flips.txt", returncode)
    with pytest.raises(SimulationError):
        bench(tmp_path).writes(WRITE_1)


def test_no_waveform_written(tmp_path, monkeypatch):
    # a waveform left from an earlier run must not be read
    shutil.copy(CASES / "write1_flips.txt", tmp_path / "step01.txt")
    fake_ngspice(monkeypatch, "")
    with pytest.raises(SimulationError):
        bench(tmp_path).writes(WRITE_1)


# Figures from a cell with known thresholds

class ThresholdBench:
    """Writes a 1 from VDDW 0.52 V and WWL 0.98 V up, and a 0 up to VSSW 0.33 V."""

    vdd = vddp = VDD
    count = 0

    def writes(self, trial):
        if trial.data == 1:
            return trial.vddw >= 0.52 and trial.wwl_high >= 0.98
        return trial.vssw <= 0.33

    def simulate(self, trial):
        name = "write1_flips.txt" if trial.data == 1 else "write0_flips.txt"
        return read_waveform(CASES / name)


def test_figures_from_known_thresholds():
    figures = dict(measure(ThresholdBench(), steps=8))
    step = VDD / 256
    assert 560 - step * 1e3 <= figures["write1_margin_mv"] <= 560
    assert 330 - step * 1e3 <= figures["write0_margin_mv"] <= 330
    assert 100 - (VDD + 0.3) / 256 * 1e3 <= figures["write1_wordline_margin_mv"] <= 100
    assert figures["t_write1_flip_ns"] == pytest.approx(0.325)
    assert figures["t_write0_flip_ns"] == pytest.approx(0.575)


def test_cell_that_never_writes_a_one():
    class Stuck(ThresholdBench):
        def writes(self, trial):
            return trial.data == 0 and trial.vssw <= 0.33

        def simulate(self, trial):
            name = "write1_holds.txt" if trial.data == 1 else "write0_flips.txt"
            return read_waveform(CASES / name)

    figures = dict(measure(Stuck(), steps=8))
    for name in ("write1_margin_mv", "t_write1_flip_ns", "write1_wordline_margin_mv"):
        assert isinstance(figures[name], Exception)
    assert isinstance(figures["write0_margin_mv"], float)


def test_cell_that_needs_a_boosted_wordline():
    class Boosted(ThresholdBench):
        def writes(self, trial):
            if trial.data == 1:
                return trial.vddw >= 0.52 and trial.wwl_high >= 1.15
            return trial.vssw <= 0.33

    figures = dict(measure(Boosted(), steps=8))
    assert isinstance(figures["write1_margin_mv"], Exception)
    # its waveform shows a flip, but the write does not hold
    assert isinstance(figures["t_write1_flip_ns"], Exception)
    assert -70 - (VDD + 0.3) / 256 * 1e3 <= figures["write1_wordline_margin_mv"] <= -70


def test_failed_simulation_stops_the_figures():
    class Broken(ThresholdBench):
        def writes(self, trial):
            raise SimulationError("ngspice failed")

    with pytest.raises(SimulationError):
        dict(measure(Broken(), steps=8))


def test_main_needs_the_signoff_environment(monkeypatch):
    for key in ("DIR", "HEADER", "NETLIST", "VDD", "VDDP"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert write_margin.main([]) != 0
