import copy

import numpy as np
import pytest

from andsam_meas.runner import Failed
from model import noise
from model.filter import Filter
from model.loop import sub_sampling

FILTER = Filter(3300, 36e-12, 1.35e-12, 1100, 0.33e-12)
PHASES = np.arange(32) / 32
FREQUENCY = np.array([1e4, 1e5, 1e6, 1e7])


def one_node(values):
    return np.asarray(values, float)[:, None]


def test_constant_isf_and_white_current_give_the_closed_form():
    h, white = 500.0, 4e-23
    found = noise.ring_timing(one_node(np.full(32, h)), one_node(np.zeros(32)), one_node(np.ones(32)),
                              one_node(np.full(32, white)), FREQUENCY)
    assert found == pytest.approx(h ** 2 * white / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)

    # twice the ISF is four times the density
    doubled = noise.ring_timing(one_node(np.full(32, 2 * h)), one_node(np.zeros(32)), one_node(np.ones(32)),
                                one_node(np.full(32, white)), FREQUENCY)
    assert doubled / found == pytest.approx(4.0)


def test_symmetric_isf_cancels_flicker_but_not_white():
    h, flicker, white = 500.0, 1e-17, 4e-23
    sine = one_node(h * np.sin(2 * np.pi * PHASES))
    only_flicker = noise.ring_timing(sine, one_node(np.full(32, flicker)), one_node(np.ones(32)), one_node(np.zeros(32)), FREQUENCY)
    assert np.all(only_flicker < 1e-20 * h ** 2 * flicker / FREQUENCY / (2 * np.pi * FREQUENCY) ** 2 + 1e-60)

    # white noise sees the mean square of the sine, half its peak squared
    only_white = noise.ring_timing(sine, one_node(np.zeros(32)), one_node(np.ones(32)), one_node(np.full(32, white)), FREQUENCY)
    assert only_white == pytest.approx(h ** 2 * white / 2 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)

    # an offset of the ISF brings the flicker back as its square
    offset = noise.ring_timing(sine + 100.0, one_node(np.full(32, flicker)), one_node(np.full(32, 1.2)),
                               one_node(np.zeros(32)), FREQUENCY)
    assert offset == pytest.approx(100.0 ** 2 * flicker / FREQUENCY ** 1.2 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)


def test_one_device_on_two_nodes_adds_coherently():
    isf = np.column_stack([np.full(32, 300.0), np.full(32, 200.0)])
    white = np.full((32, 2), 1e-23)
    found = noise.ring_timing(isf, np.zeros((32, 2)), np.ones((32, 2)), white, FREQUENCY)
    assert found == pytest.approx(500.0 ** 2 * 1e-23 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)


def test_fit_splits_flicker_and_white():
    frequency = np.geomspace(1e3, 1e9, 31)
    flicker = 3e-17 / frequency ** 1.2
    fit = noise.fit_density(frequency, flicker + 2e-23, flicker)
    assert fit["flicker"] == pytest.approx(3e-17, rel=1e-6)
    assert fit["exponent"] == pytest.approx(1.2, rel=1e-6)
    assert fit["white"] == pytest.approx(2e-23, rel=1e-6)

    # a white density alone leaves no flicker, and flicker alone no white
    assert noise.fit_density(frequency, np.full(31, 2e-23), np.zeros(31)) == {"flicker": 0.0, "exponent": 1.0, "white": pytest.approx(2e-23)}
    assert noise.fit_density(frequency, flicker, flicker)["white"] == 0.0


def test_flat_density_integrates_to_its_rms():
    frequency = np.geomspace(*noise.BAND_HZ, 800)
    assert np.sqrt(noise.integrated(frequency, np.full(800, 1e-30))) == pytest.approx(np.sqrt(1e-30 * (20e6 - 10e3)), rel=1e-3)


def test_sampled_white_noise_is_two_sigma_squared_tref():
    rate = noise.REFERENCE_HZ
    grid = np.geomspace(1e3, 1e11, 801)
    bandwidth = 2e9
    density = np.where(grid <= bandwidth, 1e-18, 1e-40)
    at = np.geomspace(1e4, 19e6, 7)
    variance = 1e-18 * bandwidth
    assert noise.aliased(grid, density, at, rate) == pytest.approx(2 * variance / rate, rel=0.03)


