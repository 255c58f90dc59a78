"""The hand-off budget: the largest frequency error that the sub-sampling loop captures alone, against the largest
that the helper leaves at hand-off, at the band that the search picks for N = 25 and 20.

python3 -m model.handoff_budget MODEL_RUN_FOLDER [...], each holding the measured.json of a model bench run.
"""

import json
import sys
from pathlib import Path

import numpy as np

from andsam_meas.runner import Failed

from . import bench, cycles, measure, table
from .ring import BadData, RingTable

CAPTURE_CYCLES = 200
SLIP = 0.5  # ring periods from the start's lock point that count as a slip
SEARCH_STEPS = 12


class BadRun(Exception):
    pass


def load(folder):
    path = Path(folder) / "measured.json"
    try:
        measured = json.loads(path.read_text())
        ring = RingTable(measured["ring"]["points"], measured["ring"]["vmid"], measured["ring"].get("half_window", 0.3))
        filter = measure.make_filter(measured["filter"], measured["ring_input"])
        for modulus in bench.MODULI:
            bench.pumps_for(measured, modulus)
    except (OSError, ValueError, KeyError, TypeError, BadData, Failed) as error:
        raise BadRun(f"{path}: {error}") from None
    return measured, ring, filter


def slips(plant, vtune, offset_hz):
    """Whether the sub-sampling loop alone, started on a lock point with the ring offset_hz off, slips a period."""
    gain = float(plant.ring.gain(plant.band, vtune))
    start = vtune + offset_hz / gain
    # on a lock point: the sampled offset of the first edge is zero
    trace = cycles.simulate(plant, CAPTURE_CYCLES, start, phase=-plant.sampler_phase, helper_enabled=False)
    errors = trace.phase_error(plant.tref)
    period = 1 / float(plant.ring.frequency(plant.band, vtune))
    return not np.all(np.isfinite(errors)) or np.max(np.abs(errors - errors[0])) > SLIP * period


def captured_hz(plant, vtune, sign):
    """The largest frequency offset of one sign that is captured without a slip, by bisection."""
    low, high = 0.0, 0.02 * float(plant.ring.frequency(plant.band, vtune))
    if not slips(plant, vtune, sign * high):
        return high
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if not slips(plant, vtune, sign * middle) else (low, middle)
    return low


def residual_hz(plant, vtune, side, start, zones):
    """Frequency error that the helper leaves at its first hand-off: with the sub-sampling pumps off, the divided
    phase's rate over the two cycles from the one after the last pulse of its first burst, in Hz of the output,
    positive with the ring fast."""
    period = 1 / float(plant.ring.frequency(plant.band, vtune))
    outer = zones["outer_up"] if side > 0 else zones["outer_dn"]
    error = side * (outer + start * period)
    # the sub-sampling pumps stay off, so that nothing but the helper's last state moves the phase afterwards
    trace = cycles.simulate(plant, 160, vtune, phase=-error / period, ss_enabled=False)
    pulses = np.nonzero(trace.pulses)[0]
    errors = trace.phase_error(plant.tref)
    if pulses.size == 0:
        return 0.0
    # the first hand-off: the last cycle of the helper's first burst, whether or not it acts again later
    quiet = np.nonzero(np.asarray(trace.pulses[pulses[0]:]) == 0)[0]
    last = int(pulses[0] + quiet[0] - 1) if quiet.size else int(pulses[-1])
    if last + 3 >= errors.size or not np.all(np.isfinite(errors[last + 1:last + 4])):
        return np.inf
    # from the cycle after the last pulse, once its kick on C2 has passed into C1; divided minus reference falls
    # as the ring runs fast
    return -(errors[last + 3] - errors[last + 1]) / (2 * plant.tref) * plant.modulus / plant.tref


def budget_of(measured, ring, filter, codes, phases=16, delays=8):
    """One row for each N at the band that the search picks."""
    rows = []
    for modulus, band, vtune in sorted(bench.searched_bands(ring)):
        code = codes[band]
        capture, residual = np.inf, 0.0
        for delay in np.arange(delays) / delays:
            plant = bench.plant(measured, ring, filter, band, modulus, code, delay)
            capture = min(capture, captured_hz(plant, vtune, 1), captured_hz(plant, vtune, -1))
            for side in (1, -1):
                for start in np.arange(phases) / phases:
                    residual = max(residual, abs(residual_hz(plant, vtune, side, start, measured["zones"])))
        frequency = modulus / bench.TREF
        rows.append({"corner": measured.get("corner", ""), "modulus": modulus, "band": band,
                     "captured_ppm": capture / frequency * 1e6, "residual_ppm": residual / frequency * 1e6,
                     "share": residual / capture if capture > 0 else np.inf})
    return rows


def budget(folder, phases=16, delays=8):
    measured, ring, filter = load(folder)
    codes = table.read(Path(__file__).resolve().parents[1] / table.PACKAGE)
    return budget_of(measured, ring, filter, codes, phases, delays)


def main(arguments):
    if not arguments:
        print("usage: python3 -m model.handoff_budget MODEL_RUN_FOLDER [...]", file=sys.stderr)
        return 2
    print("| corner | N | band | captured alone, ppm | left by the helper, ppm | share |")
    print("|---|---|---|---|---|---|")
    for folder in arguments:
        for row in budget(folder):
            print(f"| {row['corner']} | {row['modulus']} | {row['band']} | {row['captured_ppm']:.0f} | "
                  f"{row['residual_ppm']:.0f} | {row['share']:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BadRun, table.BadTable) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
