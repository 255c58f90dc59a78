"""The whole loop at transistor level, held against the phase-domain model.

The bench measures what the comparison needs at the corner (the ring in the band that the logic's search picks,
the pumps at the table's code scaled to the real ring's gain by the detector run, the filter, the dead zones and
the helper's charges), starts the whole transistor loop with the reference beyond the outer dead zone, lets it
hand off and settle, steps the reference by 10 ps and compares the response with the model's. Runs under signoff
as a command bench. ANDSAM_TWINS (a comma list of block names, or "all") puts the behavioural twins of spice/beh/
in place of those blocks, for bring-up only.
"""

import argparse
import itertools
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import cycles, measure, search, table
from model import blocks as model
from model.ring import RingTable

from . import raw, timing
from .runner import Failed, Runner

BLOCKS = ("ring", "sspd", "pfd_dz", "helper_cp", "filter", "divider", "bias", "outbuf")
REFERENCE_HZ = 40e6
TREF = 1 / REFERENCE_HZ
BEYOND_OUTER = 0.3e-9
LOCKED_CYCLES = 40  # the locked window, 1 us, ends at the step
STEP_CYCLES = 20  # the response that is compared, 500 ns: the step settles within about 12 cycles at every corner
STEP = 10e-12
DRIFT_LIMIT = 0.2e-12 / 1e-6
MARGIN_CYCLES = 12  # added to the model's settling, against its error
MAX_CYCLES = 200
TIME_STEP = 20e-12
RING_POINTS = 5


class Bench(Runner):
    """The command bench's runner, with the behavioural twins of ANDSAM_TWINS placed first."""

    def __init__(self, environment):
        super().__init__(environment)
        self.extra = self._twins(environment.get("ANDSAM_TWINS", ""))
        self.twins = self.extra

    def _twins(self, names):
        chosen = BLOCKS if names.strip() == "all" else [name.strip() for name in names.split(",") if name.strip()]
        if unknown := [name for name in chosen if name not in BLOCKS]:
            raise Failed(f"ANDSAM_TWINS names no block {', '.join(unknown)}")
        return [self.root / "spice" / "beh" / f"{name}.spice" for name in chosen]


def values(log, tag):
    """The 'tag: name value ...' lines of a log, as dicts of floats."""
    found = []
    for line in log.splitlines():
        if line.startswith(tag + ":"):
            words = line.split()[1:]
            found.append({name: float(value) for name, value in zip(words[::2], words[1::2])})
    return found


def tap_load(bench):
    """The whole sampling detector as the ring's tap load, tracking (ref low) with its pumps unbiased.

    The sspd is instantiated rather than copied, because a drawn sspd arrives as one flat extracted netlist
    whose devices carry Magic's names.
    """
    vmid = bench.vdd / 2
    return "\n".join([
        ".subckt loop_tap_load tap vdd vss",
        f"vmid vmid vss {vmid:g}",
        "xsspd vss tap vmid vmid vmid vss vss vss vss vss vss vdd vss sspd",
        ".ends loop_tap_load",
    ])


