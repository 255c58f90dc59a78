import pytest

from andsam_meas import detector, helper, pumps, records, ring


def ring_lines(table):
    return "\n".join(f"ring: band {band} vtune {vtune} freq {freq:.6e}" for band, points in table.items() for vtune, freq in points)


def test_ring_band_margin_known_answer():
    # 1.0 GHz sits 5 % inside band 1 and 0.8 GHz 2.5 % inside band 0 at best
    table = {0: [(0.6, 0.78e9), (0.9, 0.85e9), (1.2, 0.90e9)], 1: [(0.6, 0.90e9), (0.9, 1.0e9), (1.2, 1.05e9)]}
    result = ring.compute(ring_lines(table))
    assert result["margin_1p0ghz_pct"] == pytest.approx(5.0)
    assert result["margin_0p8ghz_pct"] == pytest.approx(2.5)
    assert result["band_margin_pct"] == pytest.approx(2.5)
    assert result["overlap_min_pct"] == pytest.approx(0.0)
    assert result["gain_min_mhz_per_v"] == pytest.approx(166.667, rel=1e-4)
    assert result["gain_max_mhz_per_v"] == pytest.approx(333.333, rel=1e-4)


def test_ring_worst_target_in_either_order():
    low_first = {0: [(0.6, 0.70e9), (1.2, 0.88e9)], 1: [(0.6, 0.99e9), (1.2, 1.2e9)]}
    high_first = {1: [(1.2, 1.2e9), (0.6, 0.99e9)], 0: [(1.2, 0.88e9), (0.6, 0.70e9)]}
    assert ring.compute(ring_lines(low_first))["band_margin_pct"] == pytest.approx(1.0)
    assert ring.compute(ring_lines(high_first))["band_margin_pct"] == pytest.approx(1.0)


def test_ring_garbled_and_missing_input_fails():
    with pytest.raises(records.BadInput):
        ring.compute("nothing here\n")
    with pytest.raises(records.BadInput):
        ring.compute("ring: band 0 vtune 0.6 freq nan\nring: band 0 vtune 1.2 freq 1e9\n")
    with pytest.raises(records.BadInput):
        ring.compute("ring: band 0 vtune 0.6\n")
    with pytest.raises(records.BadInput):
        ring.compute("ring: band 0 vtune 0.6 freq 1e9\n")


def pump_lines(slopes, offsets=(-20, -10, 0, 10, 20), standing=(1e-16, -3e-16)):
    lines = []
    for (code, vctrl), (first, second) in slopes.items():
        for offset in offsets:
            lines.append(f"pumps: code {code} vctrl {vctrl} offset_ps {offset} q1 {standing[0] + first * offset * 1e-12:.6e} "
                         f"q2 {standing[1] + second * offset * 1e-12:.6e}")
    return "\n".join(lines)


def test_pumps_multiplication_known_answer():
    # CP2 at two thirds of CP1 makes 3; at half of CP1, 2
    result = pumps.compute(pump_lines({(0, 0.6): (3e-3, 2e-3), (7, 1.2): (6e-3, 3e-3)}))
    assert result["c1_mult_max"] == pytest.approx(3.0, rel=1e-4)
    assert result["c1_mult_min"] == pytest.approx(2.0, rel=1e-4)


def test_pumps_gain_known_answer():
    # 130 uA is 1.3 fC a cycle for 10 ps of offset; the middle level is taken in either order
    levels = {(0, 0.6): (100e-6, 60e-6), (0, 0.9): (130e-6, 87e-6), (0, 1.2): (160e-6, 120e-6), (7, 0.9): (290e-6, 193e-6)}
    for table in (levels, dict(reversed(list(levels.items())))):
        result = pumps.compute(pump_lines(table))
        assert result["kt1_code0_ua"] == pytest.approx(130, rel=1e-4)
        assert result["kt2_code0_ua"] == pytest.approx(87, rel=1e-4)
        assert result["cp2_ratio_code0"] == pytest.approx(87 / 130, rel=1e-4)
        assert result["kt1_code7_ua"] == pytest.approx(290, rel=1e-4)
        assert result["cp2_ratio_code7"] == pytest.approx(193 / 290, rel=1e-4)


