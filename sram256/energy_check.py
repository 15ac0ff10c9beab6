"""Worst read energy of the read_energy bench's cases, and the bits that its reads got wrong."""
import math
import os
import re
import sys

from . import cycles as timing
from .function_check import read_errors
from .waveform import WaveformError, read_wrdata

FIGURE = re.compile(r"^(e_read_\w+?_pj) = (\S*)[ \t]*$", re.M)


def case_energies(log, names):
    """Energy in pJ of each named case, from the lines that the deck printed."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise WaveformError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise WaveformError(f"{name} = {value!r} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"no {', '.join(missing)} in the output")
    return {name: found[name] for name in names}


def worst(energies):
    if not energies:
        raise WaveformError("no case to take the worst of")
    return max(energies.values())


def bench_reads(stop_index=None):
    """(cycle index, address, word) of every read of the bench, up to cycle stop_index."""
    memory = {row: timing.checkerboard(row) for row in range(timing.WORDS)} | timing.ENERGY_WORDS
    cycles = timing.energy_cycles()
    reads = timing.expected_reads(cycles, memory)
    words = {index: word for index, _address, word in reads}
    for case, index in timing.ENERGY_CASES.items():
        if words.get(index) != 0:
            raise WaveformError(f"cycle {index} of the read_energy bench, the case {case}, reads no all-zero word")
    return [read for read in reads if stop_index is None or read[0] <= stop_index]


def figures(log, waves, loaded_waves):
    single = case_energies(log, [f"e_read_{case}_pj" for case in timing.ENERGY_CASES])
    loaded = case_energies(log, [f"e_read_{case}_loaded_pj" for case in timing.ENERGY_CASES])
    last_case = max(timing.ENERGY_CASES.values())
    errors = read_errors(waves, bench_reads()) + read_errors(loaded_waves, bench_reads(last_case))
    return {"e_read_pj": worst(single), "e_read_loaded_pj": worst(loaded), "word_errors": errors}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
        waves = read_wrdata(os.path.join(folder, "read_energy.txt"))
        loaded_waves = read_wrdata(os.path.join(folder, "read_energy_loaded.txt"))
        found = figures(log, waves, loaded_waves)
    except (OSError, WaveformError) as error:
        print(f"read_energy: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