def ring_deck(bench, band, vtune, n25, stop=30e-9, step_at=None, measures=None):
    """The ring alone with its loads in the loop: outbuf into 200 fF, the divider, the detector's input.

    step_at adds a 20 mV step on vtune through its own source, whose current gives the input's capacitance.
    """
    vdd, half = bench.vdd, bench.vdd / 2
    if step_at is None:
        sources = [f"vtune vtune 0 {vtune:.5f}"]
    else:
        sources = [f"vtune tune 0 {vtune:.5f}", f"vstep vtune tune pwl(0 0 {step_at:.4e} 0 {step_at + 0.1e-9:.4e} 20m)"]
    measures = measures or [
        f"meas tran first when v(out)={half:g} rise=6",
        f"meas tran second when v(out)={half:g} rise=7",
        f"meas tran last when v(out)={half:g} rise=last",
        "let cycles = nint((last - first)/(second - first))",
        "let freq = cycles/(last - first)",
        f'echo "ring: band {band} vtune {vtune:.5f} freq $&freq"',
    ]
    return "\n".join([
        tap_load(bench),
        f"vdd vdd 0 {vdd}",
        *sources,
        *(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4)),
        f"vn25 n25 0 {vdd * n25:g}",
        "xring vtune band0 band1 band2 band3 out tap vdd 0 ring",
        "xoutbuf out clk_out vdd 0 outbuf",
        "cload clk_out 0 200f",
        "xdivider out n25 div vdd 0 divider",
        "cdiv div 0 10f",
        "xtap tap vdd 0 loop_tap_load",
        *(["ikick tap 0 pulse(0 100u 0.1n 10p 10p 200p 1)"] if getattr(bench, "kick", False) else [".ic v(xring.mid)=0"]),
        f".tran {TIME_STEP:.3g} {stop:.4e} 0 {TIME_STEP:.3g}",
        ".control",
        "run",
        *measures,
        ".endc",
    ])


def vtune_capacitance(bench, band, vtune, n25):
    """The ring's vtune input, from the charge of a 20 mV step over whole cycles, less the cycles before it."""
    half = bench.vdd / 2
    measures = [
        f"meas tran t_base when v(out)={half:g} rise=1 td=5n",
        f"meas tran t_before when v(out)={half:g} rise=1 td=14n",
        f"meas tran t_after when v(out)={half:g} rise=1 td=22n",
        "meas tran q_base integ i(vstep) from=t_base to=t_before",
        "meas tran q_step integ i(vstep) from=t_before to=t_after",
        "let cap = -(q_step - q_base*(t_after - t_before)/(t_before - t_base))/0.02",
        'echo "vtune_cap: farad $&cap"',
    ]
    rows = values(bench.simulate("vtune_cap", ring_deck(bench, band, vtune, n25, 26e-9, 15e-9, measures)), "vtune_cap")
    if len(rows) != 1 or not 0 < rows[0].get("farad", -1) < 5e-12:
        raise Failed("the vtune step gave no capacitance; see vtune_cap.log")
    return rows[0]["farad"]


class MeasuredRing:
    """Ring frequencies measured as the search asks for them, cached by band and vtune."""

    def __init__(self, bench, n25):
        self.bench, self.n25 = bench, n25
        self.vmid = bench.vdd / 2
        self.found = {}
        self.runs = itertools.count()

    def frequency(self, band, vtune):
        key = (band, round(float(vtune), 5))
        if key not in self.found:
            name = f"ring_b{band}_{next(self.runs)}"
            rows = values(self.bench.simulate(name, ring_deck(self.bench, band, vtune, self.n25)), "ring")
            if len(rows) != 1 or not np.isfinite(rows[0].get("freq", np.nan)):
                raise Failed(f"the ring at band {band}, vtune {vtune:.3f} V gave no frequency; see {name}.log")
            self.found[key] = rows[0]["freq"]
        return self.found[key]

    def band_table(self, band):
        half = measure.HALF_WINDOW
        # the points are independent runs, so they go side by side
        with ThreadPoolExecutor(RING_POINTS) as pool:
            list(pool.map(lambda vtune: self.frequency(band, vtune), np.linspace(self.vmid - half, self.vmid + half, RING_POINTS)))
        points = [(each, vtune, frequency) for (each, vtune), frequency in self.found.items() if each == band]
        return RingTable(points, self.vmid, half, bands=[band])


