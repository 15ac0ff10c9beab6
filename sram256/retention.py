"""Figures of the standby bench: the rows' supplies in retention and after the wake-up, and the stored words."""
import sys

import numpy as np

from . import cycles as timing
from .waveform import WaveformError, column, crossings, logic, post_main, value_at

NS = 1e-9

# a cell's node in the extracted column, where the netlist is flat (q of xcell5 is xcell5_q),
# inside the macro instance xdut
CELL_NODE = "v(xdut.xcolumn{column}.xcell{row}_{node})"
RAIL_NODE = "v(xdut.vddc{row})"

# share of VDDA at which a row's supply counts as back
BACK = 0.95

# the supplies at every timepoint, and the storage nodes on a 1 ns grid
FILES = ("standby.txt", "standby_cells.txt")


def storage_node(column_index, row, node="q"):
    return CELL_NODE.format(column=column_index, row=row, node=node)


def rail_node(row):
    return RAIL_NODE.format(row=row)


def retention_errors(supplies, cells, words, at):
    """Cells whose Q is not a clean level of the word at time at, judged against the row's own VDDC."""
    errors = 0
    for row, word in words.items():
        rail = value_at(column(supplies, "time"), column(supplies, rail_node(row)), at)
        for bit in range(timing.BITS):
            q = value_at(column(cells, "time"), column(cells, storage_node(bit, row)), at)
            errors += logic(q, rail) != (word >> bit & 1)
    return errors


def drift_mv(waves, window, rows=range(timing.WORDS)):
    """Largest swing of any row's VDDC inside window (s), in mV."""
    time = column(waves, "time")
    start, stop = window
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.3e} to {stop:.3e} s is not inside the run")
    inside = (time > start) & (time < stop)
    swings = []
    for row in rows:
        rail = column(waves, rail_node(row))
        levels = np.concatenate([rail[inside], np.interp([start, stop], time, rail)])
        swings.append(levels.max() - levels.min())
    return max(swings) * 1e3


def wake_ns(waves, sleep_fall, stop, rows=range(timing.WORDS)):
    """From SLEEP's fall through half of VDDA to the last row whose VDDC is back at BACK of VDDA, in ns.

    SLEEP's fall is looked for within half a cycle of sleep_fall (s). Every row
    must be back by stop (s).
    """
    time = column(waves, "time")
    vdda = column(waves, "v(vdda)")
    half_cycle = timing.PERIOD_NS / 2 * NS
    sleep = column(waves, "v(sleep)") / vdda
    falls = crossings(time, sleep, 0.5, sleep_fall - half_cycle, sleep_fall + half_cycle, direction=-1)
    if not falls:
        raise WaveformError(f"SLEEP does not fall near {sleep_fall:.3e} s")
    start = falls[0]
    last = start
    for row in rows:
        share = column(waves, rail_node(row)) / vdda
        if value_at(time, share, stop) < BACK:
            raise WaveformError(f"VDDC of row {row} is not back at {BACK:.0%} of VDDA by {stop:.3e} s")
        rises = crossings(time, share, BACK, start, stop, direction=1)
        if rises:
            last = max(last, rises[-1])
    return (last - start) / NS


def figures(supplies, cells):
    schedule = timing.standby_schedule()
    stored, written = timing.standby_words()
    window = tuple(edge * NS for edge in schedule.window)
    errors = retention_errors(supplies, cells, stored, schedule.wake_check * NS)
    errors += retention_errors(supplies, cells, written, schedule.entry_check * NS)
    return {
        "vddc_drift_mv": drift_mv(supplies, window),
        "t_wake_ns": wake_ns(supplies, schedule.sleep_fall * NS, schedule.wake_check * NS),
        "retention_errors": errors,
    }


def main(argv=None):
    return post_main("standby", FILES, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
