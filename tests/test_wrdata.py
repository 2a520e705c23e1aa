import numpy as np
import pytest

from rfmeas.wrdata import MeasurementError, crossing, load, value_at
from tests.waves import ramp, write_wrdata


def test_crossing_finds_known_edges():
    time = np.linspace(0, 10e-9, 1001)
    signal = ramp(time, 0.0, 1.2, 3e-9, 100e-12) - ramp(time, 0.0, 1.2, 7e-9, 100e-12)
    assert crossing(time, signal, 0.6, rising=True) == pytest.approx(3e-9, abs=1e-12)
    assert crossing(time, signal, 0.6, rising=False) == pytest.approx(7e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        crossing(time, signal, 0.6, rising=True, after=4e-9)


def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 3.0])
    assert value_at(time, signal, 1.5) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        value_at(time, signal, 2.5)


def test_load_reads_names_and_drops_repeated_scale(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) b time\n 0 1 2 0\n 1 3 4 1\n 2 5 6 2\n")
    waves = load(path)
    assert sorted(waves) == ["a", "b", "time"]
    assert list(waves["a"]) == [1, 3, 5]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1\n 2 3\n",
    " time v(a)\n 0 1\n 1 x\n 2 3\n",
    " time v(a)\n 0 1\n 1 nan\n 2 3\n",
    " time v(a)\n 0 1\n 2 2\n 1 3\n",
    " time v(a) v(a)\n 0 1 1\n 1 2 2\n 2 3 3\n",
])
def test_load_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        load(path)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        load(tmp_path / "absent.dat")


def test_written_record_round_trips(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "w.dat"
    write_wrdata(path, {"time": time, "x": 2 * time})
    waves = load(path)
    assert np.allclose(waves["x"], 2 * time)
