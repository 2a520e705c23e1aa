import re

from rfmeas import sequence, stimulus


def standby():
    cycles, start = sequence.leakage()
    return stimulus.standby_lines(cycles, start)


def test_standby_states_cover_both_levels():
    states = sequence.standby_states()
    pairs = {(state.output, state.data) for state in states}
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for output in (0, 1):
        assert {state.inverted for state in states if state.output == output} == {False, True}
    for data in (0, 1):
        assert {state.inverted for state in states if state.data == data} == {False, True}


def test_standby_parameters_name_the_deck_parameters():
    state = sequence.Standby(1, 0, True)
    assert state.parameters() == {"out_level": 1, "din_level": 0, "flip": 1}
    assert standby()[0] == ".param out_level=0 din_level=0 flip=0"


def test_standby_data_pins_follow_din_level():
    lines = standby()
    for bit in range(sequence.BITS):
        assert f"vs_a_din{bit} s_a_din{bit} 0 pwl(0.0000e+00 {{vdd*(1-din_level)}})" in lines
    # every other pin keeps its idle level, clock low and ports disabled
    assert "vs_clk s_clk 0 pwl(0.0000e+00 {vdd})" in lines
    assert "vs_a_ce s_a_ce 0 pwl(0.0000e+00 {vdd})" in lines
    assert not any("din_level" in line for line in lines if line.startswith("vs_a_addr"))


def test_standby_outputs_start_at_out_level():
    outputs = [line for line in standby() if line.startswith(".ic v(a_dout0)")]
    assert len(outputs) == 1
    assert re.findall(r"v\((\w+)\)=\{vdd\*out_level\}", outputs[0]) == [
        f"{port}_dout{bit}" for port in "ab" for bit in range(sequence.BITS)]


def test_standby_cells_swap_with_flip():
    lines = standby()
    # row 0 holds 0 in bit 0 and 1 in bit 1 of the checkerboard
    assert ".ic v(xslice.xcol0.xrow0.q_n)={vdd*(1-flip)} v(xslice.xcol0.xrow0.q)={vdd*flip}" in lines
    assert ".ic v(xslice.xcol1.xrow0.q)={vdd*(1-flip)} v(xslice.xcol1.xrow0.q_n)={vdd*flip}" in lines
    assert sum(line.startswith(".ic v(xslice.") for line in lines) == sequence.ROWS * sequence.BITS


def test_other_benches_keep_fixed_levels():
    cycles, start = sequence.power()
    lines = stimulus.driver_lines(cycles) + stimulus.initial_state_lines(start)
    assert not any("level" in line or "flip" in line for line in lines)


def test_write_enable_starts_high_and_falls_at_the_first_input_change():
    standby_pins = stimulus.waveforms([])
    assert standby_pins["a_we"] == [(0.0, 1), (sequence.INPUT_DELAY, 1), (sequence.INPUT_DELAY + sequence.EDGE, 0)]
    cycles, _ = sequence.power()
    assert stimulus.waveforms(cycles)["a_we"][:3] == standby_pins["a_we"]
    # a bench that writes first keeps A_WE high
    first_read = sequence.edge_time(15) + sequence.INPUT_DELAY
    assert stimulus.waveforms(sequence.pattern())["a_we"][:2] == [(0.0, 1), (first_read, 1)]
