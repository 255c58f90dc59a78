from pathlib import Path

from andsam_meas import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def runs():
    return {(run.bench, run.corner): run
            for run in (crossings.read_run(CASES / f"{bench}_{corner}.log", bench, corner)
                        for bench in ("deadzone", "detector", "duty") for corner in ("ss_cold", "ff_hot_low"))}


def test_met_rows_read_with_figure_and_unit():
    run = runs()["deadzone", "ss_cold"]
    assert not run.failed
    assert [row.name for row in run.rows] == ["inner_zone_max", "inner_zone_min", "zone_gap", "outer_zone_max",
                                             "zone_search", "activity_flag"]
    assert (run.rows[0].value, run.rows[0].unit, run.rows[0].limit) == ("0.390625", "ns", "at most 0.6")
    assert {row.verdict for row in run.rows} == {"met"}


def test_missed_row_is_missed_not_failed():
    run = runs()["duty", "ss_cold"]
    assert not run.failed
    assert [(row.name, row.verdict) for row in run.rows] == [("duty_min", "missed"), ("duty_max", "met")]
    assert run.rows[0].value == "43.09078"


def test_voided_runs_and_missing_logs_fail():
    found = runs()
    detector = found["detector", "ss_cold"]
    assert detector.failed and detector.rows[0].verdict == "failed"
    assert any("no rising zero" in fault for fault in detector.faults)
    assert found["duty", "ff_hot_low"].failed
    assert found["deadzone", "ff_hot_low"].failed
    assert found["deadzone", "ff_hot_low"].faults == ["no log: the run did not take place"]


def test_no_rows_or_no_exit_status_fails(tmp_path):
    (tmp_path / "ring_ss_cold.log").write_text("SIGNOFF ERROR: there is no corner ss_cold\nexit 2\n")
    (tmp_path / "ring_ff_hot_low.log").write_text("row band_margin, met on the schematic: 16.35 % (at least 4) at ff_hot_low\n")
    voided = crossings.read_run(tmp_path / "ring_ss_cold.log", "ring", "ss_cold")
    cut_short = crossings.read_run(tmp_path / "ring_ff_hot_low.log", "ring", "ff_hot_low")
    assert voided.failed and "no row was printed" in voided.faults
    assert cut_short.failed and cut_short.rows[0].verdict == "met"


def test_nonzero_exit_with_every_row_met_fails(tmp_path):
    (tmp_path / "ring_ss_cold.log").write_text("row band_margin, met on the schematic: 15.0 % (at least 4) at ss_cold\nexit 1\n")
    assert crossings.read_run(tmp_path / "ring_ss_cold.log", "ring", "ss_cold").failed


def test_table_and_exit_status(capsys):
    status = crossings.main([str(CASES), "--benches", "deadzone", "duty", "--corners", "ss_cold", "ff_hot_low"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert "| deadzone | zone_gap | at least 0.85 | 1.859375 ns, met | failed |" in lines
    assert "| duty | duty_min | at least 45 | 43.09078 %, missed | failed |" in lines
    assert "- duty at ss_cold, row duty_min missed: 43.09078 % (at least 45)" in lines
    assert "- deadzone at ff_hot_low: no log: the run did not take place" in lines
