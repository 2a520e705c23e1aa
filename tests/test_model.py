import math

import numpy as np
import pytest

from rfmeas import logic, model
from rfmeas import model_decks as decks
from rfmeas.wrdata import MeasurementError
from tests.waves import ramp, write_wrdata

VDD = 1.2


def test_resolution_fit_recovers_tau_and_constant():
    tau, constant = 40e-12, 300e-12
    points = [(split, tau * math.log(VDD / split) + constant) for split in (0.6, 0.3, 0.1, 0.03)]
    fitted = model.fit_resolution(points, VDD)
    assert fitted[0] == pytest.approx(tau, rel=1e-6)
    assert fitted[1] == pytest.approx(constant, rel=1e-6)


def test_resolution_fit_needs_two_distinct_splits():
    with pytest.raises(model.CircuitFailure):
        model.fit_resolution([(0.3, 1e-10), (-0.1, 2e-10)], VDD)
    with pytest.raises(model.CircuitFailure):
        model.fit_resolution([(0.3, 1e-10), (0.3, 1e-10)], VDD)


def test_hold_is_the_first_offset_after_the_last_capture_in_any_order():
    results = [(-50e-12, True), (0.0, True), (40e-12, True), (80e-12, False), (120e-12, False)]
    assert model.hold_from_sweep(results) == pytest.approx(80e-12)
    assert model.hold_from_sweep(list(reversed(results))) == pytest.approx(80e-12)


def test_hold_sweep_that_misses_the_boundary_is_a_failure():
    with pytest.raises(model.CircuitFailure):
        model.hold_from_sweep([(0.0, True), (1e-10, True)])
    with pytest.raises(model.CircuitFailure):
        model.hold_from_sweep([(0.0, False), (1e-10, False)])
    with pytest.raises(MeasurementError):
        model.hold_from_sweep([])


def column_waves(c_column, c_bare, cell):
    """Bitline sources of the column run for known capacitances and cell current."""
    time = np.arange(0.0, decks.COLUMN_STOP, 5e-12)
    start, stop = decks.RAMP[0], decks.RAMP[1]
    slope = decks.RAMP_DEPTH / (stop - start)
    falling = ((time >= start) & (time < stop)).astype(float)
    waves = {"time": time}
    # ngspice gives a source's current flowing in at its + node
    for port in "ab":
        waves[f"v_bl{port}#branch"] = c_column[port] * slope * falling
        waves[f"v_bl{port}2#branch"] = c_bare[port] * slope * falling
        waves[f"v_bl{port}_n#branch"] = np.where(time > decks.WORD_LINE_ON, -cell[port], 0.0)
    for name in ("vcol", "vsa", "vwd"):
        waves[f"{name}#branch"] = np.full_like(time, -1e-9)
    return waves


