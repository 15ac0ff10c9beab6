"""Reading ngspice wrdata files and measuring digital waveforms in them."""
import os
import sys

import numpy as np


class WaveformError(ValueError):
    pass


def check_time(time, where, stop=None):
    """Fail unless time is a usable axis: finite, at least 2 points, never decreasing, reaching stop."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise WaveformError(f"{where}: the time axis is short or not a number")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{where}: time goes back")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{where}: the run stops at {time[-1]:.4e} s, short of {stop:.4e} s")
    return time


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: the header names {len(header)} columns, the data has {data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not a number")
    check_time(data[:, 0], path)
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"no waveform {name} among {len(waves)} columns") from None


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.3e} s lies outside the simulated {time[0]:.3e} to {time[-1]:.3e} s")
    return float(np.interp(at, time, values))


def crossings(time, values, level, start, stop, direction=0):
    """Times at which values cross level within [start, stop], interpolated.

    direction 1 keeps the rising crossings only, -1 the falling ones, 0 both.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.3e} to {stop:.3e} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, values) - level
    below = np.signbit(v)
    sign_change = np.nonzero(below[:-1] != below[1:])[0]
    if direction:
        sign_change = sign_change[below[sign_change] == (direction > 0)]
    return [float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in sign_change]


def last_crossing(time, values, level, start, stop):
    found = crossings(time, values, level, start, stop)
    return found[-1] if found else None


def logic(value, supply, low=0.3, high=0.7):
    """1 or 0, or None where the level is neither a clean 1 nor a clean 0."""
    if value >= high * supply:
        return 1
    if value <= low * supply:
        return 0
    return None


def peak(time, values, start, stop):
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise WaveformError(f"no point between {start:.3e} and {stop:.3e} s")
    return float(values[inside].max())


def post_main(bench, file_names, measure, argv=None):
    """Entry of a bench's post step: measure(waves, ...), one waves a file, gives the figures, printed as name = value.

    file_names is one name or a tuple of them, read from the run folder unless
    argv gives the paths, one for each.
    """
    argv = sys.argv[1:] if argv is None else argv
    names = (file_names,) if isinstance(file_names, str) else tuple(file_names)
    paths = argv or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), name) for name in names]
    try:
        if len(paths) != len(names):
            raise WaveformError(f"needs {len(names)} files ({', '.join(names)}), got {len(paths)}")
        figures = measure(*(read_wrdata(path) for path in paths))
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