def synthetic_data(white=4e-23, flicker=0.0, h=500.0):
    grid = np.geomspace(1e3, 1e11, 81)
    points = {"phase": PHASES.tolist(), **{node: [0.9] * 32 for node in noise.NODES}}
    isf = {node: {"phase": PHASES.tolist(), "s_per_c": [h if node == "out" else 0.0] * 32} for node in noise.NODES}
    device = {"group": "switching pairs", "flicker": [[flicker, 0, 0]] * 32, "exponent": [[1.0, 1.0, 1.0]] * 32,
              "white": [[white, 0, 0]] * 32}
    quiet = {"flicker": 0.0, "exponent": 1.0, "white": 0.0}
    return {
        "isf": isf, "bias_points": points, "ring": {"x3.xmp": device},
        "sampler": {"slope_v_per_s": 7e8, "sharing": 0.35, "frequency_hz": grid.tolist(),
                    "track_v2_per_hz": {"sampler": [1e-40] * 81}, "reset_v2_per_hz": {"sampler": [0.0] * 81}},
        "pumps": {"duty": 0.17, "cp1": dict(quiet), "cp2": dict(quiet)},
    }


def test_jitter_of_a_white_ring_with_no_loop():
    # a loop with almost no gain leaves the ring's 1/f^2 timing noise as it is
    loop = sub_sampling(FILTER, 1e-15, 2 / 3, 0.55, 25e-9, 4e-9)
    data = synthetic_data()
    found = noise.jitter(data, loop, 1e9, 300.0)
    expected = 500.0 ** 2 * 4e-23 / (4 * np.pi ** 2) * (1 / 10e3 - 1 / 20e6)
    ring = found["jitter_ps_by_source"]["ring switching pairs"]
    assert ring == pytest.approx(np.sqrt(expected) * 1e12, rel=0.01)
    assert found["jitter_ps"] == pytest.approx(np.hypot(ring, np.hypot(found["jitter_ps_by_source"]["filter R1"],
                                                                           found["jitter_ps_by_source"]["filter R3"])), rel=0.01)

    # four times the density is twice the jitter
    quadrupled = noise.jitter(synthetic_data(white=16e-23), loop, 1e9, 300.0)
    assert quadrupled["jitter_ps_by_source"]["ring switching pairs"] == pytest.approx(2 * ring, rel=1e-6)

    # L(f) of the free-running ring at 1 MHz from the same density
    timing = 500.0 ** 2 * 4e-23 / (2 * np.pi * 1e6) ** 2
    assert found["ring_free_dbc_hz_1mhz"] == pytest.approx(10 * np.log10((2 * np.pi * 1e9) ** 2 * timing / 2), abs=0.01)


def test_loop_suppresses_the_ring_and_passes_the_sampler():
    loop = sub_sampling(FILTER, 190e-6, 2 / 3, 0.55, 25e-9, 4e-9)
    free = noise.jitter(synthetic_data(), sub_sampling(FILTER, 1e-15, 2 / 3, 0.55, 25e-9, 4e-9), 1e9, 300.0)
    locked = noise.jitter(synthetic_data(), loop, 1e9, 300.0)
    assert locked["jitter_ps_by_source"]["ring switching pairs"] < 0.2 * free["jitter_ps_by_source"]["ring switching pairs"]

    # a sampled white variance of sigma^2 is a density of 2 sigma^2 Tref, passed below the loop's bandwidth
    data = synthetic_data(white=0.0)
    grid = np.asarray(data["sampler"]["frequency_hz"])
    data["sampler"]["track_v2_per_hz"]["sampler"] = np.where(grid <= 2e9, 1e-16, 0.0).tolist()
    found = noise.jitter(data, loop, 1e9, 300.0)
    sigma = np.sqrt(1e-16 * 2e9) / 7e8
    passed = np.abs(loop.closed_loop(np.geomspace(*noise.BAND_HZ, 800))[0]) ** 2
    expected = noise.integrated(np.geomspace(*noise.BAND_HZ, 800), 2 * sigma ** 2 * 25e-9 * passed)
    assert found["jitter_ps_by_source"]["sampler kT/C"] == pytest.approx(np.sqrt(expected) * 1e12, rel=0.05)


