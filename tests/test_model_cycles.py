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
    assert trace.locked_at == 64
    assert sum(trace.pulses) == 0
    assert np.nanmax(np.abs(errors)) < 5e-12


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
