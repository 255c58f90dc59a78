"""The loop in time, one reference cycle after another: charge packets into the filter, the ring's phase.

The filter's three node voltages follow dV/dt = -C^-1 G V between events, solved exactly with matrix
exponentials on a 0.5 ns grid. The ring's phase in cycles is the integral of f(band, vtune). At each reference
edge the sampler reads the tap's offset from the ring's phase, and, unless the helper was active in the cycle
before, both sub-sampling pumps deliver their charge a pulse centre later. The helper's PFD compares the
reference with the divided clock, whose edges fall where the ring's phase passes a multiple of N. Its pulses
lose the dead zone of the present state, inner while hlp_act is high and outer otherwise, and deliver the
measured charge for the width that is left, into vctrl and out of x, with the near units on until the outer tap.
Lock is declared by the control logic's own rules, in LockDetector.
"""

import bisect
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .filter import VCTRL, VTUNE, X, Filter

GRID = 0.5e-9
EDGE_PULSE = 20e-12  # the output pulse at a zone's edge, as the dead-zone bench defines the zone

# the sequencer's lock windows and time-out
WINDOW_MIN = 16
WINDOW_MAX = 160
LOCK_MARGIN = 1
TIMEOUT = 480
COUNT_WIDTH = 10


@dataclass
class Pump:
    """The sampling detector: charge of each pump per cycle against the tap's offset from CP1's zero."""

    offset: np.ndarray  # s, over one tap period of the measurement, ascending
    q1: np.ndarray  # C into vctrl
    q2: np.ndarray  # C out of x
    scale: float = 1.0  # this code's gain over the measured code's
    alpha_scale: float = 1.0  # this code's CP2 share over the measured code's
    pulse_centre: float = 4e-9
    period: float = 1e-9  # the tap period of the measurement

    def charges(self, offset, ring_period):
        """Periodic in the ring's period: the linear part in seconds as measured, the rest stretched by phase."""
        quarter = self.period / 4
        magnitude = abs(offset)
        if magnitude > quarter and ring_period / 2 > quarter:
            magnitude = quarter + (magnitude - quarter) * (self.period / 2 - quarter) / (ring_period / 2 - quarter)
        mapped = np.sign(offset) * magnitude
        q1 = np.interp(mapped, self.offset, self.q1, period=self.period)
        q2 = np.interp(mapped, self.offset, self.q2, period=self.period)
        return self.scale * q1, self.scale * self.alpha_scale * q2


def _extended(widths, values, width):
    """Interpolated inside the measured widths, extended past the longest by the last slope."""
    widths, values = np.asarray(widths), np.asarray(values)
    if width <= widths[-1]:
        return float(np.interp(width, widths, values))
    slope = (values[-1] - values[-2]) / (widths[-1] - widths[-2])
    return float(values[-1] + slope * (width - widths[-1]))


@dataclass
class Helper:
    """Charge against pulse width, each side: into vctrl (q1) and out of or into x (q2), both positive.

    width, q1 and q2 hold pulses of the outer zone. near holds, for each side, the same with the pump's near
    input on throughout, as a pulse of the inner zone has it until the outer tap fires.
    """

    width: dict  # side -> widths, s
    q1: dict
    q2: dict
    inner: dict  # side -> dead zone, s
    outer: dict
    near: dict = None  # side -> {"width", "q1", "q2"}

    def _far(self, side, width):
        return (_extended(self.width[side], self.q1[side], width),
                _extended(self.width[side], self.q2[side], width))

    def _near(self, side, width):
        table = self.near[side]
        return _extended(table["width"], table["q1"], width), _extended(table["width"], table["q2"], width)

    def charge(self, side, width, zone=None):
        """Charge of a pulse of the given width after the zone it started with, outer when zone is None.

        Below the shortest measured width the charge is that width's, since the helper's input catcher stretches
        every pulse it sees to the same least length. A pulse of the inner zone has near on for the first
        outer less inner of its width, and the outer zone's charge for the rest.
        """
        if width <= 0:
            return 0.0, 0.0
        if self.near is None or zone is None or zone >= self.outer[side]:
            return self._far(side, width)
        split = self.outer[side] - self.inner[side]
        if width <= split:
            return self._near(side, width)
        near, far, far_split = self._near(side, split), self._far(side, width), self._far(side, split)
        return near[0] + far[0] - far_split[0], near[1] + far[1] - far_split[1]


