"""The loop's constants and the plant that the model's runs share: the measured blocks at one lock point."""

import numpy as np

from andsam_meas.runner import Failed

from . import cycles, loop, measure, search

REFERENCE_HZ = 40e6
TREF = 1 / REFERENCE_HZ
MODULI = (20, 25)
BIAS_START = 1e-6
HELD_STEP_CYCLES = 18  # from the time-out's edge: hold asserted, the band loaded, 16 settling cycles
# the hand-off's last helper pulses, the helper bench's current rows' own range; widths are read at the helper's
# input, which runs up to a tenth long, and the 60 ps pulse is left out because it loses charge at the drivers
SHORT_PULSES = (100e-12, 300e-12)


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
    short = (widths >= SHORT_PULSES[0] * 0.9) & (widths <= SHORT_PULSES[1] * 1.1)
    if short.sum() < 2:
        raise Failed(f"the helper data has {short.sum()} {side} widths between 100 and 300 ps; the model needs two")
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


def plant(measured, ring, filter, band, modulus, code, sampler_phase=0.0, pumps=None, gear=None):
    """The cycle model at one lock point, with the pump data of its N unless pumps names other data."""
    pumps = pumps_for(measured, modulus) if pumps is None else pumps
    return cycles.Plant(filter, ring, band, modulus, TREF, build_pump(pumps, code),
                        build_helper(measured["helper"], measured["zones"]), sampler_phase, gear)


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


def band_step(trace, other_up, lock_window=64):
    """The time-out's band step: up when the last lock window before it counted slow, down when fast, and
    towards the search's other bracketing band when the count was exact."""
    counts = [count for cycle, count in trace.windows if cycle < trace.timed_out_at]
    if trace.timed_out_at < 0 or not counts:
        raise ValueError("the run has no time-out after a lock window, so there is no band step")
    if counts[-1] != lock_window:
        return 1 if counts[-1] < lock_window else -1
    return 1 if other_up else -1


def lock_time(measured, ring, filter, band, modulus, codes, vtune, other_up, gear=None):
    """Cold start: bias start, the search's 288 cycles, then acquisition from vtune until lock is declared.

    A time-out asserts hold and steps the band once, and acquisition starts again from vmid after the held
    settle; a second time-out is a calibration failure. Returns the time at which lock is declared or the
    failure flagged, whether lock was declared, and the time-outs as (band, band stepped to).
    """
    elapsed = BIAS_START + search.total_cycles() * TREF
    timeouts = []
    while True:
        trace = cycles.simulate(plant(measured, ring, filter, band, modulus, codes[band], gear=gear), cycles.TIMEOUT,
                                vtune)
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
