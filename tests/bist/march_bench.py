"""cocotb tests of the March C- controller against the behavioural macro."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from sram256.memory import HoldViolation, Memory
from tests.bist import cases
from tests.bist.checks import unknown_bits, unknown_mask

PERIOD_NS = 10

# give up on done this many cycles past the expected count
SPARE_CYCLES = 64

INPUTS = (("mem_ce", "CE"), ("mem_we", "WE"), ("mem_a", "A"), ("mem_d", "D"))


def _setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run the bench through python3 -m tests.bist.run")
    return value


def _level(signal):
    text = str(signal.value)
    return None if unknown_bits(text) else int(text, 2)


class Bench:
    """The behavioural macro on the wrapper's delayed outputs, one fresh memory per case."""

    def __init__(self, dut, access_ns):
        self.dut = dut
        self.access_ns = access_ns
        self.memory = Memory(access_ns)
        self.hold_violations = []
        self.q_errors = 0
        self.unknown_inputs = 0
        self.q_due = None

        dut.q.value = LogicArray("X" * 16)
        dut.rst_n.value = 0
        dut.start.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self.edges())
        for name, port in INPUTS:
            cocotb.start_soon(self.watch(getattr(dut, name), port))

    async def watch(self, signal, port):
        while True:
            await signal.value_change
            try:
                self.memory.input_change(get_sim_time("ns"), port)
            except HoldViolation as violation:
                self.hold_violations.append(str(violation))

    async def edges(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            now = get_sim_time("ns")

            # the controller samples Q of the last read at this edge
            if self.q_due is not None:
                if _level(dut.q) != self.q_due:
                    self.q_errors += 1
                self.q_due = None

            levels = [_level(getattr(dut, name)) for name, _ in INPUTS]
            if None in levels:
                # the wrapper's delayed outputs are still unknown at time 0
                if now > 0:
                    self.unknown_inputs += 1
                continue
            result = self.memory.rising_edge(now, *levels)
            if result is not None:
                valid, word = result
                self.q_due = word
                cocotb.start_soon(self.drive_q(valid - now, word))

    async def drive_q(self, delay_ns, word):
        await Timer(round(delay_ns * 1000), unit="ps")
        self.dut.q.value = word

    async def run(self, case):
        """Reset, start, and wait for done; returns the case's record."""
        dut = self.dut
        self.memory = Memory(self.access_ns, case.faults)
        self.hold_violations = []
        self.q_errors = 0
        self.unknown_inputs = 0

        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        dut.start.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.start.value = 0

        cycles = 0
        done = 0
        while cycles < cases.EXPECTED_CYCLES + SPARE_CYCLES:
            await RisingEdge(dut.clk)
            cycles += 1
            await ReadOnly()
            done = _level(dut.done)
            if done == 1:
                break

        await FallingEdge(dut.clk)
        return {
            "case": case.name,
            "done": done,
            "cycles": cycles,
            "fail": _level(dut.fail),
            "fail_address": _level(dut.fail_address),
            "fail_bit": _level(dut.fail_bit),
            "hold_violations": len(self.hold_violations),
            "unknown_inputs": self.unknown_inputs,
            "q_errors": self.q_errors,
            "first_violation": self.hold_violations[0] if self.hold_violations else None,
        }


def _record(record):
    with open(_setting("BIST_RECORDS"), "a") as stream:
        stream.write(json.dumps(record) + "\n")


@cocotb.test()
async def march_cases(dut):
    """The clean memory, then every fault of the case list."""
    bench = Bench(dut, float(_setting("BIST_ACCESS_NS")))
    names = _setting("BIST_CASES").split(",")
    for name in names:
        case = cases.by_name(name)
        record = await bench.run(case)
        dut._log.info("%s: %s", name, record)
        _record(record)


@cocotb.test()
async def zero_delay_refused(dut):
    """A clean march through the wrapper built without output delay."""
    bench = Bench(dut, float(_setting("BIST_ACCESS_NS")))
    record = await bench.run(cases.by_name("clean"))
    record["case"] = "zero_delay"
    dut._log.info("zero delay: %s", record)
    _record(record)


@cocotb.test()
async def reset_outputs(dut):
    """Unknown output bits while reset is held and for a few cycles after it is released."""
    outputs = json.loads(_setting("BIST_OUTPUTS"))
    dut.q.value = LogicArray("X" * 16)
    dut.start.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start()

    unknown = {name: 0 for name in outputs}
    widths = {}

    def sample():
        for name in outputs:
            text = str(getattr(dut, name).value)
            widths[name] = len(text)
            unknown[name] |= unknown_mask(text)

    await Timer(1, unit="ns")
    await ReadOnly()
    sample()
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        sample()

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)
        await ReadOnly()
        sample()

    record = {
        "case": "reset",
        "widths": widths,
        "unknown": {name: bin(mask).count("1") for name, mask in unknown.items()},
    }
    dut._log.info("reset: %s", record)
    _record(record)