def stimulus(bench, band, vtune, pcode, n25, ref_edges=None, enable_at=None, ss_en=1, release_at=None):
    """Sources around the top: ref and hlp_en through kit inverters, static controls through 1 kohm. With release_at
    the filter is held at vmid until then, from the operating point."""
    vdd = bench.vdd
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)} | {f"pcode{bit}": (pcode >> bit) & 1 for bit in range(3)}
    bits |= {"n25": n25, "hold": 0, "ss_en": ss_en}
    if release_at is not None:
        del bits["hold"]
    lines = [
        ".subckt loop_drive in out vdd vss",
        "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends loop_drive",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        f"vref_supply vref_supply 0 {vdd}",
        "iref vref_supply iref 10u",
        "xpll ref iref band0 band1 band2 band3 pcode0 pcode1 pcode2 n25 hold ss_en hlp_en clk_out div hlp_act vdd 0 andsam",
        "cload clk_out 0 200f",
        "cdiv div 0 10f",
        "chlp_act hlp_act 0 10f",
    ]
    for name, level in bits.items():
        lines += [f"v{name} {name}_source 0 {vdd * level:g}", f"r{name} {name}_source {name} 1k"]
    if release_at is not None:
        lines += [f"vhold hold_source 0 pwl(0 {vdd:g} {release_at:.6e} {vdd:g} {release_at + 100e-12:.6e} 0)",
                  "rhold hold_source hold 1k"]
    if ref_edges is None:
        lines.append("vref_in ref_in 0 0")
    else:
        points = ["0 0"]
        for edge in ref_edges:
            points += [f"{edge:.7e} 0", f"{edge + 100e-12:.7e} {vdd:g}", f"{edge + 12.5e-9:.7e} {vdd:g}",
                       f"{edge + 12.6e-9:.7e} 0"]
        lines.append("vref_in ref_in 0 pwl(" + "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8)) + ")")
    lines.append("xref_drive ref_in ref vdrive 0 loop_drive")
    if enable_at is None:
        lines.append("vhlp_en_in hlp_en_in 0 0")
    else:
        lines.append(f"vhlp_en_in hlp_en_in 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {vdd:g})")
    lines.append("xhlp_en_drive hlp_en_in hlp_en vdrive 0 loop_drive")
    # vctrl, x and vtune start at the target's vtune; tap low breaks the ring's symmetry
    if release_at is None:
        lines.append(f".ic v(xpll.vctrl)={vtune:.5f} v(xpll.x)={vtune:.5f} v(xpll.vtune)={vtune:.5f} v(xpll.tap)=0")
    return "\n".join(lines)


def prerun(bench, band, vtune, pcode, n25):
    """Divided and tap edges with the loop open, to place the reference and the tap's lock points."""
    body = stimulus(bench, band, vtune, pcode, n25) + f"""
.options klu
.tran {TIME_STEP:.3g} 110n 0 {TIME_STEP:.3g}
.save v(div) v(xpll.tap)
.control
set filetype=binary
run
write prerun.raw v(div) v(xpll.tap)
.endc"""
    bench.simulate("prerun", body)
    wave = raw.read(bench.folder / "prerun.raw")
    divided = timing.crossings(wave["time"], wave["v(div)"], bench.vdd / 2)
    taps = timing.crossings(wave["time"], wave["v(xpll.tap)"], bench.vdd / 2)
    late = divided[divided > 60e-9]
    if late.size < 2:
        raise Failed(f"the divider gave {divided.size} edges in 110 ns with the loop open; see prerun.log")
    spacing = np.diff(divided[-3:])
    if np.any(np.abs(spacing / TREF - 1) > 0.05):
        raise Failed(f"the divided edges are {', '.join(f'{s * 1e9:.2f}' for s in spacing)} ns apart, not {TREF * 1e9:.0f}; see prerun.log")
    edge = float(late[0])
    after = taps[taps > edge]
    if after.size < 2:
        raise Failed("no tap edges follow the divided edge in the open-loop run")
    return edge, float(after[0] - edge), float(after[1] - after[0])


