import copy
import json
import math

import numpy as np
import pytest

from sram256 import model
from sram256.model import ModelError

LAW = dict(scale=2e-4, vt0=0.45, vt_slope=-1e-3, alpha=1.4, mobility_exp=1.2)
RBL_C = 14e-15
QB_C = 1.5e-15


def synthetic_blocks(corner_vdd=1.2, corner_temp_c=27.0):
    """Block runs made from known laws, in the layout that sram256.blocks writes."""
    blocks = {"corner": {"vdd": corner_vdd, "temp_c": corner_temp_c}, "read_stack": [], "qb_inverter": [],
              "write_path": [], "vtc": []}
    for vdd in model.SUPPLIES:
        rbl = np.linspace(0, vdd, 121)
        levels = np.linspace(0, vdd, 241)
        for temp_c in model.TEMPERATURES:
            saturated = float(model.stack_current(vdd, temp_c, **LAW))
            blocks["read_stack"].append({"vdd": vdd, "temp_c": temp_c, "rbl_v": list(rbl),
                                         "amps": list(saturated * np.tanh(rbl / 0.05))})
            blocks["qb_inverter"].append({"vdd": vdd, "temp_c": temp_c, "q_v": list(levels),
                                          "pull_down_a": list(40e-6 * levels),
                                          "pull_up_a": list(2e-6 * (vdd - levels))})
            blocks["write_path"].append({"vdd": vdd, "temp_c": temp_c, "wbl_v": list(levels),
                                         "q_high_v": list(np.minimum(levels, vdd - 0.45)),
                                         "wwl_v": list(levels), "q_wwl_v": list(np.clip(levels - 0.45, 0, None)),
                                         "q_low_v": list(levels + 0.01)})
            step = np.where(levels < vdd / 2, vdd, 0.0)
            blocks["vtc"].append({"vdd": vdd, "temp_c": temp_c, "vin": list(levels),
                                  "q_inverter_out": list(step), "qb_inverter_out": list(step)})
    blocks.update({
        "read_stack_sigma_rel": 0.05,
        "rbl_capacitance_f": RBL_C,
        "qb_capacitance_f": QB_C,
        "sense_trip": [{"vdd": vdd, "v": 0.6 * vdd} for vdd in model.SUPPLIES],
        "t_wordline_ns": 0.40,
        "t_wordline_rise_ns": 0.08,
        "t_sense_ns": 0.20,
        "wwl_pulse_ns": 4.0,
        "qb_trip_sigma_v": 0.02,
        "vtc_sigma_v": {"q_inverter": 0.03, "qb_inverter": 0.01},
    })
    return blocks


@pytest.fixture(scope="module")
def fitted():
    return model.fit(synthetic_blocks())


# read stack

def test_stack_current_known_answer():
    amps = model.stack_current(1.2, 27.0, scale=1e-4, vt0=0.4, vt_slope=0.0, alpha=2.0, mobility_exp=0.0)
    assert amps == pytest.approx(6.4e-5, rel=1e-9)


def test_stack_current_temperature_signs():
    cold = model.stack_current(1.2, -40.0, scale=1e-4, vt0=0.4, vt_slope=-1e-3, alpha=1.0, mobility_exp=0.0)
    hot = model.stack_current(1.2, 105.0, scale=1e-4, vt0=0.4, vt_slope=-1e-3, alpha=1.0, mobility_exp=0.0)
    # a threshold that falls with temperature gives more current when hot
    assert cold == pytest.approx(1e-4 * (1.2 - 0.467), rel=1e-9)
    assert hot == pytest.approx(1e-4 * (1.2 - 0.322), rel=1e-9)
    slower = model.stack_current(1.2, 105.0, scale=1e-4, vt0=0.4, vt_slope=0.0, alpha=1.0, mobility_exp=1.5)
    assert slower == pytest.approx(0.8e-4 * ((105 + 273.15) / 300.15) ** -1.5, rel=1e-9)


