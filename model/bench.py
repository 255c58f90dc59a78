"""The model bench: block measurements at the corner, then every model figure with the committed pump table.

Runs under signoff as the command bench `model`. Each judged point prints a line that says what it is, then
its figure as 'name = number'. Random jitter and phase noise are estimates from .noise and the ring's impulse
sensitivity function, and are printed as such.
"""

import copy
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from andsam_meas.runner import Failed, Runner

from . import cycles, handoff_budget, measure, noise, search, table
from .blocks import (BIAS_START, MODULI, REFERENCE_HZ, TREF, helper_loop, lock_points, lock_time, plant,
                    pumps_for, searched_bands, sub_sampling_loop)

SWEEP_PHASES = 16
SWEEP_DELAYS = 8
NICENESS = 10


def handoff(measured, ring, filter, band, modulus, code, vtune, side, delay, start, gear=None):
    """A start beyond the outer zone, a fraction of a ring period further out, from one side.

    side +1 starts with the reference leading (up pulses), -1 lagging. delay places the tap's lock points
    against the PFD's zero, in ring cycles. Fails when lock is not declared before the time-out, when the logic
    drops it again, or when the helper acts after it is declared.
    """
    zones = measured["zones"]
    period = 1 / float(ring.frequency(band, vtune))
    outer = zones["outer_up"] if side > 0 else zones["outer_dn"]
    error = side * (outer + start * period)
    trace = cycles.simulate(plant(measured, ring, filter, band, modulus, code, delay, gear=gear), cycles.TIMEOUT, vtune,
                            phase=-error / period)
    errors = trace.phase_error(TREF)
    final = errors[-20:]
    failed = (trace.locked_at < 0 or trace.lost_at >= 0 or any(trace.pulses[trace.locked_at:])
              or not np.all(np.isfinite(final)))
    if failed:
        return True, np.nan
    # the largest swing past the phase where the loop ends, against the side it started from
    overshoot = float(max(0.0, np.nanmax(-side * (errors - np.mean(final)))))
    return False, overshoot


def sweep(measured, ring, filter, band, modulus, code, vtune, gear=None):
    """The hand-off sweep at one lock point: failures and the largest overshoot over both sides, every delay and
    every start phase."""
    failures, worst = 0, 0.0
    for side in (1, -1):
        for delay in np.arange(SWEEP_DELAYS) / SWEEP_DELAYS:
            for start in np.arange(SWEEP_PHASES) / SWEEP_PHASES:
                failed, overshoot = handoff(measured, ring, filter, band, modulus, code, vtune, side, delay, start, gear)
                failures += failed
                worst = worst if failed else max(worst, overshoot)
    return failures, worst


def cold_starts(measured, ring, filter, codes, modulus, gear=None):
    """The cold starts from vmid with the target at the lowest and the highest vtune of the search sweep, each as
    (search case, lock_time's result)."""
    found = [result for result in search.sweep(ring, modulus, TREF) if result["vtune"] is not None]
    if not found:
        raise Failed(f"no search at N = {modulus} leaves the target inside the picked band's window")
    cases = (min(found, key=lambda result: result["vtune"]), max(found, key=lambda result: result["vtune"]))
    return [(case, lock_time(measured, ring.scaled(case["scale"]), filter, case["band"], modulus, codes, ring.vmid,
                             case["other_up"], gear)) for case in cases]


