import numpy as np
import pytest

from rfmeas import access, sequence
from rfmeas.wrdata import MeasurementError
from tests.waves import port_record, ramp

VDD = 1.2
SENSE = 0.5e-9
WORD_LINE = 0.2e-9


def access_record(split=0.15, write=0.3e-9, read=1.0e-9, dip=0.8, splits=None):
    """A whole access record whose figures are known.

    `splits` maps (cycle, port, bit) to a split other than `split`.
    """
    cycles, start = sequence.access()
    waves = port_record(cycles, start, VDD, delay=read, step=5e-12)
    time = waves["time"]
    splits = splits or {}
    for port in "ab":
        waves[f"xslice.sae_{port}"] = np.zeros_like(time)
        for bit in range(sequence.BITS):
            for name in ("bl", "bl_n"):
                waves[f"xslice.{name.replace('bl', 'bl' + port)}{bit}"] = np.full_like(time, VDD)
            for name in ("sl", "sl_n"):
                waves[f"xslice.xcol{bit}.xper.xsa_{port}.{name}"] = np.full_like(time, VDD)
            waves[f"xslice.xcol{bit}.xper.xsa_{port}.done"] = np.zeros_like(time)
    waves["xslice.wla15_far"] = np.zeros_like(time)
    for bit in range(sequence.BITS):
        q = VDD * start[sequence.ACCESS_ROW][bit]
        waves[f"xslice.xcol{bit}.xrow15.q"] = np.full_like(time, q)
        waves[f"xslice.xcol{bit}.xrow15.q_n"] = np.full_like(time, VDD - q)

    for read in access.reads(cycles, start):
        edge = sequence.edge_time(read.cycle)
        window = (time >= edge) & (time < edge + sequence.PERIOD / 2)
        sense = edge + SENSE
        pulse = ramp(time, 0, VDD, sense, 50e-12) - ramp(time, 0, VDD, edge + sequence.PERIOD / 2, 50e-12)
        waves[f"xslice.sae_{read.port}"] = np.maximum(waves[f"xslice.sae_{read.port}"], pulse)
        low_line = "bl_n" if read.value else "bl"
        low_name = f"xslice.{low_line.replace('bl', 'bl' + read.port)}{read.bit}"
        drop = splits.get((read.cycle, read.port, read.bit), split)
        waves[low_name][window] = VDD - drop
        winner, loser = ("sl", "sl_n") if read.value else ("sl_n", "sl")
        prefix = f"xslice.xcol{read.bit}.xper.xsa_{read.port}."
        waves[prefix + winner] -= ramp(time, 0, VDD, sense + 100e-12, 100e-12) * window
        waves[prefix + loser] -= (ramp(time, 0, VDD - dip, sense + 50e-12, 100e-12)
                                  - ramp(time, 0, VDD - dip, sense + 200e-12, 100e-12)) * window
        waves[prefix + "done"] += ramp(time, 0, VDD, sense + 100e-12, 20e-12) * window

    for cycle, row, bit, _old, new in access.writes(cycles, start):
        edge = sequence.edge_time(cycle)
        wl = edge + WORD_LINE
        waves["xslice.wla15_far"] = np.maximum(
            waves["xslice.wla15_far"],
            ramp(time, 0, VDD, wl, 50e-12) - ramp(time, 0, VDD, edge + sequence.PERIOD / 2, 50e-12))
        after = time >= wl + write
        waves[f"xslice.xcol{bit}.xrow15.q"][after] = VDD * new
        waves[f"xslice.xcol{bit}.xrow15.q_n"][after] = VDD * (1 - new)
    return waves


def test_known_record_gives_its_figures():
    figures = access.measure(access_record(), VDD)
    # read: 1 ns after the clock ramp's midpoint
    assert figures["read_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["write_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["split_mv"] == pytest.approx(150, abs=1)
    assert figures["dip_min_mv"] == pytest.approx(800, abs=5)


def test_slower_read_and_write_scale():
    figures = access.measure(access_record(read=2.0e-9, write=0.6e-9), VDD)
    assert figures["read_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["write_ns"] == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.09, 0.12), (0.12, 0.09)])
def test_smallest_split_is_taken_in_either_order(first, second):
    splits = {(1, "a", 0): first, (6, "b", 2): second}
    figures = access.measure(access_record(splits=splits), VDD)
    assert figures["split_mv"] == pytest.approx(90, abs=1)


def test_split_of_the_wrong_sign_is_negative():
    figures = access.measure(access_record(splits={(2, "b", 1): -0.02}), VDD)
    assert figures["split_mv"] == pytest.approx(-20, abs=1)


def test_same_word_write_cycle_is_left_out_of_split():
    cycles, start = sequence.access()
    assert cycles[4].b_read == cycles[4].a_write
    assert not any(read.cycle == 4 and read.port == "b" for read in access.reads(cycles, start))


def test_wrong_read_value_fails():
    waves = access_record()
    cycles, _ = sequence.access()
    edge = sequence.edge_time(5)
    waves["a_dout0"][waves["time"] > edge + 2e-9] = 0.0
    with pytest.raises(MeasurementError):
        access.measure(waves, VDD)


def test_sense_enable_on_a_write_fails():
    waves = access_record()
    edge = sequence.edge_time(3)
    time = waves["time"]
    waves["xslice.sae_a"] += ramp(time, 0, VDD, edge + SENSE, 50e-12) - ramp(time, 0, VDD, edge + 2e-9, 50e-12)
    with pytest.raises(MeasurementError):
        access.measure(waves, VDD)


def test_missing_vector_fails():
    waves = access_record()
    del waves["xslice.blb_n2"]
    with pytest.raises(MeasurementError):
        access.measure(waves, VDD)


def test_unflipped_cell_fails():
    waves = access_record()
    waves["xslice.xcol1.xrow15.q"][:] = VDD * sequence.checkerboard(15)[1]
    with pytest.raises(MeasurementError):
        access.measure(waves, VDD)
