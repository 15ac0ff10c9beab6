"""March C- as the bench counts it, and the faults that the bench injects."""
import dataclasses

from sram256.cycles import WORDS
from sram256.memory import Coupling, NoWord, OtherWord, StuckAt, Transition, TwoWords

MARCH_C_MINUS = (("w0",), ("r0", "w1"), ("r1", "w0"), ("r0", "w1"), ("r1", "w0"), ("r0",))
BACKGROUNDS = (0x0000, 0x5555, 0x3333, 0x0F0F, 0x00FF)

OPERATIONS = sum(len(element) for element in MARCH_C_MINUS) * WORDS * len(BACKGROUNDS)

# One edge for the macro to latch the last read, one to compare its Q
PIPELINE_EDGES = 2
EXPECTED_CYCLES = OPERATIONS + PIPELINE_EDGES


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    faults: tuple
    address: int = None
    bit: int = None
    known_miss: str = None

    @property
    def clean(self):
        return not self.faults


def _couplings(kind, aggressor, victim, label):
    cases = []
    for rising in (True, False):
        for value in ((None,) if kind == "inversion" else (0, 1)):
            arrow = "up" if rising else "down"
            name = f"{kind}_{label}_{arrow}" + ("" if value is None else f"_to{value}")
            fault = Coupling(aggressor, victim, rising=rising, value=value)
            cases.append(Case(name, (fault,), *victim))
    return cases


def _all_couplings():
    cases = []
    for kind in ("inversion", "idempotent"):
        # neighbouring bits of word 6, each way round
        cases += _couplings(kind, (6, 7), (6, 8), "bit7_to_bit8")
        cases += _couplings(kind, (6, 8), (6, 7), "bit8_to_bit7")

        # bit 11 of neighbouring words, each way round
        cases += _couplings(kind, (9, 11), (10, 11), "word9_to_word10")
        cases += _couplings(kind, (10, 11), (9, 11), "word10_to_word9")
    return cases


# A cell fault first fails on a read of its faulty cell or victim. The decoder
# faults first fail on a read of the solid background, where every bit is
# wrong, so the lowest bit is reported. The comments below say which march
# element reads the wrong word first, counting the up(w0) element as the first.
CASES = (
    Case("clean", ()),
    Case("stuck0_word0_bit0", (StuckAt(0, 0, 0),), 0, 0),
    Case("stuck1_word15_bit15", (StuckAt(15, 15, 1),), 15, 15),
    Case("stuck0_word3_bit5", (StuckAt(3, 5, 0),), 3, 5),
    Case("stuck1_word12_bit10", (StuckAt(12, 10, 1),), 12, 10),
    Case("transition_up_word6_bit2", (Transition(6, 2, rising=True),), 6, 2),
    Case("transition_down_word9_bit13", (Transition(9, 13, rising=False),), 9, 13),
    *_all_couplings(),
    # the second element's w1 to address 7 is lost, and the third reads 0 in place of 0xFFFF
    Case("decoder_none_7", (NoWord(7),), 7, 0),
    # the second element reads word 10 after writing 0xFFFF there through address 5, or
    # reads word 5 through address 10 after writing it
    Case("decoder_other_5_to_10", (OtherWord(5, 10),), 10, 0),
    Case("decoder_other_10_to_5", (OtherWord(10, 5),), 10, 0),
    # a write to address 4 also writes word 11 before the second element reads it
    Case("decoder_two_4_and_11", (TwoWords(4, 11),), 11, 0),
    # address 11 reads word 4 with its own word. ANDed, the third element reads
    # word 4 after clearing it, and ORed, the second reads it after setting it
    Case("decoder_two_11_and_4", (TwoWords(11, 4),), 11, 0),
    Case("decoder_two_11_and_4_or", (TwoWords(11, 4, combine="or"),), 11, 0),
)


def describe(case):
    """The case's faults in words, for the bench's table."""
    texts = []
    for fault in case.faults:
        if isinstance(fault, StuckAt):
            texts.append(f"stuck-at-{fault.value}, word {fault.word} bit {fault.bit}")
        elif isinstance(fault, Transition):
            texts.append(f"transition {'0 to 1' if fault.rising else '1 to 0'} fails, word {fault.word} "
                         f"bit {fault.bit}")
        elif isinstance(fault, Coupling):
            kind = "inversion" if fault.value is None else f"idempotent (sets {fault.value})"
            edge = "rising" if fault.rising else "falling"
            texts.append(f"{kind} coupling, {edge} word {fault.aggressor[0]} bit {fault.aggressor[1]} "
                         f"to word {fault.victim[0]} bit {fault.victim[1]}")
        elif isinstance(fault, NoWord):
            texts.append(f"address {fault.address} reaches no word (reads 0x{fault.reads:04X})")
        elif isinstance(fault, OtherWord):
            texts.append(f"address {fault.address} reaches word {fault.target} instead")
        elif isinstance(fault, TwoWords):
            texts.append(f"address {fault.address} reaches words {fault.address} and {fault.other} "
                         f"(reads {fault.combine.upper()})")
        else:
            raise TypeError(f"no description for {fault!r}")
    return "; ".join(texts) or "none"


def by_name(name):
    for case in CASES:
        if case.name == name:
            return case
    raise KeyError(name)
