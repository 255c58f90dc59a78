"""The whole transistor loop on one mismatch sample, from the state that the logic leaves at loop closure.

vctrl, x and vtune start at vmid under hold; hold is released and the helper enabled just after a reference edge,
and the loop runs for CYCLES reference cycles. The sequencer's lock test (model/cycles.py, LockDetector) is run on
the run's own reference, divided and hlp_act edges. Runs under signoff as a command bench.
"""

import argparse
import json
import os
import re
import sys

import numpy as np

from model import cycles, search, table

from . import raw, timing
from .loop import TREF, Bench, MeasuredRing, transient
from .runner import Failed

CYCLES = 262  # four lock windows of 64 after closure, and the run's last microsecond after the fourth
FIRST_EDGE = 40e-9
RELEASE_AFTER = 1e-9
LAST_WINDOW = 1e-6


def mismatch_header(text, seed):
    """signoff's nominal header with the kit's mismatch switched on and the sample's seed."""
    switched, count = re.subn(r"(\.param\s+MC_MM_SWITCH\s*=\s*)0\b", r"\g<1>1", text)
    if count != 1:
        raise Failed(f"the corner's header sets MC_MM_SWITCH {count} times, not once")
    seeded, count = re.subn(r"(\.option\s+seed=)\d+", rf"\g<1>{seed}", switched)
    if count != 1:
        raise Failed(f"the corner's header sets the seed {count} times, not once")
    # some samples' operating points converge only in finer source steps than the default
    return seeded + ".options srcsteps=200\n"


def lock_test(ref_edges, div_edges, hlp_act_high, window=64):
    """The sequencer's lock test on edges 0 onward: edge 0 is the first after closure. hlp_act_high holds the level
    that the logic reads for each edge. As in the cycle model, the count reaches the test through its synchroniser
    1.5 cycles late, the first window's count starts 2.5 cycles before edge 0, and hlp_act is seen two edges late.
    Returns the detector."""
    detector = cycles.LockDetector(window)
    div_edges = np.asarray(div_edges)
    ref_edges = np.asarray(ref_edges)
    before = np.searchsorted(div_edges, ref_edges[0] - 2.5 * TREF, side="right")
    for cycle, edge in enumerate(ref_edges):
        count = int(np.searchsorted(div_edges, edge - 1.5 * TREF, side="right") - before)
        seen = hlp_act_high[cycle - 2] if cycle >= 2 else hlp_act_high[cycle]
        detector.edge(count, bool(seen))
    return detector


def figures(wave, vdd, edges, stop, release):
    """Helper pulses after closure and in the last microsecond, hlp_act, and the lock test's verdict."""
    time, level = wave["time"], vdd / 2
    ref_edges = timing.crossings(time, wave["v(ref)"], level)
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges + TREF / 2 < stop)]
    if ref_edges.size < len(edges) - 3:
        raise Failed(f"the reference has {ref_edges.size} edges after closure of {len(edges) - 1}")
    div_edges = timing.crossings(time, wave["v(div)"], level)
    hlp_act_high = [np.interp(edge + TREF / 2, time, wave["v(hlp_act)"]) > level for edge in ref_edges]
    detector = lock_test(ref_edges, div_edges, hlp_act_high)
    last = stop - LAST_WINDOW
    result = {
        "closure_helper_pulses": sum(timing.pulses(time, wave[f"v(xpll.{side})"], level, release, stop) for side in ("up", "dn")),
        "closure_pulses_last_us": sum(timing.pulses(time, wave[f"v(xpll.{side})"], level, last, stop) for side in ("up", "dn")),
        "closure_hlp_act_cycles_last_us": int(sum(flag for edge, flag in zip(ref_edges, hlp_act_high) if edge >= last)),
        "closure_locked": int(detector.locked_at >= 0),
    }
    if detector.locked_at >= 0:
        result["closure_lock_us"] = (ref_edges[detector.locked_at] - release) * 1e6
    helper_edges = [timing.crossings(time, wave[f"v(xpll.{side})"], level) for side in ("up", "dn")]
    helper_edges = np.concatenate(helper_edges)
    helper_edges = helper_edges[helper_edges > release]
    if helper_edges.size:
        result["closure_last_pulse_cycle"] = int(np.searchsorted(ref_edges, helper_edges.max()))
    return result


def main(arguments=None, environment=None):
    parser = argparse.ArgumentParser(prog="python3 -m andsam_meas.closure")
    parser.add_argument("--seed", type=int, required=True, help="the kit's mismatch sample, numbered from 1")
    parser.add_argument("--modulus", type=int, choices=(20, 25), default=25)
    options = parser.parse_args(arguments)
    environment = os.environ if environment is None else environment
    bench = Bench(environment)
    if options.seed < 1:
        raise Failed(f"mismatch samples are numbered from 1, not {options.seed}")
    header = bench.folder / "mismatch_header.spice"
    header.write_text(mismatch_header(bench.header.read_text(), options.seed))
    bench.header = header
    # with mismatch, the operating point under .ic on a ring node does not converge; a current pulse on the tap
    # starts the ring instead
    bench.kick = True

    n25 = int(options.modulus == 25)
    ring = MeasuredRing(bench, n25)
    band, _ = search.search(ring, options.modulus, TREF)
    code = table.read(bench.root / table.PACKAGE)[band]
    print(f"closure: sample {options.seed}, N {options.modulus}, the search picks band {band}, pump code {code}")

    edges = [FIRST_EDGE + cycle * TREF for cycle in range(CYCLES + 1)]
    release = edges[0] + RELEASE_AFTER
    wave, stop = transient(bench, "closure", band, bench.vdd / 2, code, n25, edges, enable_at=release, release_at=release)
    found = figures(wave, bench.vdd, edges, stop, release)
    found["closure_cpu_s"] = bench.cpu["closure"]
    trace = {"time_us": (wave["time"][::50] * 1e6).tolist(), "vctrl": wave["v(xpll.vctrl)"][::50].tolist(),
             "hlp_act": wave["v(hlp_act)"][::50].tolist(), "release_us": release * 1e6}
    (bench.folder / "closure.json").write_text(json.dumps(trace))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, timing.BadWave, raw.BadRaw, table.BadTable, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
