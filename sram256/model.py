"""Timing and margin model of the macro, fitted at one corner from its block runs."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import curve_fit

from sram256 import snm

PARAMETERS = Path(__file__).resolve().parent / "parameters"

SUPPLIES = (1.08, 1.20, 1.32)
TEMPERATURES = (-40.0, 27.0, 105.0)
KELVIN = 273.15
ROOM_C = 27.0

# curves kept in a parameter file, every CURVE_STEP_V of their sweep
CURVE_STEP_V = 0.02


class ModelError(ValueError):
    pass


# Read stack

def stack_current(vdd, temp_c, scale, vt0, vt_slope, alpha, mobility_exp):
    """Read-stack current in A with RWL and QB at vdd and RBL still high.

    An alpha-power law: the threshold moves by vt_slope per kelvin from vt0 at
    27 C, and the mobility falls as T to the power -mobility_exp.
    """
    temp_c = np.asarray(temp_c, dtype=float)
    threshold = vt0 + vt_slope * (temp_c - ROOM_C)
    overdrive = np.clip(np.asarray(vdd, dtype=float) - threshold, 1e-3, None)
    mobility = ((temp_c + KELVIN) / (ROOM_C + KELVIN)) ** (-mobility_exp)
    return scale * mobility * overdrive**alpha


def _stack_model(points, scale, vt0, vt_slope, alpha, mobility_exp):
    vdd, temp_c = points
    return stack_current(vdd, temp_c, scale, vt0, vt_slope, alpha, mobility_exp)


def fit_stack(vdd, temp_c, amps):
    """Parameters (scale, vt0, vt_slope, alpha, mobility_exp) of stack_current."""
    vdd, temp_c, amps = (np.asarray(values, dtype=float) for values in (vdd, temp_c, amps))
    if len(amps) < 6 or np.any(amps <= 0):
        raise ModelError("the read-stack fit needs at least 6 positive currents")
    guess_scale = float(np.median(amps)) / 0.8**1.3
    start = (guess_scale, 0.4, -1e-3, 1.3, 1.5)
    bounds = ([0.0, 0.0, -5e-3, 0.8, -1.0], [np.inf, 1.0, 5e-3, 2.5, 3.0])
    # relative errors, so the cold, slow points count as much as the fast ones
    fitted, _ = curve_fit(_stack_model, (vdd, temp_c), amps, p0=start, bounds=bounds,
                          sigma=amps, maxfev=20000)
    error = np.max(np.abs(_stack_model((vdd, temp_c), *fitted) / amps - 1))
    if error > 0.05:
        raise ModelError(f"the read-stack law misses a block point by {error:.1%}")
    return tuple(float(value) for value in fitted)


def discharge_factor(rbl_v, amps, vdd, trip):
    """Mean of I(RBL = vdd) / I(RBL) over the swing from vdd down to the trip point."""
    rbl_v, amps = np.asarray(rbl_v, dtype=float), np.asarray(amps, dtype=float)
    inside = (rbl_v >= trip) & (rbl_v <= vdd)
    if np.count_nonzero(inside) < 3 or np.any(amps[inside] <= 0):
        raise ModelError(f"the RBL sweep does not cover {trip:.3f} to {vdd:.3f} V with positive current")
    full = np.interp(vdd, rbl_v, amps)
    return float(np.trapezoid(full / amps[inside], rbl_v[inside]) / (rbl_v[inside][-1] - rbl_v[inside][0]))


def ramp_discharge_ns(charge, full_amps, ramp_ns, start_ns, alpha):
    """Time from the start of the RWL ramp until the stack has taken charge off RBL.

    RWL rises from 0 V to the supply in ramp_ns, and the stack conducts from
    start_ns, when RWL passes its threshold, with a current that grows as the
    overdrive to the power alpha up to full_amps at the end of the ramp. After
    the ramp it carries full_amps.
    """
    rising_ns = ramp_ns - start_ns
    ramp_charge = full_amps * rising_ns * 1e-9 / (alpha + 1)
    if charge <= ramp_charge:
        return start_ns + rising_ns * (charge / ramp_charge) ** (1 / (alpha + 1))
    return ramp_ns + (charge - ramp_charge) / full_amps * 1e9


# Cell thresholds

def first_level_above(levels, values, target):
    """Lowest level at which values, rising with level, reach target (None if never)."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    above = np.nonzero(values >= target)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(levels[0])
    low, high = values[index - 1], values[index]
    return float(levels[index - 1] + (target - low) / (high - low) * (levels[index] - levels[index - 1]))


