"""Bench stimulus writer: input drivers and starting state of the slice"""

import argparse
import sys
from pathlib import Path

from rfmeas import sequence
from rfmeas.sequence import BITS, EDGE, INPUT_DELAY, PERIOD, ROWS

PINS = (
    ["clk", "rst_n", "a_ce", "a_we"]
    + [f"a_addr{bit}" for bit in range(BITS)]
    + [f"a_din{bit}" for bit in range(BITS)]
    + ["b_ce"]
    + [f"b_addr{bit}" for bit in range(BITS)]
)

RESET_RELEASE = 1e-9


def pin_levels(cycle):
    """Logic level of every input pin while `cycle` is presented."""
    levels = {"a_ce": 0, "a_we": 0, "b_ce": 0}
    a_row = cycle.a_write if cycle.a_write is not None else cycle.a_read
    if a_row is not None:
        levels["a_ce"] = 1
        levels["a_we"] = int(cycle.a_write is not None)
    if cycle.b_read is not None:
        levels["b_ce"] = 1
    for bit in range(BITS):
        levels[f"a_addr{bit}"] = (a_row >> bit) & 1 if a_row is not None else 0
        levels[f"b_addr{bit}"] = (cycle.b_read >> bit) & 1 if cycle.b_read is not None else 0
        levels[f"a_din{bit}"] = cycle.a_data[bit] if cycle.a_data is not None else 0
    return levels


def start_levels():
    """Pin levels at time zero: idle, but with A_WE high.

    The columns' data latches open only while A_WE is high, so a bench that
    never writes would leave them at whatever the operating point gives, and
    that can be mid-rail with their inverters conducting. A_WE high until the
    first input change lets them take A_DIN while reset is still low.
    """
    levels = pin_levels(sequence.Cycle())
    levels["a_we"] = 1
    return levels


def waveforms(cycles):
    """Breakpoints (time, level) of every pin, levels before the bench inverters."""
    points = {pin: [] for pin in PINS}
    end = sequence.stop_time(cycles)

    # clock, low between edges
    clock = [(0.0, 0)]
    for index in range(len(cycles)):
        rise = sequence.edge_time(index)
        clock += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    points["clk"] = [point for point in clock if point[0] <= end]
    points["rst_n"] = [(0.0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, 1)]

    # data pins change shortly after the edge that ends the previous cycle
    previous = start_levels()
    for pin in PINS[2:]:
        points[pin].append((0.0, previous[pin]))
    for index, cycle in enumerate(cycles or [sequence.Cycle()]):
        change = INPUT_DELAY if index == 0 else sequence.edge_time(index - 1) + INPUT_DELAY
        levels = pin_levels(cycle)
        for pin in PINS[2:]:
            if levels[pin] != previous[pin]:
                points[pin] += [(change, previous[pin]), (change + EDGE, levels[pin])]
        previous = levels
    return points


def ramp_value(level):
    """Source level in front of the bench inverter; a parameter name gives an expression."""
    if isinstance(level, str):
        return f"{{vdd*(1-{level})}}"
    return "0" if level else "{vdd}"


def driver_lines(cycles, held=None):
    """Ideal ramps into one kit inverter per pin; the ramps carry the inverse.

    `held` maps a pin to a deck parameter that sets its level for the whole run.
    """
    points = waveforms(cycles)
    for pin, parameter in (held or {}).items():
        points[pin] = [(0.0, parameter)]
    lines = []
    for pin, breakpoints in points.items():
        values = " ".join(f"{time:.4e} {ramp_value(level)}" for time, level in breakpoints)
        lines.append(f"vs_{pin} s_{pin} 0 pwl({values})")
        lines.append(f"xdrv_{pin} {pin} s_{pin} vbench 0 sg13g2_inv_1")
    return lines


def initial_state_lines(array, instance="xslice", high_level="{vdd}", low_level="0"):
    """.ic lines that start every cell of the slice from the given words."""
    lines = []
    for row in range(ROWS):
        word = array.get(row) or (0,) * BITS
        for bit in range(BITS):
            cell = f"{instance}.xcol{bit}.xrow{row}"
            high, low = ("q", "q_n") if word[bit] else ("q_n", "q")
            lines.append(f".ic v({cell}.{high})={high_level} v({cell}.{low})={low_level}")
    return lines


def standby_lines(cycles, start, instance="xslice"):
    """Standby stimulus whose state is set by the deck parameters of sequence.Standby.

    A_DIN follows din_level, every data output starts at out_level, and flip
    swaps the two nodes of every cell.
    """
    defaults = sequence.standby_states()[0].parameters()
    lines = [".param " + " ".join(f"{name}={value}" for name, value in defaults.items())]
    lines += driver_lines(cycles, held={f"a_din{bit}": "din_level" for bit in range(BITS)})
    outputs = [f"{port}_dout{bit}" for port in "ab" for bit in range(BITS)]
    lines.append(".ic " + " ".join(f"v({output})={{vdd*out_level}}" for output in outputs))
    lines += initial_state_lines(start, instance, "{vdd*(1-flip)}", "{vdd*flip}")
    return lines


STANDBY = {"leakage"}


def write_include(name, cycles, start, path):
    header = [
        f"* Stimulus of the {name} bench",
        "* Generated by python3 -m rfmeas.stimulus from rfmeas/sequence.py; do not edit.",
        f"* {len(cycles)} cycles of {PERIOD * 1e9:g} ns, run to {sequence.stop_time(cycles) * 1e9:g} ns",
    ]
    if name in STANDBY:
        body = standby_lines(cycles, start)
    else:
        body = driver_lines(cycles) + initial_state_lines(start)
    Path(path).write_text("\n".join(header + body) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/stim", help="folder for the include files")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in sequence.SEQUENCES.items():
        cycles, start = build()
        path = folder / f"{name}.inc"
        write_include(name, cycles, start, path)
        print(f"wrote {path}: {len(cycles)} cycles")


if __name__ == "__main__":
    sys.exit(main())
