import re
from pathlib import Path

import numpy as np
import pytest

from sram256 import input_hold
from sram256.bisect import BisectError
from sram256.input_hold import (FALL, FINEST_NS, PROBES, RISE, Bench, SimulationError, WaveformError,
                                check_reference, clock_edges, data_change_ns, disturbance, keeps, measure)
from sram256.waveform import read_wrdata
from sram256.write_margin import check_waveform

CASES = Path(__file__).parent / "cases" / "input_hold"
VDDP = 1.2


def read(name):
    return check_waveform(read_wrdata(CASES / name), name, names=PROBES, stop_ns=input_hold.STOP_NS)


@pytest.fixture(scope="module")
def reference():
    return read("reference.txt")


@pytest.fixture(scope="module")
def early():
    return read("change_0.060.txt")


@pytest.fixture(scope="module")
def late():
    return read("change_0.070.txt")


def edited(wave, **columns):
    copy = dict(wave)
    copy.update(columns)
    return copy


# Reading waveforms

def test_missing_file():
    with pytest.raises(WaveformError):
        read("none.txt")


def test_missing_probe(tmp_path):
    lines = (CASES / "reference.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "wave.txt"
    path.write_text(lines[0].replace("v(wbl_rise)", "v(wbl_other)") + "".join(lines[1:]))
    with pytest.raises(WaveformError, match="wbl_rise"):
        check_waveform(read_wrdata(path), "trial", names=PROBES, stop_ns=input_hold.STOP_NS)


def test_short_run(tmp_path):
    lines = (CASES / "reference.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "wave.txt"
    path.write_text("".join(lines[:-40]))
    with pytest.raises(WaveformError, match="short"):
        check_waveform(read_wrdata(path), "trial", names=PROBES, stop_ns=input_hold.STOP_NS)


# Measures on the waveforms

def test_clock_edges(reference):
    edge, fall = clock_edges(reference, VDDP)
    assert edge == pytest.approx(1.505e-9, abs=2e-12)
    assert fall == pytest.approx(6.505e-9, abs=2e-12)


def test_clock_that_never_rises(reference):
    with pytest.raises(WaveformError, match="CLK"):
        clock_edges(edited(reference, **{"v(clk)": np.zeros_like(reference["time"])}), VDDP)


def test_reference_close_time(reference):
    assert check_reference(reference, VDDP) == pytest.approx(0.137, abs=0.003)


def test_reference_with_swapped_bitlines(reference):
    swapped = edited(reference, **{"v(wbl_rise)": reference["v(wbl_fall)"],
                                   "v(wbl_fall)": reference["v(wbl_rise)"]})
    with pytest.raises(WaveformError, match="WBL"):
        check_reference(swapped, VDDP)


def test_input_latches_closing_last(reference):
    swapped = edited(reference, **{"v(dgate_n)": reference["v(xcontrol.gate_n)"],
                                   "v(xcontrol.gate_n)": reference["v(dgate_n)"]})
    with pytest.raises(WaveformError, match="GATE_N closes"):
        check_reference(swapped, VDDP)


def test_data_change(early, late):
    assert data_change_ns(early, RISE, VDDP) == pytest.approx(0.0555, abs=0.002)
    assert data_change_ns(late, FALL, VDDP) == pytest.approx(0.0655, abs=0.002)


def test_data_that_never_changes(reference):
    with pytest.raises(WaveformError, match="0 times"):
        data_change_ns(reference, RISE, VDDP)


def test_disturbance(reference, early, late):
    assert disturbance(reference, reference, RISE, VDDP) == 0
    assert disturbance(early, reference, RISE, VDDP) > 0.9 * VDDP
    assert disturbance(early, reference, FALL, VDDP) < 0.02
    assert disturbance(late, reference, RISE, VDDP) < 0.02


def test_keeps(reference, early, late):
    assert not keeps(early, reference, RISE, VDDP)
    assert keeps(early, reference, FALL, VDDP)
    assert keeps(late, reference, RISE, VDDP)
    assert keeps(late, reference, FALL, VDDP)


def test_short_glitch_on_wbl(reference, late):
    # a dip of 15 % of VDDP for 0.1 ns, with the latch still right at the end
    time = late["time"]
    glitch = np.where((time > 2.0e-9) & (time < 2.1e-9), 0.15 * VDDP, 0.0)
    assert not keeps(edited(late, **{"v(wbl_fall)": late["v(wbl_fall)"] - glitch}), reference, FALL, VDDP)
    assert keeps(edited(late, **{"v(wbl_fall)": late["v(wbl_fall)"] - glitch / 2}), reference, FALL, VDDP)


def test_pulse():
    command = RISE.pulse(1.08, 0.1)
    assert re.fullmatch(r"alter @vdata_rise\[pulse\] = \[ 0\.000000 1\.080000 1\.525000n 0\.15n 0\.15n 10n 20n \]",
                        command)
    assert " 1.080000 0.000000 1.375000n " in FALL.pulse(1.08, -0.05)


# Searches

class Latches:
    """A stand-in bench whose latches hold from set times after the edge."""

    def __init__(self, rise, fall, close=0.14, failure=None):
        self.thresholds = {"rise": rise, "fall": fall}
        self.close = close
        self.failure = failure
        self.delays = set()

    def reference(self):
        return self.close

    def keeps(self, direction, delay):
        if self.failure is not None and delay < self.failure:
            raise SimulationError("timestep too small")
        self.delays.add(round(delay, 6))
        return delay >= self.thresholds[direction.name]

    def at_pins(self, direction, delay):
        return delay - 0.005


def figures(bench):
    return dict(measure(bench))


@pytest.mark.parametrize("rise, fall", [(0.137, 0.052), (0.052, 0.137), (0.213, 0.071), (0.071, 0.213)])
def test_search(rise, fall):
    bench = Latches(rise, fall)
    found = figures(bench)
    assert rise <= found["t_hold_rise_ns"] + 0.005 <= rise + FINEST_NS
    assert fall <= found["t_hold_fall_ns"] + 0.005 <= fall + FINEST_NS
    assert found["t_hold_ns"] == max(found["t_hold_rise_ns"], found["t_hold_fall_ns"])
    assert len(bench.delays) <= 11


def test_search_far_from_the_start():
    found = figures(Latches(-0.08, 0.3))
    assert found["t_hold_rise_ns"] == pytest.approx(-0.085, abs=FINEST_NS / 2 + 1e-9)
    assert found["t_hold_fall_ns"] == pytest.approx(0.295, abs=FINEST_NS / 2 + 1e-9)
    assert found["t_hold_ns"] == found["t_hold_fall_ns"]


def test_latch_that_never_holds():
    found = figures(Latches(5.0, 0.1))
    assert isinstance(found["t_hold_rise_ns"], BisectError)
    assert 0.1 <= found["t_hold_fall_ns"] + 0.005 <= 0.1 + FINEST_NS
    assert isinstance(found["t_hold_ns"], BisectError)


def test_failed_run_stops_the_search():
    with pytest.raises(SimulationError, match="timestep"):
        figures(Latches(0.05, 0.05, failure=0.04))


# Bench with a stand-in ngspice session

class Session:
    """Serves the case files as the vectors of a transient, by the last delay altered."""

    def __init__(self, files):
        self.files = files
        self.commands = []
        self.wave = None
        self.delay = None

    def command(self, text):
        self.commands.append(text)
        found = re.search(r"pulse\] = \[ \S+ \S+ (\S+)n", text)
        if found:
            self.delay = round(float(found.group(1)) + input_hold.SOURCE_EDGE_NS / 2 - input_hold.EDGE_NS, 6)
        if text.startswith("tran"):
            name = self.files.get(self.delay if self.delay < 50 else None)
            self.wave = read_wrdata(CASES / name) if name else {}

    def vector(self, name):
        if name not in self.wave:
            raise SimulationError(f"ngspice holds no real vector {name}")
        return self.wave[name]


def bench(tmp_path, files):
    return Bench(Session(files), tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDDP)


def test_bench(tmp_path):
    under_test = bench(tmp_path, {None: "reference.txt", 0.06: "change_0.060.txt", 0.07: "change_0.070.txt"})
    assert under_test.reference() == pytest.approx(0.137, abs=0.003)
    assert not under_test.keeps(RISE, 0.06)
    assert under_test.keeps(FALL, 0.06)
    assert under_test.keeps(RISE, 0.07)
    assert under_test.count == 3
    assert "input_hold.cir" in (tmp_path / "input_hold.sp").read_text()


def test_bench_with_a_missing_vector(tmp_path):
    with pytest.raises(SimulationError, match="no real vector"):
        bench(tmp_path, {}).reference()


def test_bench_with_data_at_the_wrong_time(tmp_path):
    under_test = bench(tmp_path, {None: "reference.txt", 0.1: "change_0.070.txt"})
    with pytest.raises(SimulationError, match="0.066 ns after CLK at the pins"):
        under_test.keeps(RISE, 0.1)
