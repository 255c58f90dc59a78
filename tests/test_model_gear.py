import numpy as np
import pytest

from model import cycles
from model.filter import Filter
from test_model_cycles import FILTER, HELPER, PUMP, RING

RAISED = Filter(1.5 * 3300, 36e-12, 1.35e-12, 1100, 0.33e-12)


def plant(gear=None, filter=FILTER):
    return cycles.Plant(filter, RING, 8, 25, 25e-9, PUMP, HELPER, 0.0, gear)


def test_the_gear_falls_on_the_falling_edge_after_lock_is_declared():
    trace = cycles.simulate(plant(cycles.Gear(RAISED, 2 / 3)), 300, 0.9, phase=-2.2)
    assert trace.locked_at >= 0
    assert trace.acq_fell_at == pytest.approx(trace.ref[trace.locked_at] + 12.5e-9, abs=0.5e-9)
    assert cycles.simulate(plant(), 300, 0.9, phase=-2.2).acq_fell_at == -1.0


def test_before_lock_the_gear_is_its_filter_and_scale():
    start = {"vtune": 0.9, "phase": -2.2}
    geared = cycles.simulate(plant(cycles.Gear(RAISED, 0.5)), 40, **start)
    alone = cycles.simulate(cycles.Plant(RAISED, RING, 8, 25, 25e-9, PUMP, cycles.Helper(
        HELPER.width, {side: 0.5 * HELPER.q1[side] for side in HELPER.q1}, {side: 0.5 * HELPER.q2[side] for side in HELPER.q2},
        HELPER.inner, HELPER.outer, None), 0.0), 40, **start)
    assert np.allclose(geared.vtune, alone.vtune, rtol=0, atol=1e-9)
    # the helper's scale acts: half the charge moves vtune less than the full helper does
    full = cycles.simulate(plant(cycles.Gear(RAISED, 1.0)), 40, **start)
    assert abs(geared.vtune[5] - 0.9) < abs(full.vtune[5] - 0.9)


def test_a_gear_that_changes_nothing_leaves_the_run_as_it_was():
    same = cycles.simulate(plant(cycles.Gear(FILTER, 1.0)), 300, 0.9, phase=-2.2)
    none = cycles.simulate(plant(), 300, 0.9, phase=-2.2)
    assert np.allclose(same.phase_error(25e-9), none.phase_error(25e-9), atol=1e-15, equal_nan=True)
