import numpy as np
import pytest

from sram256 import snm

VDD = 1.2


def step_inverter(trip, steepness=400.0):
    x = np.linspace(0.0, VDD, 1201)
    return x, VDD / 2 * (1 - np.tanh(steepness * (x - trip)))


def butterfly(trip_q_inverter, trip_qb_inverter):
    q_in, qb_out = step_inverter(trip_qb_inverter)
    qb_in, q_out = step_inverter(trip_q_inverter)
    return q_in, qb_out, qb_in, q_out


def test_symmetric_latch_has_half_supply():
    high, low = snm.lobes(*butterfly(0.6, 0.6))
    assert high == pytest.approx(0.6, abs=0.01)
    assert low == pytest.approx(0.6, abs=0.01)


def test_skewed_trip_points_give_the_rectangles():
    # Q inverter trips at 0.7 V and QB inverter at 0.4 V: the Q-high lobe is
    # 0.7 by 0.8 V and the Q-low lobe 0.5 by 0.4 V
    high, low = snm.lobes(*butterfly(0.7, 0.4))
    assert high == pytest.approx(0.7, abs=0.01)
    assert low == pytest.approx(0.4, abs=0.01)
    assert snm.hold_snm(*butterfly(0.7, 0.4)) == pytest.approx(0.4, abs=0.01)


def test_skew_the_other_way_swaps_the_lobes():
    high, low = snm.lobes(*butterfly(0.4, 0.7))
    assert high == pytest.approx(0.4, abs=0.01)
    assert low == pytest.approx(0.7, abs=0.01)
    assert snm.hold_snm(*butterfly(0.4, 0.7)) == pytest.approx(0.4, abs=0.01)


def test_monostable_latch_has_no_margin():
    # an inverter that never pulls low cannot hold Q low
    q_in, qb_out, qb_in, _ = butterfly(0.6, 0.6)
    q_out = np.full_like(qb_in, VDD)
    high, low = snm.lobes(q_in, qb_out, qb_in, q_out)
    assert low < 0.005
    assert high > 0.5


def test_gentle_inverters_lose_margin():
    sharp = snm.hold_snm(*butterfly(0.6, 0.6))
    soft = snm.hold_snm(*_soft())
    assert soft < 0.8 * sharp


def _soft():
    q_in, qb_out = step_inverter(0.6, steepness=4.0)
    qb_in, q_out = step_inverter(0.6, steepness=4.0)
    return q_in, qb_out, qb_in, q_out


def test_missing_file_fails(tmp_path):
    assert snm.main([str(tmp_path / "none.txt"), str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0.0 1.2\n0.1 abc\n")
    good = tmp_path / "good.txt"
    x, y = step_inverter(0.6)
    np.savetxt(good, np.column_stack([x, y]))
    assert snm.main([str(bad), str(good)]) == 1
    assert snm.main([str(good), str(bad)]) == 1


def test_short_and_nan_curves_fail():
    x, y = step_inverter(0.6)
    with pytest.raises(snm.SweepError):
        snm.lobes(x[:2], y[:2], x, y)
    y_nan = y.copy()
    y_nan[10] = np.nan
    with pytest.raises(snm.SweepError):
        snm.lobes(x, y, x, y_nan)


def test_wrong_argument_count_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) == 2


def test_files_from_ngspice_layout(tmp_path, capsys):
    # wrdata writes the sweep and the value columns side by side
    x, y = step_inverter(0.6)
    for name in ("qb_inverter.txt", "q_inverter.txt"):
        np.savetxt(tmp_path / name, np.column_stack([x, y]))
    assert snm.main([str(tmp_path / "qb_inverter.txt"), str(tmp_path / "q_inverter.txt")]) == 0
    out = capsys.readouterr().out
    value = float(out.split("hold_snm_mv =")[1])
    assert value == pytest.approx(600, abs=10)
