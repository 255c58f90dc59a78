"""Linear phase-domain loops, in seconds of timing: the sub-sampling loop and the helper loop.

A pump of gain k (charge per reference cycle for each second of timing error, so amperes) drives the filter
with an average current k * e / tref, of which a share alpha leaves x. The ring turns vtune into a relative
frequency change (Kvco / f per volt), whose integral is the output's timing. The open loop is

    G(s) = k / tref * Z(s) * (Kvco / f) / s * exp(-s * delay)

with Z the filter's vtune per ampere at vctrl, alpha leaving x.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .filter import Filter


class NoCrossover(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    filter: Filter
    gain: float  # k, A (C per cycle per s of timing error)
    alpha: float  # share of the vctrl charge that leaves x
    kvco_over_f: float  # 1/V
    tref: float
    delay: float  # s, from the sampling instant to the charge, with the sampling's own tref/2

    def open_loop(self, frequency):
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, float))
        forward = self.gain / self.tref * self.filter.pump(s, self.alpha) * self.kvco_over_f / s
        return forward * np.exp(-s * self.delay)

    def crossover_hz(self, low=1e3, high=None):
        """Unity-gain frequency of the open loop, where the loop's bandwidth is read."""
        high = high or 0.5 / self.tref
        magnitude = lambda frequency: np.log(np.abs(self.open_loop(frequency))[0])  # noqa: E731
        grid = np.geomspace(low, high, 400)
        values = np.log(np.abs(self.open_loop(grid)))
        falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if falls.size == 0:
            raise NoCrossover(f"the open loop does not cross unity between {low:g} and {high:g} Hz")
        index = falls[-1]
        return float(brentq(magnitude, grid[index], grid[index + 1], xtol=1e-3))

    def phase_margin_deg(self, crossover=None):
        """180 degrees plus the open loop's phase at crossover: the integrator's 90, the filter's own, the delay's."""
        crossover = self.crossover_hz() if crossover is None else crossover
        filter_phase = np.degrees(np.angle(self.filter.pump(2j * np.pi * crossover, self.alpha)[0]))
        return float(180 - 90 + filter_phase - 360 * crossover * self.delay)

    def closed_loop(self, frequency):
        """Output timing per reference timing, and per timing noise at the ring (the high-pass)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain), 1 / (1 + gain)

    def discrete_open_loop(self, frequency, aliases=400):
        """The loop as it is: one charge packet a reference cycle, delayed by the pump's own delay.

        The packet train is impulse sampling, so the loop gain at frequency is the sum of the continuous
        forward path over every alias, divided by tref; the sampling's tref/2 is not added here.
        """
        frequency = np.atleast_1d(np.asarray(frequency, float))
        pump_delay = self.delay - self.tref / 2
        total = np.zeros(frequency.size, complex)
        for alias in range(-aliases, aliases + 1):
            s = 2j * np.pi * (frequency + alias / self.tref)
            total += self.gain / self.tref * self.filter.pump(s, self.alpha) * self.kvco_over_f / s * np.exp(-s * pump_delay)
        return total

    def discrete_margin(self):
        """Unity-gain frequency and phase margin of the sampled loop, below half the reference."""
        grid = np.linspace(1e4, 0.45 / self.tref, 900)
        values = np.abs(self.discrete_open_loop(grid))
        falls = np.flatnonzero((values[:-1] > 1) & (values[1:] <= 1))
        if falls.size == 0:
            raise NoCrossover("the sampled loop does not cross unity below half the reference")
        index = falls[-1]
        crossover = float(brentq(lambda f: np.abs(self.discrete_open_loop(f)[0]) - 1, grid[index], grid[index + 1], xtol=10))
        return crossover, float(180 + np.degrees(np.angle(self.discrete_open_loop(crossover)[0])))


def sub_sampling(filter, kt, alpha, kvco_over_f, tref, pump_delay):
    return Loop(filter, kt, alpha, kvco_over_f, tref, pump_delay + tref / 2)


def helper(filter, current, alpha, kvco_over_f, tref, pump_delay):
    """The helper loop linearised outside its dead zone: charge current * width each cycle."""
    return Loop(filter, current, alpha, kvco_over_f, tref, pump_delay + tref / 2)
