"""ngspice ASCII raw files."""

import math
from pathlib import Path


class RawError(Exception):
    """The raw file cannot be read."""


def read(path):
    """Return {name: list of floats} from an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{path} has no ASCII raw header") from None

    # Variable names in file order
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(words[1].lower())

    # Values, one point after another
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise RawError(f"{path}: bad value line {line!r}") from None
    if len(numbers) != count * points or points < 2:
        raise RawError(f"{path}: {len(numbers)} values for {count} variables and {points} points")
    data = {name: numbers[index::count] for index, name in enumerate(names)}
    if any(not math.isfinite(value) for series in data.values() for value in series):
        raise RawError(f"{path}: a value is not finite")
    return data


def interpolate(times, values, at):
    """Linear value of a series at one time inside the run."""
    # Allow for the rounding of the stop time as it was written to the deck
    slack = 1e-9 * (times[-1] - times[0])
    if not times[0] - slack <= at <= times[-1] + slack:
        raise RawError(f"time {at:.6e} lies outside the run, {times[0]:.6e} to {times[-1]:.6e}")
    at = min(max(at, times[0]), times[-1])
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    weight = (at - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def average(times, values, start, stop):
    """Time average of a piecewise-linear series over [start, stop]."""
    if stop <= start:
        raise RawError("empty averaging window")
    points = [(start, interpolate(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