def main():
    started = time.process_time()
    runner = Runner()
    # the whole-loop benches start beside this one and are CI's longest path, so this bench's own runs go behind
    # theirs; the runs that both make (detector, helper charges, dead zones) keep normal priority
    runner.niceness = NICENESS

    # block measurements, four ngspice runs at a time beside the main thread's; the two detector runs are the
    # longest, so they go first
    pool = ThreadPoolExecutor(4)
    detectors = {25: pool.submit(measure.detector, runner)}
    detectors[20] = pool.submit(measure.detector, runner, 20 * REFERENCE_HZ, "detector_n20", shared=False)
    charges = pool.submit(measure.helper_charges, runner)
    zones = pool.submit(measure.dead_zones, runner)
    hold = pool.submit(measure.hold_settling, runner)
    standin_n20 = pool.submit(measure.pumps, runner, tap_period=1 / (20 * REFERENCE_HZ), suffix="_n20")
    ring, ring_input = measure.ring_table(runner)
    codes = table.read(runner.root / table.PACKAGE)

    # the jitter's own runs need only the searched bands, so they start here, each band in a folder of its own,
    # beside the detector run and the evaluation
    bands = searched_bands(ring)
    noise_data = [pool.submit(band_noise, runner, modulus, band, vtune, codes[band]) for modulus, band, vtune in bands]

    values = measure.filter_values(runner)
    filter = measure.make_filter(values, ring_input)
    standins = {25: measure.pumps(runner), 20: standin_n20.result()}
    found = {modulus: job.result() for modulus, job in detectors.items()}
    pumps = {str(modulus): measure.real_tap(standins[modulus], found[modulus]) for modulus in MODULI}
    measured = {"corner": runner.corner, "vdd": runner.vdd, "temperature": runner.temperature,
                "ring": json.loads(ring.to_json()), "ring_input": ring_input, "filter": values,
                "pumps": pumps["25"], "pumps_by_modulus": pumps, "helper": charges.result(),
                "zones": zones.result(), "hold_settle": hold.result()}
    (runner.folder / "measured.json").write_text(json.dumps(measured, indent=1))

    print(f"filter: R1 {values['r1']:.5g} ohm, C1 {values['c1'] * 1e12:.4g} pF, C2 {values['c2'] * 1e12:.4g} pF, "
          f"R3 {values['r3']:.5g} ohm, C3 {values['c3'] * 1e15:.4g} fF with the ring's {ring_input * 1e15:.4g} fF")
    for modulus in MODULI:
        figures, standin = found[modulus], pumps[str(modulus)]["real_tap"]
        print(f"detector on the real ring at {modulus * REFERENCE_HZ / 1e9:.1f} GHz, code {measure.SHAPE_CODE}: "
              f"Kt1 {figures['kt1_ua']:.1f} uA, Kt2 {figures['kt2_ua']:.1f} uA, C1 multiplication {figures['c1_mult']:.3f}, "
              f"balance {figures['balance_ps']:.1f} ps from CP1's zero; the stand-in tap read "
              f"{standin['standin_kt1'] * 1e6:.1f} and {standin['standin_kt2'] * 1e6:.1f} uA")
    print("pump table: " + " ".join(map(str, codes)))
    evaluate(measured, ring, filter, codes)
    random_jitter(runner, measured, ring, filter, codes, bands, [job.result() for job in noise_data])
    print(f"cpu_s = {time.process_time() - started + sum(runner.cpu.values()):.1f}")


def band_noise(runner, modulus, band, vtune, code):
    """noise.measure in a folder of the lock point's own, so that both run at once; its CPU time is counted."""
    folder = runner.folder / f"noise_n{modulus}"
    folder.mkdir(exist_ok=True)
    own = copy.copy(runner)
    own.folder, own.cpu = folder, {}
    result = noise.measure(own, band, vtune, code=code)
    runner.cpu.update({f"n{modulus}/{name}": value for name, value in own.cpu.items()})
    return result


def random_jitter(runner, measured, ring, filter, codes, bands, data):
    """Jitter of the locked output at the band that the search picks, N = 25 and 20: an estimate from .noise
    and the ring's impulse sensitivity function, never from a transient, which ngspice runs without noise."""
    results = []
    for (modulus, band, vtune), measured_noise in zip(bands, data):
        sub = sub_sampling_loop(filter, ring, pumps_for(measured, modulus), band, vtune, codes[band])
        result = noise.jitter(measured_noise, sub, modulus * REFERENCE_HZ, runner.temperature + 273.15)
        results.append(result)
        split = ", ".join(f"{name} {value:.2f}" for name, value in sorted(result["jitter_ps_by_source"].items(),
                                                                          key=lambda item: -item[1])[:5])
        print(f"jitter estimate from .noise and the ISF: N {modulus} band {band}, 10 kHz to 20 MHz; largest sources (ps): {split}")
        print(f"ring_free_dbc_hz_1mhz = {result['ring_free_dbc_hz_1mhz']:.2f}")
        print(f"jitter_ps = {result['jitter_ps']:.4f}")
    (runner.folder / "jitter.json").write_text(json.dumps(results))
    noise.plot(results[0], runner.folder / "phase_noise.png")


