"""Bit and wordline errors of the function bench, from its saved waveforms."""
import sys

import numpy as np

from . import cycles as timing
from .waveform import WaveformError, column, logic, peak, post_main, value_at

NS = 1e-9

# Q is sampled late in the cycle, where it holds the read word
SAMPLE_NS = 9.0
# an unselected wordline above this is an error
WORDLINE_LIMIT_V = 0.2
# a selected wordline must reach this share of its supply
OPEN_SHARE = 0.8


def read_errors(waves, reads):
    """Bits of Q that differ from the word, late in each (cycle index, address, word) read."""
    time = column(waves, "time")
    supply = value_at(time, column(waves, "v(vddp)"), time[-1])
    errors = 0
    for index, _address, word in reads:
        at = (timing.edge_ns(index) + SAMPLE_NS) * NS
        for bit in range(timing.BITS):
            level = logic(value_at(time, column(waves, f"v(q{bit})"), at), supply)
            errors += level != (word >> bit & 1)
    return errors


def bit_errors(waves, cycles, memory=None):
    return read_errors(waves, timing.expected_reads(cycles, memory))


def wordline_errors(waves, cycles, rows=timing.WORDS):
    time = column(waves, "time")
    supplies = {"rwl": column(waves, "v(vddp)"), "wwl": column(waves, "v(vdda)")}
    errors = 0
    for index, cycle in enumerate(cycles):
        start = timing.edge_ns(index) * NS
        stop = start + timing.PERIOD_NS * NS
        for kind, supply in supplies.items():
            for row in range(rows):
                selected = cycle.address == row and (cycle.reads if kind == "rwl" else cycle.writes)
                highest = peak(time, column(waves, f"v(xdut.{kind}{row})"), start, stop)
                if selected:
                    errors += highest < OPEN_SHARE * value_at(time, supply, start)
                else:
                    errors += highest > WORDLINE_LIMIT_V
    return errors


def figures(waves):
    cycles = timing.function_cycles()
    time = column(waves, "time")
    end = (timing.edge_ns(len(cycles) - 1) + timing.PERIOD_NS) * NS
    if time[-1] < end * 0.999:
        raise WaveformError(f"the run stops at {time[-1]:.3e} s, before the last cycle ends at {end:.3e} s")
    return {
        "bit_errors": bit_errors(waves, cycles),
        "wordline_errors": wordline_errors(waves, cycles),
        "timepoints_per_cycle": f"{np.count_nonzero(time > timing.edge_ns(0) * NS) / len(cycles):.0f}",
    }


def main(argv=None):
    return post_main("function", "function.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
