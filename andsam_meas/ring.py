"""Band plan figures from the ring bench: each band's range over the control window, and the targets' margins."""

import sys

from .records import BadInput, main, read

TARGETS_HZ = (0.8e9, 1.0e9)


def bands(records):
    """{band: [(vtune, freq)]} sorted by vtune, with at least two points each."""
    table = {}
    for record in records:
        table.setdefault(int(record["band"]), []).append((record["vtune"], record["freq"]))
    for band, points in table.items():
        points.sort()
        if len(points) < 2 or len({vtune for vtune, _ in points}) != len(points):
            raise BadInput(f"band {band} needs two or more distinct vtune points")
        if min(freq for _, freq in points) <= 0:
            raise BadInput(f"band {band} has a frequency of zero or less: the ring did not run")
    return table


def margin_pct(target, low, high):
    return 100 * min(target - low, high - target) / target


def figures(records):
    table = bands(records)
    edges = {band: (points[0][1], points[-1][1]) for band, points in table.items()}
    span = {band: points[-1][0] - points[0][0] for band, points in table.items()}
    result = {}
    for target in TARGETS_HZ:
        best = max(edges, key=lambda band: margin_pct(target, *edges[band]))
        result[f"margin_{target / 1e9:.1f}ghz_pct".replace(".", "p")] = margin_pct(target, *edges[best])
        result[f"band_{target / 1e9:.1f}ghz".replace(".", "p")] = best
    result["band_margin_pct"] = min(result["margin_0p8ghz_pct"], result["margin_1p0ghz_pct"])
    slopes = [(b - a) / (v - u) for points in table.values() for (u, a), (v, b) in zip(points, points[1:])]
    result["gain_min_mhz_per_v"] = min(slopes) / 1e6
    result["gain_max_mhz_per_v"] = max(slopes) / 1e6
    result["fine_range_min_pct"] = min(100 * (high - low) / low for low, high in edges.values())
    ordered = sorted(edges)
    if len(ordered) > 1:
        result["overlap_min_pct"] = min(100 * (edges[a][1] - edges[b][0]) / edges[b][0] for a, b in zip(ordered, ordered[1:]))
    result["freq_min_ghz"] = min(low for low, _ in edges.values()) / 1e9
    result["freq_max_ghz"] = max(high for _, high in edges.values()) / 1e9
    result["window_v"] = min(span.values())
    return result


def compute(text):
    return figures(read(text, "ring", ("band", "vtune", "freq")))


if __name__ == "__main__":
    sys.exit(main(compute))
