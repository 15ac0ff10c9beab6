"""Bits of the rows that the write_energy bench wrote and that do not hold their word."""
import sys

from . import cycles as timing
from .function_check import SAMPLE_NS
from .retention import storage_node
from .waveform import column, logic, post_main, value_at

NS = 1e-9


def measured_writes():
    """(cycle index, row, word) of the full inverse word and of the rewrite."""
    write_cycles = timing.write_energy_cycles()
    found = []
    for index in (timing.INVERSE_CYCLE, timing.REWRITE_CYCLE):
        cycle = write_cycles[index]
        if not cycle.writes:
            raise ValueError(f"cycle {index} of the write_energy bench is not a write")
        found.append((index, cycle.address, cycle.data))
    return found


def word_errors(waves, writes):
    """Cells of each written row whose Q or QB is not the written bit late in its own cycle.

    A cell counts once, whether Q, QB or both are wrong or half-way.
    """
    time = column(waves, "time")
    supply = column(waves, "v(vdda)")
    errors = 0
    for index, row, word in writes:
        at = (timing.edge_ns(index) + SAMPLE_NS) * NS
        level = value_at(time, supply, at)
        for bit in range(timing.BITS):
            expected = word >> bit & 1
            q = logic(value_at(time, column(waves, storage_node(bit, row)), at), level)
            qb = logic(value_at(time, column(waves, storage_node(bit, row, "qb")), at), level)
            errors += q != expected or qb != 1 - expected
    return errors


def figures(waves):
    return {"word_errors": word_errors(waves, measured_writes())}


def main(argv=None):
    return post_main("write_energy", "write_energy.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
