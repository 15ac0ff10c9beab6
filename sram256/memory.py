"""Behavioural view of the macro for the logic benches, with fault injection."""
import dataclasses
import math

from sram256.cycles import BITS, HOLD_NS, MASK, WORDS

PORTS = ("CE", "WE", "A", "D")

# Inputs that change exactly HOLD_NS after the edge are legal, as in the macro benches
TIME_TOLERANCE_NS = 1e-6


class HoldViolation(Exception):
    pass


def _check_cell(word, bit):
    if not (isinstance(word, int) and 0 <= word < WORDS):
        raise ValueError(f"word {word!r} is outside 0 to {WORDS - 1}")
    if not (isinstance(bit, int) and 0 <= bit < BITS):
        raise ValueError(f"bit {bit!r} is outside 0 to {BITS - 1}")


def _check_address(address):
    if isinstance(address, bool) or not isinstance(address, int) or not 0 <= address < WORDS:
        raise ValueError(f"address {address!r} is outside 0 to {WORDS - 1}")


def _check_level(name, value):
    if value not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, got {value!r}")


# cell faults

@dataclasses.dataclass(frozen=True)
class StuckAt:
    word: int
    bit: int
    value: int

    def __post_init__(self):
        _check_cell(self.word, self.bit)
        _check_level("value", self.value)


@dataclasses.dataclass(frozen=True)
class Transition:
    """A cell that can't make one transition (rising: 0 to 1, else 1 to 0)."""
    word: int
    bit: int
    rising: bool

    def __post_init__(self):
        _check_cell(self.word, self.bit)


@dataclasses.dataclass(frozen=True)
class Coupling:
    """The aggressor's transition in a write inverts the victim, or sets it to value.

    The effect follows the write, so it also acts on a victim in the word being
    written. value None means inversion coupling, 0 or 1 idempotent coupling.
    """
    aggressor: tuple
    victim: tuple
    rising: bool
    value: int = None

    def __post_init__(self):
        _check_cell(*self.aggressor)
        _check_cell(*self.victim)
        if self.aggressor == self.victim:
            raise ValueError("a cell can't couple to itself")
        if self.value is not None:
            _check_level("value", self.value)


# address decoder faults

@dataclasses.dataclass(frozen=True)
class NoWord:
    """Address reaches no word. Writes are lost and reads give a fixed word."""
    address: int
    reads: int = 0x0000

    def __post_init__(self):
        _check_address(self.address)
        _check_word(self.reads)

    def words(self):
        return ()


@dataclasses.dataclass(frozen=True)
class OtherWord:
    address: int
    target: int

    def __post_init__(self):
        _check_address(self.address)
        _check_address(self.target)
        if self.address == self.target:
            raise ValueError("the other word must differ from the address")

    def words(self):
        return (self.target,)


@dataclasses.dataclass(frozen=True)
class TwoWords:
    """Address reaches its own word and another. A read gives both words ANDed, or ORed."""
    address: int
    other: int
    combine: str = "and"

    def __post_init__(self):
        _check_address(self.address)
        _check_address(self.other)
        if self.address == self.other:
            raise ValueError("the other word must differ from the address")
        if self.combine not in ("and", "or"):
            raise ValueError(f"combine must be 'and' or 'or', got {self.combine!r}")

    def words(self):
        return (self.address, self.other)


DECODER_FAULTS = (NoWord, OtherWord, TwoWords)
CELL_FAULTS = (StuckAt, Transition, Coupling)