def test_fit_stack_recovers_known_law():
    grid = [(v, t) for v in model.SUPPLIES for t in model.TEMPERATURES]
    amps = [float(model.stack_current(v, t, **LAW)) for v, t in grid]
    found = model.fit_stack([g[0] for g in grid], [g[1] for g in grid], amps)
    for value, expected in zip(found, LAW.values()):
        assert value == pytest.approx(expected, rel=1e-3, abs=1e-6)


def test_fit_stack_refuses_too_few_or_negative_points():
    with pytest.raises(ModelError):
        model.fit_stack([1.2, 1.2], [27, 105], [1e-5, 2e-5])
    with pytest.raises(ModelError):
        model.fit_stack([1.08, 1.2, 1.32] * 2, [27] * 3 + [105] * 3, [1e-5, -1e-5, 2e-5, 1e-5, 1e-5, 1e-5])


def test_discharge_factor_known_answers():
    rbl = np.linspace(0, 1.2, 1201)
    assert model.discharge_factor(rbl, np.full_like(rbl, 3e-5), 1.2, 0.6) == pytest.approx(1.0, rel=1e-6)
    # a current proportional to RBL: the mean of 1.2/v over 0.6 to 1.2 V is 2 ln 2
    linear = 1e-5 * np.maximum(rbl, 1e-6)
    assert model.discharge_factor(rbl, linear, 1.2, 0.6) == pytest.approx(2 * math.log(2), rel=1e-4)


def test_discharge_factor_refuses_a_short_sweep():
    with pytest.raises(ModelError):
        model.discharge_factor([0.0, 0.3], [1e-5, 2e-5], 1.2, 0.6)


# read access

def test_ramp_discharge_known_answers():
    # linear current from 0.2 ns to 0.4 ns: a quarter of the ramp's charge takes half its rising time
    full = 1e-4
    ramp_charge = full * 0.2e-9 / 2
    assert model.ramp_discharge_ns(ramp_charge / 4, full, 0.4, 0.2, 1.0) == pytest.approx(0.3, abs=1e-9)
    # twice the ramp's charge: the rest at the full current after the ramp
    assert model.ramp_discharge_ns(2 * ramp_charge, full, 0.4, 0.2, 1.0) == pytest.approx(0.5, abs=1e-9)


def test_access_known_answer(fitted):
    amps = float(model.stack_current(1.2, 27.0, **LAW))
    # RWL ramps from 0 to 1.2 V in 0.1 ns and the stack turns on at 0.45 V; the
    # tanh of the synthetic sweep is flat above 0.2 V, so the discharge factor is 1
    ramp, start = 0.1, 0.1 * 0.45 / 1.2
    ramp_charge = amps * (ramp - start) * 1e-9 / 2.4
    after_ramp = (RBL_C * (1.2 - 0.72) - ramp_charge) / amps * 1e9
    expected = 0.40 + 0.20 + ramp + after_ramp - ramp / 2
    assert fitted.access_ns(1.2, 27.0) == pytest.approx(expected, rel=1e-3)


def test_access_grows_with_sigma_and_at_low_supply(fitted):
    nominal = fitted.access_ns(1.2, 27.0)
    assert fitted.access_ns(1.2, 27.0, sigma=3) > nominal
    assert fitted.discharge_ns(1.2, 27.0, sigma=3) > fitted.discharge_ns(1.2, 27.0) * 1.1
    assert fitted.access_ns(1.08, 27.0) > nominal


def test_access_refuses_out_of_range(fitted):
    with pytest.raises(ModelError):
        fitted.access_ns(1.5, 27.0)
    with pytest.raises(ModelError):
        fitted.access_ns(1.2, 150.0)


# write and hold margins

def test_write_trip_points_known_answer():
    q = np.linspace(0, 1.2, 1201)
    down, up = 40e-6 * q, 2e-6 * (1.2 - q)
    current = 1e-6
    rising, falling = model.write_trip_points(q, down, up, current)
    # 42e-6 q - 2.4e-6 = +1e-6 and -1e-6
    assert rising == pytest.approx(3.4 / 42, abs=1e-6)
    assert falling == pytest.approx(1.4 / 42, abs=1e-6)