def test_pumps_gain_sign():
    # a falling characteristic gives the same gain; a CP2 against CP1 reads negative
    result = pumps.compute(pump_lines({(0, 0.9): (-130e-6, -87e-6)}))
    assert result["kt1_code0_ua"] == pytest.approx(130, rel=1e-4)
    assert result["kt2_code0_ua"] == pytest.approx(87, rel=1e-4)
    result = pumps.compute(pump_lines({(0, 0.9): (130e-6, -87e-6)}))
    assert result["kt2_code0_ua"] == pytest.approx(-87, rel=1e-4)
    assert result["cp2_ratio_code0"] == pytest.approx(-87 / 130, rel=1e-4)


def test_pumps_sign_and_order():
    # a falling characteristic gives the same multiplication; reversed listing gives the same extremes
    forward = {(0, 0.6): (-3e-3, -2e-3), (0, 0.9): (3e-3, 2.4e-3), (0, 1.2): (3e-3, 2.4e-3)}
    backward = {(0, 1.2): (3e-3, 2.4e-3), (0, 0.9): (3e-3, 2.4e-3), (0, 0.6): (-3e-3, -2e-3)}
    for table in (forward, backward):
        result = pumps.compute(pump_lines(table))
        assert result["c1_mult_min"] == pytest.approx(3.0, rel=1e-4)
        assert result["c1_mult_max"] == pytest.approx(5.0, rel=1e-4)


def test_pumps_broken_input_fails():
    with pytest.raises(records.BadInput):
        pumps.compute(pump_lines({(0, 0.6): (3e-3, 3e-3)}))
    with pytest.raises(records.BadInput):
        pumps.compute(pump_lines({(0, 0.6): (3e-3, 2e-3)}, offsets=(10,)))
    with pytest.raises(records.BadInput):
        pumps.compute("pumps: code 0 vctrl 0.6 offset_ps 10 q1 1e-15\n")
    with pytest.raises(records.BadInput):
        pumps.compute("pumps: code 0 vctrl 0.6 offset_ps 10 q1 1e-15 q2 -\n")
    with pytest.raises(records.BadInput):
        pumps.compute(pump_lines({(0, 0.6): (3e-3, 2e-3), (0, 1.2): (3e-3, 2e-3)}))


def helper_lines(points, widths=None):
    lines = [f"helper: dir {direction} vctrl {vctrl} net {net:.4e} q1 0 q2 0" for direction, vctrl, net in points]
    return "\n".join(lines) + "\n" + width_lines(WIDTHS if widths is None else widths)


def width_lines(table):
    return "\n".join(f"helper_width: dir {direction} width {width:.4e} input {width:.4e} q1 {q1:.6e} q2 {q2:.6e}"
                     for direction, width, q1, q2 in table)


# two thirds of the charge into vctrl taken out of x: three times C1 at every width
WIDTHS = [(direction, width, 9e-5 * width, 6e-5 * width)
          for direction in ("up", "dn") for width in (6e-11, 1.5e-10, 3e-10, 2e-8)]

MID_WINDOW = [("up", 0.6, 6e-13), ("up", 0.9, 6e-13), ("up", 1.2, 6e-13), ("dn", 0.6, 6e-13), ("dn", 0.9, 6e-13), ("dn", 1.2, 6e-13)]


def test_helper_ratio_in_both_orders():
    points = [("up", 0.6, 6e-13), ("up", 0.9, 6e-13), ("up", 1.2, 3e-13), ("dn", 0.6, 4.5e-13), ("dn", 0.9, 6e-13), ("dn", 1.2, 6e-13)]
    assert helper.compute(helper_lines(points))["charge_ratio_min"] == pytest.approx(0.5)
    assert helper.compute(helper_lines(points[::-1]))["charge_ratio_min"] == pytest.approx(0.5)
    assert helper.compute(helper_lines(points))["charge_ratio_dn"] == pytest.approx(0.75)


