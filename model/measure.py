"""Block measurements for the phase-domain model, each run at the corner through the command bench's Runner."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from andsam_meas import detector as detector_post
from andsam_meas import raw, timing
from andsam_meas.runner import Failed, figures
from andsam_meas.records import BadInput, read

from .filter import Filter
from .ring import BadData, RingTable

REFERENCE_PERIOD = 25e-9
TAP_PERIOD = 1e-9
HALF_WINDOW = 0.3
CODES = range(8)
SHAPE_CODE = 3
SHAPE_POINTS = 16
GAIN_OFFSET = 15e-12
GAIN_RUNS = 4
PUMP_STEP = 40e-12  # max step: Kt at 40 ps agreed with 9 ps within 0.5 % at codes 0 and 7 (tt)


def ring_table(runner):
    """Every band over the control window, from the ring bench's own deck, and the ring's vtune capacitance."""
    log = runner.simulate("ring", runner.bench_deck("benches/ring.spice"))
    try:
        table = RingTable.from_log(log, vmid=runner.vdd / 2, half_window=HALF_WINDOW)
    except BadData as error:
        raise Failed(f"ring bench: {error}; see ring.log") from None
    return table, figures(log, ["vtune_cap_ff"])["vtune_cap_ff"] * 1e-15


def dead_zones(runner):
    """Inner and outer dead zones of up and dn pulses, from the dead-zone bench's deck."""
    log = runner.simulate("deadzone", runner.bench_deck("benches/deadzone.spice"), shared=True)
    found = figures(log, ["inner_up_ns", "inner_dn_ns", "outer_up_ns", "outer_dn_ns"])
    return {name.removesuffix("_ns"): value * 1e-9 for name, value in found.items()}


def hold_settling(runner):
    """The longest settling of x and vtune onto vmid once hold is asserted, over the filter bench's starts."""
    log = runner.simulate("filter_hold", runner.bench_deck("benches/filter_hold.spice"))
    values = [float(value) for value in re.findall(r"(?m)^\s*hold_settle_ns\s*=\s*(\S+)", log)]
    if len(values) != 3 or not all(np.isfinite(values)):
        raise Failed(f"the filter bench printed {len(values)} hold_settle_ns values, not 3; see filter_hold.log")
    return max(values) * 1e-9


HELPER_SECTION = ".csparam section = 0"
HELPER_PARTS = (2, 3, 4, 5)  # short and long widths, then short and long widths with the near input on


def helper_charges(runner):
    """Charge into vctrl (q1) and through x (q2) against pulse width, up and dn, from the helper bench's deck:
    pulses of the outer zone under up and dn, and with the near input on under near. The deck's width parts run
    side by side as separate runs, and its sweep across the window, which the model does not use, is left out."""
    deck = runner.bench_deck("benches/helper.spice")
    if deck.count(HELPER_SECTION) != 1:
        raise Failed(f"the helper deck holds '{HELPER_SECTION}' {deck.count(HELPER_SECTION)} times, so its parts "
                     "cannot be run apart")
    with ThreadPoolExecutor(len(HELPER_PARTS)) as pool:
        logs = list(pool.map(lambda part: runner.simulate(
            f"helper_part{part}", deck.replace(HELPER_SECTION, f".csparam section = {part}"), shared=True), HELPER_PARTS))
    return helper_tables("\n".join(logs))


def helper_tables(log):
    found = {}
    for kind, place in (("helper_width", found), ("helper_near", found.setdefault("near", {}))):
        try:
            records = read(log, kind, ("dir", "width", "input", "q1", "q2"))
        except BadInput as error:
            raise Failed(f"helper bench: {error}; see helper_part*.log") from None
        for direction in ("up", "dn"):
            # the width at the helper's own input, which is what the PFD's output pulse sets in the loop
            rows = sorted((record["input"], record["q1"], record["q2"])
                          for record in records if record["dir"] == direction)
            if len(rows) < 4:
                raise Failed(f"the helper bench gave {len(rows)} {kind} widths for {direction} pulses; "
                             "the model needs four or more")
            place[direction] = {"width": [row[0] for row in rows], "q1": [row[1] for row in rows],
                                "q2": [row[2] for row in rows]}
    return found


FILTER_DEVICES = {"xr1": "r1", "xr3": "r3", "xc1": "c1", "xc2": "c2", "xc3": "c3"}


