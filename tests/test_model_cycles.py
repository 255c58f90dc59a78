import numpy as np
import pytest

from model import cycles
from model.filter import Filter
from model.ring import RingTable

FILTER = Filter(3300, 36e-12, 1.35e-12, 1100, 0.33e-12)
RING = RingTable([(band, vtune, 1e9 * (1 + 0.6 * (vtune - 0.9)) * 1.04 ** (band - 8)) for band in range(16)
                  for vtune in (0.6, 0.9, 1.2)], vmid=0.9)
OFFSETS = np.linspace(-0.5e-9, 0.5e-9, 41)[:-1]
LINEAR = 190e-6 * np.clip(OFFSETS, -60e-12, 60e-12)
PUMP = cycles.Pump(OFFSETS, LINEAR, 2 / 3 * LINEAR, pulse_centre=4e-9)
WIDTHS = np.array([60e-12, 300e-12, 1e-9, 20e-9])
HELPER = cycles.Helper({side: WIDTHS for side in ("up", "dn")}, {side: 90e-6 * WIDTHS for side in ("up", "dn")},
                       {side: 60e-6 * WIDTHS for side in ("up", "dn")}, {"up": 0.5e-9, "dn": 0.5e-9},
                       {"up": 1.9e-9, "dn": 1.9e-9})


def plant(phase=0.0):
    return cycles.Plant(FILTER, RING, 8, 25, 25e-9, PUMP, HELPER, phase)


def test_locked_loop_stays_locked():
    trace = cycles.simulate(plant(), 120, 0.9)
    errors = trace.phase_error(25e-9)
    # the first window ends on the 64th edge after the search's last, which is the run's cycle 63
    assert trace.locked_at == 63
    assert trace.windows == [(63, 64)]
    assert trace.lost_at == -1
    assert sum(trace.pulses) == 0
    assert np.nanmax(np.abs(errors)) < 5e-12


@pytest.mark.parametrize("window", [16, 160])
def test_locked_loop_locks_at_its_first_window(window):
    assert cycles.simulate(plant(), window + 10, 0.9, lock_window=window).locked_at == window - 1


