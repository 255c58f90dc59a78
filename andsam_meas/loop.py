"""The whole loop at transistor level: find the 1.0 GHz band and vtune, measure the dead zones, then lock.

Runs under signoff as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD. ANDSAM_TWINS (a comma list of block names, or "all") puts the behavioural twins of spice/beh/ in
place of those blocks, for bring-up only.
"""

import json
import os
import re
import sys

import numpy as np

from . import raw, timing
from .runner import Failed, Runner

BLOCKS = ("ring", "sspd", "pfd_dz", "helper_cp", "filter", "divider", "bias", "outbuf")
REFERENCE_HZ = 40e6
TARGET_HZ = 1.0e9
HALF_WINDOW_V = 0.3  # the control window is vmid +- 0.3 V (the ring bench sweeps the same)
LEAD_BEYOND_OUTER = 0.3e-9
SETTLE = 2.0e-6
WINDOW = 1.0e-6
STEP = 20e-12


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


def stimulus(bench, band, vtune, pcode=3, ref_delay=None, enable_at=None, ss_en=1, n25=1):
    """Sources around the top: ref and hlp_en through kit inverters, static controls through 1 kohm."""
    vdd = bench.vdd
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)} | {f"pcode{bit}": (pcode >> bit) & 1 for bit in range(3)}
    bits |= {"n25": n25, "hold": 0, "ss_en": ss_en}
    lines = [
        ".subckt loop_drive in out vdd vss",
        "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends loop_drive",
        "vdd vdd 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        "vref_supply vref_supply 0 {vdd}",
        "iref vref_supply iref 10u",
        "xpll ref iref band0 band1 band2 band3 pcode0 pcode1 pcode2 n25 hold ss_en hlp_en clk_out div hlp_act vdd 0 andsam",
        "cload clk_out 0 200f",
        "cdiv div 0 10f",
        "chlp_act hlp_act 0 10f",
    ]
    for name, level in bits.items():
        lines += [f"v{name} {name}_source 0 {vdd * level:g}", f"r{name} {name}_source {name} 1k"]
    if ref_delay is None:
        lines.append("vref_in ref_in 0 0")
    else:
        lines.append(f"vref_in ref_in 0 pulse(0 {vdd:g} {ref_delay:.6e} 100p 100p 12.4n 25n)")
    lines.append("xref_drive ref_in ref vdrive 0 loop_drive")
    if enable_at is None:
        lines.append("vhlp_en_in hlp_en_in 0 0")
    else:
        lines.append(f"vhlp_en_in hlp_en_in 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {vdd:g})")
    lines.append("xhlp_en_drive hlp_en_in hlp_en vdrive 0 loop_drive")
    # vctrl, x and vtune start where 1.0 GHz needs them; tap low breaks the ring's symmetry
    lines.append(f".ic v(xpll.vctrl)={vtune:.5f} v(xpll.x)={vtune:.5f} v(xpll.vtune)={vtune:.5f} v(xpll.tap)=0")
    return "\n".join(lines)


def ring_frequencies(bench, runs, name):
    """Free-running frequency at each (band, vtune), with the loop open and every block loaded as in the loop."""
    found = {}
    for number, (band, vtune) in enumerate(runs):
        body = stimulus(bench, band, vtune, ss_en=0) + f"""
.tran {STEP:.3g} 80n 0 {STEP:.3g}
.control
run
meas tran first when v(clk_out)={bench.vdd / 2:g} rise=5
meas tran last when v(clk_out)={bench.vdd / 2:g} rise=25
let freq = 20 / (last - first)
echo "ring: band {band} vtune {vtune:.5f} freq $&freq"
.endc"""
        log = bench.simulate(f"{name}{number}", body)
        rows = values(log, "ring")
        if len(rows) != 1 or not np.isfinite(rows[0]["freq"]):
            raise Failed(f"the ring run at band {band}, vtune {vtune:.3f} V gave no frequency; see {name}{number}.log")
        found[(band, vtune)] = rows[0]["freq"]
    return found