def test_column_figures_have_known_values():
    figures = model.measure_column(column_waves({"a": 24e-15, "b": 15e-15}, {"a": 16e-15, "b": 6e-15},
                                                {"a": 50e-6, "b": 40e-6}), VDD)
    assert figures["c_bl_a_ff"] == pytest.approx(24, rel=0.02)
    assert figures["c_bl_b_ff"] == pytest.approx(15, rel=0.02)
    assert figures["c_periphery_b_ff"] == pytest.approx(6, rel=0.02)
    assert figures["c_bl_ff"] == pytest.approx(24, rel=0.02)
    assert figures["i_cell_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["column_standby_na"] == pytest.approx(3, rel=1e-3)


def test_column_takes_the_heavier_bitline_and_weaker_cell_in_both_orders():
    figures = model.measure_column(column_waves({"a": 15e-15, "b": 24e-15}, {"a": 6e-15, "b": 16e-15},
                                                {"a": 40e-6, "b": 50e-6}), VDD)
    assert figures["c_bl_ff"] == pytest.approx(24, rel=0.02)
    assert figures["i_cell_ua"] == pytest.approx(40, rel=1e-3)


def test_column_lighter_than_bare_periphery_fails():
    with pytest.raises(model.CircuitFailure):
        model.measure_column(column_waves({"a": 10e-15, "b": 15e-15}, {"a": 16e-15, "b": 6e-15},
                                          {"a": 50e-6, "b": 40e-6}), VDD)


def slice_waves(delays):
    """Slice record whose outputs cross VDD/2 the given time after CLK."""
    time = np.arange(0.0, decks.SLICE_STOP, 5e-12)
    waves = {"time": time, "clk": ramp(time, 0, VDD, decks.FIRST_EDGE, 100e-12)}
    word = decks.read_word()
    for port in "ab":
        waves[f"xslice.sae_{port}"] = ramp(time, 0, VDD, decks.FIRST_EDGE + 0.7e-9, 100e-12)
        for bit in range(4):
            rising = ramp(time, 0, VDD, decks.FIRST_EDGE + delays[port][bit], 100e-12)
            waves[f"{port}_dout{bit}"] = rising if word[bit] else VDD - rising
    return waves


def test_slice_read_is_the_slowest_output_in_both_orders():
    slow_a = {"a": [1.0e-9, 1.2e-9, 1.9e-9, 1.1e-9], "b": [1.0e-9] * 4}
    slow_b = {"a": [1.0e-9] * 4, "b": [1.0e-9, 1.2e-9, 1.9e-9, 1.1e-9]}
    assert model.slice_read(slice_waves(slow_a), VDD) == pytest.approx(1.9e-9, rel=1e-3)
    assert model.slice_read(slice_waves(slow_b), VDD) == pytest.approx(1.9e-9, rel=1e-3)


def test_slice_read_with_a_swapped_edge_fails():
    waves = slice_waves({"a": [1.0e-9] * 4, "b": [1.0e-9] * 4})
    waves["a_dout0"] = VDD - waves["a_dout0"]
    with pytest.raises(model.CircuitFailure):
        model.slice_read(waves, VDD)


def test_slice_read_without_sense_enable_fails():
    waves = slice_waves({"a": [1.0e-9] * 4, "b": [1.0e-9] * 4})
    waves["xslice.sae_b"] = VDD - waves["xslice.sae_b"]
    with pytest.raises(model.CircuitFailure):
        model.slice_read(waves, VDD)


def test_missing_probe_is_a_measurement_error():
    waves = slice_waves({"a": [1.0e-9] * 4, "b": [1.0e-9] * 4})
    del waves["b_dout3"]
    with pytest.raises(MeasurementError):
        model.slice_read(waves, VDD)


def block_figures(worse):
    figures = {name: 1.0 for name in ("t_clk_we_ns", "t_wl_fall_ns", "t_we_fall_ns", "t_write_ns", "i_cell_ua",
                                      "c_bl_ff", "tau_sa_ps", "t_sa0_ps", "t_out_rise_ns", "t_out_fall_ns",
                                      "setup_addr_ns", "setup_ctrl_ns", "setup_data_ns", "hold_ns", "hold_data_ns",
                                      "e_read_pj", "e_write_pj", "standby_ua")}
    other = "b" if worse == "a" else "a"
    figures.update({f"t_clk_wl_{worse}_ns": 0.5, f"t_clk_wl_{other}_ns": 0.4,
                    f"t_wl_sae_{worse}_ns": 0.3, f"t_wl_sae_{other}_ns": 0.2})
    return figures


def test_model_takes_the_slower_port_in_both_orders():
    for worse in "ab":
        parameters = model.model_parameters(block_figures(worse), VDD)
        assert parameters["T_CLK_WL"] == 0.5
        assert parameters["T_WL_SAE"] == 0.3


def test_model_output_is_parsed_and_garbled_output_fails():
    assert model.parse_model_output("model outputs wrong or unknown: 0\nmodel_read_ns = 1.742000\n") == 1.742
    assert math.isnan(model.parse_model_output("model_read_ns = nan\n"))
    with pytest.raises(model.SimulationError):
        model.parse_model_output("model_read_ns = fast\n")
    with pytest.raises(model.SimulationError):
        model.parse_model_output("")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        model.environment()


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "path.dat"
    write_wrdata(path, {"time": np.array([0.0, 1e-9, 2e-9]), "clk": np.array([0.0, 0.6, 1.2])})
    path.write_text(path.read_text().replace("6.000000000e-01", "x"))
    from rfmeas.wrdata import load
    with pytest.raises(MeasurementError):
        load(path)


def test_logic_counts_and_garbled_counts():
    assert logic.count("running bench\nfailures = 3\n", "failures") == 3
    with pytest.raises(logic.LogicError):
        logic.count("failures = three\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.count("failures = 0\nfailures = 1\n", "failures")
