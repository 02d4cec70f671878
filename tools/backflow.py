"""Reverse charge through an output switch while its own plate moves"""

import numpy as np

from tools import waveform

EDGE_LOW = 0.05
EDGE_HIGH = 0.95


def edge_windows(t, plate, vdd, t0, t1):
    """Intervals in [t0, t1] where the plate is between 5 % and 95 % of vdd on an edge."""
    t, plate = waveform._signals(t, plate)
    t0, t1 = waveform._window(t, t0, t1)
    if vdd <= 0:
        raise waveform.WaveformError(f"supply {vdd} V is not positive")
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    windows = []
    for direction in ("rise", "fall"):
        start_level, end_level = (low, high) if direction == "rise" else (high, low)
        starts = waveform.crossings(t, plate, start_level, direction)
        ends = waveform.crossings(t, plate, end_level, direction)
        for middle in waveform.crossings(t, plate, vdd / 2, direction):
            if not t0 <= middle <= t1:
                continue
            before = starts[starts <= middle]
            after = ends[ends >= middle]
            if before.size == 0 or after.size == 0:
                raise waveform.WaveformError(f"plate edge at {middle:g} s is cut by the record")
            windows.append((float(before[-1]), float(after[0])))
    return sorted(windows)


def _charge(t, current, start, stop, part):
    times, (values,) = waveform._slice(t, [current], start, stop)
    values = part(values)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def reverse_share(t, current, plate, vdd, t0, t1):
    """Reverse charge during the plate's edges, in percent of the average packet.

    current is positive when the switch delivers charge to the output. Returns
    the share, the reverse charge per cycle and the average packet, in coulombs.
    """
    t, current, plate = waveform._signals(t, current, plate)
    windows = edge_windows(t, plate, vdd, t0, t1)
    rises = [middle for middle in waveform.crossings(t, plate, vdd / 2, "rise") if t0 <= middle <= t1]
    if not rises:
        raise waveform.WaveformError("the plate never rose in the window")
    packet = _charge(t, current, t0, t1, lambda values: values) / len(rises)
    if packet <= 0:
        raise waveform.WaveformError(f"the switch delivered {packet:.3g} C per cycle, not a packet")
    reverse = sum(_charge(t, current, start, stop, lambda values: np.maximum(-values, 0))
                  for start, stop in windows) / len(rises)
    return 100 * reverse / packet, reverse, packet


def worst_share(t, switches, vdd, t0, t1):
    """Largest reverse share over the switches, given as {name: (current, plate)}."""
    if not switches:
        raise waveform.WaveformError("no switch given")
    shares = {name: reverse_share(t, current, plate, vdd, t0, t1) for name, (current, plate) in switches.items()}
    name = max(shares, key=lambda key: shares[key][0])
    return name, shares
