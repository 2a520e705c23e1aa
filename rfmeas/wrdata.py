"""Reading ngspice wrdata files"""

# NumPy is imported only by the functions that use it, because the SNM post step
# runs 2,000 times in CI and its import alone costs more than the measurement.

import math
import os
import sys
from pathlib import Path


class MeasurementError(Exception):
    """Raised when an input is missing, garbled or gives no answer."""


def run_dir():
    """Return the run folder that signoff gives a post step."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def load_columns(path):
    """Load a wrdata file written with wr_singlescale and wr_vecnames, as lists.

    Returns a dict of lists of floats keyed by node name (v(x) becomes x), the
    scale under 'time'. A second time column, which `wrdata FILE all` adds, is
    dropped once it is checked to equal the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")

    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path} has no header of vector names")
    names[0] = "time"

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    scale = columns[0]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    waves = {}
    for name, column in zip(names, columns):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name in waves:
            if name == "time" and waves["time"] == column:
                continue
            raise MeasurementError(f"{path}: vector {name} appears twice")
        waves[name] = column
    return waves


def load(path):
    """Load a wrdata file as load_columns does, each vector a numpy array."""
    import numpy as np

    return {name: np.array(column) for name, column in load_columns(path).items()}


def crossing(time, signal, level, rising, after=0.0):
    """Return the first time after `after` at which `signal` crosses `level`.

    Linear interpolation between samples. Raises when there is no crossing.
    """
    import numpy as np

    start = np.searchsorted(time, after)
    values = signal[start:] - level
    if rising:
        hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        hits = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:g} after {after:g}")
    index = start + hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index] - level, signal[index + 1] - level
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def value_at(time, signal, when):
    """Return the signal linearly interpolated at time `when`."""
    import numpy as np

    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when:g} lies outside the record")
    return float(np.interp(when, time, signal))


def report(name, value):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main_guard(function):
    """Run a post step, turning a measurement error into a non-zero exit."""
    try:
        function()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
