import json
import os
import sys

import numpy as np

from andsam_meas.runner import Failed, Runner
from model import noise
from model.filter import Filter
from model.loop import sub_sampling

LOCK = {"tt": (11, 0.88), "ss": (15, 0.921), "ff": (3, 0.968)}


def tuned(runner, band, vtune, target):
    points = []
    for step in range(4):
        frequency = 1 / noise.ring_period(runner, band, vtune, f"tune{step}")
        points.append((vtune, frequency))
        print(f"tune: band {band} vtune {vtune:.5f} freq {frequency:.6e}", flush=True)
        if abs(frequency / target - 1) < 1e-3:
            break
        slope = 0.55 * target if len(points) == 1 else (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        vtune += (target - frequency) / slope
    gain = float("nan")
    if len(points) > 1:
        (v0, f0), (v1, f1) = points[-2:]
        gain = (f1 - f0) / (v1 - v0) / target
    return min(points, key=lambda point: abs(point[1] - target))[0], gain


def main():
    runner = Runner()
    target = float(os.environ.get("NOISE_TARGET", "1e9"))
    band, vtune = LOCK[runner.corner]
    band = int(os.environ.get("NOISE_BAND", band))
    vtune = float(os.environ.get("NOISE_VTUNE", vtune))
    vtune, gain = tuned(runner, band, vtune, target)
    print(f"kvco_over_f = {gain:.4f}")
    data = noise.measure(runner, band, vtune)
    (runner.folder / "noise.json").write_text(json.dumps(data))
    loop = sub_sampling(Filter(3300, 36e-12, 1.35e-12, 1100, 0.33e-12), 190e-6, 2 / 3, 0.55, 25e-9, 4e-9)
    result = noise.jitter(data, loop, target, runner.temperature + 273.15)
    (runner.folder / "jitter.json").write_text(json.dumps(result))
    noise.plot(result, runner.folder / "noise.png")
    print(f"band = {band}\nvtune = {vtune:.5f}")
    print(f"linearity_ratio = {data['linearity']['ratio']:.4f}\nlinearity_rms = {data['linearity']['rms_difference']:.4f}")
    print(f"sampled_slope_v_per_ns = {data['sampler']['slope_v_per_s'] * 1e-9:.4f}")
    print(f"rising_slope_v_per_ns = {data['sampler']['rising_slope_v_per_s'] * 1e-9:.4f}")
    print(f"triangle_mean_mv = {data['sampler']['triangle_mean_v'] * 1e3:.1f}")
    print(f"triangle_peak_mv = {data['sampler']['triangle_peak_v'] * 1e3:.1f}")
    print(f"sharing = {data['sampler']['sharing']:.4f}")
    print(f"vmid_v = {data['sampler']['vmid_v']:.4f}")
    print(f"pulse_ns = {data['pumps']['pulse_s'] * 1e9:.3f}")
    for name in ("jitter_ps", "ring_free_dbc_hz_1mhz", "sampler_sigma_ps"):
        print(f"{name} = {result[name]:.4f}")
    print(f"sampler_capacitance_ff = {result['sampler_capacitance_f'] * 1e15:.2f}")
    for name, value in sorted(result["jitter_ps_by_source"].items(), key=lambda item: -item[1]):
        print(f"source: {name}: {value:.3f} ps, {result['share_pct'][name]:.1f} %")
    for name, value in data["cpu_s"].items():
        print(f"cpu: {name} {value:.1f} s")
    print(f"measure_cpu_s = {sum(data['cpu_s'].values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, noise.BadData) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
