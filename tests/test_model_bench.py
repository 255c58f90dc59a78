import json

import numpy as np
import pytest

from andsam_meas.runner import Failed
from model import bench, blocks, cycles, handoff_budget
from model.ring import RingTable
from test_model_cycles import FILTER, RING, WIDTHS

CODES = [3] * 16
TREF = 25e-9
SEARCH_END = 1e-6 + 288 * TREF


def pump_data(kt1, period):
    offsets = np.linspace(-period / 2, period / 2, 41)[:-1]
    q1 = kt1 * np.clip(offsets, -60e-12, 60e-12)
    return {"code": [3], "kt1": [kt1], "kt2": [kt1 * 2 / 3], "pulse_centre": [4e-9], "tap_period": period,
            "shape": {"code": 3, "offset": offsets.tolist(), "q1": q1.tolist(), "q2": (2 / 3 * q1).tolist()}}


def measured():
    helper = {side: {"width": WIDTHS.tolist(), "q1": (90e-6 * WIDTHS).tolist(), "q2": (60e-6 * WIDTHS).tolist()}
              for side in ("up", "dn")}
    helper["near"] = {side: {"width": WIDTHS.tolist(), "q1": (90e-6 * WIDTHS).tolist(),
                             "q2": (85e-6 * WIDTHS).tolist()} for side in ("up", "dn")}
    zones = {"inner_up": 0.5e-9, "inner_dn": 0.5e-9, "outer_up": 1.9e-9, "outer_dn": 1.9e-9}
    pumps = {"25": pump_data(190e-6, 1e-9), "20": pump_data(95e-6, 1.25e-9)}
    return {"ring": json.loads(RING.to_json()), "ring_input": 0.2e-12,
            "filter": {"r1": 3300, "c1": 36e-12, "c2": 1.35e-12, "r3": 1100, "c3": 0.13e-12},
            "pumps": pumps["25"], "pumps_by_modulus": pumps, "helper": helper, "zones": zones}


def test_each_n_takes_the_detector_data_of_its_own_frequency():
    data = measured()
    gains = {modulus: bench.sub_sampling_loop(FILTER, RING, blocks.pumps_for(data, modulus), 8, 0.9, 3)
             for modulus in (20, 25)}
    assert gains[20].gain == pytest.approx(95e-6)
    assert gains[25].gain == pytest.approx(190e-6)
    assert gains[25].crossover_hz() / gains[20].crossover_hz() == pytest.approx(2, rel=0.1)
    assert blocks.plant(data, RING, FILTER, 8, 20, 3).pump.period == pytest.approx(1.25e-9)
    assert blocks.plant(data, RING, FILTER, 8, 25, 3).pump.period == pytest.approx(1e-9)
    # the whole-loop bench names its own data
    assert blocks.plant(data, RING, FILTER, 8, 20, 3, pumps=data["pumps"]).pump.period == pytest.approx(1e-9)


def test_measurements_with_the_1_ghz_run_alone_serve_n25_only(tmp_path):
    data = measured()
    del data["pumps_by_modulus"]
    assert blocks.pumps_for(data, 25) is data["pumps"]
    with pytest.raises(Failed):
        blocks.pumps_for(data, 20)
    (tmp_path / "measured.json").write_text(json.dumps(data))
    with pytest.raises(handoff_budget.BadRun):
        handoff_budget.load(tmp_path)


def test_a_run_folder_with_both_frequencies_loads(tmp_path):
    (tmp_path / "measured.json").write_text(json.dumps(measured()))
    data, ring, _ = handoff_budget.load(tmp_path)
    assert blocks.pumps_for(data, 20)["tap_period"] == pytest.approx(1.25e-9)


def timed_out(windows, at=479):
    trace = cycles.Trace()
    trace.windows, trace.timed_out_at = windows, at
    return trace


def test_band_step_follows_the_last_window_before_the_time_out():
    assert blocks.band_step(timed_out([(383, 60), (447, 63)]), other_up=False) == 1
    assert blocks.band_step(timed_out([(383, 60), (447, 66)]), other_up=True) == -1
    assert blocks.band_step(timed_out([(447, 64)]), other_up=True) == 1
    assert blocks.band_step(timed_out([(447, 64)]), other_up=False) == -1
    # a window that ends on the time-out's own edge comes too late for the step
    assert blocks.band_step(timed_out([(319, 158), (479, 170)]), other_up=False, lock_window=160) == 1
    with pytest.raises(ValueError):
        blocks.band_step(timed_out([(63, 64)], at=-1), other_up=True)


def flattened(bands, frequency):
    """The test ring with the given bands all but stuck at one frequency."""
    points = [(band, vtune, frequency * (1 + 1e-4 * (vtune - 0.9)) if band in bands
               else float(RING.frequency(band, vtune))) for band in range(16) for vtune in (0.6, 0.9, 1.2)]
    return RingTable(points, vmid=0.9)


def test_a_band_that_cannot_lock_is_stepped_once_after_the_time_out():
    # band 9 stuck fast: time-out at 480 cycles, 18 cycles of held step, then band 8 locks at its first window
    value, locked, timeouts = blocks.lock_time(measured(), flattened({9}, 1.1e9), FILTER, 9, 25, CODES, 0.9, True)
    assert locked
    assert timeouts == [(9, 8)]
    assert value == pytest.approx(SEARCH_END + (480 + 18 + 64) * TREF)
    # stuck slow, up
    value, locked, timeouts = blocks.lock_time(measured(), flattened({7}, 0.9e9), FILTER, 7, 25, CODES, 0.9, False)
    assert (locked, timeouts) == (True, [(7, 8)])


def test_a_second_time_out_is_a_calibration_failure():
    value, locked, timeouts = blocks.lock_time(measured(), flattened({8, 9}, 1.1e9), FILTER, 9, 25, CODES, 0.9, True)
    assert not locked
    assert timeouts == [(9, 8), (8, 7)]
    assert value == pytest.approx(SEARCH_END + (480 + 18 + 480) * TREF)
    # band 0 running fast has no band to step to
    value, locked, timeouts = blocks.lock_time(measured(), flattened({0}, 1.1e9), FILTER, 0, 25, CODES, 0.9, False)
    assert (locked, timeouts) == (False, [(0, -1)])
    assert value == pytest.approx(SEARCH_END + 480 * TREF)


def test_helper_gain_takes_the_100_to_300_ps_pulses_as_the_helper_input_sees_them():
    widths = np.array([51.5e-12, 108.2e-12, 159.8e-12, 309.8e-12, 1009.4e-12])
    q1 = 95e-6 * widths
    q1[0] *= 0.5  # the least pulse loses charge at the drivers and must not enter the slope
    q1[-1] *= 1.5  # nor the long pulse
    charges = {"up": {"width": widths.tolist(), "q1": q1.tolist(), "q2": (2 / 3 * q1).tolist()}}
    current, share = blocks.helper_gain(charges, "up")
    assert current == pytest.approx(95e-6, rel=1e-6)
    assert share == pytest.approx(2 / 3, rel=1e-6)
    charges["up"]["width"] = [51.5e-12, 108.2e-12, 500e-12, 600e-12, 1009.4e-12]
    with pytest.raises(Failed):
        blocks.helper_gain(charges, "up")
