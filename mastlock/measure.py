"""Waveform measurements of the acceptance run."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_table(path, columns):
    """Read an ngspice wrdata table with vector names; return time and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    # ngspice keeps the case a vector was saved in, so names match without case.
    header = lines[0].lower().split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no vector-name header")
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable line: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has ragged or too few rows")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return time, {name: data[:, header.index(name.lower())] for name in columns}


def printed(text):
    """Every 'name = value' line of a log as a dict; a value that is not a number fails."""
    figures = {}
    for name, value in re.findall(r"^([\w().]+)\s*=\s*(\S+)\s*$", text, re.M):
        if name in figures:
            raise MeasureError(f"the log prints {name} more than once")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"'{name} = {value}' is not a number") from error
    return figures


def printed_value(text, name):
    """The one value a log printed as 'name = value'."""
    figures = printed(text)
    if name not in figures:
        raise MeasureError(f"the log does not print {name}")
    return figures[name]


def crossings(time, wave, level, edge):
    """Times at which wave crosses level on rising or falling edges, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average_frequency(edges, periods=8):
    """Frequency averaged over a sliding window of periods, stamped at each window's end."""
    if len(edges) <= periods:
        raise MeasureError(f"only {len(edges)} edges, fewer than {periods + 1}")
    span = edges[periods:] - edges[:-periods]
    return edges[periods:], periods / span


def lock_time(edges, target, start, stop, tolerance=0.01, periods=8, least=2e-6):
    """Time from start to the start of the last in-tolerance stretch that lasts until stop.

    The stretch is that of the frequency averaged over a window of periods. None means the
    loop never locked: no such stretch, or one shorter than least.
    """
    stamps, frequency = average_frequency(np.asarray(edges), periods)
    keep = (stamps > start) & (stamps <= stop)
    stamps, frequency = stamps[keep], frequency[keep]
    if len(stamps) == 0:
        raise MeasureError("no VCO edges between enable and the end of the preamble")
    if stop - stamps[-1] > 4 * periods / target:
        raise MeasureError("the VCO stopped before the end of the preamble")
    inside = np.abs(frequency / target - 1) <= tolerance
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    # The window that ends at the first good stamp starts periods earlier.
    began = stamps[first] if first > 0 else max(start, stamps[0])
    if stop - began < least:
        return None
    return began - start


def sample(time, wave, at):
    """Wave interpolated at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if len(at) and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the record")
    return np.interp(at, time, wave)


def bit_errors(time, data, clock, pattern, first, threshold, delay=1e-6):
    """Pattern bits against DATA sampled a delay after each clock rise from first on."""
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges >= first]
    if len(edges) < len(pattern):
        raise MeasureError(f"{len(edges)} clock edges for {len(pattern)} bits")
    levels = sample(time, data, edges[:len(pattern)] + delay) > threshold
    return int(sum(int(bit) != int(level) for bit, level in zip(pattern, levels)))


def swing(time, wave, pattern, first, bit_time, share=0.4):
    """Mean of wave over the centre share of the one bits less that over the zero bits."""
    if set(pattern) - {"0", "1"} or "0" not in pattern or "1" not in pattern:
        raise MeasureError(f"pattern {pattern!r} needs both ones and zeros")
    means = {"0": [], "1": []}
    for index, bit in enumerate(pattern):
        centre = first + (index + 0.5) * bit_time
        low, high = centre - share * bit_time / 2, centre + share * bit_time / 2
        if low < time[0] or high > time[-1]:
            raise MeasureError(f"bit {index} lies outside the record")
        grid = np.linspace(low, high, 201)
        means[bit].append(np.mean(np.interp(grid, time, wave)))
    return float(np.mean(means["1"]) - np.mean(means["0"]))


def average(time, wave, start, stop):
    """Time average of wave from start to stop, trapezoidal on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} is outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def first_fall(time, wave, threshold, after):
    """First falling crossing after a time, or None."""
    edges = crossings(time, wave, threshold, "fall")
    edges = edges[edges > after]
    return None if len(edges) == 0 else float(edges[0])


def first_rise(time, wave, threshold, after):
    """First rising crossing after a time, or None."""
    edges = crossings(time, wave, threshold, "rise")
    edges = edges[edges > after]
    return None if len(edges) == 0 else float(edges[0])


def finite(value, name):
    """Refuse a figure that came out as NaN or infinite."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def shortest_pulse(time, wave, threshold, after):
    """Shortest time between successive crossings of threshold, either edge, after a time.

    None when the wave crosses fewer than twice after that time.
    """
    edges = np.sort(np.concatenate([crossings(time, wave, threshold, "rise"),
                                    crossings(time, wave, threshold, "fall")]))
    edges = edges[edges > after]
    if len(edges) < 2:
        return None
    return float(np.min(np.diff(edges)))


def before_edges(time, wave, clock, threshold, first, lead):
    """Wave a fixed lead before each clock rise at or after first, with those edge times."""
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges >= first]
    if len(edges) == 0:
        raise MeasureError(f"no clock rise after {first}")
    return edges, sample(time, wave, edges - lead)


def walk_per_clock(time, wave, clock, threshold, first, count, lead):
    """Change of wave from before the first of count clock rises to before the last, per clock."""
    if count < 2:
        raise ValueError("a walk needs at least two edges")
    edges, values = before_edges(time, wave, clock, threshold, first, lead)
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} clock rises for a walk over {count}")
    return float((values[count - 1] - values[0]) / (count - 1))


def hold_fit(values):
    """Time constant in clocks and asymptote of a held node sampled once a clock.

    Fits x[k+1] = r x[k] + (1 - r) x_final by least squares, so an offset of the final
    value from the driving input does not bias the time constant.
    """
    values = np.asarray(values, dtype=float)
    if len(values) < 4:
        raise MeasureError(f"{len(values)} samples, too few for a hold fit")
    now, after = values[:-1], values[1:]
    spread = now - now.mean()
    if not np.any(spread):
        raise MeasureError("the held node did not move")
    ratio = float(np.sum(spread * (after - after.mean())) / np.sum(spread ** 2))
    if not 0 < ratio < 1:
        raise MeasureError(f"the held node does not settle (ratio {ratio:.6g} a clock)")
    final = float((after.mean() - ratio * now.mean()) / (1 - ratio))
    return -1 / math.log(ratio), final



def lock_drops(time, wave, threshold, after):
    """Falls of a flag between its first rise after a time and the end of the record.

    None when it never rises after that time.
    """
    rises = crossings(time, wave, threshold, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        return None
    falls = crossings(time, wave, threshold, "fall")
    return int(np.sum(falls > rises[0]))
