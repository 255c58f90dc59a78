from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return str(CASES / name)


def arguments(slow="timing_slow.rpt", fast="timing_fast.rpt", route="route_drc_clean.rpt",
              routing="routing_clean.rpt", klayout="klayout_clean.lyrdb"):
    return ["--route-drc", case(route), "--timing", f"slow={case(slow)}", f"fast={case(fast)}",
            "--routing", case(routing), "--klayout", case(klayout)]


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_worst_slacks_of_one_corner():
    assert reports.worst_slacks(case("timing_slow.rpt")) == {"setup": -1.4135, "hold": 0.2416}
    assert reports.worst_slacks(case("timing_fast.rpt")) == {"setup": 6.8761, "hold": 0.0995}


def test_known_answer(capsys):
    assert reports.main(arguments()) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["setup_slack_ns"] == -1.4135
    assert figures["hold_slack_ns"] == 0.0995
    assert figures["setup_slack_fast_ns"] == 6.8761
    assert figures["violations"] == 0


@pytest.mark.parametrize("slow, fast", [("timing_slow.rpt", "timing_fast.rpt"),
                                        ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_corner_in_either_order(slow, fast):
    timing = {"slow": case(slow), "fast": case(fast)}
    figures = reports.summary(case("route_drc_clean.rpt"), timing, case("routing_clean.rpt"),
                              case("klayout_clean.lyrdb"))
    # setup binds in one report and hold in the other
    assert figures["setup_slack_ns"] == -1.4135
    assert figures["hold_slack_ns"] == 0.0995


def test_violations_add_up(capsys):
    assert reports.main(arguments(route="route_drc_two.rpt", routing="routing_three.rpt",
                                  klayout="klayout_one.lyrdb")) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["router_markers"] == 2
    assert figures["antenna_nets"] == 2
    assert figures["unrouted_nets"] == 1
    assert figures["klayout_markers"] == 1
    assert figures["violations"] == 6


@pytest.mark.parametrize("change", [
    {"slow": "timing_disagrees.rpt"},
    {"slow": "timing_cut.rpt"},
    {"fast": "timing_no_paths.rpt"},
    {"fast": "timing_unconstrained.rpt"},
    {"fast": "missing.rpt"},
    {"route": "route_drc_garbled.rpt"},
    {"route": "missing.rpt"},
    {"routing": "routing_cut.rpt"},
    {"klayout": "klayout_cut.lyrdb"},
    {"klayout": "missing.lyrdb"},
    {"klayout": "routing_clean.rpt"},
])
def test_a_report_that_cannot_be_read_fails(change, capsys):
    assert reports.main(arguments(**change)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
