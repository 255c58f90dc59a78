import json

import numpy as np
import pytest

from andsam_meas.runner import Failed
from model import bench, handoff_budget
from test_model_cycles import FILTER, RING, WIDTHS

def pump_data(kt1, period):
    offsets = np.linspace(-period / 2, period / 2, 41)[:-1]
    q1 = kt1 * np.clip(offsets, -60e-12, 60e-12)
    return {"code": [3], "kt1": [kt1], "kt2": [kt1 * 2 / 3], "pulse_centre": [4e-9], "tap_period": period,
            "shape": {"code": 3, "offset": offsets.tolist(), "q1": q1.tolist(), "q2": (2 / 3 * q1).tolist()}}


def measured():
    helper = {side: {"width": WIDTHS.tolist(), "q1": (90e-6 * WIDTHS).tolist(), "q2": (60e-6 * WIDTHS).tolist()}
              for side in ("up", "dn")}
    zones = {"inner_up": 0.5e-9, "inner_dn": 0.5e-9, "outer_up": 1.9e-9, "outer_dn": 1.9e-9}
    pumps = {"25": pump_data(190e-6, 1e-9), "20": pump_data(95e-6, 1.25e-9)}
    return {"ring": json.loads(RING.to_json()), "ring_input": 0.2e-12,
            "filter": {"r1": 3300, "c1": 36e-12, "c2": 1.35e-12, "r3": 1100, "c3": 0.13e-12},
            "pumps": pumps["25"], "pumps_by_modulus": pumps, "helper": helper, "zones": zones}


def test_each_n_takes_the_detector_data_of_its_own_frequency():
    data = measured()
    gains = {modulus: bench.sub_sampling_loop(FILTER, RING, bench.pumps_for(data, modulus), 8, 0.9, 3)
             for modulus in (20, 25)}
    assert gains[20].gain == pytest.approx(95e-6)
    assert gains[25].gain == pytest.approx(190e-6)
    assert gains[25].crossover_hz() / gains[20].crossover_hz() == pytest.approx(2, rel=0.1)
    assert bench.plant(data, RING, FILTER, 8, 20, 3).pump.period == pytest.approx(1.25e-9)
    assert bench.plant(data, RING, FILTER, 8, 25, 3).pump.period == pytest.approx(1e-9)


def test_measurements_with_the_1_ghz_run_alone_serve_n25_only(tmp_path):
    data = measured()
    del data["pumps_by_modulus"]
    assert bench.pumps_for(data, 25) is data["pumps"]
    with pytest.raises(Failed):
        bench.pumps_for(data, 20)
    (tmp_path / "measured.json").write_text(json.dumps(data))
    with pytest.raises(handoff_budget.BadRun):
        handoff_budget.load(tmp_path)


def test_a_run_folder_with_both_frequencies_loads(tmp_path):
    (tmp_path / "measured.json").write_text(json.dumps(measured()))
    data, ring, _ = handoff_budget.load(tmp_path)
    assert bench.pumps_for(data, 20)["tap_period"] == pytest.approx(1.25e-9)