def last_level_below(levels, values, target):
    """Highest level at which values, rising with level, are still at most target (None if never)."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    below = np.nonzero(values <= target)[0]
    if len(below) == 0:
        return None
    index = below[-1]
    if index == len(levels) - 1:
        return float(levels[-1])
    low, high = values[index], values[index + 1]
    return float(levels[index] + (target - low) / (high - low) * (levels[index + 1] - levels[index]))


def write_trip_points(q_v, pull_down, pull_up, charge_current):
    """Q levels (write 1, write 0) at which the QB inverter moves QB by half the supply within the pulse.

    With QB at mid-supply, a write 1 needs MNB to sink charge_current more than
    MPB sources, and a write 0 needs MPB to source that much more than MNB sinks.
    """
    q_v = np.asarray(q_v, dtype=float)
    net_down = np.asarray(pull_down, dtype=float) - np.asarray(pull_up, dtype=float)
    rising = first_level_above(q_v, net_down, charge_current)
    falling = last_level_below(q_v, net_down, -charge_current)
    if rising is None or falling is None:
        raise ModelError("the QB inverter never moves QB by half the supply within the pulse")
    return rising, falling


def write1_margin(vdd, wbl_v, q_high_v, trip):
    """VDD less the lowest WBL level whose pass level through NW reaches the write-1 trip point.

    A cell that no WBL level writes gets a negative margin, the shortfall of
    its highest pass level against the trip point.
    """
    level = first_level_above(wbl_v, q_high_v, trip)
    if level is None:
        return float(np.max(q_high_v) - trip)
    return vdd - level


def write0_margin(wbl_v, q_low_v, trip):
    """Highest WBL level that still pulls Q down to the write-0 trip point (negative: the shortfall)."""
    level = last_level_below(wbl_v, q_low_v, trip)
    if level is None:
        return float(trip - np.min(q_low_v))
    return level


def hold_margin(vin, q_inverter_out, qb_inverter_out, shift_q, shift_qb):
    """Smaller butterfly lobe in V with each inverter's curve moved along its input by a shift.

    The two inverters are moved apart in both ways round and the worse one is
    kept, since mismatch has no preferred sign.
    """
    vin = np.asarray(vin, dtype=float)
    margins = []
    for sign in (1.0, -1.0):
        qb_out = np.interp(vin - sign * shift_qb, vin, qb_inverter_out)
        q_out = np.interp(vin + sign * shift_q, vin, q_inverter_out)
        margins.extend(snm.lobes(vin, qb_out, vin, q_out))
    return min(margins)


# Corner model

def _curve(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or len(array) < 3 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is not a finite curve of at least 3 points")
    return array


def _number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be above 0, not {value}")
    return float(value)


def _grid(entries, name, keys):
    """Block entries by (vdd, temp_c), each over the whole supply and temperature grid."""
    if not isinstance(entries, list):
        raise ModelError(f"{name} is not a list")
    found = {}
    for entry in entries:
        try:
            point = (round(float(entry["vdd"]), 3), round(float(entry["temp_c"]), 1))
            curves = {key: _curve(entry[key], f"{name} {key}") for key in keys}
        except (KeyError, TypeError) as error:
            raise ModelError(f"{name}: a garbled entry ({error})") from None
        if len({len(curve) for curve in curves.values()}) != 1:
            raise ModelError(f"{name} at {point}: curves of unequal length")
        found[point] = curves
    for vdd in SUPPLIES:
        for temp_c in TEMPERATURES:
            if (round(vdd, 3), round(temp_c, 1)) not in found:
                raise ModelError(f"{name} has no entry at {vdd} V and {temp_c} C")
    return found


def _decimate(curves, axis):
    step = max(1, int(round(CURVE_STEP_V / float(np.median(np.diff(curves[axis]))))))
    return {key: [round(float(value), 9 if key.endswith("_a") else 6) for value in curve[::step]]
            for key, curve in curves.items()}


@dataclass
class CornerModel:
    """The macro at one process corner, over supply, temperature and mismatch sigma."""

    corner_vdd: float
    corner_temp_c: float
    stack: tuple
    stack_sigma_rel: float
    discharge: float
    rbl_capacitance_f: float
    qb_capacitance_f: float
    sense_trip: tuple
    t_wordline_ns: float
    t_wordline_rise_ns: float
    t_sense_ns: float
    wwl_pulse_ns: float
    trip_sigma_v: float
    vtc_sigma_v: dict
    qb_inverter: dict
    write_path: dict
    vtc: dict

    # read access

    def stack_amps(self, vdd, temp_c):
        return float(stack_current(vdd, temp_c, *self.stack))

    def sense_trip_v(self, vdd):
        slope, offset = self.sense_trip
        return slope * vdd + offset

    def delay_scale(self, vdd, temp_c):
        """Gate delays follow C V / I, with the read stack's law standing for every device."""
        return (vdd / self.stack_amps(vdd, temp_c)) / (self.corner_vdd / self.stack_amps(self.corner_vdd, self.corner_temp_c))

    def discharge_ns(self, vdd, temp_c, sigma=0.0):
        """RBL from the RWL's 50 % point down to the sense trip point."""
        full = self.stack_amps(vdd, temp_c) * (1.0 - sigma * self.stack_sigma_rel)
        if full <= 0:
            raise ModelError(f"the read stack has no current left at {sigma} sigma")
        scale, vt0, vt_slope, alpha, _ = self.stack
        threshold = vt0 + vt_slope * (temp_c - ROOM_C)
        if threshold >= vdd:
            raise ModelError(f"the read stack does not turn on at {vdd} V and {temp_c} C")
        ramp = self.t_wordline_rise_ns / 0.8 * self.delay_scale(vdd, temp_c)
        charge = self.discharge * self.rbl_capacitance_f * (vdd - self.sense_trip_v(vdd))
        return ramp_discharge_ns(charge, full, ramp, ramp * threshold / vdd, alpha) - ramp / 2

    def access_ns(self, vdd, temp_c, sigma=0.0):
        """CLK to Q for a read of a 0: wordline to 50 %, RBL discharge to the sense trip point, sense and latch.

        The sense and latch delay is fitted from Q after RBL passes the trip
        point, so it holds the wait for SAE at the corner's own supply and
        temperature; SAE has no term of its own.
        """
        self._check_range(vdd, temp_c)
        fixed = (self.t_wordline_ns + self.t_sense_ns) * self.delay_scale(vdd, temp_c)
        return fixed + self.discharge_ns(vdd, temp_c, sigma)

    # write and hold margins, at the grid's points and in between

    def _charge_current(self, vdd):
        return self.qb_capacitance_f * vdd / 2 / (self.wwl_pulse_ns * 1e-9)

    def _trips(self, point):
        inverter = self.qb_inverter[point]
        return write_trip_points(inverter["q_v"], inverter["pull_down_a"], inverter["pull_up_a"],
                                 self._charge_current(point[0]))

    def _at_point(self, point, sigma, figure):
        vdd = point[0]
        path = self.write_path[point]
        write1_trip, write0_trip = self._trips(point)
        if figure == "write1":
            return write1_margin(vdd, path["wbl_v"], path["q_high_v"], write1_trip + sigma * self.trip_sigma_v)
        if figure == "wordline":
            return write1_margin(vdd, path["wwl_v"], path["q_wwl_v"], write1_trip + sigma * self.trip_sigma_v)
        if figure == "write0":
            return write0_margin(path["wbl_v"], path["q_low_v"], write0_trip - sigma * self.trip_sigma_v)
        curves = self.vtc[point]
        return hold_margin(curves["vin"], curves["q_inverter_out"], curves["qb_inverter_out"],
                           sigma * self.vtc_sigma_v["q_inverter"], sigma * self.vtc_sigma_v["qb_inverter"])

    def _interpolated(self, figure, vdd, temp_c, sigma):
        self._check_range(vdd, temp_c)
        table = np.array([[self._at_point((round(v, 3), round(t, 1)), sigma, figure) for t in TEMPERATURES]
                          for v in SUPPLIES])
        return float(RegularGridInterpolator((SUPPLIES, TEMPERATURES), table)((vdd, temp_c)))

    def write1_margin_mv(self, vdd, temp_c, sigma=0.0):
        return 1e3 * self._interpolated("write1", vdd, temp_c, sigma)

    def write1_wordline_margin_mv(self, vdd, temp_c, sigma=0.0):
        return 1e3 * self._interpolated("wordline", vdd, temp_c, sigma)

    def write0_margin_mv(self, vdd, temp_c, sigma=0.0):
        return 1e3 * self._interpolated("write0", vdd, temp_c, sigma)

    def hold_margin_mv(self, vdd, temp_c, sigma=0.0):
        return 1e3 * self._interpolated("hold", vdd, temp_c, sigma)

    def _check_range(self, vdd, temp_c):
        if not (SUPPLIES[0] - 1e-9 <= vdd <= SUPPLIES[-1] + 1e-9):
            raise ModelError(f"{vdd} V is outside the model's {SUPPLIES[0]} to {SUPPLIES[-1]} V")
        if not (TEMPERATURES[0] <= temp_c <= TEMPERATURES[-1]):
            raise ModelError(f"{temp_c} C is outside the model's {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")

    # parameter files

    def to_json(self):
        def keyed(table):
            return [{"vdd": point[0], "temp_c": point[1], **curves} for point, curves in table.items()]
        return {
            "corner_vdd": self.corner_vdd, "corner_temp_c": self.corner_temp_c,
            "stack": list(self.stack), "stack_sigma_rel": self.stack_sigma_rel,
            "discharge": self.discharge, "rbl_capacitance_f": self.rbl_capacitance_f,
            "qb_capacitance_f": self.qb_capacitance_f, "sense_trip": list(self.sense_trip),
            "t_wordline_ns": self.t_wordline_ns, "t_wordline_rise_ns": self.t_wordline_rise_ns,
            "t_sense_ns": self.t_sense_ns,
            "wwl_pulse_ns": self.wwl_pulse_ns, "trip_sigma_v": self.trip_sigma_v,
            "vtc_sigma_v": self.vtc_sigma_v,
            "qb_inverter": keyed({p: _decimate(c, "q_v") for p, c in self.qb_inverter.items()}),
            "write_path": keyed({p: _decimate(c, "wbl_v") for p, c in self.write_path.items()}),
            "vtc": keyed({p: _decimate(c, "vin") for p, c in self.vtc.items()}),
        }

    @classmethod
    def from_json(cls, data):
        try:
            return cls(
                corner_vdd=_number(data["corner_vdd"], "corner_vdd"),
                corner_temp_c=_number(data["corner_temp_c"], "corner_temp_c", positive=False),
                stack=tuple(_number(value, "stack", positive=False) for value in data["stack"]),
                stack_sigma_rel=_number(data["stack_sigma_rel"], "stack_sigma_rel"),
                discharge=_number(data["discharge"], "discharge"),
                rbl_capacitance_f=_number(data["rbl_capacitance_f"], "rbl_capacitance_f"),
                qb_capacitance_f=_number(data["qb_capacitance_f"], "qb_capacitance_f"),
                sense_trip=tuple(_number(value, "sense_trip", positive=False) for value in data["sense_trip"]),
                t_wordline_ns=_number(data["t_wordline_ns"], "t_wordline_ns"),
                t_wordline_rise_ns=_number(data["t_wordline_rise_ns"], "t_wordline_rise_ns"),
                t_sense_ns=_number(data["t_sense_ns"], "t_sense_ns"),
                wwl_pulse_ns=_number(data["wwl_pulse_ns"], "wwl_pulse_ns"),
                trip_sigma_v=_number(data["trip_sigma_v"], "trip_sigma_v"),
                vtc_sigma_v={name: _number(data["vtc_sigma_v"][name], f"vtc_sigma_v {name}")
                             for name in ("q_inverter", "qb_inverter")},
                qb_inverter=_grid(data["qb_inverter"], "qb_inverter", ("q_v", "pull_down_a", "pull_up_a")),
                write_path=_grid(data["write_path"], "write_path",
                                 ("wbl_v", "q_high_v", "wwl_v", "q_wwl_v", "q_low_v")),
                vtc=_grid(data["vtc"], "vtc", ("vin", "q_inverter_out", "qb_inverter_out")),
            )
        except (KeyError, TypeError) as error:
            raise ModelError(f"a garbled parameter set ({error!r})") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_json(), separators=(",", ":")) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read the parameters {path}: {error}") from None
    return CornerModel.from_json(data)