def test_helper_wrong_sign_and_missing_direction_fail():
    with pytest.raises(records.BadInput):
        helper.compute(helper_lines([("up", 0.6, 1e-13), ("up", 0.9, -1e-13), ("up", 1.2, 1e-13)]))
    with pytest.raises(records.BadInput):
        helper.compute(helper_lines([("up", 0.6, 1e-13), ("up", 0.9, 1e-13), ("up", 1.2, 1e-13)]))
    four = [(side, level, 1e-13) for side in ("up", "dn") for level in (0.6, 0.8, 1.0, 1.2)]
    with pytest.raises(records.BadInput):
        helper.compute(helper_lines(four))


def test_helper_multiplication_known_answer():
    result = helper.compute(helper_lines(MID_WINDOW))
    for name in ("mult_150_up", "mult_150_dn", "mult_300_up", "mult_300_dn", "mult_short_min", "mult_short_max"):
        assert result[name] == pytest.approx(3.0, rel=1e-4)
    assert result["charge_updn_150"] == pytest.approx(1.0, rel=1e-4)
    # hp2 taking half of the charge into vctrl gives 2; taking nothing gives 1; dn twice the up charge reads 0.5
    table = [("up", 1.5e-10, 14e-15, 7e-15), ("dn", 1.5e-10, 28e-15, 0.0), ("up", 3e-10, 27e-15, 18e-15), ("dn", 3e-10, 27e-15, 18e-15)]
    result = helper.compute(helper_lines(MID_WINDOW, table))
    assert result["mult_150_up"] == pytest.approx(2.0, rel=1e-4)
    assert result["mult_150_dn"] == pytest.approx(1.0, rel=1e-4)
    assert result["charge_updn_150"] == pytest.approx(0.5, rel=1e-4)


def test_helper_multiplication_worst_in_both_orders():
    table = [("up", 1.5e-10, 12e-15, 8.4e-15), ("dn", 1.5e-10, 12e-15, 7.2e-15),
             ("up", 3e-10, 24e-15, 16e-15), ("dn", 3e-10, 24e-15, 17.6e-15)]
    for order in (table, table[::-1]):
        result = helper.compute(helper_lines(MID_WINDOW, order))
        assert result["mult_short_min"] == pytest.approx(2.5, rel=1e-4)
        assert result["mult_short_max"] == pytest.approx(3.75, rel=1e-4)
        assert result["mult_150_up"] == pytest.approx(10 / 3, rel=1e-4)


def test_helper_wrong_sign_reads_negative():
    # hp2 taking more than hp1 delivers leaves C1 charged the wrong way
    table = [row for row in WIDTHS if not (row[0] == "dn" and row[1] == 1.5e-10)] + [("dn", 1.5e-10, 10e-15, 12e-15)]
    result = helper.compute(helper_lines(MID_WINDOW, table))
    assert result["mult_short_min"] == pytest.approx(-5.0, rel=1e-4)


def test_helper_width_garbled_and_missing_fail():
    without_dn_300 = [row for row in WIDTHS if not (row[0] == "dn" and row[1] == 3e-10)]
    twice_up_150 = WIDTHS + [("up", 1.5e-10, 13.5e-15, 9e-15)]
    no_net = [row for row in WIDTHS if row[1] != 3e-10] + [("up", 3e-10, 27e-15, 27e-15), ("dn", 3e-10, 27e-15, 18e-15)]
    nothing_in = [row for row in WIDTHS if row[1] != 3e-10] + [("up", 3e-10, 0.0, -1e-15), ("dn", 3e-10, 27e-15, 18e-15)]
    for table in (without_dn_300, twice_up_150, no_net, nothing_in, []):
        with pytest.raises(records.BadInput):
            helper.compute(helper_lines(MID_WINDOW, table))
    garbled = helper_lines(MID_WINDOW).replace("q2 9.000000e-15", "q2 nan", 1)
    assert "q2 nan" in garbled
    unlabelled = helper_lines(MID_WINDOW) + "\nhelper_width: dir sideways width 1.5e-10 q1 1e-15 q2 0\n"
    cut = helper_lines(MID_WINDOW) + "\nhelper_width: dir up width 1.5e-10 q1 1e-15\n"
    for text in (garbled, unlabelled, cut):
        with pytest.raises(records.BadInput):
            helper.compute(text)