def filter_values(runner):
    """R1, R3, C1, C2 and C3 as the corner's models make them, each device copied from the filter's netlist."""
    text = runner.netlist.read_text()
    body = re.search(r"(?ms)^\.subckt filter .*?^\.ends", text)
    if not body:
        raise Failed(f"{runner.netlist} holds no filter subcircuit")
    lines = {line.split()[0].lower(): line.split() for line in body[0].splitlines() if line.strip()}
    deck = ["vground ground 0 0"]
    for name in FILTER_DEVICES:
        if name not in lines:
            raise Failed(f"the filter subcircuit has no {name}")
        words = lines[name]
        node = f"n{name}"
        if name.startswith("xr"):
            # the body terminal goes to ground, as vss does in the filter
            deck += [f"{name} {node} ground ground {' '.join(words[4:])}", f"i{name} 0 {node} dc 1u"]
        else:
            deck += [f"{name} {node} ground {' '.join(words[3:])}", f"i{name} 0 {node} dc 0 ac 1"]
    resistors = [name for name in FILTER_DEVICES if name.startswith("xr")]
    capacitors = [name for name in FILTER_DEVICES if name.startswith("xc")]
    control = [".control", "op"]
    control += [f"let {name}_value = v(n{name})/1u" for name in resistors]
    control += [f'echo "filter: device {name[1:]} value $&{name}_value"' for name in resistors]
    control += ["ac lin 1 1meg 1meg"]
    control += [f"let {name}_value = 1/(2*pi*1e6*mag(v(n{name})))" for name in capacitors]
    control += [f'echo "filter: device {name[1:]} value $&{name}_value"' for name in capacitors]
    control += [".endc"]
    log = runner.simulate("filter", "\n".join(deck + control))
    values = {}
    for line in log.splitlines():
        if line.startswith("filter:"):
            words = line.split()
            try:
                values[words[2]] = float(words[4])
            except (IndexError, ValueError):
                raise Failed(f"garbled filter line '{line}'; see filter.log") from None
    if missing := [name[1:] for name in FILTER_DEVICES if name[1:] not in values]:
        raise Failed(f"the filter run gave no value for {', '.join(missing)}; see filter.log")
    return values


def make_filter(values, ring_input):
    """The filter as the loop sees it: C3 with the ring's vtune input beside it."""
    return Filter(values["r1"], values["c1"], values["c2"], values["r3"], values["c3"] + ring_input)


