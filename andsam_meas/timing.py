"""Edge times, frequency error, reference spur, pulse counts and power from simulated waveforms."""

import numpy as np


class BadWave(Exception):
    pass


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BadWave("a waveform needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BadWave("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BadWave("the waveform's time does not increase")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level going up (or down), by linear interpolation."""
    time, value = _checked(time, value)
    above = value >= level
    where = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[where], time[where + 1], value[where], value[where + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def within(edges, start, stop):
    edges = np.asarray(edges, float)
    return edges[(edges >= start) & (edges <= stop)]


def period(edges):
    """Mean period from a straight-line fit of edge time against edge number."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise BadWave(f"{edges.size} edges are too few to give a period")
    return float(np.polyfit(np.arange(edges.size), edges, 1)[0])


def frequency_error_ppm(edges, target_hz):
    return (1 / period(edges) / target_hz - 1) * 1e6


def spur_dbc(edges, offset_hz):
    """Level of the phase-modulation sidebands at offset_hz, from the edges' deviation from a straight line.

    A timing deviation A*cos(2*pi*offset*t) on a carrier f0 is phase modulation of index 2*pi*f0*A, whose first
    sidebands each lie 20*log10(pi*f0*A) below the carrier.
    """
    edges = np.asarray(edges, float)
    count = edges.size
    if count < 8:
        raise BadWave(f"{count} edges are too few for a spur")
    span = edges[-1] - edges[0]
    cycles = int(np.floor(span * offset_hz + 1e-6))
    if cycles < 2:
        raise BadWave(f"the edges span {span * 1e9:.3g} ns, under two periods of the offset")
    # whole periods of the offset only, so that no leakage from the window's ends shows as a spur
    kept = edges[edges <= edges[0] + cycles / offset_hz + 0.5 * (edges[1] - edges[0])]
    number = np.arange(kept.size)
    line = np.polyfit(number, kept, 1)
    deviation = kept - np.polyval(line, number)
    phasor = 2 / kept.size * np.sum(deviation * np.exp(-2j * np.pi * offset_hz * kept))
    carrier = 1 / line[0]
    amplitude = abs(phasor)
    if amplitude == 0:
        return -400.0
    return float(20 * np.log10(np.pi * carrier * amplitude))


def pulses(time, value, level, start, stop):
    """Rising crossings of level within [start, stop], and a pulse already high at start counts once."""
    time, value = _checked(time, value)
    count = within(crossings(time, value, level), start, stop).size
    if np.interp(start, time, value) >= level:
        count += 1
    return int(count)


def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule on the simulator's own points."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise BadWave(f"the window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def power_mw(time, supply_current, volts, start, stop):
    """Power drawn from a supply source, whose current ngspice counts positive into its + node."""
    return -volts * average(time, supply_current, start, stop) * 1e3
