"""The hand-off budget: the largest frequency error that the helper leaves at hand-off from its hardest start,
against the largest that the sub-sampling loop captures with the helper enabled, at the band that the search picks
for N = 25 and 20.

python3 -m model.handoff_budget MODEL_RUN_FOLDER [...], each holding the measured.json of a model bench run.
"""

import json
import sys
from pathlib import Path

import numpy as np

from andsam_meas.runner import Failed

from . import blocks, cycles, measure, table
from .ring import BadData, RingTable

CAPTURE_CYCLES = 200
CAPTURE_PHASES = 5  # start phases across the inner zone, both edges included
SEARCH_STEPS = 12
QUIET_CYCLES = 16  # a burst is a hand-off when the helper stays quiet for a quarter of the lock window after it
COLD_VTUNES = 7  # cold starts across the control window, its ends and vmid included
COLD_PHASES = 4
BEYOND_PHASES = 16


class BadRun(Exception):
    pass


def load(folder):
    path = Path(folder) / "measured.json"
    try:
        measured = json.loads(path.read_text())
        ring = RingTable(measured["ring"]["points"], measured["ring"]["vmid"], measured["ring"].get("half_window", 0.3))
        filter = measure.make_filter(measured["filter"], measured["ring_input"])
        for modulus in blocks.MODULI:
            blocks.pumps_for(measured, modulus)
    except (OSError, ValueError, KeyError, TypeError, BadData, Failed) as error:
        raise BadRun(f"{path}: {error}") from None
    return measured, ring, filter


# capture

def captures(plant, vtune, offset_hz, phase_error):
    """Whether the loops, started quiet with the ring offset_hz off and the divided edge phase_error (s) after
    the reference, run CAPTURE_CYCLES cycles without a helper pulse."""
    gain = float(plant.ring.gain(plant.band, vtune))
    period = 1 / float(plant.ring.frequency(plant.band, vtune))
    trace = cycles.simulate(plant, CAPTURE_CYCLES, vtune + offset_hz / gain, phase=-phase_error / period)
    return not any(trace.pulses)


def inner_phases(zones, count=CAPTURE_PHASES):
    """Divided-minus-reference phases across the inner zone: a lagging divided edge pulses up."""
    return np.linspace(-zones["inner_dn"], zones["inner_up"], count)


def captured_hz(plant, vtune, sign, phase_error):
    """The largest frequency offset of one sign that is captured from one phase, by bisection."""
    low, high = 0.0, 0.02 * float(plant.ring.frequency(plant.band, vtune))
    if captures(plant, vtune, sign * high, phase_error):
        return high
    if not captures(plant, vtune, 0.0, phase_error):
        return 0.0
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if captures(plant, vtune, sign * middle, phase_error) else (low, middle)
    return low


def capture_of(plant, vtune, zones):
    """The least captured offset over both signs and every phase inside the inner zone."""
    return min(captured_hz(plant, vtune, sign, phase) for sign in (1, -1) for phase in inner_phases(zones))


# residual

def handoff_burst(pulses, quiet=QUIET_CYCLES):
    """The last cycle of the first burst of helper pulses that a quiet stretch follows, or None."""
    pulses = np.asarray(pulses, dtype=bool)
    for last in np.nonzero(pulses)[0]:
        after = pulses[last + 1:last + 1 + quiet]
        if after.size == quiet and not after.any():
            return int(last)
    return None


def residual_of(trace, plant):
    """Frequency error that the helper leaves at its hand-off, in Hz of the output, positive with the ring fast.

    The run has the sub-sampling pumps off, so that nothing but the helper's last state moves the phase after it.
    The rate is read over the two cycles from the one after the burst's last pulse, once its kick on C2 has passed
    into C1. None where the helper never hands off in the run.
    """
    last = handoff_burst(trace.pulses)
    if last is None:
        return None
    errors = trace.phase_error(plant.tref)
    if not np.all(np.isfinite(errors[last + 1:last + 4])):
        return np.inf
    # divided minus reference falls as the ring runs fast
    return -(errors[last + 3] - errors[last + 1]) / (2 * plant.tref) * plant.modulus / plant.tref


def residual_hz(plant, vtune, phase_error, cycles_run=cycles.TIMEOUT):
    """The helper's residual from a start at vtune with the divided edge phase_error (s) after the reference."""
    period = 1 / float(plant.ring.frequency(plant.band, vtune))
    trace = cycles.simulate(plant, cycles_run, vtune, phase=-phase_error / period, ss_enabled=False)
    return residual_of(trace, plant)


def starts(ring, band, vtune, zones):
    """The budget's starts at one lock point as (vtune, phase error): beyond the outer zone on either side at the
    target, and cold starts across the control window, where the search or a band step leaves vtune with the
    target anywhere inside it, which are also the starts over frequency offsets."""
    period = 1 / float(ring.frequency(band, vtune))
    found = [(vtune, side * (zones["outer_up" if side > 0 else "outer_dn"] + start * period))
             for side in (1, -1) for start in np.arange(BEYOND_PHASES) / BEYOND_PHASES]
    # a cold start's divided edge may lie anywhere in the reference period
    low, high = ring.window
    found += [(float(level), (phase - 0.5) * blocks.TREF)
              for level in np.linspace(low, high, COLD_VTUNES) for phase in np.arange(COLD_PHASES) / COLD_PHASES]
    return found


def budget_of(measured, ring, filter, codes, delays=8):
    """One row for each N at the band that the search picks."""
    rows = []
    zones = measured["zones"]
    for modulus, band, vtune in sorted(blocks.searched_bands(ring)):
        code = codes[band]
        capture, residual, worst, quiet = np.inf, 0.0, None, 0
        for delay in np.arange(delays) / delays:
            plant = blocks.plant(measured, ring, filter, band, modulus, code, delay)
            capture = min(capture, capture_of(plant, vtune, zones))
            for start in starts(ring, band, vtune, zones):
                found = residual_hz(plant, *start, cycles_run=cycles.TIMEOUT)
                if found is None:
                    quiet += 1
                elif abs(found) > residual:
                    residual, worst = abs(found), (*start, float(delay), found)
        frequency = modulus / blocks.TREF
        rows.append({"corner": measured.get("corner", ""), "modulus": modulus, "band": band,
                     "captured_ppm": capture / frequency * 1e6, "residual_ppm": residual / frequency * 1e6,
                     "share": residual / capture if capture > 0 else np.inf,
                     "hardest": worst, "no_handoff": quiet})
    return rows


def budget(folder, delays=8):
    measured, ring, filter = load(folder)
    codes = table.read(Path(__file__).resolve().parents[1] / table.PACKAGE)
    return budget_of(measured, ring, filter, codes, delays)


def main(arguments):
    if not arguments:
        print("usage: python3 -m model.handoff_budget MODEL_RUN_FOLDER [...]", file=sys.stderr)
        return 2
    print("| corner | N | band | captured, ppm | left by the helper, ppm | share | hardest start (vtune, phase, delay) |")
    print("|---|---|---|---|---|---|---|")
    for folder in arguments:
        for row in budget(folder):
            hardest = row["hardest"]
            where = f"{hardest[0]:.3f} V, {hardest[1] * 1e9:+.2f} ns, {hardest[2]:.3f}" if hardest else "none"
            print(f"| {row['corner']} | {row['modulus']} | {row['band']} | {row['captured_ppm']:.0f} | "
                  f"{row['residual_ppm']:.0f} | {row['share']:.2f} | {where} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BadRun, table.BadTable) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
