"""Clock cycles of the macro benches, and the input waveforms that drive them."""
import dataclasses

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.15

# Inputs change this long after CLK rises, the hold time of the input latches
HOLD_NS = 0.3


@dataclasses.dataclass(frozen=True)
class Cycle:
    ce: int
    we: int
    address: int
    data: int = 0

    @property
    def reads(self):
        return self.ce and not self.we

    @property
    def writes(self):
        return self.ce and self.we


def write(address, data):
    return Cycle(1, 1, address, data & MASK)


def read(address, data_hint=0):
    # D keeps its last value in a read, so the data latch would not move anyway
    return Cycle(1, 0, address, data_hint & MASK)


def idle(address=0, data=0, we=0):
    return Cycle(0, we, address, data & MASK)


def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def march():
    """Checkerboard and inverse in march order, with a CE-low cycle after a write.

    Writes go up, then each word is read and written with its inverse going up,
    then every word is read going down. An address bit that aliases another maps
    two words onto one row, and the second pass then reads the other word's data.
    """
    cycles = [idle(), idle()]
    cycles += [write(address, checkerboard(address)) for address in range(WORDS)]
    last = cycles[-1]
    cycles.append(idle(last.address, ~last.data, we=1))
    for address in range(WORDS):
        cycles.append(read(address, ~checkerboard(address)))
        cycles.append(write(address, ~checkerboard(address)))
    cycles += [read(address, checkerboard(address)) for address in reversed(range(WORDS))]
    return cycles


# After the march every row holds the inverse checkerboard. A write then moves
# one bit of row 1 from 0 to 1 and leaves fifteen alone, and the word is read in
# the very next cycle. The march already writes a whole row and reads it in the
# next cycle (row 15, where the second pass ends and the last pass starts).
SINGLE_BIT_ROW = 1
SINGLE_BIT = 15


def march_contents():
    """Words that the rows hold when the march ends."""
    return {cycle.address: cycle.data for cycle in march() if cycle.writes}


def single_bit_word():
    stored = march_contents()[SINGLE_BIT_ROW]
    if stored >> SINGLE_BIT & 1:
        raise ValueError(f"bit {SINGLE_BIT} of row {SINGLE_BIT_ROW} already holds 1 after the march")
    return stored | 1 << SINGLE_BIT


def write_read_cycles():
    single = single_bit_word()
    return [write(SINGLE_BIT_ROW, single), read(SINGLE_BIT_ROW, single)]


def function_cycles():
    """The march, then the single-bit write read back at once."""
    return march() + write_read_cycles()


def column_groups(cycles, words):
    """Bits whose columns see the same D in every cycle and start from the same words.

    Such columns hold the same node voltages all through a run, so one column can
    stand for each group while the shared lines carry the group's load. Groups
    come out as tuples of bits in rising order, ordered by their first bit.
    """
    if not cycles:
        raise ValueError("no cycles to group the columns by")
    if not words:
        raise ValueError("no starting words to group the columns by")
    for row, word in words.items():
        if not 0 <= word <= MASK:
            raise ValueError(f"row {row} starts from {word:#x}, which is not a {BITS}-bit word")
    groups = {}
    for bit in range(BITS):
        drive = tuple(cycle.data >> bit & 1 for cycle in cycles)
        start = tuple(words[row] >> bit & 1 for row in sorted(words))
        groups.setdefault((drive, start), []).append(bit)
    return sorted((tuple(bits) for bits in groups.values()), key=lambda bits: bits[0])


def expected_reads(cycles, memory=None):
    """(cycle index, address, word) for every read, from a behavioural memory."""
    memory = dict(memory or {})
    found = []
    for index, cycle in enumerate(cycles):
        if cycle.writes:
            memory[cycle.address] = cycle.data
        elif cycle.reads:
            if cycle.address not in memory:
                raise ValueError(f"cycle {index} reads word {cycle.address}, which was never written")
            found.append((index, cycle.address, memory[cycle.address]))
    return found