@pytest.mark.parametrize("phase", [-2.2, 1.9, 1.95, -1.95])
def test_lock_waits_for_the_window_after_the_synchronised_activity(phase):
    # starts whose helper burst ends on cycles 56, 63, 61 and 62, near the first window's end
    trace = cycles.simulate(plant(), 300, 0.9, phase=phase)
    last = max(cycle for cycle, active in enumerate(trace.active) if active)
    # the logic reads hlp_act two edges late, so the first clean window starts at or after last + 3
    clean = -(-(last + 3) // 64)
    assert trace.locked_at == 64 * (clean + 1) - 1


def test_a_ring_off_frequency_times_out_and_never_locks():
    # 1.18 GHz against 1.0 GHz: 75.52 divided edges in each window of 64
    trace = cycles.simulate(plant(), 600, 1.2, ss_enabled=False, helper_enabled=False)
    assert trace.locked_at == -1
    assert trace.timed_out_at == 479
    assert [cycle for cycle, _ in trace.windows] == [64 * k - 1 for k in range(1, 8)]
    assert {count for _, count in trace.windows} <= {75, 76}


def feed(detector, cycles_fed, rate=1.0, active=()):
    for cycle in range(cycles_fed):
        detector.edge(int((cycle + 1) * rate), cycle in active)


@pytest.mark.parametrize("window", [16, 64, 160])
def test_lock_is_declared_at_the_end_of_an_aligned_window(window):
    detector = cycles.LockDetector(window)
    feed(detector, 2 * window)
    assert detector.locked_at == window - 1


@pytest.mark.parametrize("busy", [0, 40, 63])
def test_activity_anywhere_in_a_window_holds_lock_to_the_next(busy):
    detector = cycles.LockDetector(64)
    feed(detector, 200, active={busy})
    assert detector.locked_at == 127


@pytest.mark.parametrize("count, locks", [(65, True), (63, True), (66, False), (62, False)])
def test_count_within_one_of_the_window(count, locks):
    detector = cycles.LockDetector(64)
    feed(detector, 600, rate=count / 64)
    assert detector.locked_at == (63 if locks else -1)
    assert detector.timed_out_at == (-1 if locks else 479)


def test_time_out_ends_the_acquisition():
    # quiet from cycle 470 on: the window of 512 to 575 would pass, after the time-out at 479
    detector = cycles.LockDetector(64)
    feed(detector, 600, active=set(range(470)))
    assert detector.timed_out_at == 479
    assert detector.locked_at == -1
    # a window that ends on the time-out's edge is tested first
    detector = cycles.LockDetector(160)
    feed(detector, 600, active=set(range(320)))
    assert detector.locked_at == 479
    assert detector.timed_out_at == -1


def test_activity_or_a_bad_count_after_lock_drops_it():
    detector = cycles.LockDetector(64)
    feed(detector, 200, active={100})
    assert (detector.locked_at, detector.lost_at) == (63, 100)
    detector = cycles.LockDetector(64)
    for cycle in range(200):
        detector.edge(cycle + 1 + (3 if cycle >= 100 else 0), False)
    assert (detector.locked_at, detector.lost_at) == (63, 127)


@pytest.mark.parametrize("window", [15, 161, "64", None])
def test_windows_that_the_register_refuses_are_an_error(window):
    with pytest.raises(ValueError):
        cycles.LockDetector(window)
    with pytest.raises(ValueError):
        cycles.simulate(plant(), 10, 0.9, lock_window=window)


def test_step_response_returns_to_the_reference():
    response = cycles.step_response(plant(), 0.9, step=10e-12, before=80, after=60)
    assert response[0] == pytest.approx(-10e-12, abs=0.2e-12)
    assert abs(response[-1]) < 1e-12
    # a larger pump gain answers faster
    fast = cycles.Plant(FILTER, RING, 8, 25, 25e-9, cycles.Pump(OFFSETS, 2 * LINEAR, 4 / 3 * LINEAR), HELPER)
    assert abs(cycles.step_response(fast, 0.9, before=80, after=60)[3]) < abs(response[3])


def test_helper_brings_a_far_start_back():
    for error in (2.2e-9, -2.2e-9):
        trace = cycles.simulate(plant(), 300, 0.9, phase=-error * 1e9)
        assert sum(trace.pulses[:20]) >= 1
        assert trace.locked_at > 0
        assert sum(trace.pulses[trace.locked_at:]) == 0
    # with the helper off and the pumps off nothing moves the phase
    trace = cycles.simulate(plant(), 40, 0.9, phase=-1.0, ss_enabled=False, helper_enabled=False)
    assert trace.phase_error(25e-9)[-1] == pytest.approx(1e-9, rel=1e-3)


def test_helper_charge_interpolates_and_extends():
    assert HELPER.charge("up", 0.0) == (0.0, 0.0)
    assert HELPER.charge("up", 150e-12)[0] == pytest.approx(90e-6 * 150e-12)
    # below the shortest width the shortest width's charge, as the input catcher stretches the pulse
    assert HELPER.charge("up", 20e-12)[0] == pytest.approx(90e-6 * 60e-12)
    assert HELPER.charge("dn", 40e-9)[1] == pytest.approx(60e-6 * 40e-9)


def test_helper_near_units_act_until_the_outer_tap():
    near = {side: {"width": WIDTHS, "q1": 90e-6 * WIDTHS, "q2": 85e-6 * WIDTHS} for side in ("up", "dn")}
    helper = cycles.Helper(HELPER.width, HELPER.q1, HELPER.q2, HELPER.inner, HELPER.outer, near)
    # an outer-zone pulse, or one with no zone given, has the outer table throughout
    assert helper.charge("up", 1e-9, 1.9e-9)[1] == pytest.approx(60e-6 * 1e-9)
    assert helper.charge("up", 1e-9)[1] == pytest.approx(60e-6 * 1e-9)
    # an inner-zone pulse has the near table up to outer less inner, 1.4 ns, and the outer one after it
    assert helper.charge("dn", 1e-9, 0.5e-9)[1] == pytest.approx(85e-6 * 1e-9)
    q1, q2 = helper.charge("dn", 2e-9, 0.5e-9)
    assert q1 == pytest.approx(90e-6 * 2e-9)
    assert q2 == pytest.approx(85e-6 * 1.4e-9 + 60e-6 * 0.6e-9)


def test_pump_is_periodic_and_stretched_by_phase():
    assert PUMP.charges(30e-12, 1e-9)[0] == pytest.approx(190e-6 * 30e-12)
    assert PUMP.charges(30e-12 + 1e-9, 1e-9)[0] == pytest.approx(PUMP.charges(30e-12, 1e-9)[0])
    # a slower ring keeps the slope in seconds about the lock point
    assert PUMP.charges(-30e-12, 1.25e-9)[0] == pytest.approx(-190e-6 * 30e-12)


def test_settling_and_drift_read_a_known_exponential():
    trace = cycles.Trace()
    trace.ref = [k * 25e-9 for k in range(200)]
    trace.div = [ref + 100e-12 * np.exp(-ref / 0.5e-6) for ref in trace.ref]
    assert cycles.drift(trace, 25e-9, 0, 5) == pytest.approx(-100e-12 / 0.5e-6, rel=0.15)
    settled = cycles.settling_cycles(trace, 25e-9, 0.2e-12 / 1e-6)
    # 200 ps/us * exp(-t / 0.5 us) falls under 0.2 ps/us at 3.45 us (138 cycles), read at the window's end
    assert 130 < settled < 160