def activity_mismatches(wave, vdd, ref_edges, stop, guard=50e-12):
    """Reference cycles whose hlp_act, read at the falling edge after a rising one, differs from the pump activity
    in the cycle before that rising edge. A pulse counts in every cycle in which it is high, and one that starts
    within guard of a reference edge may fall in either cycle."""
    level = vdd / 2
    time = wave["time"]
    pumps = [wave[name] for name in ("v(xpll.up)", "v(xpll.dn)")]
    starts = [timing.crossings(time, value, level) for value in pumps]

    def active(begin, end):
        return any(np.any((times >= begin) & (times < end)) or np.interp(begin, time, value) > level
                   for times, value in zip(starts, pumps))

    wrong = 0
    for before, edge in zip(ref_edges, ref_edges[1:]):
        if edge + 12.5e-9 > stop:
            break
        flag = np.interp(edge + 12.5e-9, time, wave["v(hlp_act)"]) > level
        surely, maybe = active(before + guard, edge - guard), active(before - guard, edge + guard)
        wrong += int(flag != surely and flag != maybe)
    return wrong


def phase_errors(ref_edges, div_edges):
    """Divided minus reference at each reference edge, from the nearest divided edge within half a cycle."""
    ref_edges, div_edges = np.asarray(ref_edges), np.asarray(div_edges)
    if div_edges.size == 0:
        return np.full(ref_edges.size, np.nan)
    index = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    candidates = np.stack([div_edges[np.maximum(index - 1, 0)], div_edges[index]]) - ref_edges
    nearest = candidates[np.argmin(np.abs(candidates), axis=0), np.arange(ref_edges.size)]
    return np.where(np.abs(nearest) <= TREF / 2, nearest, np.nan)


def trend(times, errors):
    """Slope and intercept of the phase over a window; the window must be whole."""
    if errors.size < 10 or not np.all(np.isfinite(errors)):
        raise Failed(f"the window holds {np.isfinite(errors).sum()} phase readings of {errors.size}")
    return np.polyfit(times, errors, 1)


def model_error_pct(measured, modelled, step):
    """Largest difference between the two responses over the compared cycles, as a share of the step."""
    measured, modelled = np.asarray(measured), np.asarray(modelled)
    if measured.shape != modelled.shape or not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise Failed("the transistor and model responses do not cover the same cycles")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(step))


def main(arguments=None, environment=None):
    parser = argparse.ArgumentParser(prog="python3 -m andsam_meas.loop")
    parser.add_argument("--modulus", type=int, choices=(20, 25), default=25)
    parser.add_argument("--lagging", action="store_true", help="start with the reference lagging")
    parser.add_argument("--no-step", dest="step", action="store_false", help="no 10 ps step and no comparison")
    parser.add_argument("--start-error-ns", type=float, metavar="NS",
                        help="the first start's divided-minus-reference phase, in place of the outer zone and 0.3 ns "
                             "beyond it (a positive phase has the reference leading)")
    parser.add_argument("--lagging-beside", metavar="CORNER", action="append", default=[],
                        help="at this corner the lagging start at N = 20 runs beside, without the step, in its own "
                             "folder, and its figures are printed with the prefix lagging_")
    options = parser.parse_args(arguments)
    environment = os.environ if environment is None else environment
    bench = Bench(environment)
    start_error = None if options.start_error_ns is None else options.start_error_ns * 1e-9
    starts = [(bench, options.modulus, options.lagging, options.step, "", start_error)]
    if bench.corner in options.lagging_beside:
        folder = bench.folder / "lagging"
        folder.mkdir(exist_ok=True)
        starts.append((Bench({**environment, "SIGNOFF_DIR": str(folder)}), 20, True, False, "lagging_", None))

    # the detector, the helper's charges and the dead zones do not depend on N or on the side of the start, so
    # both starts take them from one set of runs in the first start's folder
    blocks = ThreadPoolExecutor(3)
    shared = {"detector": blocks.submit(measure.detector, bench),
              "charges": blocks.submit(measure.helper_charges, bench),
              "zones": blocks.submit(measure.dead_zones, bench)}
    blocks.shutdown(wait=False)

    # the two starts are independent runs, so they go side by side; the second's failure leaves its figures
    # unprinted, so that its rows fail and the first's are still judged
    with ThreadPoolExecutor(len(starts)) as pool:
        running = [pool.submit(whole_loop, *start[:5], shared, start_error=start[5]) for start in starts]
        results = [running[0].result()]
        for each in running[1:]:
            try:
                results.append(each.result())
            except (Failed, timing.BadWave, raw.BadRaw, table.BadTable, OSError) as error:
                print(f"error: the lagging start: {error}", file=sys.stderr)
    for (prefix, lines, figures), (each, *_) in zip(results, starts):
        for line in lines:
            print(f"{prefix}{line}" if prefix else line)
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
        if each.twins:
            print("behavioural twins: " + ", ".join(path.stem for path in each.twins))


