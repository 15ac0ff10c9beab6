"""Storage nodes of the standby bench against the words that they must hold."""
import os
import sys

from . import cycles as timing
from .waveform import WaveformError, column, logic, read_wrdata


def retention_errors(waves, words, supply):
    errors = 0
    for row, word in words.items():
        for bit in range(timing.BITS):
            q = column(waves, f"v(xdut.xcolumn{bit}.xcell{row}.q)")[-1]
            errors += logic(q, supply) != (word >> bit & 1)
    return errors


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "standby.txt")
    words = {row: timing.checkerboard(row) for row in range(timing.WORDS)} | {timing.STANDBY_ROW: timing.STANDBY_WORD}
    try:
        waves = read_wrdata(path)
        supply = column(waves, "v(vdda)")[-1]
        errors = retention_errors(waves, words, supply)
    except WaveformError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    print(f"retention_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