def tune(bench):
    """The band whose 1.0 GHz point lies nearest the window's middle, and that point."""
    middle = bench.vdd / 2
    coarse = {}

    def measure(band):
        if band not in coarse:
            coarse[band] = ring_frequencies(bench, [(band, middle)], f"band{band}_")[(band, middle)]
        return coarse[band]

    # bisection for the two bands that bracket the target at the window's middle, as the frequency rises with the
    # band; past either end band the end band itself is tried, and the window's edge decides below
    lower, upper = 0, 15
    if measure(lower) > TARGET_HZ:
        band = lower
    elif measure(upper) <= TARGET_HZ:
        band = upper
    else:
        while upper - lower > 1:
            probe = (lower + upper) // 2
            lower, upper = (probe, upper) if measure(probe) <= TARGET_HZ else (lower, probe)
        band = min((lower, upper), key=lambda band: abs(np.log(measure(band) / TARGET_HZ)))
    coarse = {(number, middle): frequency for number, frequency in coarse.items()}
    points = {middle: coarse[(band, middle)]}
    side = 1 if points[middle] < TARGET_HZ else -1
    other = middle + side * HALF_WINDOW_V / 2
    points[other] = ring_frequencies(bench, [(band, other)], "tune")[(band, other)]
    if (points[other] - TARGET_HZ) * side < 0:
        # not reached half-way to the edge: the edge of the control window is the last chance
        edge = middle + side * HALF_WINDOW_V
        points[edge] = ring_frequencies(bench, [(band, edge)], "edge")[(band, edge)]
    for attempt in range(3):
        vtunes = sorted(points)
        frequencies = [points[vtune] for vtune in vtunes]
        if not np.all(np.diff(frequencies) > 0):
            raise Failed(f"band {band}: frequency does not rise with vtune ({', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz)")
        guess = float(np.interp(TARGET_HZ, frequencies, vtunes, left=np.nan, right=np.nan))
        if not np.isfinite(guess):
            raise Failed(f"band {band} does not reach 1.0 GHz within vtune {vtunes[0]:.3f} to {vtunes[-1]:.3f} V, the control window")
        points[guess] = ring_frequencies(bench, [(band, guess)], f"refine{attempt}")[(band, guess)]
        if abs(points[guess] / TARGET_HZ - 1) < 2e-3:
            break
    best = min(points, key=lambda vtune: abs(points[vtune] / TARGET_HZ - 1))
    return band, best, points[best]


def dead_zones(bench):
    """Inner and outer dead zones (the larger of the up and dn sides), from the dead-zone bench at this corner."""
    deck = (bench.root / "benches" / "deadzone.spice").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    log = bench.simulate("deadzone", body)
    found = {}
    for name in ("inner_dz_ns", "outer_dz_ns"):
        match = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
        if not match:
            raise Failed(f"the dead-zone bench printed no {name}; see deadzone.log")
        found[name] = float(match[-1])
    return found["inner_dz_ns"] * 1e-9, found["outer_dz_ns"] * 1e-9


def loop_deck(bench, band, vtune, ref_delay, enable_at, stop, probes):
    saved = " ".join(probes)
    return stimulus(bench, band, vtune, ref_delay=ref_delay, enable_at=enable_at) + f"""
.options interp=0
.tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}
.save {saved}
.control
set filetype=binary
run
write loop.raw {saved}
.endc"""


PROBES = ["v(clk_out)", "v(ref)", "v(div)", "v(hlp_act)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vctrl)", "v(xpll.x)",
          "v(xpll.vtune)", "i(vdd)"]


def first_divided_edge(bench, band, vtune):
    """Where the divided edges fall with the loop open, so that the reference can be placed against one of them."""
    body = stimulus(bench, band, vtune) + f"""
.tran {STEP:.3g} 160n 0 {STEP:.3g}
.save v(div)
.control
set filetype=binary
run
write prerun.raw v(div)
.endc"""
    bench.simulate("prerun", body)
    wave = raw.read(bench.folder / "prerun.raw")
    edges = timing.crossings(wave["time"], wave["v(div)"], bench.vdd / 2)
    late = edges[edges > 100e-9]
    if late.size == 0 or edges.size < 3:
        raise Failed(f"the divider gave {edges.size} edges in 160 ns with the loop open; see prerun.log")
    spacing = np.diff(edges[-3:])
    if np.any(np.abs(spacing * TARGET_HZ / 25 - 1) > 0.05):
        raise Failed(f"the divided edges are {', '.join(f'{s * 1e9:.2f}' for s in spacing)} ns apart, not 25 ns; see prerun.log")
    return float(late[0])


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


