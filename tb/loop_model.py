"""Behavioural Andsam loop for the logic bench."""

import math

from model.ring import RingTable

FREF = 40e6
TREF = 1 / FREF

# time for C1 and vtune to settle within 1 mV of vmid under hold, worst of the filter bench's starts (datasheet row
# hold_settle, schematic), taken as three time constants of a first-order settle
HOLD_SETTLE = {"tt": 333.1e-9, "ss": 483.1e-9, "ff": 235.1e-9}


def flattened(ring, bands, spread=1e-4):
    """The same ring with the given bands nearly untunable, as if their tuning had failed."""
    points = []
    for band in range(RingTable.BANDS):
        for vtune, frequency in zip(ring.vtunes[band], ring.frequencies[band]):
            if band in bands:
                frequency = float(ring.frequency(band, ring.vmid)) * (1 + spread * (vtune - ring.vmid))
            points.append((band, vtune, frequency))
    return RingTable(points, ring.vmid, ring.half_window)


class LoopModel:
    """The analog side of the loop, advanced at each reference edge.

    lock_offset places the locked divided edge after the reference edge (12.5 ns puts it on the falling edge).
    """

    def __init__(self, ring, slew=0.15e6, frequency_threshold=300e-6, dead_zone=1.5e-9, phase_gain=0.1,
                 lock_offset=0.0, hold_time_constant=HOLD_SETTLE["tt"] / 3):
        self.ring = ring
        self.slew = slew
        self.hold_time_constant = hold_time_constant
        self.frequency_threshold = frequency_threshold
        self.dead_zone = dead_zone
        self.phase_gain = phase_gain
        self.lock_offset = lock_offset
        self.factor = 1.0
        self.band, self.n, self.hold, self.loops = 8, 25, True, False
        self.vtune = ring.vmid
        self.settled = False
        self.phase, self.anchor = 0.0, 0.0
        self.transition = 0
        self.frequency = self._free_frequency()

    # controls from the logic
    def set_controls(self, time, band, n, hold, loops):
        self._anchor(time)
        if (band, n) != (self.band, self.n) or hold or not loops:
            self.settled = False
        if n != self.n:
            self.transition = math.floor(self.phase / (n / 2))
        self.band, self.n, self.hold, self.loops = band, n, bool(hold), bool(loops)
        self.frequency = self._frequency()

    def jump(self, time, factor):
        """Multiply the ring's frequency by factor from now on."""
        self._anchor(time)
        self.factor = factor
        self.settled = False
        self.frequency = self._frequency()

    @property
    def target(self):
        return self.n * FREF

    @property
    def supply(self):
        return 2 * self.ring.vmid

    def target_vtune(self):
        """vtune that gives N x fref in the present band, or the supply rail on its side."""
        vtune = self.ring.vtune_for(self.band, self.target / self.factor)
        if vtune is not None:
            return vtune, True
        high = self.ring.window[1]
        top = self.factor * float(self.ring.frequency(self.band, high))
        return (self.supply, False) if top < self.target else (0.0, False)

    def phase_error(self, time):
        """Divided phase against the lock point at a reference edge, in seconds (positive when early)."""
        cycles = self.phase_at(time) / self.n + self.lock_offset / TREF
        return (cycles - math.floor(cycles + 0.5)) * TREF

    def reference_edge(self, time):
        """Advance one reference cycle; returns hlp_act for the cycle that starts now."""
        self._anchor(time)
        error = self.phase_error(time)
        active = self.loops and (abs(self.frequency / self.target - 1) > self.frequency_threshold
                                 or abs(error) > self.dead_zone)

        if self.hold:
            self.vtune = self.ring.vmid + (self.vtune - self.ring.vmid) * math.exp(-TREF / self.hold_time_constant)
        elif self.loops and not self.settled:
            goal, reachable = self.target_vtune()
            step = self.slew * TREF
            if abs(goal - self.vtune) <= step:
                self.vtune = goal
                self.settled = reachable
            else:
                self.vtune += math.copysign(step, goal - self.vtune)
        self.frequency = self._frequency()

        if self.loops and self.settled:
            self.phase -= self.phase_gain * error / TREF * self.n
        return active

    def next_divided_edge(self, time):
        """Time and level of the next divided-clock transition, if nothing changes before it.

        Transitions are counted, not found from the phase, so that one which falls on a reference edge
        is never lost when that edge moves the phase.
        """
        half = self.n / 2
        index = self.transition + 1
        when = self.anchor + (index * half - self.phase) / self.frequency
        return max(when, time), int(index % 2 == 0)

    def divided_edge_done(self):
        self.transition += 1

    def phase_at(self, time):
        return self.phase + self.frequency * (time - self.anchor)

    def _anchor(self, time):
        self.phase = self.phase_at(time)
        self.anchor = time

    def _free_frequency(self):
        # the ring tables end at the window, so past it the ring stays at the edge's frequency
        low, high = self.ring.window
        return self.factor * float(self.ring.frequency(self.band, min(max(self.vtune, low), high)))

    def _frequency(self):
        return self.target if (self.loops and self.settled) else self._free_frequency()


def predicted_band(ring, target):
    """Band that holds target best: the one whose vtune for it lies nearest vmid."""
    best = None
    for band in range(RingTable.BANDS):
        vtune = ring.vtune_for(band, target)
        if vtune is not None and (best is None or abs(vtune - ring.vmid) < best[1]):
            best = (band, abs(vtune - ring.vmid))
    return None if best is None else best[0]


def search_band(ring, target):
    """Band that the search picks when every count is the floor of the window times the frequency ratio."""
    def count(band, window):
        return math.floor(window * float(ring.frequency(band, ring.vmid)) / target)

    result, passed, failed = 0, None, None
    for step, window in enumerate((32, 32, 32, 128)):
        trial = result | (8 >> step)
        counted = count(trial, window)
        scaled = counted * (128 // window)
        if counted <= window:
            result, passed = trial, (trial, scaled)
        else:
            failed = (trial, scaled)
    if passed is None:
        return 0
    if failed is None:
        return 15
    low, high = 128 - passed[1], failed[1] - 128
    if low != high:
        return passed[0] if low < high else failed[0]
    # the band of the final window is the odd one
    return passed[0] if passed[0] % 2 else failed[0]
