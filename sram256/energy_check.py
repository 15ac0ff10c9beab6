"""Bits of the all-zero word that the read_energy bench read back wrong."""
import sys

from . import cycles as timing
from .function_check import read_errors
from .waveform import post_main


def figures(waves):
    memory = {row: timing.checkerboard(row) for row in range(timing.WORDS)} | timing.ENERGY_WORDS
    reads = [read for read in timing.expected_reads(timing.energy_cycles(), memory) if read[1] == timing.ENERGY_ROW]
    if len(reads) != 1:
        raise ValueError(f"the read_energy cycles read row {timing.ENERGY_ROW} {len(reads)} times, not once")
    return {"word_errors": read_errors(waves, reads)}


def main(argv=None):
    return post_main("read_energy", "read_energy.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