def test_pump_flicker_scales_with_duty_squared():
    loop = sub_sampling(FILTER, 190e-6, 2 / 3, 0.55, 25e-9, 4e-9)
    data = synthetic_data(white=0.0)
    data["pumps"]["cp1"] = {"flicker": 1e-18, "exponent": 1.0, "white": 0.0}
    base = noise.jitter(data, loop, 1e9, 300.0)["jitter_ps_by_source"]["pump CP1"]
    data["pumps"]["duty"] = 0.34
    assert noise.jitter(data, loop, 1e9, 300.0)["jitter_ps_by_source"]["pump CP1"] == pytest.approx(2 * base, rel=1e-6)
    data["pumps"]["cp1"] = {"flicker": 0.0, "exponent": 1.0, "white": 1e-23}
    white = noise.jitter(data, loop, 1e9, 300.0)["jitter_ps_by_source"]["pump CP1"]
    data["pumps"]["duty"] = 0.17
    assert noise.jitter(data, loop, 1e9, 300.0)["jitter_ps_by_source"]["pump CP1"] == pytest.approx(white / np.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("sampler"),
    lambda data: data["isf"].pop("tap"),
    lambda data: data["isf"]["mid"]["s_per_c"].__setitem__(3, float("nan")),
    lambda data: data["ring"]["x3.xmp"].__setitem__("white", [[1e-23, 0, 0]] * 31),
    lambda data: data["ring"]["x3.xmp"].__setitem__("white", [[-1e-23, 0, 0]] * 32),
    lambda data: data["pumps"].__setitem__("duty", 1.3),
    lambda data: data["pumps"]["cp2"].pop("white"),
    lambda data: data["sampler"].__setitem__("slope_v_per_s", 0.0),
    lambda data: data["sampler"]["track_v2_per_hz"].__setitem__("sampler", [0.0] * 81),
    lambda data: data["bias_points"].__setitem__("phase", (PHASES ** 2).tolist()),
])
def test_garbled_data_fails(damage):
    data = synthetic_data()
    damage(data)
    with pytest.raises(noise.BadData):
        noise.jitter(data, sub_sampling(FILTER, 190e-6, 2 / 3, 0.55, 25e-9, 4e-9), 1e9, 300.0)