def current_lines(currents, offset=8e-12):
    """Short pulses on a line of each side's current against input widths of 1.05 times nominal and 8 ps, hp2
    taking two thirds; the 60 ps pulse loses half its charge and the 20 ns pulse runs at 88 uA, and neither may
    move the slope."""
    table = []
    for direction, current in currents.items():
        for width in (6e-11, 1e-10, 1.5e-10, 3e-10, 2e-8):
            given = width * 1.05 + offset
            q1 = 4e-15 + current * given
            q1 = q1 / 2 if width == 6e-11 else 88e-6 * width if width == 2e-8 else q1
            table.append((direction, width, given, q1, q1 * 2 / 3))
    return "\n".join(f"helper_width: dir {direction} width {width:.4e} input {given:.6e} q1 {q1:.6e} q2 {q2:.6e}"
                     for direction, width, given, q1, q2 in table)


def with_window(text):
    return "\n".join(f"helper: dir {direction} vctrl {vctrl} net {net:.4e} q1 0 q2 0"
                     for direction, vctrl, net in MID_WINDOW) + "\n" + text


def test_helper_current_known_answer():
    result = helper.compute(with_window(current_lines({"up": 95e-6, "dn": 60e-6})))
    assert result["current_up_ua"] == pytest.approx(95, rel=1e-3)
    assert result["current_dn_ua"] == pytest.approx(60, rel=1e-3)
    # line order does not matter, and a swap of the labels swaps the figures
    reordered = "\n".join(reversed(with_window(current_lines({"up": 95e-6, "dn": 60e-6})).splitlines()))
    assert helper.compute(reordered)["current_up_ua"] == pytest.approx(95, rel=1e-3)
    swapped = current_lines({"dn": 95e-6, "up": 60e-6})
    result = helper.compute(with_window(swapped))
    assert result["current_up_ua"] == pytest.approx(60, rel=1e-3)
    assert result["current_dn_ua"] == pytest.approx(95, rel=1e-3)