def lock(bench, band, vtune, inner, outer):
    divided = first_divided_edge(bench, band, vtune)
    ref_delay = divided - (outer + LEAD_BEYOND_OUTER)
    enable_at = ref_delay - 5e-9
    stop = ref_delay + SETTLE + WINDOW
    bench.simulate("loop", loop_deck(bench, band, vtune, ref_delay, enable_at, stop, PROBES))
    wave = raw.read(bench.folder / "loop.raw")
    if missing := [name for name in ["time", *PROBES] if name not in wave]:
        raise Failed(f"loop.raw lacks {', '.join(missing)}")
    time, level = wave["time"], bench.vdd / 2
    if time[-1] < stop * 0.999:
        raise Failed(f"the loop run stopped at {time[-1] * 1e6:.3f} us of {stop * 1e6:.3f}")
    stop = float(time[-1])
    start = stop - WINDOW
    output = timing.within(timing.crossings(time, wave["v(clk_out)"], level), start, stop)
    ref_edges = timing.crossings(time, wave["v(ref)"], level)
    helper = {side: timing.crossings(time, wave[f"v(xpll.{side})"], level) for side in ("up", "dn")}
    pulses_start = sum(timing.pulses(time, wave[f"v(xpll.{side})"], level, ref_delay, start) for side in ("up", "dn"))
    pulses_locked = sum(timing.pulses(time, wave[f"v(xpll.{side})"], level, start, stop) for side in ("up", "dn"))
    last_pulse = max((float(edges[-1]) for edges in helper.values() if edges.size), default=float("nan"))
    figures = {
        "freq_error_ppm": timing.frequency_error_ppm(output, TARGET_HZ),
        "helper_pulses_start": pulses_start,
        "helper_pulses_locked": pulses_locked,
        "handoff_us": (last_pulse - ref_delay) * 1e6 if np.isfinite(last_pulse) else 0.0,
        "power_mw": timing.power_mw(time, wave["i(vdd)"], bench.vdd, start, stop),
        "spur_dbc": timing.spur_dbc(output, REFERENCE_HZ),
        "hlp_act_mismatches": activity_mismatches(wave, bench.vdd, ref_edges, stop),
        "helper_peak_locked_v": max(float(np.max(wave[f"v(xpll.{side})"][time >= start])) for side in ("up", "dn")),
        "vctrl_locked_v": timing.average(time, wave["v(xpll.vctrl)"], start, stop),
        "vctrl_span_locked_mv": 1e3 * float(np.ptp(wave["v(xpll.vctrl)"][time >= start])),
        "ref_lead_ns": (divided - ref_delay) * 1e9,
        "cpu_s": bench.cpu["loop"],
    }
    div_edges = timing.crossings(time, wave["v(div)"], level)
    errors = [(float(edge), float(div_edges[np.argmin(np.abs(div_edges - edge))] - edge)) for edge in ref_edges] if div_edges.size else []
    trace = {"time_us": (time[::50] * 1e6).tolist(), "vctrl": wave["v(xpll.vctrl)"][::50].tolist(),
             "hlp_act": wave["v(hlp_act)"][::50].tolist(), "ref_edges_us": [edge * 1e6 for edge, _ in errors],
             "phase_error_ns": [error * 1e9 for _, error in errors], "ref_delay_us": ref_delay * 1e6,
             "window_us": [start * 1e6, stop * 1e6], "vdd": bench.vdd}
    (bench.folder / "loop.json").write_text(json.dumps(trace))
    return figures


def main(environment=None):
    bench = Bench(os.environ if environment is None else environment)
    band, vtune, frequency = tune(bench)
    print(f"ring_band = {band}\nvtune_1ghz_v = {vtune:.5f}\nring_open_loop_ghz = {frequency / 1e9:.6f}", flush=True)
    inner, outer = dead_zones(bench)
    print(f"inner_dz_ns = {inner * 1e9:.4f}\nouter_dz_ns = {outer * 1e9:.4f}", flush=True)
    figures = lock(bench, band, vtune, inner, outer)
    figures["cpu_total_s"] = sum(bench.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if bench.twins:
        print("behavioural twins: " + ", ".join(path.stem for path in bench.twins))


if __name__ == "__main__":
    try:
        main()
    except (Failed, timing.BadWave, raw.BadRaw, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
