"""Static noise margin from the two transfer curves of a latch (butterfly plot).

Each lobe's margin is the side of the largest square that fits between the
curves. We rotate the plane by 45 degrees, so that the square's diagonal lies
along the new v axis, and take the largest gap in v between the curves divided
by sqrt(2) (Seevinck's method).
"""
import math
import os
import sys

import numpy as np


class SweepError(ValueError):
    pass


def _rotated(x, y):
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u)
    return u[order], v[order]


def lobes(q_in, qb_out, qb_in, q_out, points=4001):
    """Margins of both lobes in volts, as (lobe_q_high, lobe_q_low).

    q_in, qb_out: the QB inverter, QB as a function of Q.
    qb_in, q_out: the Q inverter, Q as a function of QB.
    Both are plotted in the (QB, Q) plane.
    """
    arrays = [np.asarray(a, dtype=float) for a in (q_in, qb_out, qb_in, q_out)]
    for array in arrays:
        if array.ndim != 1 or array.size < 3:
            raise SweepError("a transfer curve needs at least three points")
        if not np.all(np.isfinite(array)):
            raise SweepError("a transfer curve holds a value that is not a number")
    q_in, qb_out, qb_in, q_out = arrays
    if q_in.size != qb_out.size or qb_in.size != q_out.size:
        raise SweepError("input and output of a curve differ in length")

    # Q inverter: points (QB, Q) = (qb_in, q_out); QB inverter: (qb_out, q_in)
    ua, va = _rotated(qb_in, q_out)
    ub, vb = _rotated(qb_out, q_in)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not low < high:
        raise SweepError("the curves do not overlap")
    u = np.linspace(low, high, points)
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)

    # The Q inverter lies outside the QB inverter in the lobe where Q is high,
    # and inside it where Q is low. A lobe of the wrong sign everywhere means
    # the latch has lost that state, so its margin is zero.
    lobe_q_high = max(0.0, float(gap.max())) / math.sqrt(2)
    lobe_q_low = max(0.0, float(-gap.min())) / math.sqrt(2)
    return lobe_q_high, lobe_q_low


def hold_snm(q_in, qb_out, qb_in, q_out):
    """The smaller of the two lobes, in volts."""
    return min(lobes(q_in, qb_out, qb_in, q_out))


def read_sweep(path):
    """Read an ngspice wrdata file of one sweep: input, output columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise SweepError(f"{path}: expected two or more columns of three or more rows")
    return data[:, 0], data[:, -1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv and "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
        argv = [os.path.join(folder, "qb_inverter.txt"), os.path.join(folder, "q_inverter.txt")]
    if len(argv) != 2:
        print("usage: python3 -m sram256.snm QB_INVERTER_SWEEP Q_INVERTER_SWEEP", file=sys.stderr)
        return 2
    try:
        q_in, qb_out = read_sweep(argv[0])
        qb_in, q_out = read_sweep(argv[1])
        high, low = lobes(q_in, qb_out, qb_in, q_out)
    except SweepError as error:
        print(f"hold_snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_q_high_mv = {high * 1e3:.2f}")
    print(f"snm_q_low_mv = {low * 1e3:.2f}")
    print(f"hold_snm_mv = {min(high, low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
