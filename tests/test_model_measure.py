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


def test_zero_crossing_wraps_round_the_tap_period_it_is_given():
    offsets = [-0.6e-9, -0.3e-9, 0.0, 0.3e-9, 0.6e-9]
    charges = [3.0, 1.0, -1.0, -3.0, -1.0]
    # the only rising crossing lies between 0.6 ns and -0.6 ns plus one period, a quarter of the way
    assert measure.zero_crossing(offsets, charges, 1.25e-9) == pytest.approx(0.6125e-9)
    with pytest.raises(Failed):
        measure.zero_crossing(offsets, [-1.0] * 5, 1.25e-9)


def test_pump_deck_runs_the_tap_at_its_period():
    deck, _ = measure.pump_deck(1.8, [0.0, 10e-12], [3], "pump_shape_n20", tap_period=1.25e-9)
    assert "100p 100p 5.2500e-10 1.2500e-09)" in deck
    assert "write pump_shape_n20_3.raw" in deck


class Runner:
    def __init__(self, deck, log):
        self.deck, self.log, self.runs = deck, log, []

    def bench_deck(self, path):
        return self.deck

    def simulate(self, name, body, shared=False):
        self.runs.append((name, body))
        return self.log


def detector_log(frequency_ghz):
    # CP1 at 200 uA (0.2 fC/ps) through zero at 0 ps, CP2 at 130 uA through zero at -10 ps
    lines = [f"detector: sweep 2 offset_ps {offset} q1 {0.2e-15 * offset:.6e} q2 {0.13e-15 * (offset + 10):.6e}"
             for offset in range(-30, 31, 10)]
    return "\n".join(lines + [f"freq_ghz = {frequency_ghz}"])


def test_detector_tunes_the_ring_to_the_frequency_asked_for():
    runner = Runner("let half = supply/2\nlet target = 1e9\nlet band = 0", detector_log(0.7996))
    found = measure.detector(runner, 0.8e9, "detector_n20")
    name, body = runner.runs[0]
    assert name == "detector_n20"
    assert "let target = 8e+08" in body and "1e9" not in body
    assert found["kt1_ua"] == pytest.approx(200, rel=1e-3)
    assert found["kt2_ua"] == pytest.approx(130, rel=1e-3)


def test_detector_fails_on_a_ring_at_the_wrong_frequency_or_a_deck_without_its_target():
    with pytest.raises(Failed):
        measure.detector(Runner("let target = 1e9", detector_log(0.999)), 0.8e9)
    with pytest.raises(Failed):
        measure.detector(Runner("let target = 1e9", detector_log(0.8).replace("freq_ghz = 0.8", "")), 0.8e9)
    with pytest.raises(Failed):
        measure.detector(Runner("let target = 1.0e9", detector_log(0.8)), 0.8e9)
    with pytest.raises(Failed):
        measure.detector(Runner("let target = 1e9", "freq_ghz = 0.8"), 0.8e9)
