import pytest

from sram256.memory import (Coupling, HoldViolation, Memory, NoWord, OtherWord, StuckAt, Transition,
                            TwoWords)

ACCESS_NS = 1.3
PERIOD_NS = 10.0


class Driver:
    """Steps the memory one access per clock cycle, from the edge at 10 ns."""

    def __init__(self, memory):
        self.memory = memory
        self.edge = 0.0

    def cycle(self, ce, we, address, data=0):
        self.edge += PERIOD_NS
        return self.memory.rising_edge(self.edge, ce, we, address, data)

    def write(self, address, data):
        self.cycle(1, 1, address, data)

    def read(self, address):
        return self.cycle(1, 0, address)[1]


def faulty(*faults):
    return Driver(Memory(ACCESS_NS, faults))


# reads and writes

def test_write_then_read_back():
    driver = faulty()
    driver.write(3, 0xA5C3)
    driver.write(4, 0x1234)
    assert driver.read(3) == 0xA5C3
    assert driver.read(4) == 0x1234
    assert driver.read(5) == 0x0000


def test_idle_cycle_neither_writes_nor_reads():
    driver = faulty()
    assert driver.cycle(0, 1, 2, 0xFFFF) is None
    assert driver.read(2) == 0x0000


def test_q_valid_exactly_access_time_after_edge():
    memory = Memory(2.5)
    memory.rising_edge(10.0, 1, 1, 1, 0x00F0)
    memory.rising_edge(20.0, 1, 0, 1, 0)
    assert memory.q_at(22.499) is None
    assert memory.q_at(22.5) == 0x00F0

    memory.rising_edge(30.0, 1, 1, 1, 0x0F00)
    assert memory.rising_edge(40.0, 1, 0, 1, 0) == (42.5, 0x0F00)
    assert memory.q_at(42.49) == 0x00F0
    assert memory.q_at(42.5) == 0x0F00


# hold check

def test_hold_violation_inside_hold_time():
    memory = Memory(ACCESS_NS)
    memory.rising_edge(10.0, 0, 0, 0, 0)
    with pytest.raises(HoldViolation):
        memory.input_change(10.2, "A")
    with pytest.raises(HoldViolation):
        memory.input_change(10.0, "D")


def test_no_hold_violation_after_hold_time():
    memory = Memory(ACCESS_NS)
    memory.rising_edge(10.0, 0, 0, 0, 0)
    memory.input_change(10.4, "A")
    memory.input_change(10.3, "WE")
    memory.input_change(14.9, "CE")


def test_changes_before_first_edge_are_free():
    Memory(ACCESS_NS).input_change(0.0, "CE")


# cell faults

def test_stuck_at_zero_and_one():
    driver = faulty(StuckAt(2, 5, 0), StuckAt(9, 0, 1))
    driver.write(2, 0xFFFF)
    driver.write(9, 0x0000)
    assert driver.read(2) == 0xFFDF
    assert driver.read(9) == 0x0001


def test_transition_up_fails_only_rising():
    driver = faulty(Transition(4, 3, rising=True))
    driver.write(4, 0xFFFF)
    assert driver.read(4) == 0xFFF7
    driver.write(4, 0x0000)
    assert driver.read(4) == 0x0000


def test_transition_down_fails_only_falling():
    driver = faulty(Transition(4, 3, rising=False))
    driver.write(4, 0xFFFF)
    assert driver.read(4) == 0xFFFF
    driver.write(4, 0x0000)
    assert driver.read(4) == 0x0008


def test_inversion_coupling_between_words():
    driver = faulty(Coupling((6, 1), (7, 1), rising=True))
    driver.write(7, 0x0000)
    driver.write(6, 0x0002)
    assert driver.read(7) == 0x0002
    driver.write(6, 0x0000)
    assert driver.read(7) == 0x0002
    driver.write(6, 0x0002)
    assert driver.read(7) == 0x0000


def test_idempotent_coupling_falling_sets_victim():
    driver = faulty(Coupling((7, 1), (6, 1), rising=False, value=1))
    driver.write(7, 0x0002)
    assert driver.read(6) == 0x0000
    driver.write(7, 0x0000)
    assert driver.read(6) == 0x0002
    driver.write(6, 0x0000)
    driver.write(7, 0x0000)
    assert driver.read(6) == 0x0000


def test_coupling_within_word_acts_after_the_write():
    driver = faulty(Coupling((3, 8), (3, 9), rising=True, value=0))
    driver.write(3, 0xFFFF)
    assert driver.read(3) == 0xFDFF

    driver = faulty(Coupling((3, 9), (3, 8), rising=True))
    driver.write(3, 0x0200)
    assert driver.read(3) == 0x0300


# address decoder faults

def test_address_reaches_no_word():
    driver = faulty(NoWord(5, reads=0x0F0F))
    driver.write(5, 0x1234)
    assert driver.read(5) == 0x0F0F
    assert driver.memory.words == [0] * 16


def test_address_reaches_another_word():
    driver = faulty(OtherWord(2, 12))
    driver.write(2, 0x00FF)
    assert driver.read(12) == 0x00FF
    assert driver.memory.words[2] == 0x0000
    driver.write(12, 0xFF00)
    assert driver.read(2) == 0xFF00


def test_address_reaches_two_words():
    driver = faulty(TwoWords(1, 14))
    driver.write(1, 0x0FF0)
    assert driver.read(14) == 0x0FF0
    driver.write(14, 0x00FF)
    assert driver.read(1) == 0x00F0

    driver = faulty(TwoWords(1, 14, combine="or"))
    driver.write(1, 0x0FF0)
    driver.write(14, 0x00FF)
    assert driver.read(1) == 0x0FFF


# garbled calls

@pytest.mark.parametrize("ce, we, address, data", [
    (1, 1, 16, 0), (1, 1, -1, 0), (1, 1, 0, 0x10000), (1, 1, 0, -1), (2, 0, 0, 0), (1, 1, 0, 1.5)])
def test_garbled_access_refused(ce, we, address, data):
    with pytest.raises(ValueError):
        Memory(ACCESS_NS).rising_edge(10.0, ce, we, address, data)


def test_clock_must_move_forward():
    memory = Memory(ACCESS_NS)
    memory.rising_edge(10.0, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        memory.rising_edge(10.0, 0, 0, 0, 0)


@pytest.mark.parametrize("access", [0, -1.3, float("nan"), None, "1.3"])
def test_bad_access_time_refused(access):
    with pytest.raises(ValueError):
        Memory(access)


def test_unknown_port_refused():
    with pytest.raises(ValueError):
        Memory(ACCESS_NS).input_change(1.0, "Q")


@pytest.mark.parametrize("build", [
    lambda: StuckAt(16, 0, 0), lambda: StuckAt(0, 16, 1), lambda: StuckAt(0, 0, 2),
    lambda: Coupling((0, 0), (0, 0), rising=True), lambda: OtherWord(3, 3), lambda: NoWord(0, reads=0x1FFFF),
    lambda: TwoWords(0, 1, combine="xor")])
def test_garbled_fault_refused(build):
    with pytest.raises(ValueError):
        build()