def edge_ns(index):
    """CLK's rising edge that starts cycle index."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def clock_pulse(vsupply="vddp"):
    delay = edge_ns(0) - EDGE_NS / 2
    high = PERIOD_NS / 2 - EDGE_NS
    return f"pulse(0 {{{vsupply}}} {delay:.3f}n {EDGE_NS}n {EDGE_NS}n {high:.3f}n {PERIOD_NS}n)"


def input_changes(cycles, value_of):
    """(time in ns, new level) where an input starts to move, HOLD_NS after cycle k-1's edge."""
    level = value_of(cycles[0])
    changes = []
    for index, cycle in enumerate(cycles[1:], start=1):
        new = value_of(cycle)
        if new != level:
            changes.append((edge_ns(index - 1) + HOLD_NS, new))
            level = new
    return changes


def input_pwl(cycles, value_of, vsupply="vddp"):
    """An input that takes cycle k's value HOLD_NS after cycle k-1's edge."""
    level = value_of(cycles[0])
    points = [(0.0, level)]
    for start, new in input_changes(cycles, value_of):
        points += [(start, level), (start + EDGE_NS, new)]
        level = new
    return _pwl(points, vsupply)


def _pwl(points, vsupply):
    body = " ".join(f"{time:.3f}n {{{vsupply}}}" if level else f"{time:.3f}n 0" for time, level in points)
    return f"pwl({body})"


def input_signals():
    """Level of CE, WE, A[3:0] and D[15:0] in a cycle, by port name."""
    signals = {"CE": lambda c: c.ce, "WE": lambda c: c.we}
    signals |= {f"A{bit}": (lambda c, bit=bit: c.address >> bit & 1) for bit in range(4)}
    signals |= {f"D{bit}": (lambda c, bit=bit: c.data >> bit & 1) for bit in range(BITS)}
    return signals


def input_sources(cycles, vsupply="vddp", resistance=100, clock=None):
    """Bench sources for CLK, CE, WE, A[3:0] and D[15:0], each through a series resistor."""
    signals = {"CLK": None} | input_signals()
    lines = []
    for name, value_of in signals.items():
        if value_of is None:
            wave = clock or clock_pulse(vsupply)
        else:
            wave = input_pwl(cycles, value_of, vsupply)
        lines.append(f"v{name.lower()} {name.lower()}_src 0 {wave}")
        lines.append(f"r{name.lower()} {name.lower()}_src {name.lower()} {resistance}")
    return lines


def clock_pwl(running, vsupply="vddp", held=()):
    """CLK that pulses in the cycles where running[k] is true and stays low elsewhere.

    Through a run of cycles listed in held, CLK sits high from the first one's
    rising edge to the middle of the last one, or from t = 0 when the run
    starts with cycle 0.
    """
    held = set(held)
    points = [(0.0, 1 if 0 in held else 0)]
    for index, on in enumerate(running):
        if index in held:
            if index - 1 not in held and index > 0:
                rise = edge_ns(index)
                points += [(rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, 1)]
            if index + 1 not in held:
                fall = edge_ns(index) + PERIOD_NS / 2
                points += [(fall - EDGE_NS / 2, 1), (fall + EDGE_NS / 2, 0)]
            continue
        if not on:
            continue
        rise = edge_ns(index)
        fall = rise + PERIOD_NS / 2
        points += [(rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, 1), (fall - EDGE_NS / 2, 1), (fall + EDGE_NS / 2, 0)]
    return _pwl(points, vsupply)


def level_pwl(changes, vsupply):
    """A level that moves linearly between (time in ns, share of supply) points."""
    return "pwl(" + " ".join(f"{time:.3f}n {{{vsupply}*{share}}}" for time, share in changes) + ")"


# read energy: two all-zero words whose addresses differ in every bit, read in
# turn, then one of them read again at the same address, then an all-zero word
# read between reads of an all-one word whose address differs from it in every
# bit. Each case is the cycle listed in ENERGY_CASES, from its rising edge to
# the next, which also latches and decodes the next cycle's address.
ZERO_ROWS = (3, 12, 5)
ONES_ROW = 10
ENERGY_WORDS = {ONES_ROW: MASK} | {row: 0x0000 for row in ZERO_ROWS}
ENERGY_CASES = {"alternate": 2, "repeat": 4, "after_ones": 7}


def energy_cycles():
    low, high, single = ZERO_ROWS
    return [idle(), read(high), read(low), read(high), read(high), read(high), read(ONES_ROW), read(single),
            read(ONES_ROW), idle(ONES_ROW)]