def _check_word(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= MASK:
        raise ValueError(f"data {value!r} does not fit in {BITS} bits")


class Memory:
    """16 words of 16 bits, latched at CLK's rising edge, Q valid access_ns later."""

    def __init__(self, access_ns, faults=()):
        if isinstance(access_ns, bool) or not isinstance(access_ns, (int, float)) \
                or not math.isfinite(access_ns) or access_ns <= 0:
            raise ValueError(f"access time must be a positive number of ns, got {access_ns!r}")
        self.access_ns = float(access_ns)

        self.decoder = {}
        self.faults = []
        for fault in faults:
            if isinstance(fault, DECODER_FAULTS):
                if fault.address in self.decoder:
                    raise ValueError(f"two decoder faults on address {fault.address}")
                self.decoder[fault.address] = fault
            elif isinstance(fault, CELL_FAULTS):
                self.faults.append(fault)
            else:
                raise TypeError(f"unknown fault {fault!r}")

        self.words = [0] * WORDS
        for fault in self._of(StuckAt):
            self._set(fault.word, fault.bit, fault.value)

        self.last_rise = None
        self.q_history = []

    # ports

    def input_change(self, time_ns, port):
        if port not in PORTS:
            raise ValueError(f"unknown input {port!r}")
        if self.last_rise is None:
            return
        since = time_ns - self.last_rise
        if since < 0:
            raise ValueError(f"{port} changes at {time_ns} ns, before the last CLK rise at {self.last_rise} ns")
        if since < HOLD_NS - TIME_TOLERANCE_NS:
            raise HoldViolation(f"{port} changes {since:.3f} ns after CLK rises at {self.last_rise} ns, "
                                f"inside the {HOLD_NS} ns hold time")

    def rising_edge(self, time_ns, ce, we, address, data):
        """Latch the inputs; for a read, return (time, word) at which Q takes the word."""
        _check_level("CE", ce)
        _check_level("WE", we)
        _check_address(address)
        _check_word(data)
        if self.last_rise is not None and time_ns <= self.last_rise:
            raise ValueError(f"CLK rises at {time_ns} ns, not after the last rise at {self.last_rise} ns")
        self.last_rise = time_ns

        if not ce:
            return None
        if we:
            for word in self._decode(address):
                self._write(word, data)
            return None

        value = self._read(address)
        valid = time_ns + self.access_ns
        self.q_history.append((valid, value))
        return valid, value

    def q_at(self, time_ns):
        """Q at a time; None before the first read has come out."""
        value = None
        for valid, word in self.q_history:
            if valid <= time_ns:
                value = word
        return value

    # array

    def _of(self, kind):
        return [fault for fault in self.faults if isinstance(fault, kind)]

    def _decode(self, address):
        fault = self.decoder.get(address)
        return fault.words() if fault else (address,)

    def _get(self, word, bit):
        return self.words[word] >> bit & 1

    def _set(self, word, bit, value):
        self.words[word] = (self.words[word] & ~(1 << bit)) | (value << bit)

    def _write(self, word, data):
        old = self.words[word]
        new = data

        for fault in self._of(Transition):
            if fault.word == word:
                before, after = old >> fault.bit & 1, new >> fault.bit & 1
                if (before, after) == ((0, 1) if fault.rising else (1, 0)):
                    new = new & ~(1 << fault.bit) | (before << fault.bit)
        self.words[word] = new

        for fault in self._of(Coupling):
            aggressor_word, aggressor_bit = fault.aggressor
            if aggressor_word != word:
                continue
            before, after = old >> aggressor_bit & 1, new >> aggressor_bit & 1
            if (before, after) != ((0, 1) if fault.rising else (1, 0)):
                continue
            victim_word, victim_bit = fault.victim
            value = 1 - self._get(victim_word, victim_bit) if fault.value is None else fault.value
            self._set(victim_word, victim_bit, value)

        # a stuck cell wins over every write and coupling
        for fault in self._of(StuckAt):
            self._set(fault.word, fault.bit, fault.value)

    def _read(self, address):
        fault = self.decoder.get(address)
        if isinstance(fault, NoWord):
            return fault.reads
        words = [self.words[word] for word in self._decode(address)]
        if isinstance(fault, TwoWords) and fault.combine == "or":
            return words[0] | words[1]
        value = MASK
        for word in words:
            value &= word
        return value