def test_write_trip_points_refuse_a_weak_inverter():
    q = np.linspace(0, 1.2, 121)
    with pytest.raises(ModelError):
        model.write_trip_points(q, 1e-9 * q, 1e-9 * q, 1e-6)


def test_write_margins_known_answers():
    levels = np.linspace(0, 1.2, 241)
    assert model.write1_margin(1.2, levels, levels, 0.5) == pytest.approx(0.7, abs=1e-9)
    assert model.write0_margin(levels, levels, 0.3) == pytest.approx(0.3, abs=1e-9)
    # a pass level that stops 0.1 V short of the trip point
    assert model.write1_margin(1.2, levels, np.minimum(levels, 0.4), 0.5) == pytest.approx(-0.1, abs=1e-9)
    assert model.write0_margin(levels, levels + 0.4, 0.3) == pytest.approx(-0.1, abs=1e-9)


def test_hold_margin_of_ideal_inverters_and_its_worst_shift():
    vin = np.linspace(0, 1.2, 1201)
    step = np.where(vin < 0.6, 1.2, 0.0)
    assert model.hold_margin(vin, step, step, 0.0, 0.0) == pytest.approx(0.6, abs=2e-3)
    # the worse lobe loses the shift, whichever inverter carries it
    assert model.hold_margin(vin, step, step, 0.1, 0.0) == pytest.approx(0.5, abs=2e-3)
    assert model.hold_margin(vin, step, step, 0.0, 0.1) == pytest.approx(0.5, abs=2e-3)


def test_fitted_margins(fitted):
    # write 1: 42e-6 q - 2.4e-6 = C V / 2 / t, with Q passing WBL unchanged below VDD - 0.45
    current = QB_C * 1.2 / 2 / 4e-9
    trip = (current + 2.4e-6) / 42e-6
    assert fitted.write1_margin_mv(1.2, 27.0) == pytest.approx(1e3 * (1.2 - trip), abs=0.5)
    assert fitted.write1_margin_mv(1.2, 27.0, sigma=3) == pytest.approx(1e3 * (1.2 - trip - 0.06), abs=0.5)
    assert fitted.write1_wordline_margin_mv(1.2, 27.0) == pytest.approx(1e3 * (1.2 - trip - 0.45), abs=0.5)
    low_trip = (2.4e-6 - current) / 42e-6
    assert fitted.write0_margin_mv(1.2, 27.0) == pytest.approx(1e3 * (low_trip - 0.01), abs=0.5)
    assert fitted.hold_margin_mv(1.08, 27.0) == pytest.approx(540, abs=12)
    assert fitted.hold_margin_mv(1.08, 27.0, sigma=3) == pytest.approx(540 - 90, abs=12)


# parameter files and refusals

def test_parameters_round_trip(tmp_path, fitted):
    path = tmp_path / "tt.json"
    fitted.save(path)
    again = model.load(path)
    assert again.access_ns(1.14, 60.0) == pytest.approx(fitted.access_ns(1.14, 60.0), rel=1e-9)
    assert again.write1_margin_mv(1.1, 0.0) == pytest.approx(fitted.write1_margin_mv(1.1, 0.0), abs=1.0)


def test_load_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ModelError):
        model.load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"corner_vdd": 1.2}))
    with pytest.raises(ModelError):
        model.load(tmp_path / "short.json")


@pytest.mark.parametrize("damage", ["missing", "nan", "unequal", "hole", "text"])
def test_fit_refuses_garbled_block_runs(damage):
    blocks = copy.deepcopy(synthetic_blocks())
    if damage == "missing":
        del blocks["rbl_capacitance_f"]
    elif damage == "nan":
        blocks["t_sense_ns"] = float("nan")
    elif damage == "unequal":
        blocks["write_path"][0]["q_low_v"] = blocks["write_path"][0]["q_low_v"][:-5]
    elif damage == "hole":
        del blocks["vtc"][4]
    else:
        blocks["read_stack"][0]["amps"] = "none"
    with pytest.raises(ModelError):
        model.fit(blocks)