@dataclass
class Gear:
    """The acquisition gear while acq is high: the loop filter with R1 raised, and the helper's charge scaled."""

    filter: Filter
    helper_scale: float = 1.0


@dataclass
class Plant:
    filter: Filter
    ring: object  # model.ring.RingTable
    band: int
    modulus: int
    tref: float
    pump: Pump
    helper: Helper
    sampler_phase: float = 0.0  # where the tap's lock points sit against the PFD's zero, in ring cycles
    gear: Gear = None  # None where the loop has no acquisition gear
    _cache: dict = field(default_factory=dict, repr=False)

    def matrices(self, steps, geared=False):
        """Propagation and its time integral over a number of grid steps, in the acquisition gear or not."""
        filter = self.gear.filter if geared else self.filter
        if (steps, geared) not in self._cache:
            capacitance = np.diag([filter.c2, filter.c1, filter.c3])
            conductance = filter.admittance(0.0)[0].real
            system = -np.linalg.solve(capacitance, conductance)
            augmented = np.zeros((6, 6))
            augmented[:3, :3] = system
            augmented[:3, 3:] = np.eye(3)
            full = expm(augmented * steps * GRID)
            self._cache[(steps, geared)] = (full[:3, :3], full[:3, 3:])
        return self._cache[(steps, geared)]

    def inject(self, voltages, into_vctrl, out_of_x):
        voltages[VCTRL] += into_vctrl / self.filter.c2
        voltages[X] -= out_of_x / self.filter.c1


class LockDetector:
    """The sequencer's lock test during acquisition, one reference edge at a time.

    Edge 0 is the first with the loops closed, one edge after the search's last window ends, where the first
    lock window and the time-out start. Windows are aligned: window k ends at edge k * window - 1, and lock is
    declared there when no edge of the window saw hlp_act and the divided count over it is within LOCK_MARGIN
    of the window. The time-out falls on edge TIMEOUT - 1, after a window ending there has had its test.
    After a time-out or a loss of lock the logic holds the loop and starts again, which is not followed here.
    """

    def __init__(self, window=64, timeout=TIMEOUT):
        if not isinstance(window, (int, np.integer)) or not WINDOW_MIN <= window <= WINDOW_MAX:
            raise ValueError(f"the logic takes lock windows of {WINDOW_MIN} to {WINDOW_MAX} cycles, not {window!r}")
        self.window = int(window)
        self.timeout = timeout
        self.cycle = 0
        self.start_count = 0
        self.clean = True
        self.locked_at = -1
        self.lost_at = -1
        self.timed_out_at = -1
        self.windows = []  # (edge, divided count) at each window's end

    def edge(self, count, active):
        """One reference edge, with the divided count and hlp_act as the logic sees them on it."""
        cycle = self.cycle
        self.cycle += 1
        if self.lost_at >= 0 or self.timed_out_at >= 0:
            return
        if cycle % self.window != self.window - 1:
            self.clean = self.clean and not active
            if self.locked_at >= 0 and active:
                self.lost_at = cycle
            elif self.locked_at < 0 and cycle == self.timeout - 1:
                self.timed_out_at = cycle
            return

        counted = (count - self.start_count) % (1 << COUNT_WIDTH)
        good = self.window - LOCK_MARGIN <= counted <= self.window + LOCK_MARGIN
        self.windows.append((cycle, counted))
        if self.locked_at >= 0:
            if active or not good:
                self.lost_at = cycle
        elif self.clean and not active and good:
            self.locked_at = cycle
        elif cycle == self.timeout - 1:
            self.timed_out_at = cycle
        self.start_count = count
        self.clean = True


@dataclass
class Trace:
    ref: list = field(default_factory=list)  # reference edge times
    div: list = field(default_factory=list)  # divided edge times
    vtune: list = field(default_factory=list)  # at each reference edge
    active: list = field(default_factory=list)  # hlp_act during each cycle
    pulses: list = field(default_factory=list)  # helper pulses ending in each cycle
    locked_at: int = -1  # cycle at which lock is declared
    lost_at: int = -1  # cycle at which the logic drops lock again
    timed_out_at: int = -1  # cycle of the acquisition time-out, with no lock declared
    windows: list = field(default_factory=list)  # (cycle, divided count) at each lock window's end
    acq_fell_at: float = -1.0  # time at which the acquisition gear fell, or -1

    def phase_error(self, tref):
        """Divided minus reference at each reference edge, from the nearest divided edge within half a cycle."""
        ref, div = np.asarray(self.ref), np.asarray(self.div)
        if div.size == 0:
            return np.full(ref.size, np.nan)
        index = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
        candidates = np.stack([div[np.maximum(index - 1, 0)], div[index]]) - ref
        nearest = candidates[np.argmin(np.abs(candidates), axis=0), np.arange(ref.size)]
        return np.where(np.abs(nearest) <= tref / 2, nearest, np.nan)