def test_helper_current_notes_printed(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(with_window(current_lines({"up": 95e-6, "dn": 60e-6})))
    assert records.main(helper.compute, ["helper", str(log)], notes=helper.NOTES) == 0
    lines = capsys.readouterr().out.splitlines()
    for name, value in (("current_up_ua", "95"), ("current_dn_ua", "60")):
        index = lines.index(f"{name} = {value}")
        assert lines[index - 1] == helper.NOTES[name]
        assert "=" not in helper.NOTES[name]


def test_helper_current_missing_and_garbled_fail():
    good = current_lines({"up": 95e-6, "dn": 60e-6})
    lines = good.splitlines()
    twice = "\n".join(lines + [line for line in lines if "dir dn width 1.0000e-10" in line])
    # inputs that never reached half supply all read 0
    flat = "\n".join(line if "dir up" not in line or "width 2.0000e-08" in line
                     else " ".join(word if index != 6 else "0" for index, word in enumerate(line.split()))
                     for line in lines)
    assert "dir up width 1.0000e-10 input 0 " in flat
    for text, message in ((twice, "one width"), (flat, "input widths")):
        with pytest.raises(records.BadInput, match=message):
            helper.compute(with_window(text))
    without_input = "\n".join(" ".join(line.split()[:5] + line.split()[7:]) for line in lines)
    assert "input" not in without_input
    garbled = good.replace("input 1.130000e-10", "input nan", 1)
    assert "input nan" in garbled
    for text in (without_input, garbled, ""):
        with pytest.raises(records.BadInput):
            helper.compute(with_window(text))


def test_post_script_exit_code(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("garbage\n")
    assert records.main(ring.compute, ["ring", str(log)]) == 1
    assert records.main(ring.compute, ["ring", str(tmp_path / "missing.log")]) == 1
    log.write_text(ring_lines({0: [(0.6, 0.9e9), (1.2, 1.1e9)]}))
    assert records.main(ring.compute, ["ring", str(log)]) == 0
    assert "band_margin_pct = -12.5\n" in capsys.readouterr().out


def detector_lines(q1, q2, fine, coarse=()):
    """Sweep lines from charge functions of the offset in ps."""
    lines = [f"detector_ring: band 11 vtune 0.88 freq 9.99e+08"]
    for sweep, offsets in ((1, coarse), (2, fine)):
        lines += [f"detector: sweep {sweep} offset_ps {offset} q1 {q1(offset):.8e} q2 {q2(offset):.8e}" for offset in offsets]
    return "\n".join(lines)


FINE = [-60, -40, -20, 0, 20, 40, 60]


def test_detector_linear_known_answer():
    # CP1 190 uA through zero at 5 ps, CP2 120 uA through zero at 20 ps: they balance at 5 + 120*(5 - 20)/70 ps
    result = detector.compute(detector_lines(lambda t: 190e-6 * (t - 5) * 1e-12, lambda t: 120e-6 * (t - 20) * 1e-12, FINE))
    assert result["kt1_ua"] == pytest.approx(190, rel=1e-4)
    assert result["kt2_ua"] == pytest.approx(120, rel=1e-4)
    assert result["balance_ps"] == pytest.approx(120 * (5 - 20) / 70, rel=1e-4)
    assert result["c1_mult"] == pytest.approx(190 / 70, rel=1e-4)
    assert result["balance_q1_fc"] == pytest.approx(190e-6 * 120 * (5 - 20) / 70 * 1e-12 * 1e15, rel=1e-4)


def test_detector_slope_at_the_balance_of_a_curved_characteristic():
    # q1 = a t + b t^2 in fC with t in ps; q2 = q1/2 - 1 fC balances where q1 = -2 fC
    a, b = 0.2, -0.002
    q1 = lambda t: (a * t + b * t * t) * 1e-15
    result = detector.compute(detector_lines(q1, lambda t: q1(t) / 2 - 1e-15, FINE))
    balance = (-a + (a * a - 8 * b) ** 0.5) / (2 * b)
    assert result["balance_ps"] == pytest.approx(balance, rel=1e-3)
    assert result["kt1_ua"] == pytest.approx((a + 2 * b * balance) * 1e3, rel=1e-3)
    assert result["kt2_ua"] == pytest.approx((a + 2 * b * balance) * 1e3 / 2, rel=1e-3)


def test_detector_takes_cp1_zero_from_the_coarse_sweep_and_ignores_line_order():
    # CP1's zero at 100 ps lies outside the fine sweep, which holds only the balance at -20 ps
    q1 = lambda t: 200e-6 * (t - 100) * 1e-12
    q2 = lambda t: q1(t) - 100e-6 * (t + 20) * 1e-12
    text = detector_lines(q1, q2, FINE, coarse=[-400, -300, -200, -100, 50, 150, 250, 350])
    reordered = "\n".join(reversed(text.splitlines()))
    for log in (text, reordered):
        result = detector.compute(log)
        assert result["balance_ps"] == pytest.approx(-120, rel=1e-3)
        assert result["kt1_ua"] == pytest.approx(200, rel=1e-4)


def test_detector_averages_the_two_directions():
    # a drift of 10 uA in slope, up in one sweep and down in the other, cancels in the mean
    def lines(sweep, drift):
        return "\n".join(f"detector: sweep {sweep} offset_ps {t} q1 {(190e-6 + drift) * (t - 5) * 1e-12:.8e} "
                         f"q2 {(120e-6 + drift) * (t - 20) * 1e-12:.8e}" for t in FINE)
    result = detector.compute(lines(2, 10e-6) + "\n" + lines(3, -10e-6))
    assert result["kt1_ua"] == pytest.approx(190, rel=1e-4)
    assert result["kt1_direction_pct"] == pytest.approx(100 * 20 / 190, rel=1e-4)
    assert result["balance_ps"] == pytest.approx((130 * -15 / 70 + 110 * -15 / 70) / 2, rel=1e-4)


def test_detector_falling_or_unbalanced_characteristic_fails():
    with pytest.raises(records.BadInput):
        detector.compute(detector_lines(lambda t: -190e-6 * t * 1e-12, lambda t: -120e-6 * (t - 20) * 1e-12, FINE))
    with pytest.raises(records.BadInput):
        detector.compute(detector_lines(lambda t: 190e-6 * (t + 500) * 1e-12, lambda t: 120e-6 * t * 1e-12, FINE))
    with pytest.raises(records.BadInput):
        detector.compute(detector_lines(lambda t: 120e-6 * (t - 5) * 1e-12, lambda t: 190e-6 * (t - 20) * 1e-12, FINE))


def test_detector_missing_and_garbled_input_fails():
    good = detector_lines(lambda t: 190e-6 * (t - 5) * 1e-12, lambda t: 120e-6 * (t - 20) * 1e-12, FINE)
    with pytest.raises(records.BadInput):
        detector.compute(good.replace("sweep 2", "sweep 1"))
    with pytest.raises(records.BadInput):
        detector.compute(good.replace("q2 ", "q3 ", 1))
    with pytest.raises(records.BadInput):
        detector.compute(good.replace("offset_ps 0 ", "offset_ps nan ", 1))
    with pytest.raises(records.BadInput):
        detector.compute("detector_ring: band 11 vtune 0.88 freq 9.99e+08\n")


def balance_lines(balanced, offsets=(-20, 20)):
    """The real-ring deck's lines: per code and level whether it balances, and two points about each balance, where
    CP1 (3 fC/ps) less CP2 (2 fC/ps) rises through zero at offset 0."""
    lines = []
    for (code, vctrl), flag in balanced.items():
        lines.append(f"pumps_balance: code {code} vctrl {vctrl} balanced {flag}")
        if flag:
            for offset in offsets:
                lines.append(f"pumps: code {code} vctrl {vctrl} offset_ps {offset} q1 {1e-15 + 3e-15 * offset:.6e} "
                             f"q2 {1e-15 + 2e-15 * offset:.6e}")
    return "\n".join(lines)


def test_pumps_balance_known_answer():
    result = pumps.compute(balance_lines({(2, 0.6): 1, (2, 0.9): 1, (2, 1.2): 1}))
    assert result["no_balance"] == 0
    assert result["c1_mult_min"] == pytest.approx(3.0, rel=1e-4)
    assert result["c1_mult_max"] == pytest.approx(3.0, rel=1e-4)


def test_pumps_missing_balance_counts_and_withholds_the_multiplication():
    # one or two levels without a balance point: the count says so, in either order, and no multiplication is read
    for table in ({(2, 0.6): 0, (2, 0.9): 1, (2, 1.2): 1}, {(2, 1.2): 1, (2, 0.9): 0, (2, 0.6): 0}):
        result = pumps.compute(balance_lines(table))
        assert result["no_balance"] == sum(1 for flag in table.values() if flag == 0)
        assert "c1_mult_min" not in result and "c1_mult_max" not in result
    result = pumps.compute(balance_lines({(2, 0.6): 0, (2, 0.9): 0, (2, 1.2): 0}))
    assert result["no_balance"] == 3


def test_pumps_balance_broken_input_fails():
    # points that do not straddle the rising zero, a falling zero, charges without a balance, a garbled flag
    with pytest.raises(records.BadInput):
        pumps.compute(balance_lines({(2, 0.9): 1}, offsets=(10, 20)))
    with pytest.raises(records.BadInput):
        pumps.compute(balance_lines({(2, 0.9): 1}).replace("q1 ", "q1 -").replace("q1 --", "q1 "))
    with pytest.raises(records.BadInput):
        pumps.compute(balance_lines({(2, 0.9): 1}) + "\n" + "pumps: code 2 vctrl 0.6 offset_ps 10 q1 1e-15 q2 1e-15")
    with pytest.raises(records.BadInput):
        pumps.compute(balance_lines({(2, 0.9): 1}).replace("balanced 1", "balanced 2"))
    with pytest.raises(records.BadInput):
        pumps.compute("pumps_balance: code 2 vctrl 0.9 balanced 1\n")


def test_pump_pair_deck_holds_the_pump_table():
    # the real-ring deck picks the pump code of the searched band from its own copy of the logic's table
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    package = (root / "rtl/andsam_pump_table_pkg.sv").read_text()
    codes = [int(value) for value in re.findall(r"3'd(\d)", package.split("PUMP_CODES =")[1].split(";")[0])]
    deck = (root / "benches/pump_pair.spice").read_text()
    listed = [int(value) for value in re.search(r"compose table values ([\d ]+)", deck).group(1).split()]
    assert len(codes) == 16 and listed == codes[::-1]