def pump_deck(vdd, offsets, codes, name, tap_period=TAP_PERIOD):
    """The sampling detector with vctrl and x held at vmid, one reference edge a cycle at its own tap offset.

    offsets[k] moves cycle k's reference edge against the tap. The run is repeated for each pump code, from its
    own operating point, and writes NAME_CODE.raw.
    """
    start = 10e-9
    ref = [(0.0, vdd)]
    for cycle, offset in enumerate(offsets):
        edge = start + cycle * REFERENCE_PERIOD + offset
        ref += [(edge - 50e-12, vdd), (edge + 50e-12, 0.0), (edge + 12.45e-9, 0.0), (edge + 12.55e-9, vdd)]
    stop = start + len(offsets) * REFERENCE_PERIOD
    pwl = "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in ref) + ")"
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vdrive drive 0 {vdd}",
        "vss vss 0 0",
        f"vmid vmid 0 {vdd / 2}",
        f"vctrl vctrl 0 {vdd / 2}",
        f"vx x 0 {vdd / 2}",
        "ibias drive ibias 10u",
        f"ven ss_en 0 {vdd}",
        "vhelper hlp_act 0 0",
        *(f"vcode{bit} pcode{bit} 0 0" for bit in range(3)),
        f"vrefsource refsource 0 {pwl}",
        "xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xrefp ref refsource drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cwref ref vss 10f",
        # the odd delay keeps the tap's corners off the reference's, where a round pair once stalled ngspice
        f"vtapsource tapsource 0 pulse({vdd} 0 0.5137n 100p 100p {tap_period / 2 - 100e-12:.4e} {tap_period:.4e})",
        "xtapn tap tapsource vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xtapp tap tapsource drive drive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cwtap tap vss 10f",
        "xdut ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias vdd vss sspd",
        ".options interp=0",
        ".control",
        "set filetype=binary",
    ]
    for code in codes:
        lines += ["reset"] + [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
        lines += [f"tran 10p {stop:.6e} 0 {PUMP_STEP:.3g}",
                  f"write {name}_{code}.raw v(ref) v(tap) v(xdut.pulse) i(vctrl) i(vx)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines), start


def cycle_charges(wave, vdd, start, cycles, tap_period=TAP_PERIOD):
    """Tap offset, CP1 charge into vctrl and CP2 charge out of x, and the pulse's centre, for each cycle."""
    time = wave["time"]
    half = vdd / 2
    ref_edges = timing.crossings(time, wave["v(ref)"], half)
    tap_edges = timing.crossings(time, wave["v(tap)"], half)
    pulse_rise = timing.crossings(time, wave["v(xdut.pulse)"], half)
    pulse_fall = timing.crossings(time, wave["v(xdut.pulse)"], half, rising=False)
    if ref_edges.size != cycles:
        raise Failed(f"the pump run has {ref_edges.size} reference edges for {cycles} cycles")
    rows = []
    for edge in ref_edges:
        after = tap_edges[tap_edges > edge - tap_period / 2]
        rises = pulse_rise[(pulse_rise > edge) & (pulse_rise < edge + REFERENCE_PERIOD / 2)]
        if after.size == 0 or rises.size == 0:
            raise Failed(f"no tap edge or pump pulse after the reference edge at {edge * 1e9:.2f} ns")
        falls = pulse_fall[pulse_fall > rises[0]]
        if falls.size == 0:
            raise Failed(f"the pump pulse after {edge * 1e9:.2f} ns never ends")
        window = (edge - 5e-9, edge + 20e-9)
        into_vctrl = charge(time, wave["i(vctrl)"], *window)
        out_of_x = -charge(time, wave["i(vx)"], *window)
        rows.append({"offset": float(after[0] - edge), "q1": into_vctrl, "q2": out_of_x,
                     "pulse_centre": float((rises[0] + falls[0]) / 2 - edge)})
    return rows


def charge(time, current, begin, end):
    """Charge that a held source delivers into the circuit over [begin, end]: ngspice counts its current inward."""
    return timing.average(time, current, begin, end) * (end - begin)


def zero_crossing(offsets, charges, tap_period=TAP_PERIOD):
    """Offset of the rising zero crossing of charge against offset, taken round the tap period."""
    order = np.argsort(offsets)
    offsets, charges = np.asarray(offsets)[order], np.asarray(charges)[order]
    wrapped_offsets = np.append(offsets, offsets[0] + tap_period)
    wrapped_charges = np.append(charges, charges[0])
    for index in range(offsets.size):
        low, high = wrapped_charges[index], wrapped_charges[index + 1]
        if low < 0 <= high:
            crossing = wrapped_offsets[index] + (wrapped_offsets[index + 1] - wrapped_offsets[index]) * -low / (high - low)
            return float((crossing + tap_period / 2) % tap_period - tap_period / 2)
    raise Failed("the charge has no rising zero crossing over one tap period")


FINE_OFFSETS = (-45e-12, -30e-12, -15e-12, 15e-12, 30e-12, 45e-12)


def pumps(runner, shape_code=SHAPE_CODE, codes=CODES, tap_period=TAP_PERIOD, suffix=""):
    """The detector's characteristic over one tap period at one code, and both pumps' gain at each code.

    The loop settles where CP1 and CP2 move equal charge, which is not where CP1's alone is zero when the two
    pumps' offsets differ, so the gains and a finer part of the characteristic are taken about that point.
    suffix names the runs, so that runs at two tap periods can share a folder.
    """
    shape_name = f"pump_shape{suffix}"
    coarse = [0.0] + [tap_period * (index / SHAPE_POINTS - 0.5) for index in range(SHAPE_POINTS)]
    deck, start = pump_deck(runner.vdd, coarse, [shape_code], shape_name, tap_period)
    runner.simulate(shape_name, deck)
    rows = cycle_charges(raw.read(runner.folder / f"{shape_name}_{shape_code}.raw"), runner.vdd, start, len(coarse),
                         tap_period)
    # a later reference edge reads an earlier tap: the warm-up cycle, not moved, fixes the reference's place
    unmoved = rows[0]["offset"]
    rows = rows[1:]
    offsets = [row["offset"] for row in rows]
    zero = zero_crossing(offsets, [row["q1"] for row in rows], tap_period)
    balance = zero_crossing(offsets, [row["q1"] - row["q2"] for row in rows], tap_period)

    base = (unmoved - balance + tap_period / 2) % tap_period - tap_period / 2
    runs = {code: [base] + [base - offset for offset in (FINE_OFFSETS if code == shape_code else (-GAIN_OFFSET, GAIN_OFFSET))]
            for code in codes}

    def gain_run(code):
        name = f"pump_gain{code}{suffix}"
        deck, start = pump_deck(runner.vdd, runs[code], [code], name, tap_period)
        runner.simulate(name, deck)
        return cycle_charges(raw.read(runner.folder / f"{name}_{code}.raw"), runner.vdd, start, len(runs[code]),
                             tap_period)[1:]

    # one run a code, side by side
    with ThreadPoolExecutor(GAIN_RUNS) as pool:
        charges = dict(zip(runs, pool.map(gain_run, runs)))
    gain = {"code": [], "kt1": [], "kt2": [], "pulse_centre": []}
    for code in runs:
        fine = charges[code]
        fine.sort(key=lambda row: row["offset"])
        middle = [row for row in fine if abs(row["offset"] - balance) < GAIN_OFFSET * 1.5]
        if len(middle) < 2:
            raise Failed(f"code {code}: the runs about the balance point read offsets {[row['offset'] for row in fine]}")
        low, high = middle[0], middle[-1]
        span = high["offset"] - low["offset"]
        gain["code"].append(code)
        gain["kt1"].append((high["q1"] - low["q1"]) / span)
        gain["kt2"].append((high["q2"] - low["q2"]) / span)
        gain["pulse_centre"].append(float(np.mean([row["pulse_centre"] for row in fine])))
        if code == shape_code:
            rows += fine
    if min(gain["kt1"]) <= 0:
        raise Failed(f"CP1's gain is not positive at every code: {gain['kt1']}")
    rows.sort(key=lambda row: row["offset"])
    shape = {"offset": [row["offset"] - zero for row in rows], "q1": [row["q1"] for row in rows],
             "q2": [row["q2"] for row in rows], "code": shape_code}
    return {"zero_offset": zero, "balance_offset": balance, "shape": shape, "tap_period": tap_period, **gain}


DETECTOR_TARGET = "let target = 1e9"
DETECTOR_TOLERANCE = 0.005


def detector(runner, frequency=1e9, name="detector", shared=True):
    """Both pumps' gain at the shape code with the real ring as the tap, tuned to the given frequency, from the
    detector bench's own deck. The 1.0 GHz run is shared by the loop and model benches (Runner.shared_log); the
    model alone asks for others, which pass shared=False."""
    deck = runner.bench_deck("benches/detector.spice")
    if deck.count(DETECTOR_TARGET) != 1:
        raise Failed(f"the detector deck holds '{DETECTOR_TARGET}' {deck.count(DETECTOR_TARGET)} times, so its "
                     f"ring cannot be tuned to {frequency / 1e9:g} GHz")
    log = runner.simulate(name, deck.replace(DETECTOR_TARGET, f"let target = {frequency:.6g}"), shared=shared)
    tuned = figures(log, ["freq_ghz"])["freq_ghz"] * 1e9
    if abs(tuned / frequency - 1) > DETECTOR_TOLERANCE:
        raise Failed(f"the detector run {name} tuned the ring to {tuned / 1e9:.4f} GHz, not {frequency / 1e9:g}; see {name}.log")
    try:
        return detector_post.compute(log)
    except BadInput as error:
        raise Failed(f"the detector run {name}: {error}") from None


def real_tap(pumps, found):
    """The stand-in tap's pump data scaled to the real ring's gain at the shape code.

    The real ring's tap has slower edges and its triangle sits below vmid, so CP1's and CP2's slopes at the
    balance point differ from the stand-in's, by corner. The stand-in keeps the ratio between codes and the
    shape of the characteristic; each pump is scaled on its own, so the CP2 share is the real ring's.
    """
    if SHAPE_CODE not in pumps["code"]:
        raise Failed(f"the pump data lacks code {SHAPE_CODE}, at which the detector run measures the real ring")
    base = pumps["code"].index(SHAPE_CODE)
    into_vctrl = found["kt1_ua"] * 1e-6 / pumps["kt1"][base]
    out_of_x = found["kt2_ua"] * 1e-6 / pumps["kt2"][base]
    scaled = dict(pumps, kt1=[value * into_vctrl for value in pumps["kt1"]],
                  kt2=[value * out_of_x for value in pumps["kt2"]])
    scaled["shape"] = dict(pumps["shape"], q1=[value * into_vctrl for value in pumps["shape"]["q1"]],
                           q2=[value * out_of_x for value in pumps["shape"]["q2"]])
    scaled["real_tap"] = {"kt1": found["kt1_ua"] * 1e-6, "kt2": found["kt2_ua"] * 1e-6,
                          "standin_kt1": pumps["kt1"][base], "standin_kt2": pumps["kt2"][base]}
    return scaled
