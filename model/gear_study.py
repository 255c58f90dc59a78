"""A sizing study of the acquisition gear on the model: R1 raised and the helper's pumps scaled while acq is high.

python3 -m model.gear_study MODEL_RUN_FOLDER [...] prints, for each gear, the hand-off budget at the searched bands
and the acquisition phase margins and bandwidth over every lock point. The gear is not in the circuit; this
study sizes it.
"""

import copy
import sys
from pathlib import Path

from . import blocks, handoff_budget, measure, table

GEARS = [(1.0, 1.0), (1.5, 1.0), (1.0, 2 / 3), (1.5, 2 / 3), (2.0, 0.5)]  # (R1 factor, helper current factor)
BANDWIDTH_CAP = blocks.REFERENCE_HZ / 10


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


def main(arguments):
    if not arguments:
        print("usage: python3 -m model.gear_study MODEL_RUN_FOLDER [...]", file=sys.stderr)
        return 2
    codes = table.read(Path(__file__).resolve().parents[1] / table.PACKAGE)
    print("| corner | R1 x | helper x | N | captured, ppm | left, ppm | share | ss PM, deg | helper PM, deg | widest BW, MHz |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for folder in arguments:
        measured, ring, _ = handoff_budget.load(folder)
        for r1_factor, helper_factor in GEARS:
            gear = geared(measured, r1_factor, helper_factor)
            filter = measure.make_filter(gear["filter"], gear["ring_input"])
            ss_margin, helper_margin, widest = margins(gear, ring, filter, codes)
            for row in handoff_budget.budget_of(gear, ring, filter, codes):
                flag = " (over fref/10)" if widest > BANDWIDTH_CAP else ""
                print(f"| {row['corner']} | {r1_factor:.2f} | {helper_factor:.2f} | {row['modulus']} | "
                      f"{row['captured_ppm']:.0f} | {row['residual_ppm']:.0f} | {row['share']:.2f} | "
                      f"{ss_margin:.1f} | {helper_margin:.1f} | {widest / 1e6:.2f}{flag} |", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (handoff_budget.BadRun, table.BadTable) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
