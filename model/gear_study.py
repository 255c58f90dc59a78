"""A sizing study of the acquisition gear on the model: R1 raised and the helper's pumps scaled while acq is high.

python3 -m model.gear_study MODEL_RUN_FOLDER [...] prints, for each gear, the hand-off budget at the searched bands
with the whole run in the gear, the acquisition phase margins and bandwidth over every lock point, and, with the
gear falling at lock as the logic's acq does, the hand-off sweep's failures, the slowest cold start and the gear's
step at lock. The gear is not in the circuit; this study sizes it.
"""

import copy
import sys
from pathlib import Path

import numpy as np

from . import bench, blocks, cycles, handoff_budget, measure, table

# (R1 factor, helper current factor)
GEARS = [(1.0, 1.0), (1.5, 1.0), (1.0, 2 / 3), (1.5, 2 / 3), (1.35, 1 / 1.35), (2.0, 0.5)]
BANDWIDTH_CAP = blocks.REFERENCE_HZ / 10
STEP_CYCLES = 40
BEYOND_OUTER = 0.3e-9


def geared(measured, r1_factor, helper_factor):
    """The measurements as the acquisition gear leaves them: R1 scaled, every helper charge scaled."""
    result = copy.deepcopy(measured)
    result["filter"]["r1"] *= r1_factor
    helper = result["helper"]
    for side in ("up", "dn"):
        for table_of_side in (helper[side], helper["near"][side]):
            table_of_side["q1"] = [value * helper_factor for value in table_of_side["q1"]]
            table_of_side["q2"] = [value * helper_factor for value in table_of_side["q2"]]
    return result


def margins(measured, ring, filter, codes):
    """Lowest sub-sampling and helper phase margins and the widest sub-sampling bandwidth over every lock point."""
    lowest_ss, lowest_helper, widest = 180.0, 180.0, 0.0
    for modulus, band, vtune in blocks.lock_points(ring):
        sub = blocks.sub_sampling_loop(filter, ring, blocks.pumps_for(measured, modulus), band, vtune, codes[band])
        crossover = sub.crossover_hz()
        lowest_ss = min(lowest_ss, sub.phase_margin_deg(crossover))
        widest = max(widest, crossover)
        for side in ("up", "dn"):
            lowest_helper = min(lowest_helper, blocks.helper_loop(filter, ring, measured["helper"], band, vtune,
                                                                  side).phase_margin_deg())
    return lowest_ss, lowest_helper, widest


def gear_of(measured, r1_factor, helper_factor):
    values = dict(measured["filter"], r1=measured["filter"]["r1"] * r1_factor)
    return cycles.Gear(measure.make_filter(values, measured["ring_input"]), helper_factor)


def sweep_failures(measured, ring, filter, codes, gear):
    """The model bench's hand-off sweep with the gear falling at lock, failures over both N."""
    return sum(bench.sweep(measured, ring, filter, band, modulus, codes[band], vtune, gear)[0]
               for modulus, band, vtune in blocks.searched_bands(ring))


def slowest_cold_start(measured, ring, filter, codes, gear):
    """The model bench's cold starts with the gear, slowest lock time in s (inf where one never locks)."""
    return max(value if locked else np.inf for modulus in blocks.MODULI
               for _, (value, locked, _) in bench.cold_starts(measured, ring, filter, codes, modulus, gear))


def gear_step(measured, ring, filter, codes, gear):
    """The largest change of the divided phase that the gear's fall at lock makes, against the same run whose R1
    stays raised, over the loop bench's starts beyond the outer zone, both sides, eight delays and both N."""
    kept = cycles.Gear(gear.filter, gear.helper_scale)
    largest = 0.0
    for modulus, band, vtune in blocks.searched_bands(ring):
        period = 1 / float(ring.frequency(band, vtune))
        for side in (1, -1):
            error = side * (measured["zones"]["outer_up" if side > 0 else "outer_dn"] + BEYOND_OUTER)
            for delay in np.arange(bench.SWEEP_DELAYS) / bench.SWEEP_DELAYS:
                falls = blocks.plant(measured, ring, filter, band, modulus, codes[band], delay, gear=gear)
                stays = blocks.plant(measured, ring, gear.filter, band, modulus, codes[band], delay, gear=kept)
                runs = [cycles.simulate(plant, cycles.TIMEOUT, vtune, phase=-error / period) for plant in (falls, stays)]
                if runs[0].locked_at < 0:
                    return np.inf
                after = slice(runs[0].locked_at, min(runs[0].locked_at + STEP_CYCLES, cycles.TIMEOUT))
                change = runs[0].phase_error(blocks.TREF)[after] - runs[1].phase_error(blocks.TREF)[after]
                largest = max(largest, float(np.nanmax(np.abs(change))))
    return largest


def main(arguments):
    if not arguments:
        print("usage: python3 -m model.gear_study MODEL_RUN_FOLDER [...]", file=sys.stderr)
        return 2
    codes = table.read(Path(__file__).resolve().parents[1] / table.PACKAGE)
    print("| corner | R1 x | helper x | N | captured, ppm | left, ppm | share | ss PM, deg | helper PM, deg | widest BW, MHz "
          "| sweep failures | slowest cold start, us | step at lock, ps |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for folder in arguments:
        measured, ring, lock_filter = handoff_budget.load(folder)
        for r1_factor, helper_factor in GEARS:
            gear = geared(measured, r1_factor, helper_factor)
            filter = measure.make_filter(gear["filter"], gear["ring_input"])
            ss_margin, helper_margin, widest = margins(gear, ring, filter, codes)
            moving = gear_of(measured, r1_factor, helper_factor)
            failures = sweep_failures(measured, ring, lock_filter, codes, moving)
            slowest = slowest_cold_start(measured, ring, lock_filter, codes, moving)
            step = gear_step(measured, ring, lock_filter, codes, moving)
            for row in handoff_budget.budget_of(gear, ring, filter, codes):
                flag = " (over fref/10)" if widest > BANDWIDTH_CAP else ""
                print(f"| {row['corner']} | {r1_factor:.2f} | {helper_factor:.2f} | {row['modulus']} | "
                      f"{row['captured_ppm']:.0f} | {row['residual_ppm']:.0f} | {row['share']:.2f} | "
                      f"{ss_margin:.1f} | {helper_margin:.1f} | {widest / 1e6:.2f}{flag} | {failures} | "
                      f"{slowest * 1e6:.1f} | {step * 1e12:.2f} |", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (handoff_budget.BadRun, table.BadTable) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
