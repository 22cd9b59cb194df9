"""Reading the files that the channel's decks write: schedules and traces."""

import bisect
import math
from pathlib import Path


class MeasurementError(Exception):
    pass


def to_number(where, word):
    """A finite float, or a MeasurementError naming where the word came from."""
    try:
        value = float(word)
    except ValueError:
        raise MeasurementError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {word!r} is not a number")
    return value


def read_values(path):
    """Lines of 'name value' (a deck's schedule), as {name: float}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path.name}:{number}: expected 'name value', found {line!r}")
        values[words[0]] = to_number(f"{path.name}:{number}", words[1])
    if not values:
        raise MeasurementError(f"{path.name} is empty")
    return values


def read_columns(path, names):
    """Columns of a wrdata file with vector names and one time scale, as {name: list}; 'time' is the first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path.name} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path.name} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasurementError(f"{path.name}:{number}: expected {len(header)} columns, found {len(words)}")
        for name, word in zip(header, words):
            columns[name].append(to_number(f"{path.name}:{number}", word))
    columns["time"] = columns[header[0]]
    times = columns["time"]
    if len(times) < 2:
        raise MeasurementError(f"{path.name} holds fewer than two points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path.name}: time runs backwards")
    return columns


def sample(times, values, time):
    """Linear interpolation of a trace at one time inside it."""
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"{time:.4e} s lies outside the trace ({times[0]:.4e} to {times[-1]:.4e} s)")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    earlier, later = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)
