"""Read errors of a pattern run on both ports"""

import argparse
import os

from rfmeas import sequence
from rfmeas.wrdata import MeasurementError, crossing, load, main_guard, report, run_dir, value_at

WAVES = "ports.dat"
UNDECIDED = (0.3, 0.7)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD={text!r} is not a number") from None


def rising_edges(time, clock, vdd, count):
    """Times of the first `count` rising clock edges at VDD/2; all must be there."""
    edges = []
    after = 0.0
    for _ in range(count):
        edge = crossing(time, clock, vdd / 2, rising=True, after=after)
        edges.append(edge)
        after = edge + sequence.PERIOD / 4
    return edges


def count_errors(waves, checks, edges, vdd):
    """Count checked bits that read wrong or undecided; return (errors, misses)."""
    time = waves["time"]
    errors = 0
    misses = []
    for check in checks:
        name = f"{check.port}_dout{check.bit}"
        if name not in waves:
            raise MeasurementError(f"{name} is not in the record")
        level = value_at(time, waves[name], edges[check.cycle] + sequence.SAMPLE_AFTER) / vdd
        if UNDECIDED[0] < level < UNDECIDED[1]:
            read = None
        else:
            read = int(level >= 0.5)
        if read != check.value:
            errors += 1
            misses.append(f"cycle {check.cycle} port {check.port} bit {check.bit}: "
                          f"read {read} ({level:.2f} VDD), expected {check.value}")
    return errors, misses


def measure(folder, name, vdd):
    cycles, start = sequence.SEQUENCES[name]()
    checks = sequence.expected(cycles, start)
    waves = load(folder / WAVES)
    if "clk" not in waves:
        raise MeasurementError("clk is not in the record")
    edges = rising_edges(waves["time"], waves["clk"], vdd, len(cycles))
    return count_errors(waves, checks, edges, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(sequence.SEQUENCES))
    arguments = parser.parse_args()
    errors, misses = measure(run_dir(), arguments.sequence, supply())
    for miss in misses:
        print(f"miss: {miss}")
    report("errors", errors)


if __name__ == "__main__":
    main_guard(main)
