import numpy as np
import pytest

from andsam_meas import closure
from andsam_meas.runner import Failed

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 method=trap
.temp 27
"""


def test_header_switches_mismatch_on_with_the_seed():
    text = closure.mismatch_header(HEADER, 3)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert ".option seed=3 method=trap" in text and "seed=1" not in text


def test_header_without_the_switch_or_the_seed_fails():
    with pytest.raises(Failed):
        closure.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)
    with pytest.raises(Failed):
        closure.mismatch_header(HEADER.replace(".option seed=1 method=trap\n", ""), 3)
    with pytest.raises(Failed):
        closure.mismatch_header(HEADER + ".param MC_MM_SWITCH=0\n", 3)


def edges(count, period=25e-9, start=40e-9):
    return start + period * np.arange(count)


def test_lock_test_declares_at_the_first_clean_window():
    divided = edges(265) + 1e-9
    ref = edges(265)[3:]
    # hlp_act until edge 70: window 64 to 127 is not clean, so lock falls at the end of the next, edge 191; the logic
    # sees hlp_act two edges late, so activity up to edge 61 still leaves the second window clean and up to 62 not
    for last_active, locked_at in ((70, 191), (40, 127), (130, 255), (61, 127), (62, 191)):
        found = closure.lock_test(ref, divided, [k <= last_active for k in range(ref.size)])
        assert found.locked_at == locked_at


def test_lock_test_needs_the_count():
    # every edge counted locks at the first window, one edge short in each window of 64 is within the margin, and
    # two short never lock
    ref = edges(265)[3:]
    assert closure.lock_test(ref, edges(265) + 1e-9, [False] * ref.size).locked_at == 63
    divided = np.delete(edges(265) + 1e-9, np.arange(8, 265, 64))
    assert closure.lock_test(ref, divided, [False] * ref.size).locked_at == 63
    divided = np.delete(edges(265) + 1e-9, np.arange(8, 265, 32))
    assert closure.lock_test(ref, divided, [False] * ref.size).locked_at < 0


def square(time, spans):
    value = np.zeros_like(time)
    for begin, end in spans:
        value[(time >= begin) & (time < end)] = 1.8
    return value


def test_figures_count_pulses_and_read_lock():
    stop, step = 2.0e-6, 50e-12
    time = np.arange(0, stop + step, step)
    ref = edges(80)
    ref = ref[ref + 12.5e-9 < stop]
    release = ref[0] + 1e-9
    # three up pulses and one dn pulse early, none in the last microsecond; hlp_act over those cycles only
    ups = [(ref[k] + 2e-9, ref[k] + 2.5e-9) for k in (1, 2, 3)]
    dns = [(ref[5] + 2e-9, ref[5] + 2.3e-9)]
    wave = {"time": time, "v(ref)": square(time, [(edge, edge + 12.5e-9) for edge in ref]),
            "v(div)": square(time, [(edge + 1e-9, edge + 13e-9) for edge in ref]),
            "v(hlp_act)": square(time, [(ref[1], ref[6] + 1e-9)]),
            "v(xpll.up)": square(time, ups), "v(xpll.dn)": square(time, dns)}
    found = closure.figures(wave, 1.8, list(ref), stop, release)
    assert found["closure_helper_pulses"] == 4
    assert found["closure_pulses_last_us"] == 0
    assert found["closure_hlp_act_cycles_last_us"] == 0
    assert found["closure_last_pulse_cycle"] == 5
    # edges 1 to 5 are active (edge 0 is before the release), so the first window is not clean and the second locks
    assert found["closure_locked"] == 0
    late = dict(wave, **{"v(xpll.up)": square(time, ups + [(ref[70] + 2e-9, ref[70] + 2.5e-9)])})
    assert closure.figures(late, 1.8, list(ref), stop, release)["closure_pulses_last_us"] == 1


def test_figures_with_too_few_edges_fail():
    time = np.arange(0, 1e-6, 50e-12)
    wave = {name: np.zeros_like(time) for name in ("v(ref)", "v(div)", "v(hlp_act)", "v(xpll.up)", "v(xpll.dn)")}
    wave["time"] = time
    with pytest.raises(Failed):
        closure.figures(wave, 1.8, list(edges(30)), 1e-6, 41e-9)
