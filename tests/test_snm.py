import numpy as np
import pytest

from rfmeas import snm
from rfmeas.wrdata import MeasurementError
from tests.waves import write_wrdata

VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 1201)


def inverter(threshold, gain=200.0):
    """A steep inverter curve that crosses VDD/2 at `threshold`."""
    return np.clip(VDD / 2 - gain * (SWEEP - threshold), 0.0, VDD)


def test_symmetric_butterfly_gives_half_the_supply():
    upper, lower = snm.eyes(SWEEP, inverter(0.6), inverter(0.6))
    assert upper == pytest.approx(0.6, abs=0.01)
    assert lower == pytest.approx(0.6, abs=0.01)


def test_unequal_eyes_in_both_orders():
    # q side switches at 0.5 V: the upper eye is 0.5 V wide, the lower 0.6 V
    upper, lower = snm.eyes(SWEEP, inverter(0.5), inverter(0.6))
    assert (upper, lower) == (pytest.approx(0.5, abs=0.01), pytest.approx(0.6, abs=0.01))
    upper, lower = snm.eyes(SWEEP, inverter(0.6), inverter(0.5))
    assert (upper, lower) == (pytest.approx(0.6, abs=0.01), pytest.approx(0.5, abs=0.01))
    assert snm.read_snm(SWEEP, inverter(0.5), inverter(0.6)) == pytest.approx(0.5, abs=0.01)
    assert snm.read_snm(SWEEP, inverter(0.6), inverter(0.5)) == pytest.approx(0.5, abs=0.01)


def test_weak_inverter_shrinks_the_margin():
    # a gain of 2 about the midpoint leaves far less than the ideal eye
    margin = snm.read_snm(SWEEP, inverter(0.6, gain=2.0), inverter(0.6, gain=2.0))
    assert 0.1 < margin < 0.45


def test_flipped_cell_has_one_eye_closed():
    # both curves switch far to one side, so only one stable point is left
    assert snm.read_snm(SWEEP, inverter(0.1, gain=1.5), inverter(1.1, gain=1.5)) == 0.0


def run_main(tmp_path, monkeypatch, capsys, waves):
    write_wrdata(tmp_path / snm.CURVES, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    snm.main()
    return capsys.readouterr().out


def test_main_prints_the_smaller_eye_in_millivolts(tmp_path, monkeypatch, capsys):
    waves = {"time": SWEEP, "q": inverter(0.5), "q_n": inverter(0.6), "vdd": np.full_like(SWEEP, VDD)}
    out = run_main(tmp_path, monkeypatch, capsys, waves)
    value = float(out.split("rsnm_mv =")[1])
    assert value == pytest.approx(500, abs=10)


def test_missing_column_or_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        snm.main()
    waves = {"time": SWEEP, "q": inverter(0.5), "vdd": np.full_like(SWEEP, VDD)}
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, waves)


def test_garbled_curves_fail():
    with pytest.raises(MeasurementError):
        snm.check_curves(SWEEP[::-1], inverter(0.6), inverter(0.6), np.full_like(SWEEP, VDD))
    rising = VDD - inverter(0.6)
    with pytest.raises(MeasurementError):
        snm.check_curves(SWEEP, rising, inverter(0.6), np.full_like(SWEEP, VDD))
    with pytest.raises(MeasurementError):
        snm.check_curves(SWEEP[:10], inverter(0.6)[:10], inverter(0.6)[:10], np.full(10, VDD))
