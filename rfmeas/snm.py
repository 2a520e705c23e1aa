"""Read static noise margin"""

import sys

from rfmeas.wrdata import MeasurementError, load_columns, main_guard, report, run_dir

CURVES = "snm_curves.txt"
TRUE_OUTPUT = "q"
COMPLEMENT_OUTPUT = "q_n"
SUPPLY = "vdd"


def differences(values):
    return [later - earlier for earlier, later in zip(values, values[1:])]


def check_curves(sweep, first, second, supply):
    """Raise unless the sequences hold two inverter curves swept from 0 to the supply."""
    sweep, first, second, supply = (list(values) for values in (sweep, first, second, supply))
    if len(sweep) < 20:
        raise MeasurementError(f"only {len(sweep)} sweep points")
    steps = differences(sweep)
    if min(steps) <= 0:
        raise MeasurementError("the sweep does not rise monotonically")
    if max(supply) - min(supply) > 1e-6 or supply[0] <= 0:
        raise MeasurementError("the supply column is not one positive value")

    rail = supply[0]
    widest = max(steps)
    if abs(sweep[0]) > widest / 2 or abs(sweep[-1] - rail) > widest / 2:
        raise MeasurementError(f"the sweep runs {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {rail:g} V")
    for name, curve in (("true", first), ("complement", second)):
        if min(curve) < -0.1 * rail or max(curve) > 1.1 * rail:
            raise MeasurementError(f"the {name} curve leaves the supply range")
        if min(differences([x - y for x, y in zip(sweep, curve)])) <= 0:
            raise MeasurementError(f"the {name} curve is not an inverter transfer curve")


def interpolate(points, xs, ys):
    """Piecewise-linear ys(xs) at sorted points, for rising xs that span them."""
    values = []
    index = 0
    for point in points:
        while index < len(xs) - 2 and xs[index + 1] < point:
            index += 1
        x0, x1 = xs[index], xs[index + 1]
        y0, y1 = ys[index], ys[index + 1]
        values.append(y0 + (y1 - y0) * (point - x0) / (x1 - x0))
    return values


def eyes(sweep, first, second):
    """Return the sides of the upper and lower eye squares, in volts.

    The butterfly is drawn with q_n on x and q on y: curve A is q = first(q_n) and
    curve B is q_n = second(q). Along a line x - y = c, both monotone curves are met
    once, and the square whose diagonal joins the two points is the largest square
    on that line, with a side equal to the difference of their x coordinates. Near
    the metastable point the two curves can run together at a gain of about 1 and
    cross there several times, so each eye is taken at its own extreme rather than
    between crossings. The tails beyond the stable points, which have the other
    sign, stay well under a millivolt. An eye that has closed has side 0.
    """
    sweep, first, second = list(sweep), list(first), list(second)
    offset_a = [x - y for x, y in zip(sweep, first)]
    x_a = sweep
    offset_b = [y - x for x, y in zip(sweep, second)][::-1]
    x_b = second[::-1]

    low = max(offset_a[0], offset_b[0])
    high = min(offset_a[-1], offset_b[-1])
    if low >= high:
        raise MeasurementError("the two curves do not overlap")

    # Evaluate at every breakpoint of both curves, where the difference has its extremes
    offsets = sorted(value for value in set(offset_a) | set(offset_b) if low <= value <= high)
    side = [a - b for a, b in zip(interpolate(offsets, offset_a, x_a), interpolate(offsets, offset_b, x_b))]

    # The upper eye lies at smaller offsets than the lower eye
    widest = max(range(len(side)), key=side.__getitem__)
    narrowest = min(range(len(side)), key=side.__getitem__)
    upper = max(side[widest], 0.0)
    lower = max(-side[narrowest], 0.0)
    if widest < narrowest:
        return upper, lower

    # One stable point only: the larger region is the eye that is left
    if upper > lower:
        return upper, 0.0
    return 0.0, lower


def read_snm(sweep, first, second):
    """Return the side of the largest square in the smaller eye, in volts."""
    return min(eyes(sweep, first, second))


def main():
    path = run_dir() / CURVES
    data = load_columns(path)
    for name in (TRUE_OUTPUT, COMPLEMENT_OUTPUT, SUPPLY):
        if name not in data:
            raise MeasurementError(f"{path} has no column {name}")

    sweep = data["time"]
    first = data[TRUE_OUTPUT]
    second = data[COMPLEMENT_OUTPUT]
    check_curves(sweep, first, second, data[SUPPLY])

    upper, lower = eyes(sweep, first, second)
    print(f"eyes {upper * 1e3:.2f} mV (q high) and {lower * 1e3:.2f} mV (q low)", file=sys.stderr)
    report("rsnm_mv", min(upper, lower) * 1e3)


if __name__ == "__main__":
    main_guard(main)
