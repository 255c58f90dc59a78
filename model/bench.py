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

from . import cycles, handoff_budget, loop, measure, noise, search, table
from .filter import Filter
from .ring import RingTable

REFERENCE_HZ = 40e6
TREF = 1 / REFERENCE_HZ
MODULI = (20, 25)
SHORT_PULSES = (60e-12, 300e-12)  # the hand-off's last helper pulses
BIAS_START = 1e-6
HELD_STEP_CYCLES = 18  # from the time-out's edge: hold asserted, the band loaded, 16 settling cycles
SWEEP_PHASES = 16
SWEEP_DELAYS = 8
NICENESS = 10


def lock_points(ring):
    """Every band that holds N x fref inside the control window, for N = 20 and 25, at its vtune."""
    points = []
    for modulus in MODULI:
        for band in range(ring.BANDS):
            vtune = ring.vtune_for(band, modulus * REFERENCE_HZ)
            if vtune is not None:
                points.append((modulus, band, vtune))
    if not points:
        raise Failed("no band holds 0.8 or 1.0 GHz inside the control window")
    return points


def pumps_for(measured, modulus):
    """The pump data measured with the ring's tap at N x fref.

    Runs made before the detector was also run at 0.8 GHz hold the 1.0 GHz data alone, under "pumps", and
    serve N = 25 only.
    """
    by_modulus = measured.get("pumps_by_modulus")
    if by_modulus is None and modulus == 25:
        return measured["pumps"]
    if by_modulus is None or str(modulus) not in by_modulus:
        raise Failed(f"the measurements hold no detector data with the tap at {modulus * REFERENCE_HZ / 1e9:g} GHz "
                     f"for N = {modulus}; run the model bench again")
    return by_modulus[str(modulus)]


def pump_at(pumps, code):
    index = pumps["code"].index(code)
    return pumps["kt1"][index], pumps["kt2"][index], pumps["pulse_centre"][index]


def sub_sampling_loop(filter, ring, pumps, band, vtune, code):
    kt1, kt2, centre = pump_at(pumps, code)
    kvco_over_f = ring.gain(band, vtune) / float(ring.frequency(band, vtune))
    return loop.sub_sampling(filter, kt1, kt2 / kt1, kvco_over_f, TREF, centre)


def helper_gain(charges, side):
    """Current and CP2 share of the helper on the hand-off's short pulses: the slope of charge against width."""
    widths = np.asarray(charges[side]["width"])
    q1, q2 = np.asarray(charges[side]["q1"]), np.asarray(charges[side]["q2"])
    short = (widths >= SHORT_PULSES[0] * 0.99) & (widths <= SHORT_PULSES[1] * 1.01)
    if short.sum() < 2:
        raise Failed(f"the helper data has {short.sum()} {side} widths between 60 and 300 ps; the model needs two")
    current = float(np.polyfit(widths[short], q1[short], 1)[0])
    share = float(np.polyfit(widths[short], q2[short], 1)[0]) / current
    if current <= 0 or not 0 <= share < 1:
        raise Failed(f"the helper's {side} pulses give {current * 1e6:.3g} uA into vctrl with a CP2 share of {share:.3g}")
    return current, share


def helper_loop(filter, ring, charges, band, vtune, side):
    current, share = helper_gain(charges, side)
    kvco_over_f = ring.gain(band, vtune) / float(ring.frequency(band, vtune))
    return loop.helper(filter, current, share, kvco_over_f, TREF, 0.0)


def build_pump(pumps, code):
    shape = pumps["shape"]
    offsets, order = np.unique(np.round(np.asarray(shape["offset"]), 15), return_index=True)
    base = pumps["code"].index(shape["code"])
    kt1, kt2, centre = pump_at(pumps, code)
    return cycles.Pump(offsets, np.asarray(shape["q1"])[order], np.asarray(shape["q2"])[order],
                       scale=kt1 / pumps["kt1"][base],
                       alpha_scale=(kt2 / kt1) / (pumps["kt2"][base] / pumps["kt1"][base]),
                       pulse_centre=centre, period=pumps.get("tap_period", measure.TAP_PERIOD))


def build_helper(charges, zones):
    sides = ("up", "dn")
    return cycles.Helper({side: np.asarray(charges[side]["width"]) for side in sides},
                         {side: np.asarray(charges[side]["q1"]) for side in sides},
                         {side: np.asarray(charges[side]["q2"]) for side in sides},
                         {side: zones[f"inner_{side}"] for side in sides},
                         {side: zones[f"outer_{side}"] for side in sides},
                         {side: charges["near"][side] for side in sides})


def plant(measured, ring, filter, band, modulus, code, sampler_phase=0.0, pumps=None):
    """The cycle model at one lock point, with the pump data of its N unless pumps names other data."""
    pumps = pumps_for(measured, modulus) if pumps is None else pumps
    return cycles.Plant(filter, ring, band, modulus, TREF, build_pump(pumps, code),
                        build_helper(measured["helper"], measured["zones"]), sampler_phase)


