import numpy as np
import pytest

from sram256 import waveform


def ramp_file(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = ramp_file(tmp_path, " time v(q0) v(clk)\n0 0 1\n1e-9 1.2 0\n2e-9 1.2 1\n")
    waves = waveform.read_wrdata(path)
    assert list(waves) == ["time", "v(q0)", "v(clk)"]
    assert waveform.column(waves, "V(Q0)")[1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", [
    "",
    " time v(q0)\n",
    " time v(q0)\n0 0 1\n1e-9 1 1\n",
    " time v(q0)\n0 0\n1e-9 abc\n",
    " time v(q0)\n1e-9 0\n0 1\n",
    " time v(q0)\n0 nan\n1e-9 1\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(ramp_file(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "none.txt")
    with pytest.raises(waveform.WaveformError):
        waveform.column({"time": np.zeros(2)}, "v(q0)")


def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 101)
    rising = time / 10e-9 * 1.2
    assert waveform.last_crossing(time, rising, 0.6, 0, 10e-9) == pytest.approx(5e-9, rel=1e-6)
    falling = 1.2 - rising
    assert waveform.last_crossing(time, falling, 0.3, 0, 10e-9) == pytest.approx(7.5e-9, rel=1e-6)


def test_last_of_several_crossings_is_taken():
    # a pulse that goes up at 2 ns, down at 4 ns and up again at 7 ns
    time = np.array([0, 1.9, 2.1, 3.9, 4.1, 6.9, 7.1, 10]) * 1e-9
    values = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert waveform.crossings(time, values, 0.6, 0, 10e-9) == pytest.approx([2e-9, 4e-9, 7e-9])
    assert waveform.last_crossing(time, values, 0.6, 0, 10e-9) == pytest.approx(7e-9)
    assert waveform.last_crossing(time, values, 0.6, 0, 5e-9) == pytest.approx(4e-9)
    assert waveform.last_crossing(time, values, 0.6, 8e-9, 10e-9) is None


def test_logic_levels():
    assert waveform.logic(1.1, 1.2) == 1
    assert waveform.logic(0.1, 1.2) == 0
    assert waveform.logic(0.6, 1.2) is None


def test_value_outside_the_run_fails():
    time = np.array([0, 1e-9])
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(time, np.array([0, 1]), 2e-9)
    assert waveform.value_at(time, np.array([0, 1.0]), 0.5e-9) == pytest.approx(0.5)


def test_peak_within_window():
    time = np.array([0, 1, 2, 3]) * 1e-9
    values = np.array([0.0, 0.5, 0.1, 0.9])
    assert waveform.peak(time, values, 0, 2.5e-9) == pytest.approx(0.5)
    with pytest.raises(waveform.WaveformError):
        waveform.peak(time, values, 5e-9, 6e-9)


def test_crossings_in_one_direction():
    time = np.array([0, 1.9, 2.1, 3.9, 4.1, 6.9, 7.1, 10]) * 1e-9
    values = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert waveform.crossings(time, values, 0.6, 0, 10e-9, direction=1) == pytest.approx([2e-9, 7e-9])
    assert waveform.crossings(time, values, 0.6, 0, 10e-9, direction=-1) == pytest.approx([4e-9])
    assert waveform.crossings(time, values, 0.6, 4.5e-9, 6e-9, direction=1) == []


def test_crossing_at_a_quarter_of_a_step():
    time = np.array([0.0, 1e-9])
    assert waveform.crossings(time, np.array([0.0, 1.2]), 0.3, 0, 1e-9) == pytest.approx([0.25e-9])
    assert waveform.crossings(time, np.array([1.2, 0.0]), 0.3, 0, 1e-9) == pytest.approx([0.75e-9])


def test_time_axis_checks():
    time = np.array([0, 1e-9, 1e-9, 2e-9])
    # ngspice can print two time points closer than its digits, so equal times pass
    assert waveform.check_time(time, "run", stop=2e-9)[-1] == pytest.approx(2e-9)
    with pytest.raises(waveform.WaveformError, match="short"):
        waveform.check_time(time, "run", stop=3e-9)
    with pytest.raises(waveform.WaveformError, match="goes back"):
        waveform.check_time(np.array([0, 2e-9, 1e-9]), "run")
    for bad in ([0.0], [0.0, np.nan], [[0.0, 1e-9]]):
        with pytest.raises(waveform.WaveformError):
            waveform.check_time(np.array(bad), "run")
