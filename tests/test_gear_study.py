import pytest

from model import gear_study
from test_model_bench import measured


def test_the_gear_scales_r1_and_every_helper_charge_and_leaves_the_rest():
    data = measured()
    gear = gear_study.geared(data, 1.5, 2 / 3)
    assert gear["filter"]["r1"] == pytest.approx(1.5 * data["filter"]["r1"])
    assert gear["filter"]["c1"] == data["filter"]["c1"]
    for side in ("up", "dn"):
        assert gear["helper"][side]["q1"][-1] == pytest.approx(2 / 3 * data["helper"][side]["q1"][-1])
        assert gear["helper"]["near"][side]["q2"][0] == pytest.approx(2 / 3 * data["helper"]["near"][side]["q2"][0])
        assert gear["helper"][side]["width"] == data["helper"][side]["width"]
    # the measurements themselves are untouched
    assert measured()["filter"]["r1"] == data["filter"]["r1"]
    assert data["helper"]["up"]["q1"] == measured()["helper"]["up"]["q1"]


def test_the_study_needs_a_run_folder(tmp_path, capsys):
    assert gear_study.main([]) == 2
    with pytest.raises(gear_study.handoff_budget.BadRun):
        gear_study.main([str(tmp_path)])