def band_step(trace, other_up, lock_window=64):
    """The time-out's band step: up when the last lock window before it counted slow, down when fast, and
    towards the search's other bracketing band when the count was exact."""
    counts = [count for cycle, count in trace.windows if cycle < trace.timed_out_at]
    if trace.timed_out_at < 0 or not counts:
        raise ValueError("the run has no time-out after a lock window, so there is no band step")
    if counts[-1] != lock_window:
        return 1 if counts[-1] < lock_window else -1
    return 1 if other_up else -1


def lock_time(measured, ring, filter, band, modulus, codes, vtune, other_up):
    """Cold start: bias start, the search's 288 cycles, then acquisition from vtune until lock is declared.

    A time-out asserts hold and steps the band once, and acquisition starts again from vmid after the held
    settle; a second time-out is a calibration failure. Returns the time at which lock is declared or the
    failure flagged, whether lock was declared, and the time-outs as (band, band stepped to).
    """
    elapsed = BIAS_START + search.total_cycles() * TREF
    timeouts = []
    while True:
        trace = cycles.simulate(plant(measured, ring, filter, band, modulus, codes[band]), cycles.TIMEOUT, vtune)
        if trace.locked_at >= 0:
            return elapsed + (trace.locked_at + 1) * TREF, True, timeouts
        elapsed += cycles.TIMEOUT * TREF
        step = band_step(trace, other_up)
        timeouts.append((band, band + step))
        if len(timeouts) > 1 or not 0 <= band + step < ring.BANDS:
            return elapsed, False, timeouts

        # the held settle leaves vctrl, x and vtune at vmid
        band += step
        vtune = ring.vmid
        elapsed += HELD_STEP_CYCLES * TREF


def handoff(measured, ring, filter, band, modulus, code, vtune, side, delay, start):
    """A start beyond the outer zone, a fraction of a ring period further out, from one side.

    side +1 starts with the reference leading (up pulses), -1 lagging. delay places the tap's lock points
    against the PFD's zero, in ring cycles. Fails when lock is not declared before the time-out, when the logic
    drops it again, or when the helper acts after it is declared.
    """
    zones = measured["zones"]
    period = 1 / float(ring.frequency(band, vtune))
    outer = zones["outer_up"] if side > 0 else zones["outer_dn"]
    error = side * (outer + start * period)
    trace = cycles.simulate(plant(measured, ring, filter, band, modulus, code, delay), cycles.TIMEOUT, vtune,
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


def searched_bands(ring):
    """The band that the search picks, and the target's vtune in it, for N = 25 and 20."""
    bands = []
    for modulus in reversed(MODULI):
        band, _ = search.search(ring, modulus, TREF)
        vtune = ring.vtune_for(band, modulus * REFERENCE_HZ)
        if vtune is None:
            raise Failed(f"the searched band {band} does not hold N = {modulus} inside the window")
        bands.append((modulus, band, vtune))
    return bands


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
        found = [result for result in search.sweep(ring, modulus, TREF) if result["vtune"] is not None]
        if not found:
            raise Failed(f"no search at N = {modulus} leaves the target inside the picked band's window")
        for case in (min(found, key=lambda result: result["vtune"]), max(found, key=lambda result: result["vtune"])):
            scaled = ring.scaled(case["scale"])
            value, locked, timeouts = lock_time(measured, scaled, filter, case["band"], modulus, codes, ring.vmid,
                                                case["other_up"])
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
        failures, worst = 0, 0.0
        for side in (1, -1):
            for delay in np.arange(SWEEP_DELAYS) / SWEEP_DELAYS:
                for start in np.arange(SWEEP_PHASES) / SWEEP_PHASES:
                    failed, overshoot = handoff(measured, ring, filter, band, modulus, codes[band], vtune, side, delay, start)
                    failures += failed
                    worst = worst if failed else max(worst, overshoot)
        print(f"hand-off: N {modulus} band {band}, {2 * SWEEP_DELAYS * SWEEP_PHASES} starts, largest overshoot {worst * 1e9:.3f} ns")
        print(f"handoff_failures = {failures}")
        print(f"handoff_overshoot_ns = {worst * 1e9:.4f}")

    # the hand-off budget: what the helper leaves against what the sub-sampling loop captures alone
    for row in handoff_budget.budget_of(measured, ring, filter, codes):
        print(f"hand-off budget: N {row['modulus']} band {row['band']}, the helper leaves {row['residual_ppm']:.0f} ppm, "
              f"the sub-sampling loop captures {row['captured_ppm']:.0f} ppm alone")
        print(f"handoff_share = {row['share']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, table.BadTable) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