def whole_loop(bench, modulus, lagging, step, prefix, shared, start_error=None):
    """One start of the whole loop with the block measurements that it needs; shared holds the futures of the
    detector, helper charge and dead-zone runs that every start uses. Returns the prefix, the report's lines and
    the figures."""
    lines = []
    n25 = int(modulus == 25)
    side = -1 if lagging else 1
    target = modulus * REFERENCE_HZ
    codes = table.read(bench.root / table.PACKAGE)
    # up to two ngspice runs beside this thread's
    pool = ThreadPoolExecutor(2)
    detector, charges, zones = shared["detector"], shared["charges"], shared["zones"]

    # the ring where the search leaves it, and the band's curve over the window
    ring = MeasuredRing(bench, n25)
    band, _ = search.search(ring, modulus, TREF)
    band_ring = ring.band_table(band)
    vtune = band_ring.vtune_for(band, target)
    if vtune is None:
        low, high = band_ring.range(band)
        raise Failed(f"{prefix}band {band} runs {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the window and misses {target / 1e9:.1f} GHz")
    code = codes[band]
    lines.append(f"ring: N {modulus}, the search picks band {band}; {target / 1e9:.1f} GHz at vtune {vtune:.4f} V, "
                 f"Kvco {band_ring.gain(band, vtune) / 1e6:.0f} MHz/V; pump code {code}")
    lines += [f"ring_band = {band}", f"vtune_target_v = {vtune:.5f}"]

    # the blocks that the model's loop needs, the pumps scaled to the real ring's gain by the detector run
    pump_run = pool.submit(measure.pumps, bench, shape_code=code, codes=sorted({code, measure.SHAPE_CODE}))
    opened = pool.submit(prerun, bench, band, vtune, code, n25)
    filter = measure.make_filter(measure.filter_values(bench), vtune_capacitance(bench, band, vtune, n25))
    divided, tap_after, ring_period = opened.result()
    standin = pump_run.result()
    measured = {"pumps": measure.real_tap(standin, detector.result()),
                "helper": charges.result(), "zones": zones.result()}
    pool.shutdown()
    (bench.folder / "measured.json").write_text(json.dumps(
        {**measured, "ring": json.loads(band_ring.to_json()), "filter": filter.__dict__}, indent=1))
    zones = measured["zones"]
    lines.append(f"inner_dz_ns = {max(zones['inner_up'], zones['inner_dn']) * 1e9:.4f}")
    lines.append(f"outer_dz_ns = {max(zones['outer_up'], zones['outer_dn']) * 1e9:.4f}")

    # the tap's lock points against the divided edges
    sampler_phase = ((measured["pumps"]["zero_offset"] - tap_after) / ring_period) % 1.0

    # the run is timed on the 1.0 GHz detector data at either N, because with the 0.8 GHz data the model settles
    # the lagging start at tt in 125 cycles, where the transistors still drift 1.5 ps a microsecond
    plant = model.plant(measured, band_ring, filter, band, modulus, code, sampler_phase, pumps=measured["pumps"])
    outer = zones["outer_up"] if side > 0 else zones["outer_dn"]
    if start_error is None:
        start_error = side * (outer + BEYOND_OUTER)
    else:
        lines.append(f"start: {start_error * 1e9:+.3f} ns, given")

    # the model's own run of the same start, for the run's length and the step
    free = cycles.simulate(plant, MAX_CYCLES + MARGIN_CYCLES + STEP_CYCLES, vtune, phase=-start_error / ring_period)
    settled = cycles.settling_cycles(free, TREF, DRIFT_LIMIT)
    if settled is None:
        raise Failed(f"{prefix}the model does not settle to {DRIFT_LIMIT * 1e6 * 1e12:.1f} ps a microsecond within {MAX_CYCLES} cycles")
    step_cycle = max(settled + MARGIN_CYCLES, LOCKED_CYCLES)
    total = step_cycle + (STEP_CYCLES if step else 0)
    lines.append(f"model: settles in {settled} cycles; the step comes at cycle {step_cycle}")

    run = one_run(bench, step, band, vtune, code, n25, divided, start_error, step_cycle, total, target, modulus)
    figures, trace = run["figures"], run["trace"]

    figures["model_settle_cycles"] = settled
    trace["model_phase_error_ns"] = (free.phase_error(TREF) * 1e9).tolist()
    if step:
        stepped = cycles.simulate(plant, total, vtune, phase=-start_error / ring_period,
                                  ref_offset=lambda cycle: STEP if cycle >= step_cycle else 0.0)
        modelled = (stepped.phase_error(TREF) - free.phase_error(TREF)[:total])[step_cycle:total]
        measured_response = run["response"]
        figures["model_error_pct"] = model_error_pct(measured_response, modelled, STEP)
        trace |= {"step_measured_ps": (measured_response * 1e12).tolist(), "step_model_ps": (modelled * 1e12).tolist()}
        lines.append("step, cycle by cycle, transistors against model (ps): " +
                     " ".join(f"{a:.2f}/{b:.2f}" for a, b in zip(measured_response[:12] * 1e12, modelled[:12] * 1e12)))
    figures["cpu_total_s"] = sum(bench.cpu.values())
    (bench.folder / "loop.json").write_text(json.dumps(trace))
    return prefix, lines, figures


