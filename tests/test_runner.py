"""The runner's shared runs and niceness, with a stand-in ngspice that logs each call."""

import os
import stat

import pytest

from andsam_meas.runner import Failed, Runner

FAKE = """#!/bin/sh
echo "$(pwd) $1 nice $(nice)" >> "$FAKE_CALLS"
echo "value = 7"
exit "${FAKE_EXIT:-0}"
"""


@pytest.fixture
def spec(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE)
    (tools / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(tmp_path / "calls"))
    (tmp_path / "calls").write_text("")
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "andsam.spice").write_text("* top\n")
    monkeypatch.chdir(root)
    return tmp_path


def runner(spec, bench, netlist="r1 a 0 1k\n", layout="spec"):
    """A runner in SPEC/spec/BENCH/tt, as signoff lays out its run folders, whose cells name the bench in a
    comment."""
    folder = spec / layout / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* models\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist}")
    return Runner({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"})


def calls(spec):
    return (spec / "calls").read_text().splitlines()


def test_a_shared_run_is_made_once_for_two_benches(spec):
    first, second = runner(spec, "loop"), runner(spec, "model")
    assert "value = 7" in first.simulate("detector", "tran 1n 2n", shared=True)
    log = second.simulate("detector", "tran 1n 2n", shared=True)
    assert "value = 7" in log
    assert len(calls(spec)) == 1 and "/loop/tt " in calls(spec)[0]
    kept = (spec / "spec" / "model" / "tt" / "detector.log").read_text()
    assert kept.startswith("* the same deck, header and cells as ") and "loop/tt/detector.spice" in kept
    assert second.cpu["detector"] == 0.0


def test_a_shared_run_with_other_cells_or_another_body_runs_again(spec):
    runner(spec, "loop").simulate("detector", "tran 1n 2n", shared=True)
    runner(spec, "model", netlist="r1 a 0 2k\n").simulate("detector", "tran 1n 2n", shared=True)
    runner(spec, "other").simulate("detector", "tran 1n 3n", shared=True)
    assert len(calls(spec)) == 3


def test_a_failed_shared_run_leaves_nothing_to_copy(spec, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(Failed):
        runner(spec, "loop").simulate("detector", "tran 1n 2n", shared=True)
    monkeypatch.setenv("FAKE_EXIT", "0")
    runner(spec, "model").simulate("detector", "tran 1n 2n", shared=True)
    assert len(calls(spec)) == 2


def test_niceness_applies_to_own_runs_and_not_to_shared_ones(spec):
    base = os.nice(0)
    behind = runner(spec, "model")
    behind.niceness = 5
    behind.simulate("ring", "tran 1n 2n")
    behind.simulate("detector", "tran 1n 2n", shared=True)
    niceness = [int(line.split()[-1]) for line in calls(spec)]
    assert niceness == [base + 5, base]


def test_runs_outside_signoffs_folders_are_not_shared(spec):
    runner(spec, "loop", layout="elsewhere").simulate("detector", "tran 1n 2n", shared=True)
    runner(spec, "model", layout="elsewhere").simulate("detector", "tran 1n 2n", shared=True)
    assert len(calls(spec)) == 2
    assert not (spec / "elsewhere" / "shared_runs").exists()
