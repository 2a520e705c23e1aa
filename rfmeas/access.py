"""Read access, write time, bitline split and latch dip of the access bench"""

from dataclasses import dataclass

import numpy as np

from rfmeas import sequence
from rfmeas.pattern import rising_edges, supply
from rfmeas.wrdata import MeasurementError, crossing, load, main_guard, report, run_dir, value_at

WAVES = "access.dat"


def probe(kind, port=None, bit=None, row=None):
    """Name of a recorded vector in the access bench."""
    names = {
        "clk": "clk",
        "dout": f"{port}_dout{bit}",
        "sae": f"xslice.sae_{port}",
        "bl": f"xslice.bl{port}{bit}",
        "bl_n": f"xslice.bl{port}_n{bit}",
        "wl": f"xslice.wl{port}{row}_far",
        "q": f"xslice.xcol{bit}.xrow{row}.q",
        "q_n": f"xslice.xcol{bit}.xrow{row}.q_n",
        "sl": f"xslice.xcol{bit}.xper.xsa_{port}.sl",
        "sl_n": f"xslice.xcol{bit}.xper.xsa_{port}.sl_n",
        "done": f"xslice.xcol{bit}.xper.xsa_{port}.done",
    }
    return names[kind]


@dataclass
class Read:
    cycle: int
    port: str
    bit: int
    value: int
    timed: bool


def reads(cycles, start):
    """Every checked read, marked timed where its output must toggle."""
    checks = sequence.expected(cycles, start)
    last = {}
    result = []
    for index, cycle in enumerate(cycles):
        if cycle.b_read is not None and cycle.b_read == cycle.a_write:
            for bit in range(sequence.BITS):
                last[("b", bit)] = None
        for check in (c for c in checks if c.cycle == index):
            key = (check.port, check.bit)
            previous = last.get(key)
            result.append(Read(index, check.port, check.bit, check.value,
                               previous is not None and previous != check.value))
            last[key] = check.value
    return result


def writes(cycles, start):
    """(cycle, row, bit, old, new) of every bit that a port A write flips."""
    array = dict(start)
    flips = []
    for index, cycle in enumerate(cycles):
        if cycle.a_write is not None:
            old = array.get(cycle.a_write)
            if old is None:
                raise MeasurementError(f"cycle {index} writes row {cycle.a_write} of unknown content")
            for bit in range(sequence.BITS):
                if old[bit] != cycle.a_data[bit]:
                    flips.append((index, cycle.a_write, bit, old[bit], cycle.a_data[bit]))
            array[cycle.a_write] = cycle.a_data
    return flips


class Record:
    def __init__(self, waves, vdd):
        self.waves = waves
        self.time = waves["time"]
        self.vdd = vdd

    def __getitem__(self, name):
        if name not in self.waves:
            raise MeasurementError(f"{name} is not in the record")
        return self.waves[name]

    def cross(self, name, rising, after, before):
        when = crossing(self.time, self[name], self.vdd / 2, rising, after)
        if when > before:
            raise MeasurementError(f"{name} crosses VDD/2 only at {when:g}, after {before:g}")
        return when

    def at(self, name, when):
        return value_at(self.time, self[name], when)

    def lowest(self, name, start, stop):
        window = (self.time >= start) & (self.time <= stop)
        if not np.any(window):
            raise MeasurementError(f"no samples of {name} between {start:g} and {stop:g}")
        return float(np.min(self[name][window]))


def check_values(record, read_list, edges):
    for read in read_list:
        level = record.at(probe("dout", read.port, read.bit), edges[read.cycle] + sequence.SAMPLE_AFTER)
        if (level > record.vdd / 2) != bool(read.value):
            raise MeasurementError(f"cycle {read.cycle} port {read.port} bit {read.bit} "
                                   f"reads {level:.3f} V, expected {read.value}")


def check_no_sense_on_write(record, cycles, edges):
    for index, cycle in enumerate(cycles):
        if cycle.a_write is None:
            continue
        start, stop = edges[index], edges[index] + sequence.PERIOD / 2
        window = (record.time >= start) & (record.time <= stop)
        if np.max(record[probe("sae", "a")][window]) > record.vdd / 2:
            raise MeasurementError(f"port A's sense enable fires in write cycle {index}")


def read_times(record, read_list, edges):
    times = []
    for read in read_list:
        if read.timed:
            edge = edges[read.cycle]
            out = record.cross(probe("dout", read.port, read.bit), bool(read.value), edge,
                               edge + sequence.PERIOD / 2)
            times.append(out - edge)
    if not times:
        raise MeasurementError("no read toggles its output")
    return max(times)


def splits(record, read_list, edges):
    """Split at sense enable of every read, as (split, read, sense time)."""
    result = []
    for read in read_list:
        edge = edges[read.cycle]
        sense = record.cross(probe("sae", read.port), True, edge, edge + sequence.PERIOD / 2)
        high = record.at(probe("bl", read.port, read.bit), sense)
        low = record.at(probe("bl_n", read.port, read.bit), sense)
        split = (high - low) if read.value else (low - high)
        result.append((split, read, sense))
    return result


def latch_dip(record, read, sense):
    """Lowest voltage of the losing latch node, and the winner's level when done trips."""
    loser, winner = ("sl_n", "sl") if read.value else ("sl", "sl_n")
    stop = sense + sequence.PERIOD / 4
    lowest = record.lowest(probe(loser, read.port, read.bit), sense, stop)
    trip = record.cross(probe("done", read.port, read.bit), True, sense, stop)
    return lowest, record.at(probe(winner, read.port, read.bit), trip)


def write_times(record, flips, edges):
    times = []
    for cycle, row, bit, _old, new in flips:
        edge = edges[cycle]
        stop = edge + sequence.PERIOD / 2
        word_line = record.cross(probe("wl", "a", row=row), True, edge, stop)
        rising, falling = ("q", "q_n") if new else ("q_n", "q")
        flip = max(record.cross(probe(rising, bit=bit, row=row), True, word_line, stop),
                   record.cross(probe(falling, bit=bit, row=row), False, word_line, stop))
        times.append(flip - word_line)
    if not times:
        raise MeasurementError("no write flips a cell")
    return max(times)


def measure(waves, vdd):
    cycles, start = sequence.access()
    record = Record(waves, vdd)
    edges = rising_edges(record.time, record[probe("clk")], vdd, len(cycles))
    read_list = reads(cycles, start)
    check_values(record, read_list, edges)
    check_no_sense_on_write(record, cycles, edges)
    figures = {"read_ns": read_times(record, read_list, edges) * 1e9,
               "write_ns": write_times(record, writes(cycles, start), edges) * 1e9}
    split, read, sense = min(splits(record, read_list, edges), key=lambda item: item[0])
    figures["split_mv"] = split * 1e3
    lowest, trip = latch_dip(record, read, sense)
    figures["dip_min_mv"] = lowest * 1e3
    figures["done_trip_mv"] = trip * 1e3
    return figures


def main():
    figures = measure(load(run_dir() / WAVES), supply())
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