PROBES = ["v(clk_out)", "v(ref)", "v(div)", "v(hlp_act)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vctrl)",
          "v(xpll.x)", "v(xpll.vtune)", "i(vdd)"]


def transient(bench, name, band, vtune, code, n25, edges, enable_at=None, release_at=None):
    """One whole transistor loop, the reference's rising edges at the times given; the helper is enabled 5 ns
    before the first unless enable_at says otherwise, and release_at holds the filter until then. Returns the
    waveforms and the run's end."""
    stop = edges[-1] - 1e-9
    enable_at = edges[0] - 5e-9 if enable_at is None else enable_at
    # KLU took a quarter off the whole top's CPU time with the same frequency to five digits
    body = stimulus(bench, band, vtune, code, n25, ref_edges=edges, enable_at=enable_at, release_at=release_at) + f"""
.options interp=0 klu
.tran {TIME_STEP:.3g} {stop:.6e} 0 {TIME_STEP:.3g}
.save {' '.join(PROBES)}
.control
set filetype=binary
run
write {name}.raw {' '.join(PROBES)}
.endc"""
    bench.simulate(name, body)
    wave = raw.read(bench.folder / f"{name}.raw")
    if missing := [probe for probe in ["time", *PROBES] if probe not in wave]:
        raise Failed(f"{name}.raw lacks {', '.join(missing)}")
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise Failed(f"the {name} run stopped at {time[-1] * 1e6:.3f} us of {stop * 1e6:.3f}")
    # ngspice's last point can fall a hair short of the stop time, and a window must end inside the run
    return wave, min(stop, float(time[-1]))


