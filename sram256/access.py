"""Read access time of the read_access bench: CLK's rising edge to Q's last crossing."""
import sys

from . import cycles as timing
from .waveform import WaveformError, column, crossings, last_crossing, logic, post_main, value_at

NS = 1e-9


def access_times(waves, cycle, word):
    """Per bit, the last crossing of Q at half supply before the falling edge, from CLK at half supply.

    Q may swing more than once after the edge (a 0 read after a 0 pulses high
    should SAE rise before RBL has passed the sense trip point), so the last
    crossing counts. The value latched at the falling edge must be the stored
    bit, or the time means nothing.
    """
    time = column(waves, "time")
    supply = value_at(time, column(waves, "v(vddp)"), time[-1])
    edge = timing.edge_ns(cycle) * NS
    window = (edge - 1 * NS, edge + timing.PERIOD_NS / 2 * NS)
    clock_edges = crossings(time, column(waves, "v(clk)"), supply / 2, *window)
    if not clock_edges:
        raise WaveformError(f"CLK does not cross half supply near {edge:.3e} s")
    start, stop = clock_edges[0], window[1]
    times = []
    for bit in range(timing.BITS):
        q = column(waves, f"v(q{bit})")
        if logic(value_at(time, q, stop), supply) != (word >> bit & 1):
            raise WaveformError(f"Q{bit} does not hold bit {word >> bit & 1} of the word at the falling edge")
        crossing = last_crossing(time, q, supply / 2, start, stop)
        if crossing is None:
            raise WaveformError(f"Q{bit} does not switch in the read; the bench must change every bit")
        times.append(crossing - start)
    return times


def figures(waves):
    memory = {row: timing.checkerboard(row) for row in range(timing.WORDS)}
    reads = timing.expected_reads(timing.access_cycles(), memory)
    # the first read only sets Q to the opposite word
    worst = max(max(access_times(waves, index, word)) for index, _address, word in reads[1:])
    return {"t_access_ns": f"{worst / NS:.4f}"}


def main(argv=None):
    return post_main("read_access", "read_access.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
