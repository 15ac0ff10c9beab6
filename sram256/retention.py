"""Storage nodes of the standby bench against the words that they must hold."""
import sys

from . import cycles as timing
from .waveform import column, logic, post_main

# a cell's node in the extracted column, where the netlist is flat (q of xcell5 is xcell5_q),
# inside the macro instance xdut
CELL_NODE = "v(xdut.xcolumn{column}.xcell{row}_{node})"


def storage_node(column_index, row, node="q"):
    return CELL_NODE.format(column=column_index, row=row, node=node)


def retention_errors(waves, words, supply):
    errors = 0
    for row, word in words.items():
        for bit in range(timing.BITS):
            q = column(waves, storage_node(bit, row))[-1]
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
