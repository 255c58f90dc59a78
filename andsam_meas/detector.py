"""Gain of the sampling detector on the real ring: CP1 and CP2 charge against the reference edge's offset."""

import sys

import numpy as np

from .records import BadInput, main, read

FIT_POINTS = 5


def rising_zeros(offsets, values):
    """Offsets at which values rise through zero, by linear interpolation between neighbouring points."""
    found = []
    for (left, low), (right, high) in zip(zip(offsets, values), zip(offsets[1:], values[1:])):
        if low < 0 <= high:
            found.append(left + (right - left) * -low / (high - low))
    return found


def local_fit(offsets, charges, at):
    """Quadratic in (offset - at) through the points nearest at, highest power first."""
    nearest = np.argsort(np.abs(offsets - at))[:FIT_POINTS]
    if len(set(offsets[nearest])) < 3:
        raise BadInput("a local fit needs three or more distinct offsets")
    return np.polyfit(offsets[nearest] - at, charges[nearest], 2), offsets[nearest]


def refined_zero(offsets, values, guess):
    """The zero of the local quadratic nearest an interpolated crossing, if it lies among the fitted points."""
    fit, used = local_fit(offsets, values, guess)
    roots = [guess + root.real for root in np.roots(fit) if abs(root.imag) < 1e-30 and used.min() <= guess + root.real <= used.max()]
    return min(roots, key=lambda root: abs(root - guess)) if roots else guess


def slope_at(offsets, charges, at):
    """Slope (C/s) at one offset of a quadratic fitted to the points nearest it."""
    return float(local_fit(offsets, charges, at)[0][1])


def sweep(records, number):
    points = sorted((record["offset_ps"] * 1e-12, record["q1"], record["q2"]) for record in records if record["sweep"] == number)
    return tuple(np.array(column) for column in zip(*points)) if points else (np.array([]),) * 3


def fine_figures(records, number):
    """Balance point, CP1's zero and both slopes from one fine sweep."""
    offsets, q1, q2 = sweep(records, number)
    if offsets.size < 3:
        raise BadInput(f"sweep {number} has {offsets.size} points, and a slope needs three or more")
    balances = rising_zeros(offsets, q1 - q2)
    if not balances:
        raise BadInput(f"CP1 and CP2 charges never balance over sweep {number}")
    balance = refined_zero(offsets, q1 - q2, min(balances, key=lambda each: abs(each - offsets.mean())))

    # CP1's zero may lie outside the fine sweep when the pumps' offsets differ much
    zeros = [refined_zero(offsets, q1, zero) for zero in rising_zeros(offsets, q1)] or rising_zeros(*sweep(records, 1)[:2])
    if not zeros:
        raise BadInput(f"CP1's charge has no rising zero in sweep {number} or in the coarse sweep")
    zero = min(zeros, key=lambda each: abs(each - balance))

    into_vctrl = slope_at(offsets, q1, balance)
    out_of_x = slope_at(offsets, q2, balance)
    if into_vctrl <= 0:
        raise BadInput(f"CP1's slope at the balance point is {into_vctrl:g} C/s, so the detector pushes the wrong way")
    if out_of_x >= into_vctrl:
        raise BadInput(f"CP2's slope ({out_of_x:g} C/s) is not below CP1's ({into_vctrl:g} C/s), so C1 has no multiplication")
    return {
        "kt1_ua": into_vctrl * 1e6,
        "kt2_ua": out_of_x * 1e6,
        "balance_ps": (balance - zero) * 1e12,
        "balance_q1_fc": float(np.polyval(local_fit(offsets, q1, balance)[0], 0.0)) * 1e15,
        "c1_mult": into_vctrl / (into_vctrl - out_of_x),
    }


def figures(records):
    """The fine sweeps' figures, averaged, because their drifts run opposite ways."""
    numbers = sorted({int(record["sweep"]) for record in records if record["sweep"] >= 2})
    if not numbers:
        raise BadInput("the log holds no fine sweep (sweep 2 or later)")
    each = [fine_figures(records, number) for number in numbers]
    result = {name: float(np.mean([found[name] for found in each])) for name in each[0]}
    if len(each) > 1:
        result["kt1_direction_pct"] = 100 * (each[0]["kt1_ua"] - each[-1]["kt1_ua"]) / result["kt1_ua"]
    return result


def compute(text):
    return figures(read(text, "detector", ("sweep", "offset_ps", "q1", "q2")))


if __name__ == "__main__":
    sys.exit(main(compute))