def simulate(plant, cycles, vtune, phase=0.0, ref_offset=None, ss_enabled=True, helper_enabled=True,
             lock_window=64, active=False, timeout=TIMEOUT):
    """Run the loop for a number of reference cycles from vctrl = x = vtune and a ring phase (cycles).

    ref_offset(k) gives reference edge k's shift from its grid in seconds. Cycle 0 is the first with the loops
    closed, and lock is declared as the control logic declares it (LockDetector), on the divided count and
    hlp_act that its falling-edge synchronisers pass on, each read 1.5 cycles before the edge that uses it.
    """
    # the run starts half a cycle early, so that a divided edge just before the first reference edge is seen
    voltages = np.full(3, float(vtune))
    early = plant.tref / 2
    start_frequency = float(plant.ring.frequency(plant.band, vtune))
    state = {"time": -early, "theta": float(phase) - start_frequency * early, "inner": active, "activity": False,
             "acq": plant.gear is not None, "switch": np.inf}
    next_div = [(np.floor(state["theta"] / plant.modulus) + 1) * plant.modulus]
    trace = Trace()
    raw = {"up": None, "dn": None}  # start of a raw PFD pulse that is still high
    zone = {}
    delivered = {"up": (0.0, 0.0), "dn": (0.0, 0.0)}
    pending = []  # (time, into vctrl, out of x)
    detector = LockDetector(lock_window, timeout)

    # the first window's count starts 2.5 cycles before the run, and the ring is taken to run at its
    # starting frequency over the two cycles that the run does not hold
    before = 2 * plant.tref * start_frequency
    earlier_edges = int(np.floor(state["theta"] / plant.modulus) - np.floor((state["theta"] - before) / plant.modulus))

    def frequency(voltage):
        return float(plant.ring.frequency(plant.band, voltage))

    def start(side, time):
        raw[side] = time
        zone[side] = (plant.helper.inner if state["inner"] else plant.helper.outer)[side]
        delivered[side] = (0.0, 0.0)

    def deliver(side, time):
        """The charge that the pulse has given by now, less what it gave before.

        A zone is measured as the raw width that first passes a pulse of EDGE_PULSE, so a raw pulse just past
        its zone leaves that much, and one inside it leaves nothing.
        """
        width = time - raw[side] - zone[side]
        if width < 0 or not helper_enabled:
            return
        # the PFD's output pulse sets the activity flag, whether or not the pump delivers charge for it
        state["activity"] = True
        width += EDGE_PULSE
        q1, q2 = plant.helper.charge(side, width, zone[side])
        if state["acq"]:
            q1, q2 = q1 * plant.gear.helper_scale, q2 * plant.gear.helper_scale
        step = q1 - delivered[side][0], q2 - delivered[side][1]
        if step[0] <= 0:
            return
        delivered[side] = (q1, q2)
        sign = 1.0 if side == "up" else -1.0
        plant.inject(voltages, sign * step[0], sign * step[1])

    def end(side, time):
        deliver(side, time)
        raw[side] = None

    def divided_edge(time):
        trace.div.append(time)
        if raw["up"] is not None:
            end("up", time)
        elif raw["dn"] is None and helper_enabled:
            start("dn", time)

    def advance(until):
        """Propagate the filter and the ring's phase, applying due charges and handling divided edges.

        A step that a divided edge falls in is cut at the next grid point, so that the charge of a pulse that
        the edge ends reaches the ring's phase from there on.
        """
        while True:
            pending.sort()
            stop = min(until, pending[0][0]) if pending else until
            stop = min(stop, state["switch"])
            steps = int(round((stop - state["time"]) / GRID))
            if steps > 0:
                begin = voltages[VTUNE]
                slope = plant.ring.gain(plant.band, begin)
                rate0 = frequency(begin)
                propagate, integral = plant.matrices(steps, state["acq"])
                rate = rate0 + slope * ((integral @ voltages)[VTUNE] / (steps * GRID) - begin)
                if state["theta"] + rate * steps * GRID >= next_div[0]:
                    crossing = (next_div[0] - state["theta"]) / rate
                    steps = max(1, int(np.ceil(crossing / GRID - 1e-9)))
                    propagate, integral = plant.matrices(steps, state["acq"])
                    rate = rate0 + slope * ((integral @ voltages)[VTUNE] / (steps * GRID) - begin)
                span = steps * GRID
                theta_before, time_before = state["theta"], state["time"]
                state["theta"] += rate * span
                voltages[:] = propagate @ voltages
                state["time"] += span
                while state["theta"] >= next_div[0]:
                    divided_edge(time_before + (next_div[0] - theta_before) / rate)
                    next_div[0] += plant.modulus
            if state["switch"] <= state["time"] + GRID / 2:
                # the gear falls with lock, on the falling reference edge
                state["acq"], state["switch"] = False, np.inf
                trace.acq_fell_at = state["time"]
                continue
            if pending and pending[0][0] <= state["time"] + GRID / 2:
                _, into_vctrl, out_of_x = pending.pop(0)
                plant.inject(voltages, into_vctrl, out_of_x)
                continue
            if state["time"] >= until - GRID / 2:
                return

    for cycle in range(cycles):
        edge = cycle * plant.tref + (ref_offset(cycle) if ref_offset else 0.0)
        advance(edge)
        trace.ref.append(edge)
        trace.vtune.append(float(voltages[VTUNE]))

        # the edge ends a dn pulse (and such a pulse counts in the new cycle too) or keeps an up pulse going
        spans = False
        was_dn = raw["dn"] is not None
        if was_dn:
            before = state["activity"]
            state["activity"] = False
            end("dn", edge)
            spans = state["activity"]
            state["activity"] = state["activity"] or before
        elif raw["up"] is not None:
            deliver("up", edge)

        # hlp_act for the new cycle, and the zone it selects
        trace.pulses.append(int(state["activity"]))
        state["inner"] = state["activity"] if helper_enabled else False
        state["activity"] = spans
        trace.active.append(state["inner"])
        if raw["up"] is None and not was_dn and helper_enabled:
            start("up", edge)

        # sub-sampling detector, off while the helper is active
        if ss_enabled and not state["inner"]:
            period = 1 / frequency(voltages[VTUNE])
            # the grid stops within a quarter step of the edge; the phase is carried to the edge itself
            theta = state["theta"] + frequency(voltages[VTUNE]) * (edge - state["time"])
            fraction = (theta + plant.sampler_phase) % 1.0
            offset = -fraction * period if fraction < 0.5 else (1 - fraction) * period
            q1, q2 = plant.pump.charges(offset, period)
            pending.append((edge + plant.pump.pulse_centre, q1, q2))

        # lock test on what the synchronisers pass on
        sampled = edge - 1.5 * plant.tref
        count = earlier_edges + bisect.bisect_right(trace.div, sampled)
        seen_active = trace.active[cycle - 2] if cycle >= 2 else active
        detector.edge(count, seen_active)
        if state["acq"] and detector.locked_at >= 0 and not np.isfinite(state["switch"]):
            state["switch"] = edge + plant.tref / 2

    # half a cycle more, so that the last reference edge has its divided edge
    advance(trace.ref[-1] + plant.tref / 2)
    trace.locked_at, trace.lost_at, trace.timed_out_at = detector.locked_at, detector.lost_at, detector.timed_out_at
    trace.windows = detector.windows
    return trace


def drift(trace, tref, first, last):
    """Slope of the divided-minus-reference phase over reference cycles [first, last), in s per s."""
    errors = trace.phase_error(tref)[first:last]
    times = np.asarray(trace.ref[first:last])
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        return np.inf
    return float(np.polyfit(times, errors, 1)[0])


def settling_cycles(trace, tref, limit, window=20):
    """The first cycle from which the phase drifts less than limit (s/s) over every later window."""
    total = len(trace.ref)
    slopes = [abs(drift(trace, tref, end - window, end)) for end in range(window, total + 1)]
    for index in range(len(slopes)):
        if all(slope < limit for slope in slopes[index:]):
            return index + window
    return None


def step_response(plant, vtune, step=10e-12, before=200, after=40):
    """Divided-minus-reference change in each cycle after a reference step, with the same run unstepped
    taken away, so that no settling of the model's own start enters it."""
    runs = []
    for size in (0.0, step):
        trace = simulate(plant, before + after, vtune, ref_offset=lambda cycle: size if cycle >= before else 0.0)
        runs.append(trace.phase_error(plant.tref)[before:])
    return runs[1] - runs[0]
