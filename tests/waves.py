"""Synthetic waveforms for the measurement tests"""

import numpy as np


def ramp(time, start, stop, t0, width):
    """A straight edge from `start` to `stop`, centred on t0."""
    fraction = np.clip((time - (t0 - width / 2)) / width, 0.0, 1.0)
    return start + (stop - start) * fraction


def write_wrdata(path, waves):
    """Write a dict of equal-length arrays as ngspice wrdata with a header."""
    names = ["time"] + [name for name in waves if name != "time"]
    lines = [" ".join(f"v({name})" if name != "time" else name for name in names)]
    for index in range(len(waves["time"])):
        lines.append(" ".join(f"{waves[name][index]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def port_record(cycles, start, vdd=1.2, delay=1e-9, step=20e-12, override=None):
    """Clock and outputs of a slice that reads every checked bit `delay` after its edge.

    `override` maps (cycle, port, bit) to a level in volts that the output takes
    instead, from `delay` after that edge to the next change.
    """
    from rfmeas import sequence

    override = override or {}
    stop = sequence.stop_time(cycles)
    time = np.arange(0.0, stop, step)
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        edge = sequence.edge_time(index)
        clock += ramp(time, 0, vdd, edge, 100e-12) - ramp(time, 0, vdd, edge + sequence.PERIOD / 2, 100e-12)
    waves = {"time": time, "clk": clock}
    checks = sequence.expected(cycles, start)
    for port in "ab":
        for bit in range(sequence.BITS):
            level = np.zeros_like(time)
            for check in checks:
                if check.port != port or check.bit != bit:
                    continue
                value = override.get((check.cycle, port, bit), check.value * vdd)
                after = time >= sequence.edge_time(check.cycle) + delay
                level[after] = value
            waves[f"{port}_dout{bit}"] = level
    return waves