def examine(bench, wave, stop, edges, count, window, end_cycle, target):
    """Phase at each reference edge and the figures of a locked window (a slice of cycles), which ends at the
    reference edge end_cycle or, where that is None, at the run's end."""
    time, level = wave["time"], bench.vdd / 2
    ref_edges = timing.crossings(time, wave["v(ref)"], level)
    div_edges = timing.crossings(time, wave["v(div)"], level)
    if ref_edges.size < count:
        raise Failed(f"the reference has {ref_edges.size} edges of {count}")
    ref_edges = ref_edges[:count]
    errors = phase_errors(ref_edges, div_edges)
    start = ref_edges[window][0]
    end = ref_edges[end_cycle] if end_cycle is not None else stop
    slope, intercept = trend(ref_edges[window], errors[window])
    output = timing.within(timing.crossings(time, wave["v(clk_out)"], level), start, end)
    pulses = {name: sum(timing.pulses(time, wave[f"v(xpll.{side})"], level, begin, finish) for side in ("up", "dn"))
              for name, begin, finish in (("start", edges[0], start), ("locked", start, stop))}
    helper_edges = [timing.crossings(time, wave[f"v(xpll.{side})"], level) for side in ("up", "dn")]
    last_pulse = max((float(found[-1]) for found in helper_edges if found.size), default=float("nan"))
    offset_ppm = timing.frequency_error_ppm(output, target)
    figures = {
        "freq_error_ppm": abs(offset_ppm),
        "freq_offset_ppm": offset_ppm,
        "phase_drift_ps_per_us": slope * 1e12 / 1e6,
        "phase_spread_ps": float(np.ptp(errors[window])) * 1e12,
        "phase_error_ns": float(np.mean(errors[window])) * 1e9,
        "helper_pulses_start": pulses["start"],
        "helper_pulses_locked": pulses["locked"],
        "handoff_us": (last_pulse - edges[0]) * 1e6 if np.isfinite(last_pulse) else 0.0,
        "power_mw": timing.power_mw(time, wave["i(vdd)"], bench.vdd, start, end),
        "spur_dbc": timing.spur_dbc(output, REFERENCE_HZ),
        "hlp_act_mismatches": activity_mismatches(wave, bench.vdd, ref_edges, stop),
        "vctrl_locked_v": timing.average(time, wave["v(xpll.vctrl)"], start, end),
    }
    trace = {"time_us": (time[::50] * 1e6).tolist(), "vctrl": wave["v(xpll.vctrl)"][::50].tolist(),
             "hlp_act": wave["v(hlp_act)"][::50].tolist(), "ref_edges_us": (ref_edges * 1e6).tolist(),
             "phase_error_ns": (errors * 1e9).tolist(), "window_us": [start * 1e6, end * 1e6], "vdd": bench.vdd}
    return {"ref_edges": ref_edges, "errors": errors, "line": (slope, intercept), "figures": figures, "trace": trace}


def step_response(found, step_cycle, count):
    """The transistors' divided-minus-reference change after the step, less the locked window's own line."""
    after = slice(step_cycle, count)
    return found["errors"][after] - np.polyval(found["line"], found["ref_edges"][after])


def one_run(bench, step, band, vtune, code, n25, divided, start_error, step_cycle, total, target, modulus):
    """The whole loop from the start beyond the outer zone, through hand-off and settling, to the step."""
    first_edge = divided - start_error
    edges = [first_edge + cycle * TREF + (STEP if step and cycle >= step_cycle else 0.0) for cycle in range(total + 1)]
    wave, stop = transient(bench, "loop", band, vtune, code, n25, edges)
    found = examine(bench, wave, stop, edges, total, slice(step_cycle - LOCKED_CYCLES, step_cycle),
                    step_cycle if step else None, target)
    figures = found["figures"] | {"ref_lead_ns": start_error * 1e9, "cpu_s": bench.cpu["loop"]}
    trace = found["trace"] | {"band": band, "modulus": modulus}
    result = {"figures": figures, "trace": trace}
    if step:
        result["response"] = step_response(found, step_cycle, total)
    return result


if __name__ == "__main__":
    try:
        main()
    except (Failed, timing.BadWave, raw.BadRaw, table.BadTable, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
