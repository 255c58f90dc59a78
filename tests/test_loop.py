import numpy as np
import pytest

from andsam_meas import loop


def wave(events, stop=200e-9, step=10e-12):
    """Square pulses: events maps a probe to a list of (start, stop) times."""
    time = np.arange(0, stop, step)
    found = {"time": time}
    for name, spans in events.items():
        found[name] = np.zeros_like(time)
        for begin, end in spans:
            found[name][(time >= begin) & (time < end)] = 1.8
    return found


REF = [(k * 25e-9, k * 25e-9 + 12.5e-9) for k in range(8)]


def test_activity_flag_that_follows_the_definition():
    # up in cycle 1 and a dn across the edge that ends cycle 2: the flag is high in cycles 2, 3 and 4
    probes = wave({"v(ref)": REF, "v(xpll.up)": [(25.5e-9, 26e-9)], "v(xpll.dn)": [(74.5e-9, 75.3e-9)],
                   "v(hlp_act)": [(50.1e-9, 125.1e-9)]})
    edges = np.array([k * 25e-9 for k in range(8)])
    assert loop.activity_mismatches(probes, 1.8, edges, 200e-9) == 0
    # a pulse that starts 20 ps after an edge may also be read in the cycle before
    early = wave({"v(ref)": REF, "v(xpll.up)": [(50.02e-9, 50.5e-9)], "v(xpll.dn)": [], "v(hlp_act)": [(50.1e-9, 100.1e-9)]})
    late = wave({"v(ref)": REF, "v(xpll.up)": [(50.02e-9, 50.5e-9)], "v(xpll.dn)": [], "v(hlp_act)": [(75.1e-9, 100.1e-9)]})
    assert loop.activity_mismatches(early, 1.8, edges, 200e-9) == 0
    assert loop.activity_mismatches(late, 1.8, edges, 200e-9) == 0
    missed = wave({"v(ref)": REF, "v(xpll.up)": [(50.02e-9, 50.5e-9)], "v(xpll.dn)": [], "v(hlp_act)": [(50.1e-9, 75.1e-9)]})
    assert loop.activity_mismatches(missed, 1.8, edges, 200e-9) == 1


def test_activity_flag_late_or_missing_is_counted():
    edges = np.array([k * 25e-9 for k in range(8)])
    late = wave({"v(ref)": REF, "v(xpll.up)": [(25.5e-9, 26e-9)], "v(xpll.dn)": [], "v(hlp_act)": [(75.1e-9, 100.1e-9)]})
    assert loop.activity_mismatches(late, 1.8, edges, 200e-9) == 2
    stuck = wave({"v(ref)": REF, "v(xpll.up)": [(25.5e-9, 26e-9)], "v(xpll.dn)": [], "v(hlp_act)": [(50.1e-9, 200e-9)]})
    assert loop.activity_mismatches(stuck, 1.8, edges, 200e-9) == 5


def test_tagged_values_from_a_log():
    log = "noise\nring: band 3 vtune 0.9 freq 9.5e+08\nring: band 4 vtune 0.9 freq 1.02e+09\n"
    assert loop.values(log, "ring") == [{"band": 3, "vtune": 0.9, "freq": 9.5e8}, {"band": 4, "vtune": 0.9, "freq": 1.02e9}]


def test_band_and_code_bits_reach_the_pins():
    bench = loop.Bench.__new__(loop.Bench)
    bench.vdd = 1.8
    text = loop.stimulus(bench, band=9, vtune=0.95, pcode=6, n25=1)
    levels = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith(("vband", "vpcode"))}
    assert [levels[f"vband{bit}"] for bit in range(4)] == [1.8, 0, 0, 1.8]
    assert [levels[f"vpcode{bit}"] for bit in range(3)] == [0, 1.8, 1.8]
    assert "v(xpll.vctrl)=0.95000" in text


def test_missing_environment_fails():
    with pytest.raises(loop.Failed):
        loop.Bench({"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "1.8"})
    with pytest.raises(loop.Failed):
        loop.Bench({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "high"})
    with pytest.raises(loop.Failed):
        loop.Bench({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "1.8", "ANDSAM_TWINS": "nothing"})


def test_phase_errors_take_the_nearest_divided_edge():
    ref = np.array([0.0, 25e-9, 50e-9, 75e-9])
    div = np.array([-0.1e-9, 25.3e-9, 49.8e-9])
    errors = loop.phase_errors(ref, div)
    assert errors[:3] == pytest.approx([-0.1e-9, 0.3e-9, -0.2e-9])
    # no divided edge within half a cycle of the last reference edge
    assert np.isnan(errors[3])
    assert np.all(np.isnan(loop.phase_errors(ref, np.array([]))))


def test_model_error_is_the_largest_difference_either_way():
    measured = np.array([-10e-12, -6e-12, -2e-12, 0.5e-12])
    assert loop.model_error_pct(measured, np.array([-10e-12, -5e-12, -2e-12, 0.0]), 10e-12) == pytest.approx(10.0)
    assert loop.model_error_pct(np.array([-10e-12, -5e-12, -2e-12, 0.0]), measured, 10e-12) == pytest.approx(10.0)
    assert loop.model_error_pct(measured, measured + 3e-12, -10e-12) == pytest.approx(30.0)
    with pytest.raises(loop.Failed):
        loop.model_error_pct(measured, np.array([-10e-12, np.nan, 0, 0]), 10e-12)
    with pytest.raises(loop.Failed):
        loop.model_error_pct(measured, measured[:3], 10e-12)


def test_trend_needs_a_whole_window():
    times = np.arange(20) * 25e-9
    slope, _ = loop.trend(times, 1e-12 + times * 0.5e-6)
    assert slope == pytest.approx(0.5e-6)
    with pytest.raises(loop.Failed):
        loop.trend(times[:5], times[:5])
    with pytest.raises(loop.Failed):
        loop.trend(times, np.where(times > 1e-7, np.nan, times))


def test_step_response_is_the_phase_less_the_windows_line():
    # a window with a drift of 1 ps a cycle, then a 10 ps step that decays by half each cycle
    ref_edges = np.arange(12) * 25e-9
    errors = 1e-12 * np.arange(12) + 100e-12
    errors[8:] += 10e-12 * 0.5 ** np.arange(4)
    found = {"ref_edges": ref_edges, "errors": errors,
             "line": np.polyfit(ref_edges[:8], errors[:8], 1)}
    response = loop.step_response(found, 8, 12)
    assert np.allclose(response, [10e-12, 5e-12, 2.5e-12, 1.25e-12], atol=1e-16)
    # a correction of the other sign reads negative
    errors[8:] -= 20e-12 * 0.5 ** np.arange(4)
    assert np.all(loop.step_response(found, 8, 12) < 0)