def test_plot_draws_and_refuses_garbled_results(tmp_path):
    loop = sub_sampling(FILTER, 190e-6, 2 / 3, 0.55, 25e-9, 4e-9)
    results = noise.jitter(synthetic_data(flicker=1e-17), loop, 1e9, 300.0)
    noise.plot(results, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    broken = copy.deepcopy(results)
    broken["total_dbc_hz"] = broken["total_dbc_hz"][:-1]
    with pytest.raises(noise.BadData):
        noise.plot(broken, tmp_path / "broken.png")
    with pytest.raises(noise.BadData):
        noise.plot({"frequency_hz": [1, 2]}, tmp_path / "broken.png")


def ring_wave(period, kicks, shifts):
    """Three-stage waveforms of an unkicked and a kicked copy, the kicked one delayed by shifts after each kick."""
    time = np.arange(0, kicks[-1] + 3 * period, period / 200)
    delay = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        delay[time > kick] += shift
    wave = {"time": time}
    for copy_name, lag in (("ref", 0.0), ("out", delay)):
        for index, node in enumerate(noise.NODES):
            wave[noise.node_vector(copy_name, node)] = 0.9 + 0.9 * np.sin(2 * np.pi * ((time - lag) / period - index / 3))
    return wave


def test_kick_shifts_and_phases_from_edges():
    period = 1e-9
    kicks, _ = noise.kick_times(period)
    shifts = 1e-12 * np.linspace(-1, 2, kicks.size)
    wave = ring_wave(period, kicks, shifts)
    offsets = noise.timing_offsets(wave, "out", 0.9, period)
    found = noise.kick_shifts(offsets, kicks, period, wave["time"][-1])
    assert found == pytest.approx(shifts, abs=2e-15)

    # the sine crosses 0.9 V rising at whole periods, so a kick's phase is its time modulo the period
    phases = noise.kick_phases(wave, "out", kicks, 0.9, period)
    assert phases == pytest.approx(((kicks - np.cumsum(np.r_[0, shifts[:-1]])) / period) % 1, abs=1e-3)


def test_kick_edges_that_run_apart_fail():
    period = 1e-9
    kicks, _ = noise.kick_times(period)
    wave = ring_wave(period, kicks, np.full(kicks.size, 50e-12))
    with pytest.raises(Failed):
        noise.timing_offsets(wave, "out", 0.9, period)


def noise_wave(frequency, extra=None):
    flicker = 1e-10 / np.sqrt(frequency)
    thermal = np.full(frequency.size, 4e-12)
    resistor = np.full(frequency.size, 3e-12)
    wave = {
        "frequency": frequency,
        "onoise.m.xring.x1.xmn.msky130_fd_pr__nfet_01v8_lvt": np.hypot(flicker, thermal),
        "onoise.m.xring.x1.xmn.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker,
        "onoise.m.xring.x1.xmn.msky130_fd_pr__nfet_01v8_lvt.id": thermal,
        "onoise_r.xring.xload.rbody": resistor,
        "onoise_r.xring.xload.rbody_thermal": resistor,
        "onoise_r.xring.xload.rhead": resistor,
        "onoise_r.xring.xload.rhead_thermal": resistor,
    }
    wave["onoise_spectrum"] = np.sqrt(flicker ** 2 + thermal ** 2 + 2 * resistor ** 2)
    wave.update(extra or {})
    return wave


def test_device_densities_by_name():
    frequency = np.geomspace(1e3, 1e9, 19)
    found = noise.device_densities(noise_wave(frequency), "xring.")
    assert sorted(found) == ["x1.xmn", "xload"]
    total, flicker = found["x1.xmn"]
    assert flicker == pytest.approx(1e-20 / frequency)
    assert total == pytest.approx(1e-20 / frequency + 16e-24)
    assert found["xload"][0] == pytest.approx(np.full(19, 18e-24))


def test_device_densities_fail_on_bad_numbers():
    frequency = np.geomspace(1e3, 1e9, 19)
    negative = np.full(19, 4e-12)
    negative[4] = float("nan")
    with pytest.raises(Failed):
        noise.device_densities(noise_wave(frequency, {"onoise.m.xring.x1.xmn.msky130_fd_pr__nfet_01v8_lvt": negative}))
    missing = noise_wave(frequency)
    del missing["onoise_r.xring.xload.rhead"]
    with pytest.raises(Failed):
        noise.device_densities(missing)
    with pytest.raises(Failed):
        noise.device_densities({"frequency": frequency})


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert noise.interpolate_periodic(phases, values, [0.0, 0.95, 1.25]) == pytest.approx([5.0, 7.0, 2.5])


def triangle_wave(period, falling, rising, offset):
    """A tracked difference that falls at one slope and rises at another, shifted by offset."""
    time = np.arange(0, 40 * period, period / 200)
    fall_time = 1 / (1 + falling / rising)
    phase = (time / period) % 1
    swing = falling * fall_time * period
    value = np.where(phase < fall_time, swing / 2 - falling * phase * period,
                     -swing / 2 + rising * (phase - fall_time) * period)
    return {"time": time, "v(ctop_ref)": value + offset, "v(cbot_ref)": np.zeros_like(time)}


def test_tracked_triangle_keeps_its_slopes_apart():
    period = 1e-9
    found = noise.tracked_triangle(triangle_wave(period, 1.2e9, 0.6e9, -0.05), period)
    assert found["falling"] == pytest.approx(1.2e9, rel=0.02)
    assert found["rising"] == pytest.approx(0.6e9, rel=0.02)
    assert found["mean"] == pytest.approx(-0.05, abs=0.01)
    swapped = noise.tracked_triangle(triangle_wave(period, 0.6e9, 1.2e9, -0.05), period)
    assert swapped["falling"] == pytest.approx(0.6e9, rel=0.02)
    assert swapped["rising"] == pytest.approx(1.2e9, rel=0.02)


def test_triangle_below_vmid_fails():
    period = 1e-9
    with pytest.raises(Failed):
        noise.tracked_triangle(triangle_wave(period, 1.2e9, 0.6e9, -0.5), period)


def pulse_wave(width, held, shared):
    time = np.linspace(0, 12e-9, 1201)
    step = lambda at: (time >= at).astype(float)  # noqa: E731
    return {
        "time": time, "v(vmid)": np.full(time.size, 0.88),
        "v(xsspd.pulse)": 1.8 * (step(4e-9) - step(4e-9 + width)),
        "v(xsspd.trk)": 1.8 * (1 - step(2.2e-9)),
        "v(xsspd.ctop)": np.full(time.size, 0.9 + held), "v(xsspd.cbot)": np.full(time.size, 0.9),
        "v(xsspd.samp)": 0.9 + shared * step(2.5e-9), "v(xsspd.dum)": np.full(time.size, 0.9),
    }


def test_pulse_figures():
    vmid, width, sharing = noise.pulse_figures(pulse_wave(4.3e-9, -0.8, -0.28), 1.8)
    assert vmid == pytest.approx(0.88)
    assert width == pytest.approx(4.3e-9, abs=20e-12)
    assert sharing == pytest.approx(0.35)
    with pytest.raises(Failed):
        noise.pulse_figures(pulse_wave(4.3e-9, -0.8, 0.28), 1.8)


def test_a_kick_near_the_threshold_adds_no_edge():
    period = 1e-9
    edges = np.array([0.0, 1e-9, 1.02e-9, 1.03e-9, 2e-9, 3e-9])
    assert noise.whole_edges(edges, period) == pytest.approx([0.0, 1e-9, 2e-9, 3e-9])
    assert noise.whole_edges(np.array([0.0, 0.4e-9, 1e-9]), period) == pytest.approx([0.0, 1e-9])
