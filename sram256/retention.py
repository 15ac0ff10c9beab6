"""Storage nodes of the standby bench against the words that they must hold."""
import sys

from . import cycles as timing
from .waveform import column, logic, post_main


def retention_errors(waves, words, supply):
    errors = 0
    for row, word in words.items():
        for bit in range(timing.BITS):
            q = column(waves, f"v(xdut.xcolumn{bit}.xcell{row}_q)")[-1]
            errors += logic(q, supply) != (word >> bit & 1)
    return errors


def figures(waves):
    words = {row: timing.checkerboard(row) for row in range(timing.WORDS)} | {timing.STANDBY_ROW: timing.STANDBY_WORD}
    supply = column(waves, "v(vdda)")[-1]
    return {"retention_errors": retention_errors(waves, words, supply)}


def main(argv=None):
    return post_main("standby", "standby.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