# Fit

def fit(blocks):
    """A CornerModel from the block runs of one corner (the dict that sram256.blocks.measure returns)."""
    try:
        corner = blocks["corner"]
        corner_vdd = _number(corner["vdd"], "corner vdd")
        corner_temp_c = _number(corner["temp_c"], "corner temp_c", positive=False)

        stack_runs = _grid(blocks["read_stack"], "read_stack", ("rbl_v", "amps"))
        trips = blocks["sense_trip"]
        trip_vdd = [_number(entry["vdd"], "sense_trip vdd") for entry in trips]
        trip_v = [_number(entry["v"], "sense_trip v") for entry in trips]
        if len(trip_v) < 2:
            raise ModelError("the sense trip point needs at least two supplies")
        slope, offset = np.polyfit(trip_vdd, trip_v, 1)

        points = sorted(stack_runs)
        full = [float(np.interp(vdd, stack_runs[(vdd, temp_c)]["rbl_v"], stack_runs[(vdd, temp_c)]["amps"]))
                for vdd, temp_c in points]
        stack = fit_stack([p[0] for p in points], [p[1] for p in points], full)
        discharge = float(np.mean([
            discharge_factor(stack_runs[p]["rbl_v"], stack_runs[p]["amps"], p[0], slope * p[0] + offset)
            for p in points]))

        model = CornerModel.from_json({
            "corner_vdd": corner_vdd, "corner_temp_c": corner_temp_c,
            "stack": list(stack), "stack_sigma_rel": blocks["read_stack_sigma_rel"],
            "discharge": discharge, "rbl_capacitance_f": blocks["rbl_capacitance_f"],
            "qb_capacitance_f": blocks["qb_capacitance_f"], "sense_trip": [float(slope), float(offset)],
            "t_wordline_ns": blocks["t_wordline_ns"], "t_wordline_rise_ns": blocks["t_wordline_rise_ns"],
            "t_sense_ns": blocks["t_sense_ns"], "wwl_pulse_ns": blocks["wwl_pulse_ns"],
            "trip_sigma_v": blocks["qb_trip_sigma_v"], "vtc_sigma_v": blocks["vtc_sigma_v"],
            "qb_inverter": blocks["qb_inverter"], "write_path": blocks["write_path"], "vtc": blocks["vtc"],
        })
    except (KeyError, TypeError) as error:
        raise ModelError(f"a block run is missing or garbled ({error!r})") from None

    # every figure must come out at the corner itself, or the fit is refused
    point = (round(corner_vdd, 3), round(corner_temp_c, 1))
    if point not in model.write_path:
        raise ModelError(f"the corner {point} is not a point of the block grid")
    for figure in ("write1", "wordline", "write0", "hold"):
        model._at_point(point, 0.0, figure)
    return model


def typical_access_ns():
    """The model's read access at tt, 1.2 V and 27 C, from the committed parameters of that corner."""
    return load(PARAMETERS / "tt.json").access_ns(1.2, 27.0)
