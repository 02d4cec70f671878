"""Waveform measurements on non-uniform time grids"""

from collections import namedtuple

import numpy as np

Cycles = namedtuple("Cycles", "start end count")


class WaveformError(ValueError):
    pass


def _signals(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise WaveformError(f"time needs at least two samples, got shape {t.shape}")
    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise WaveformError(f"signal shape {signal.shape} does not match time shape {t.shape}")
        if not np.all(np.isfinite(signal)):
            raise WaveformError("signal contains NaN or infinite values")
        checked.append(signal)
    if not np.all(np.isfinite(t)):
        raise WaveformError("time contains NaN or infinite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise WaveformError("time is not monotonic increasing")
    return (t, *checked)


def _window(t, t0, t1):
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t0 >= t1:
        raise WaveformError(f"window [{t0:g}, {t1:g}] is empty or not finite")
    if t0 < t[0] or t1 > t[-1]:
        raise WaveformError(f"window [{t0:g}, {t1:g}] s lies outside the record [{t[0]:g}, {t[-1]:g}] s")
    return t0, t1


def _slice(t, signals, t0, t1):
    # Cut the window out and interpolate every signal at both edges.
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    cut = [np.concatenate(([np.interp(t0, t, signal)], signal[inside], [np.interp(t1, t, signal)]))
           for signal in signals]
    return times, cut


def _time_mean(times, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0]))


def crossings(t, v, level, direction="both"):
    """Times where v passes level, linearly interpolated."""
    if direction not in ("rise", "fall", "both"):
        raise WaveformError(f"direction must be rise, fall or both, not {direction!r}")
    t, v = _signals(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise WaveformError("level is not finite")

    above = v >= level
    step = np.flatnonzero(above[1:] != above[:-1])
    rising = above[step + 1]
    if direction == "rise":
        step = step[rising]
    elif direction == "fall":
        step = step[~rising]

    first, second = v[step], v[step + 1]
    fraction = (level - first) / (second - first)
    return t[step] + fraction * (t[step + 1] - t[step])


def whole_cycles(t, marker, level, t_start, t_end):
    """First and last rising marker crossing inside the window, and the cycles between."""
    t, marker = _signals(t, marker)
    t_start, t_end = _window(t, t_start, t_end)
    rises = crossings(t, marker, level, "rise")
    inside = rises[(rises >= t_start) & (rises <= t_end)]
    if inside.size < 2:
        raise WaveformError(
            f"{inside.size} rising crossing(s) of {level:g} in [{t_start:g}, {t_end:g}] s, need two")
    return Cycles(float(inside[0]), float(inside[-1]), int(inside.size - 1))


def steady_edges(t, marker, level, t_from, skip=2):
    """Rising marker crossings from the end of the skip-th cycle after the first high marker, to the last.

    The first high marker is the marker at t_from if it is high there, else its
    first rising crossing after t_from. Each cycle ends on the next rising crossing.
    """
    t, marker = _signals(t, marker)
    t_from, skip = float(t_from), int(skip)
    if not (t[0] <= t_from < t[-1]):
        raise WaveformError(f"start {t_from:g} s lies outside the record [{t[0]:g}, {t[-1]:g}) s")
    if skip < 1:
        raise WaveformError(f"must skip at least one cycle, not {skip}")

    # find the first high marker and the crossings after it
    rises = crossings(t, marker, level, "rise")
    if np.interp(t_from, t, marker) >= level:
        first = t_from
        later = rises[rises > t_from]
    else:
        after = rises[rises >= t_from]
        if after.size == 0:
            raise WaveformError(f"the marker never rises through {level:g} after {t_from:g} s")
        first = after[0]
        later = after[1:]

    # open the window after the skipped cycles
    edges = later[skip - 1:]
    if edges.size < 2:
        raise WaveformError(
            f"{later.size} rising crossing(s) of {level:g} after the first high marker at {first:g} s, "
            f"need {skip + 1} to close one cycle after skipping {skip}")
    return edges


def last_edges(t, marker, level, t_end, count=2, span=0.0):
    """Rising marker crossings at or before t_end that close the last whole cycles.

    The cycles are the last count, or more where the cycles that end within span
    of the last crossing are more.
    """
    t, marker = _signals(t, marker)
    t_end = float(t_end)
    if not (t[0] < t_end <= t[-1]):
        raise WaveformError(f"end {t_end:g} s lies outside the record ({t[0]:g}, {t[-1]:g}] s")
    if int(count) < 1:
        raise WaveformError(f"need at least one cycle, not {count}")
    rises = crossings(t, marker, level, "rise")
    rises = rises[rises <= t_end]
    if rises.size < int(count) + 1:
        raise WaveformError(f"{max(rises.size - 1, 0)} whole cycle(s) of the marker before {t_end:g} s, "
                            f"need {int(count)}")
    within = int(np.count_nonzero(rises >= rises[-1] - float(span))) - 1
    return rises[-(max(int(count), within) + 1):]


def cycle_ripples(t, v, edges):
    """Peak-to-peak of v within each cycle between consecutive edges."""
    t, v = _signals(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise WaveformError(f"need at least two edges for a cycle, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("cycle edges are not strictly increasing")
    _window(t, edges[0], edges[-1])
    ripples = []
    for start, end in zip(edges[:-1], edges[1:]):
        _, (values,) = _slice(t, [v], start, end)
        ripples.append(values.max() - values.min())
    return np.array(ripples)


def mean_and_ripple(t, v, t0, t1):
    """Time-weighted mean and peak-to-peak of v over [t0, t1]."""
    t, v = _signals(t, v)
    t0, t1 = _window(t, t0, t1)
    times, (values,) = _slice(t, [v], t0, t1)
    return _time_mean(times, values), float(values.max() - values.min())


def settling_time(t, v, target, band, t_start):
    """Time after t_start from which v stays within target +- band to the end."""
    t, v = _signals(t, v)
    target, band = float(target), float(band)
    if not (np.isfinite(target) and np.isfinite(band)) or band <= 0:
        raise WaveformError(f"band must be positive, got {band:g}")
    t_start = float(t_start)
    if not (t[0] <= t_start < t[-1]):
        raise WaveformError(f"start {t_start:g} s lies outside the record [{t[0]:g}, {t[-1]:g}) s")
    times, (values,) = _slice(t, [v], t_start, t[-1])

    outside = np.abs(values - target) > band
    if outside[-1]:
        raise WaveformError(
            f"never settled: last sample {values[-1]:g} is outside {target:g} +- {band:g}")
    if not outside.any():
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = target + band if values[last] > target else target - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


def average_power(t, v, i, t0, t1):
    """Time-weighted mean of v * i over [t0, t1], in the sign of the data.

    ngspice gives a voltage source's current as flowing into its positive
    terminal, so a supply that delivers power yields a negative result here.
    Use delivered_power() to get it as a positive number.
    """
    t, v, i = _signals(t, v, i)
    t0, t1 = _window(t, t0, t1)
    times, (volts, amps) = _slice(t, [v, i], t0, t1)
    return _time_mean(times, volts * amps)


def delivered_power(t, v, i, t0, t1):
    """Power delivered by a supply source, positive when it supplies the circuit."""
    return -average_power(t, v, i, t0, t1)
