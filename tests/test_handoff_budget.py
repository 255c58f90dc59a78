import numpy as np
import pytest

from model import cycles, handoff_budget
from test_model_cycles import HELPER, OFFSETS, PUMP, FILTER, RING, LINEAR


def plant(gain=1.0):
    pump = cycles.Pump(OFFSETS, gain * LINEAR, gain * 2 / 3 * LINEAR, pulse_centre=4e-9)
    return cycles.Plant(FILTER, RING, 8, 25, 25e-9, pump, HELPER)


def test_small_offsets_are_captured_and_large_ones_slip():
    assert not handoff_budget.slips(plant(), 0.9, 100e3)
    assert not handoff_budget.slips(plant(), 0.9, -100e3)
    assert handoff_budget.slips(plant(), 0.9, 50e6)


def test_capture_grows_with_the_pump_gain_and_holds_both_signs():
    low = handoff_budget.captured_hz(plant(), 0.9, 1)
    assert 0 < low < 20e6
    assert handoff_budget.captured_hz(plant(), 0.9, -1) == pytest.approx(low, rel=0.5)
    assert handoff_budget.captured_hz(plant(2.0), 0.9, 1) > 1.3 * low


def test_residual_has_the_sign_of_the_ring_fast_or_slow():
    found = [handoff_budget.residual_hz(plant(), 0.9, side, 0.3, {"outer_up": 1.9e-9, "outer_dn": 1.9e-9})
             for side in (1, -1)]
    assert all(np.isfinite(found))
    # a start with the reference leading is pulled up, so the helper leaves the ring fast, and the other way round
    assert found[0] > 0 > found[1]


def test_a_run_folder_without_measurements_fails(tmp_path):
    with pytest.raises(handoff_budget.BadRun):
        handoff_budget.load(tmp_path)
    (tmp_path / "measured.json").write_text("{\"ring\": 1}")
    with pytest.raises(handoff_budget.BadRun):
        handoff_budget.load(tmp_path)