def evaluate(measured, ring, filter, codes):
    points = lock_points(ring)

    # both loops, linear, at every lock point
    widest = None
    for modulus, band, vtune in points:
        code = codes[band]
        sub = sub_sampling_loop(filter, ring, pumps_for(measured, modulus), band, vtune, code)
        crossover = sub.crossover_hz()
        print(f"point: N {modulus} band {band} vtune {vtune:.4f} V code {code} Kvco/f {sub.kvco_over_f:.3f}/V "
              f"Kt {sub.gain * 1e6:.1f} uA CP2 share {sub.alpha:.3f}")
        print(f"ss_bw_mhz = {crossover / 1e6:.4f}")
        print(f"ss_pm_deg = {sub.phase_margin_deg(crossover):.2f}")
        for side in ("up", "dn"):
            helper = helper_loop(filter, ring, measured["helper"], band, vtune, side)
            print(f"helper {side}: {helper.gain * 1e6:.1f} uA, CP2 share {helper.alpha:.3f}")
            print(f"helper_pm_deg = {helper.phase_margin_deg():.2f}")
        if widest is None or crossover > widest[0]:
            widest = (crossover, sub, modulus, band)

    # the sampled loop at the widest point, against its continuous approximation
    crossover, sub, modulus, band = widest
    sampled, margin = sub.discrete_margin()
    print(f"discrete-time check: N {modulus} band {band}: {sampled / 1e6:.3f} MHz sampled against {crossover / 1e6:.3f} continuous")
    print(f"ss_pm_deg = {margin:.2f}")

    # band search
    residual = measured["hold_settle"]
    if residual > BIAS_START:
        raise Failed(f"hold settles in {residual * 1e9:.0f} ns, after the {BIAS_START * 1e9:.0f} ns bias start that the search waits")
    for modulus in MODULI:
        value, where = search.margin(ring, modulus, TREF, vtune_error=1e-3)
        print(f"search: N {modulus}, worst at offset {where['offset']} of 64, band {where['band']}")
        print(f"search_margin_pct = {value:.3f}")

    # cold start: hold leaves vtune at vmid, and the target sits where the search leaves it, here at the lowest and
    # the highest vtune of the search sweep, so that the helper pulls towards either end of the window
    for modulus in MODULI:
        for case, (value, locked, timeouts) in cold_starts(measured, ring, filter, codes, modulus):
            print(f"cold start: N {modulus} band {case['band']}, target at vtune {case['vtune']:.3f} V, from vmid")
            for old, new in timeouts:
                print(f"time-out in band {old}: the logic steps to band {new}" if 0 <= new < ring.BANDS
                      else f"time-out in band {old}: no band to step to")
            if not locked:
                # a start that never locks is a result, judged by the row, so the figure is where the logic gives up
                print("no lock: the logic flags a calibration failure, and the figure below is a lower bound")
            print(f"lock_time_us = {value * 1e6:.3f}")

    # hand-off over start phases on both sides and the divider-to-sampler delay
    for modulus, band, vtune in sorted(searched_bands(ring)):
        failures, worst = sweep(measured, ring, filter, band, modulus, codes[band], vtune)
        print(f"hand-off: N {modulus} band {band}, {2 * SWEEP_DELAYS * SWEEP_PHASES} starts, largest overshoot {worst * 1e9:.3f} ns")
        print(f"handoff_failures = {failures}")
        print(f"handoff_overshoot_ns = {worst * 1e9:.4f}")

    # the hand-off budget: what the helper leaves from its hardest start against what the loops capture
    for row in handoff_budget.budget_of(measured, ring, filter, codes):
        hardest = row["hardest"]
        where = (f"from vtune {hardest[0]:.3f} V, {hardest[1] * 1e9:+.2f} ns, delay {hardest[2]:.3f}" if hardest
                 else "with no hand-off")
        print(f"hand-off budget: N {row['modulus']} band {row['band']}, the helper leaves {row['residual_ppm']:.0f} ppm "
              f"{where}; captured with the helper enabled {row['captured_ppm']:.0f} ppm; {row['no_handoff']} starts "
              f"with no hand-off inside the time-out")
        print(f"handoff_share = {row['share']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, table.BadTable) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