# write energy: a full inverse word into one row, then a rewrite of the word that
# a second row already holds. The word has eight ones, so eight WBLs rise
# whichever way the word flips.
WRITE_ENERGY_WORD = 0x5555
INVERSE_ROW = 6
REWRITE_ROW = 7
WRITE_ENERGY_WORDS = {INVERSE_ROW: WRITE_ENERGY_WORD, REWRITE_ROW: WRITE_ENERGY_WORD}
INVERSE_CYCLE = 0
REWRITE_CYCLE = 1


def write_energy_cycles():
    """The inverse word, the rewrite, and a third write whose rising edge closes the rewrite's window."""
    word = WRITE_ENERGY_WORD
    return [write(INVERSE_ROW, ~word), write(REWRITE_ROW, word), write(REWRITE_ROW, word)]


def access_cycles():
    """Row 15 read right after row 14, which holds the opposite word."""
    return [idle(), read(14), read(15), idle(15)]


# standby: the macro starts in the retention state with its inputs parked,
# wakes up through a VDDP ramp with CE, WE high and the inverted word on D, takes
# a real write, and goes back to retention
STANDBY_ROW = 5
STANDBY_WORD = 0x0FF0
RETENTION_CYCLES = 11
RAMP_CYCLES = 3
# CE low before SLEEP falls, and after VDDP switches off
SETTLE_CYCLES = 2
OFF_CYCLES = 3
SLEEP_EDGE_NS = 0.15
# VDDP falls this long after SLEEP rises, over POWER_FALL_NS
POWER_DELAY_NS = 2.0
POWER_FALL_NS = 5.0


def parked(inputs="high"):
    """Inputs while VDDP is off: at VDDA with CLK high, or at 0 V."""
    return Cycle(1, 1, WORDS - 1, MASK) if inputs == "high" else idle()


@dataclasses.dataclass(frozen=True)
class Standby:
    cycles: tuple
    running: tuple
    held: tuple
    window: tuple
    wake: float
    ramp_end: float
    sleep_fall: float
    wake_check: float
    sleep_rise: float
    entry_check: float
    end: float

    @property
    def power_off(self):
        return self.sleep_rise + POWER_DELAY_NS


def standby_schedule(inputs="high"):
    """Cycles and times (ns) of the standby bench.

    The current window runs over the retention cycles but the last, in which
    the parked inputs let go of CLK. SLEEP falls 2 ns into the third cycle after
    the ramp, and the write comes at the very next edge. Each row's word is
    checked just before that edge, and the written word again just before the
    run ends, OFF_CYCLES after SLEEP has risen.
    """
    rest = parked(inputs)
    retention = [rest] * RETENTION_CYCLES
    ramp = [Cycle(1, 1, STANDBY_ROW, ~STANDBY_WORD & MASK)] * RAMP_CYCLES
    awake = [idle(STANDBY_ROW)] * (SETTLE_CYCLES + 1)
    entry = [write(STANDBY_ROW, ~STANDBY_WORD), idle(STANDBY_ROW, ~STANDBY_WORD)]
    off = [idle(STANDBY_ROW)] * OFF_CYCLES
    cycles = retention + ramp + awake + entry + off

    wake = edge_ns(len(retention))
    ramp_end = edge_ns(len(retention) + len(ramp))
    write_index = len(retention) + len(ramp) + len(awake)
    held = tuple(range(len(retention))) if inputs == "high" else ()
    running = tuple(len(retention) <= index < write_index + len(entry) for index in range(len(cycles)))
    return Standby(
        cycles=tuple(cycles),
        running=running,
        held=held,
        window=(edge_ns(0), edge_ns(len(retention) - 1)),
        wake=wake,
        ramp_end=ramp_end,
        sleep_fall=ramp_end + SETTLE_CYCLES * PERIOD_NS + 2,
        wake_check=edge_ns(write_index) - 0.5,
        sleep_rise=edge_ns(write_index + len(entry)),
        entry_check=edge_ns(len(cycles)) - 0.5,
        end=edge_ns(len(cycles)),
    )


def standby_words():
    """Words that the rows hold in retention, and the word written into STANDBY_ROW after the wake-up."""
    stored = {row: checkerboard(row) for row in range(WORDS)} | {STANDBY_ROW: STANDBY_WORD}
    return stored, {STANDBY_ROW: ~STANDBY_WORD & MASK}
