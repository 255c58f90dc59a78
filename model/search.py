"""The control logic's band search, as the RTL runs it, on the ring table with count quantisation.

Four successive-approximation steps from band 8 with hold asserted. Each settles for 16 reference cycles and
counts divided edges over 32 cycles (128 in the last step). A band passes when its count is at most the
window, which keeps its bit. The two bands that bracket the target are then compared by their counts scaled to
one window, and the nearer one is taken (ties to the band counted over 128 cycles).
"""

import numpy as np

SETTLE = 16
WINDOWS = (32, 32, 32, 128)
BIAS_CYCLES = 40


def count(frequency, modulus, window, tref, phase):
    """Divided edges in a window of reference cycles, with the divided clock's phase at the window's start."""
    return int(np.floor(window * tref * frequency / modulus + phase))


def search(ring, modulus, tref, phase=0.0, vtune_error=0.0):
    """The picked band and the counts it saw. vtune_error is hold's residual at the search's start."""
    vtune = ring.vmid + vtune_error
    band, counts = 0, {}
    candidate = 8
    for step, window in enumerate(WINDOWS):
        value = count(float(ring.frequency(candidate, vtune)), modulus, window, tref, phase)
        counts[candidate] = (value, window)
        passed = value <= window
        bit = 8 >> step
        if passed:
            band = candidate
        if step < 3:
            candidate = (candidate if passed else candidate - bit) + (bit >> 1)
    if not any(value <= window for value, window in counts.values()):
        # every band tried runs fast: band 0, never counted, is the only candidate
        return 0, counts
    choices = [band] + ([band + 1] if band < 15 else [])

    def distance(choice):
        value, window = counts[choice]
        return abs(value * 128 / window - 128), 0 if window == 128 else 1

    return min(choices, key=distance), counts


def other_up(band, counts):
    """Whether the other band of the bracketing pair lies above the picked one, which the logic keeps for the
    time-out's step when the lock window counts exactly."""
    kept = max((candidate for candidate, (value, window) in counts.items() if value <= window), default=0)
    return band == kept


def sweep(ring, modulus, tref, offsets=64, phases=(0.0, 0.25, 0.5, 0.75), vtune_error=0.0):
    """Every search over ring offsets spanning one band step, divided-clock phases and hold residuals.

    The ring is scaled by (f[b+1] / f[b]) ** (k / offsets) about its own table, which moves the target across
    one whole band step. Each result holds the scale, the phase, the picked band, whether the other bracketing
    band lies above it, and the target's vtune in it (None outside the window).
    """
    target = modulus / tref
    steps = [float(ring.frequency(band + 1, ring.vmid) / ring.frequency(band, ring.vmid)) for band in range(15)]
    step = float(np.exp(np.mean(np.log(steps))))
    results = []
    for index in range(offsets):
        scale = step ** (index / offsets)
        scaled = ring.scaled(scale)
        for phase in phases:
            for error in sorted({vtune_error, -vtune_error}):
                band, counts = search(scaled, modulus, tref, phase, error)
                results.append({"offset": index, "scale": scale, "phase": phase, "band": band,
                                "other_up": other_up(band, counts),
                                "margin_pct": scaled.margin_pct(band, target), "vtune": scaled.vtune_for(band, target)})
    return results


def margin(ring, modulus, tref, offsets=64, phases=(0.0, 0.25, 0.5, 0.75), vtune_error=0.0):
    """Lowest margin of N x fref inside the picked band over the sweep, and where it fell."""
    worst = min(sweep(ring, modulus, tref, offsets, phases, vtune_error), key=lambda result: result["margin_pct"])
    return worst["margin_pct"], worst


def total_cycles():
    """Reference cycles from the search's start to its last window's end."""
    return sum(SETTLE + window for window in WINDOWS)
