import pytest

from andsam_meas.runner import Failed
from model import measure


def standin():
    return {"code": [0, 3, 7], "kt1": [100e-6, 200e-6, 400e-6], "kt2": [60e-6, 130e-6, 260e-6],
            "shape": {"code": 3, "offset": [-1e-11, 1e-11], "q1": [-2e-15, 2e-15], "q2": [-1e-15, 1.5e-15]}}


def test_real_tap_scales_each_pump_by_its_own_ratio():
    scaled = measure.real_tap(standin(), {"kt1_ua": 150.0, "kt2_ua": 65.0})
    assert scaled["kt1"] == pytest.approx([75e-6, 150e-6, 300e-6])
    assert scaled["kt2"] == pytest.approx([30e-6, 65e-6, 130e-6])
    assert scaled["shape"]["q1"] == pytest.approx([-1.5e-15, 1.5e-15])
    assert scaled["shape"]["q2"] == pytest.approx([-0.5e-15, 0.75e-15])
    assert scaled["shape"]["offset"] == [-1e-11, 1e-11]


def test_real_tap_leaves_its_input_alone():
    data = standin()
    measure.real_tap(data, {"kt1_ua": 150.0, "kt2_ua": 65.0})
    assert data["kt1"] == [100e-6, 200e-6, 400e-6]


def test_real_tap_needs_the_detector_code():
    data = standin()
    data["code"] = [0, 2, 7]
    with pytest.raises(Failed):
        measure.real_tap(data, {"kt1_ua": 150.0, "kt2_ua": 65.0})


def test_real_tap_needs_both_gains():
    with pytest.raises(KeyError):
        measure.real_tap(standin(), {"kt1_ua": 150.0})


def helper_log(near=True):
    lines = []
    for kind in ("helper_width", "helper_near") if near else ("helper_width",):
        share = 0.95 if kind == "helper_near" else 0.65
        for direction in ("up", "dn"):
            for width in (60e-12, 150e-12, 300e-12, 1e-9):
                q1 = 90e-6 * width
                lines.append(f"{kind}: dir {direction} width {width:g} input {width:g} q1 {q1:g} q2 {share * q1:g}")
    return "\n".join(lines)


def test_helper_tables_keep_the_outer_and_the_near_pulses_apart():
    found = measure.helper_tables(helper_log())
    assert found["up"]["width"] == pytest.approx([60e-12, 150e-12, 300e-12, 1e-9])
    assert found["dn"]["q2"][-1] == pytest.approx(0.65 * 90e-6 * 1e-9)
    assert found["near"]["dn"]["q2"][-1] == pytest.approx(0.95 * 90e-6 * 1e-9)


def test_helper_tables_need_the_near_pulses():
    with pytest.raises(Failed):
        measure.helper_tables(helper_log(near=False))
    with pytest.raises(Failed):
        measure.helper_tables(helper_log().replace("q2 8.55e-14", "q2 nan"))
