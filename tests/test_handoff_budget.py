from types import SimpleNamespace

import numpy as np
import pytest

from model import cycles, handoff_budget
from test_model_cycles import HELPER, OFFSETS, FILTER, RING, LINEAR

ZONES = {"inner_up": 0.5e-9, "inner_dn": 0.5e-9, "outer_up": 1.9e-9, "outer_dn": 1.9e-9}


def plant(gain=1.0):
    pump = cycles.Pump(OFFSETS, gain * LINEAR, gain * 2 / 3 * LINEAR, pulse_centre=4e-9)
    return cycles.Plant(FILTER, RING, 8, 25, 25e-9, pump, HELPER)


def test_small_offsets_are_captured_and_large_ones_wake_the_helper():
    assert handoff_budget.captures(plant(), 0.9, 100e3, 0.0)
    assert handoff_budget.captures(plant(), 0.9, -100e3, 0.3e-9)
    assert not handoff_budget.captures(plant(), 0.9, 50e6, 0.0)


def test_capture_grows_with_the_pump_gain_and_holds_both_signs():
    low = handoff_budget.captured_hz(plant(), 0.9, 1, 0.0)
    assert 0 < low < 20e6
    assert handoff_budget.captured_hz(plant(), 0.9, -1, 0.0) == pytest.approx(low, rel=0.5)
    assert handoff_budget.captured_hz(plant(2.0), 0.9, 1, 0.0) > 1.3 * low


def test_capture_is_the_least_over_the_inner_zone():
    phases = handoff_budget.inner_phases(ZONES)
    assert phases[0] == pytest.approx(-0.5e-9) and phases[-1] == pytest.approx(0.5e-9) and 0.0 in phases
    each = [handoff_budget.captured_hz(plant(), 0.9, sign, phase) for sign in (1, -1) for phase in phases]
    assert handoff_budget.capture_of(plant(), 0.9, ZONES) == pytest.approx(min(each))


def test_the_hand_off_is_the_first_burst_that_a_quiet_stretch_follows():
    assert handoff_budget.handoff_burst([1, 1, 0, 1, 1, 1, 0, 0, 0, 0, 0, 1], quiet=4) == 5
    assert handoff_budget.handoff_burst([0, 0, 1, 0, 0, 0, 0], quiet=4) == 2
    # a burst with too few quiet cycles after it, then the run's end
    assert handoff_budget.handoff_burst([1, 0, 0, 1, 1, 0, 0], quiet=4) is None
    assert handoff_budget.handoff_burst([0] * 10, quiet=4) is None
    run = [1] * 5 + [0] * 10 + [1] * 2 + [0] * handoff_budget.QUIET_CYCLES
    assert handoff_budget.handoff_burst(run) == 16


def fake_trace(pulses, errors, tref=25e-9):
    return SimpleNamespace(pulses=pulses, phase_error=lambda _: np.asarray(errors)), SimpleNamespace(tref=tref, modulus=25)


def test_residual_reads_the_rate_after_the_burst_in_hz_of_the_output():
    # divided minus reference falls 10 ps a cycle after the burst: the ring runs 4e-4 fast at 1 GHz
    quiet = handoff_budget.QUIET_CYCLES
    errors = [0.0, 0.0, 0.0] + [-10e-12 * cycle for cycle in range(quiet)]
    pulses = [1, 1, 1] + [0] * quiet
    trace, where = fake_trace(pulses, errors)
    assert handoff_budget.residual_of(trace, where) == pytest.approx(400e3, rel=1e-6)
    trace, where = fake_trace(pulses, [-value for value in errors])
    assert handoff_budget.residual_of(trace, where) == pytest.approx(-400e3, rel=1e-6)


def test_residual_without_a_hand_off_or_with_a_lost_phase():
    trace, where = fake_trace([1] * 11, [0.0] * 11)
    assert handoff_budget.residual_of(trace, where) is None
    quiet = handoff_budget.QUIET_CYCLES
    trace, where = fake_trace([1] + [0] * quiet, [0.0, 0.0, np.nan] + [0.0] * (quiet - 2))
    assert handoff_budget.residual_of(trace, where) == np.inf


def test_residual_has_the_sign_of_the_ring_fast_or_slow():
    found = [handoff_budget.residual_hz(plant(), 0.9, side * 2.2e-9) for side in (1, -1)]
    assert all(np.isfinite(found))
    # a start with the reference leading is pulled up, so the helper leaves the ring fast, and the other way round
    assert found[0] > 0 > found[1]


def test_starts_hold_both_sides_and_cold_starts_across_the_window():
    found = handoff_budget.starts(RING, 8, 0.9, ZONES)
    beyond = [phase for vtune, phase in found if vtune == 0.9 and abs(phase) >= 1.9e-9]
    assert min(beyond) < -1.9e-9 and max(beyond) > 1.9e-9
    levels = sorted({vtune for vtune, _ in found[2 * handoff_budget.BEYOND_PHASES:]})
    low, high = RING.window
    assert levels[0] == pytest.approx(low) and levels[-1] == pytest.approx(high) and len(levels) == handoff_budget.COLD_VTUNES


def test_a_run_folder_without_measurements_fails(tmp_path):
    with pytest.raises(handoff_budget.BadRun):
        handoff_budget.load(tmp_path)
    (tmp_path / "measured.json").write_text("{\"ring\": 1}")
    with pytest.raises(handoff_budget.BadRun):
        handoff_budget.load(tmp_path)


def test_the_capture_search_finds_a_known_limit_of_either_sign(monkeypatch):
    limits = {1: 1.234e6, -1: 0.617e6}
    monkeypatch.setattr(handoff_budget, "captures",
                        lambda plant, vtune, offset, phase: abs(offset) <= limits[1 if offset >= 0 else -1])
    resolution = 0.02 * float(RING.frequency(8, 0.9)) / 2 ** handoff_budget.SEARCH_STEPS
    for sign, limit in limits.items():
        found = handoff_budget.captured_hz(plant(), 0.9, sign, 0.0)
        assert limit - resolution <= found <= limit
