"""Random jitter of the locked loop, estimated from .noise and the ring's impulse sensitivity function."""

import numpy as np

from andsam_meas import raw, timing
from andsam_meas.runner import Failed

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 40e6
BAND_HZ = (10e3, 20e6)
NODES = ("out", "tap", "mid")
ESTIMATE = "estimate from .noise and the ring's impulse sensitivity function; ngspice has no periodic noise analysis"

# kicks
STEPS_PER_CYCLE = 200
WARMUP_CYCLES = 5
KICKS = 24
KICK_SPACING = 2  # cycles between kicks, plus 1/KICKS of a cycle to walk the phase
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
SETTLE_CYCLES = 1.0
LINEARITY = 0.05
SLOPE_START_CYCLES = 12

# noise analyses
BIAS_POINTS = 32
FIT_BAND = (1e3, 1e9)
FLICKER_BAND = (1e3, 20e6)
SAMPLER_BAND = (1e3, 1e11)
FIT_KEYS = ("flicker", "exponent", "white")
GENERATORS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")

# device groups, by instance name
RING_GROUPS = {
    "xmn": "switching pairs", "xmp": "switching pairs",
    "xtune": "tuned feet", "xfix": "fixed feet",
    "xhead": "heads", "xhfix": "heads",
    "xrep": "replica and diode", "xdiode": "replica and diode",
    **{f"x{kind}{bit}": "band switches" for kind in ("s", "k", "selp", "seln") for bit in range(4)},
}
SAMPLER_GROUPS = {"xsspd.": "sampler", "xbias.": "vmid"}
SOURCE_NAMES = {"sampler": "sampler kT/C", "vmid": "vmid"}


class BadData(Exception):
    pass


# decks

def band_sources(band, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4))


def loaded_ring(name):
    """The ring as the loop loads it, with the sampling detector's input stage copied in and tracking."""
    return f"""* ring {name} and its loads
xr_{name} vtune band0 band1 band2 band3 out_{name} tap_{name} vdd 0 ring
xoutbuf_{name} out_{name} clk_{name} vdd 0 outbuf
cload_{name} clk_{name} 0 200f
xdivider_{name} out_{name} vdd div_{name} vdd 0 divider
cdiv_{name} div_{name} 0 10f
* sampler input stage, as in the sspd, tracking
xisn_{name} iso_{name} tap_{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisp_{name} iso_{name} tap_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf_{name} iso_{name} tri_{name} 0 sky130_fd_pr__res_high_po w=0.69 l=19 m=1 mult=1
xcf_{name} tri_{name} 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 m=1 mult=1
xts_{name} tri_{name} ctop_{name} vdd 0 vdd 0 noise_track
xtd_{name} vmidq cbot_{name} vdd 0 vdd 0 noise_track
xcs1_{name} ctop_{name} cbot_{name} sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=1 mult=1
xcs2_{name} cbot_{name} ctop_{name} sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=1 mult=1
* wire load
cwiso_{name} iso_{name} 0 2f
cwtri_{name} tri_{name} 0 2f
cwctop_{name} ctop_{name} 0 2f
cwcbot_{name} cbot_{name} 0 2f
.ic v(xr_{name}.mid)=0"""


# the sspd's track switch as its schematic draws it; a drawn sspd arrives flat, with no sspd_track to instantiate
TRACK_SWITCH = """.subckt noise_track a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends noise_track"""


def ring_supplies(vdd, band, vtune, vmid):
    return f"""{TRACK_SWITCH}
vdd vdd 0 {vdd:g}
vtune vtune 0 {vtune:.5f}
vmidq vmidq 0 {vmid:.5f}
{band_sources(band, vdd)}"""


def kick_source(name, node, times, charge):
    level = charge / (0.75 * KICK_WIDTH)
    quarter = KICK_WIDTH / 4
    points = ["0 0"]
    for time in times:
        points += [f"{time - 2 * quarter:.6e} 0", f"{time - quarter:.6e} {level:.6e}",
                   f"{time + quarter:.6e} {level:.6e}", f"{time + 2 * quarter:.6e} 0"]
    return f"ikick_{name} 0 {node} pwl({' '.join(points)})"


def node_name(copy, node):
    return f"xr_{copy}.mid" if node == "mid" else f"{node}_{copy}"


def node_vector(copy, node):
    return f"v({node_name(copy, node)})"


def period_deck(vdd, band, vtune, stop, step):
    return f"""{ring_supplies(vdd, band, vtune, vdd / 2)}
{loaded_ring("free")}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.save v(out_free)
.control
set filetype=binary
run
write noise_period.raw v(out_free)
.endc"""


def kick_times(period):
    start = (WARMUP_CYCLES + 0.5) * period
    spacing = (KICK_SPACING + 1 / KICKS) * period
    return start + spacing * np.arange(KICKS), spacing


# copies in the kick run: the kicked node and the kick's size in KICK_CHARGE
COPIES = {"ref": None, "out": ("out", 1.0), "tap": ("tap", 1.0), "mid": ("mid", 1.0), "double": ("out", 2.0)}


def isf_deck(vdd, band, vtune, vmid, period):
    times, spacing = kick_times(period)
    step = period / STEPS_PER_CYCLE
    lines = [ring_supplies(vdd, band, vtune, vmid)]
    saved = ["v(ctop_ref)", "v(cbot_ref)"]
    for copy, kick in COPIES.items():
        lines.append(loaded_ring(copy))
        if kick:
            node, scale = kick
            lines.append(kick_source(copy, node_name(copy, node), times, scale * KICK_CHARGE))
        saved += [node_vector(copy, node) for node in NODES]
    names = " ".join(saved)
    lines.append(f""".tran {step:.4g} {times[-1] + spacing:.6e} 0 {step:.4g}
.save {names}
.control
set filetype=binary
run
write noise_isf.raw {names}
.endc""")
    return "\n".join(lines), times


def ring_noise_deck(vdd, band, vtune, points):
    """The ring alone with its stage nodes held at each bias point in turn; each held node's current is read."""
    lines = [f"vdd vdd 0 {vdd:g}", f"vtune vtune 0 {vtune:.5f} ac 1", band_sources(band, vdd),
             "xring vtune band0 band1 band2 band3 out tap vdd 0 ring"]
    for node in NODES:
        target = "xring.mid" if node == "mid" else node
        lines += [f"vhold_{node} held_{node} 0 {points[node][0]:.6f}",
                  f"vsense_{node} held_{node} {target} 0",
                  f"hsense_{node} sense_{node} 0 vsense_{node} 1"]
    # .noise needs the sparse solver, since klu gives wrong results or none
    lines += [".options sparse", ".control", "set filetype=binary"]
    for index in range(len(points["phase"])):
        lines += [f"alter vhold_{node} dc = {points[node][index]:.6f}" for node in NODES]
        for node in NODES:
            lines += [f"noise v(sense_{node}) vtune dec 5 {FIT_BAND[0]:g} {FIT_BAND[1]:g} 1", "setplot previous",
                      f"write noise_ring_{index}_{node}.raw all", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def sspd_stage(vdd, code):
    """The sampling detector on the real bias block, with the sub-sampling pumps enabled."""
    bits = "\n".join(f"vcode{bit} pcode{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(3))
    return f"""vdd vdd 0 {vdd:g} ac 1
iref vdd iref 10u
xbias iref ibias_ss ibias_hp vmid vdd 0 bias
chelper ibias_hp 0 10f
{bits}
ven ss_en 0 {vdd:g}
vhelper hlp_act 0 0
xsspd ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias_ss vdd 0 sspd"""


def pulse_deck(vdd, vctrl, code):
    """One reference edge through kit inverters, for vmid, the pulse width and the sampler's charge sharing.

    The run lasts 20 ns: the drawn block's pulse starts 3.5 to 4.8 ns after the edge and lasts about 5 ns, so at ss
    it had not ended within the 12 ns that the schematic's needed (clean-clone CI of 2026-12-23, 16:06 UTC)."""
    saved = "v(vmid) v(xsspd.pulse) v(xsspd.trk) v(xsspd.ctop) v(xsspd.cbot) v(xsspd.samp) v(xsspd.dum)"
    return f"""{sspd_stage(vdd, code)}
vref_in ref_in 0 pwl(0 0 2n 0 2.1n {vdd:g})
xref1 ref_mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 ref_mid ref_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref3 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cref ref 0 10f
vtap tap 0 {vdd:g}
vctrl vctrl 0 {vctrl:.5f}
vx x 0 {vctrl:.5f}
.tran 10p 20n 0 10p
.save {saved}
.control
set filetype=binary
run
write noise_pulse.raw {saved}
.endc"""


def sampler_deck(vdd, vctrl, code):
    """Tracking, with the tap high as it is just after the rising edge that the loop locks to."""
    return f"""{sspd_stage(vdd, code)}
vref ref 0 0
vtap tap 0 {vdd:g}
vctrl vctrl 0 {vctrl:.5f}
vx x 0 {vctrl:.5f}
.options sparse
.control
set filetype=binary
noise v(xsspd.ctop, xsspd.cbot) vdd dec 10 {SAMPLER_BAND[0]:g} {SAMPLER_BAND[1]:g} 1
setplot previous
write noise_sampler_track.raw all
destroy all
noise v(xsspd.samp, xsspd.dum) vdd dec 10 {SAMPLER_BAND[0]:g} {SAMPLER_BAND[1]:g} 1
setplot previous
write noise_sampler_reset.raw all
.endc"""


def pump_deck(vdd, vctrl, vmid, code):
    """The pulse held on and the held difference at zero, as at lock; vctrl and x held and their currents read."""
    return f"""{sspd_stage(vdd, code)}
vref ref 0 {vdd:g}
vtap tap 0 {vdd:g}
* the timer has run out at dc, so the pulse is forced on; the held gates would float
vpulse xsspd.pulse 0 {vdd:g}
vpulseb xsspd.pulseb 0 0
vsamp xsspd.samp 0 {vmid:.5f}
vdum xsspd.dum 0 {vmid:.5f}
vhold_vctrl held_vctrl 0 {vctrl:.5f}
vsense_vctrl held_vctrl vctrl 0
hsense_vctrl sense_vctrl 0 vsense_vctrl 1
vhold_x held_x 0 {vctrl:.5f}
vsense_x held_x x 0
hsense_x sense_x 0 vsense_x 1
.options sparse
.control
set filetype=binary
noise v(sense_vctrl) vdd dec 5 {FIT_BAND[0]:g} {FIT_BAND[1]:g} 1
setplot previous
write noise_pump_cp1.raw all
destroy all
noise v(sense_x) vdd dec 5 {FIT_BAND[0]:g} {FIT_BAND[1]:g} 1
setplot previous
write noise_pump_cp2.raw all
.endc"""


# impulse sensitivity

def crossings(wave, name, level, rising):
    try:
        return timing.crossings(wave["time"], wave[name], level, rising)
    except KeyError:
        raise Failed(f"the run saved no {name}") from None


def whole_edges(edges, period):
    """Crossings less those within half a period of the one kept before: a kick on a slow edge near the
    threshold can cross it three times, and only the first crossing is the edge."""
    kept = []
    for edge in edges:
        if not kept or edge - kept[-1] > period / 2:
            kept.append(edge)
    return np.asarray(kept)


def timing_offsets(wave, copy, level, period):
    """Edge times of a kicked copy and their offsets from the unkicked one, every node and both directions."""
    rows = []
    for node in NODES:
        for rising in (True, False):
            reference = whole_edges(crossings(wave, node_vector("ref", node), level, rising), period)
            kicked = whole_edges(crossings(wave, node_vector(copy, node), level, rising), period)
            if abs(reference.size - kicked.size) > 1 or min(reference.size, kicked.size) < 10:
                raise Failed(f"copy {copy}: {kicked.size} {node} edges against {reference.size} unkicked; the copies do not run alike")
            # each kicked edge against the nearest unkicked one, so that an edge more at either end pairs nothing
            nearest = np.clip(np.searchsorted(reference, kicked), 1, reference.size - 1)
            nearest = np.where(np.abs(reference[nearest - 1] - kicked) < np.abs(reference[nearest] - kicked), nearest - 1, nearest)
            offset = kicked - reference[nearest]
            paired = np.abs(offset) < period / 2
            if paired.sum() < kicked.size - 1 or np.any(np.abs(offset[paired]) > period / 4):
                raise Failed(f"copy {copy}: a {node} edge moved by more than a quarter period, so the kicks are not small")
            rows.append(np.column_stack([kicked[paired], offset[paired]]))
    table = np.vstack(rows)
    return table[np.argsort(table[:, 0])]


def kick_shifts(offsets, times, period, stop):
    """Timing shift of each kick: the mean offset of the settled edges after it less that of the edges before it."""
    settle = SETTLE_CYCLES * period
    shifts = []
    for index, time in enumerate(times):
        start = times[index - 1] + settle if index else time - (times[1] - times[0]) + settle
        end = times[index + 1] - KICK_WIDTH if index + 1 < len(times) else stop
        before = offsets[(offsets[:, 0] >= start) & (offsets[:, 0] < time - KICK_WIDTH), 1]
        after = offsets[(offsets[:, 0] >= time + settle) & (offsets[:, 0] < end), 1]
        if before.size < 3 or after.size < 3:
            raise Failed(f"kick {index} at {time * 1e9:.3f} ns has {before.size} edges before it and {after.size} after")
        shifts.append(after.mean() - before.mean())
    return np.array(shifts)


def kick_phases(wave, copy, times, level, period):
    """Phase of each kick in its cycle, from the copy's own rising crossing of out before it."""
    edges = crossings(wave, node_vector(copy, "out"), level, True)
    phases = []
    for time in times:
        earlier = edges[edges <= time]
        if earlier.size == 0:
            raise Failed(f"copy {copy} has no rising out edge before the kick at {time * 1e9:.3f} ns")
        phases.append(((time - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def interpolate_periodic(phases, values, at):
    order = np.argsort(phases)
    phases, values = np.asarray(phases, float)[order], np.asarray(values, float)[order]
    return np.interp(np.asarray(at) % 1.0, np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


def bias_points(wave, level, count):
    """Stage voltages of the unkicked copy at evenly spaced phases of its last whole cycle."""
    edges = crossings(wave, node_vector("ref", "out"), level, True)
    if edges.size < WARMUP_CYCLES:
        raise Failed(f"the unkicked ring gave {edges.size} rising edges, too few to take a cycle from")
    start, end = edges[-2], edges[-1]
    phases = np.arange(count) / count
    points = {"phase": phases.tolist()}
    for node in NODES:
        points[node] = np.interp(start + phases * (end - start), wave["time"], wave[node_vector("ref", node)]).tolist()
    return points


def tracked_triangle(wave, period):
    """Slopes (V/s) of the tracked difference where it falls and rises through zero, and its mean and peak.

    The loop locks where it falls, after the tap's rising edge. The triangle's level settles over about ten
    cycles, so the first SLOPE_START_CYCLES are left out.
    """
    time, difference = wave["time"], wave["v(ctop_ref)"] - wave["v(cbot_ref)"]
    settled = time >= SLOPE_START_CYCLES * period
    found = {}
    for name, rising in (("falling", False), ("rising", True)):
        slopes = []
        for edge in timing.crossings(time[settled], difference[settled], 0.0, rising):
            window = np.abs(time - edge) <= 40e-12
            if window.sum() < 5:
                raise Failed(f"too few time points round the sampler's zero crossing at {edge * 1e9:.3f} ns")
            slopes.append(abs(np.polyfit(time[window] - edge, difference[window], 2)[1]))
        if len(slopes) < 3:
            raise Failed(f"the tracked sampler difference has {len(slopes)} {name} zero crossings, so its triangle does not reach vmid")
        found[name] = float(np.median(slopes))
    span = time[settled][-1] - time[settled][0]
    found["mean"] = float(np.trapezoid(difference[settled], time[settled]) / span)
    found["peak"] = float(difference[settled].max())
    return found


# device noise

def device_densities(wave, strip=""):
    """Total and flicker densities (A^2/Hz or V^2/Hz) of each device in a .noise plot, by instance name.

    ngspice names a transistor's generators 'onoise.m.PATH.MODEL.1overf' and a resistor's
    'onoise_r.PATH.rbody_1overf'. The kit's resistors have a body and a head part, which are added.
    """
    if "frequency" not in wave or "onoise_spectrum" not in wave:
        raise Failed("a .noise plot lacks frequency or onoise_spectrum")
    found = {}
    for name, values in wave.items():
        if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
            continue
        path = name[len("onoise."):].split(".", 1)[-1]
        if name.startswith("onoise."):
            if path.rsplit(".", 1)[-1] in GENERATORS:
                continue
            flicker = wave.get(name + ".1overf")
        else:
            if path.endswith(("_1overf", "_thermal")):
                continue
            flicker = wave.get(name + "_1overf")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise Failed(f"{name} holds a noise density that is negative or not a number")
        device = path.rsplit(".", 1)[0].removeprefix(strip)
        flicker = np.zeros_like(values) if flicker is None else flicker
        total, part = found.get(device, (0, 0))
        found[device] = (total + values ** 2, part + flicker ** 2)
    total = sum(density for density, _ in found.values())
    if not found or not np.allclose(total, wave["onoise_spectrum"] ** 2, rtol=0.02, atol=0):
        raise Failed("the devices' noise does not add up to the output noise of the .noise plot")
    return found


def fit_density(frequency, total, flicker):
    """A, its exponent and B of A / f**exponent + B, with A the density at 1 Hz.

    The kit's nfet flicker falls as about f**-1.2 and its pfet flicker as 1/f, so the exponent is fitted: a
    straight line in log-log through the flicker generators over FLICKER_BAND. B is fitted to the rest over
    FIT_BAND in relative terms.
    """
    frequency, total, flicker = (np.asarray(values, float) for values in (frequency, total, flicker))
    found = {"flicker": 0.0, "exponent": 1.0, "white": 0.0}
    low = (frequency >= FLICKER_BAND[0] * 0.99) & (frequency <= FLICKER_BAND[1] * 1.01) & (flicker > 0)
    if low.sum() >= 3:
        slope, intercept = np.polyfit(np.log(frequency[low]), np.log(flicker[low]), 1)
        found["flicker"], found["exponent"] = float(np.exp(intercept)), float(-slope)
    white = np.clip(total - flicker, 0, None)[(frequency >= FIT_BAND[0] * 0.99) & (frequency <= FIT_BAND[1] * 1.01)]
    if np.any(white > 0):
        inverse = 1 / np.maximum(white, 1e-6 * white.max())
        found["white"] = float(np.sum(inverse) / np.sum(inverse ** 2))
    return found


def read_raw(folder, name):
    path = folder / name
    if not path.is_file():
        raise Failed(f"ngspice wrote no {name}")
    return raw.read(path)


def ring_sources(folder, count):
    """Fitted noise of every ring device at every bias point into each held node, as (points, nodes) lists."""
    devices = {}
    for index in range(count):
        for column, node in enumerate(NODES):
            wave = read_raw(folder, f"noise_ring_{index}_{node}.raw")
            for device, (total, flicker) in device_densities(wave, "xring.").items():
                if device.rsplit(".", 1)[-1] not in RING_GROUPS:
                    raise Failed(f"ring device {device} belongs to no noise group")
                entry = devices.setdefault(device, {key: np.zeros((count, len(NODES))) for key in FIT_KEYS})
                for key, value in fit_density(wave["frequency"], total, flicker).items():
                    entry[key][index, column] = value
    return {device: {"group": RING_GROUPS[device.rsplit(".", 1)[-1]], **{key: entry[key].tolist() for key in FIT_KEYS}}
            for device, entry in devices.items()}


def grouped_density(wave, groups):
    """Density of a .noise output by group, where groups maps an instance prefix to the group's name."""
    found = {}
    for device, (total, _) in device_densities(wave).items():
        group = next((name for prefix, name in groups.items() if device.startswith(prefix)), None)
        if group is None:
            raise Failed(f"device {device} belongs to no noise group")
        found[group] = found.get(group, 0) + total
    return found


def pulse_figures(wave, vdd):
    """vmid, the pump pulse's width, and the share of the held difference that reaches the pair's gates."""
    level = vdd / 2
    time = wave["time"]
    rise = crossings(wave, "v(xsspd.pulse)", level, True)
    fall = crossings(wave, "v(xsspd.pulse)", level, False)
    hold = crossings(wave, "v(xsspd.trk)", level, False)
    if rise.size != 1 or fall.size != 1 or hold.size != 1 or fall[0] <= rise[0]:
        raise Failed(f"the pulse run gave {rise.size} pulse rises, {fall.size} falls and {hold.size} holds, not one each")
    held = np.interp(hold[0], time, wave["v(xsspd.ctop)"] - wave["v(xsspd.cbot)"])
    shared = np.interp(rise[0] - 0.1e-9, time, wave["v(xsspd.samp)"] - wave["v(xsspd.dum)"])
    if abs(held) < 0.1 or not 0.2 < shared / held < 1:
        raise Failed(f"the sampler held {held:.3f} V and passed {shared:.3f} V to the pair, which is no charge sharing")
    return float(wave["v(vmid)"][0]), float(fall[0] - rise[0]), float(shared / held)


def pump_source(folder, name):
    wave = read_raw(folder, name)
    densities = device_densities(wave)
    total = sum(density for density, _ in densities.values())
    flicker = sum(part for _, part in densities.values())
    return fit_density(wave["frequency"], total, flicker)


# runs

def ring_period(runner, band, vtune, name="noise_period"):
    """Period of the loaded ring at (band, vtune), from 30 ns after its start."""
    runner.simulate(name, period_deck(runner.vdd, band, vtune, 30e-9, 10e-12))
    wave = read_raw(runner.folder, "noise_period.raw")
    edges = crossings(wave, "v(out_free)", runner.vdd / 2, True)
    if edges.size < 8:
        raise Failed(f"band {band}, vtune {vtune:.3f} V: the ring gave {edges.size} rising edges in 30 ns")
    return timing.period(edges[4:])


def measure(runner, band, vtune, code=3):
    """Everything the jitter estimate needs from the ring at (band, vtune) and the sampling detector at lock."""
    vdd = runner.vdd
    level = vdd / 2
    names = []

    def run(name, body):
        names.append(name)
        runner.simulate(name, body)

    # sampler at lock
    run("noise_pulse", pulse_deck(vdd, vtune, code))
    vmid, width, sharing = pulse_figures(read_raw(runner.folder, "noise_pulse.raw"), vdd)
    run("noise_sampler", sampler_deck(vdd, vtune, code))
    track = read_raw(runner.folder, "noise_sampler_track.raw")
    reset = read_raw(runner.folder, "noise_sampler_reset.raw")
    run("noise_pumps", pump_deck(vdd, vtune, vmid, code))
    pumps = {"pulse_s": width, "duty": width * REFERENCE_HZ,
             "cp1": pump_source(runner.folder, "noise_pump_cp1.raw"), "cp2": pump_source(runner.folder, "noise_pump_cp2.raw")}

    # kicks
    period = ring_period(runner, band, vtune)
    names.append("noise_period")
    deck, times = isf_deck(vdd, band, vtune, vmid, period)
    run("noise_isf", deck)
    wave = read_raw(runner.folder, "noise_isf.raw")
    stop = float(wave["time"][-1])
    isf = {}
    for copy, (node, scale) in ((copy, kick) for copy, kick in COPIES.items() if kick):
        shifts = kick_shifts(timing_offsets(wave, copy, level, period), times, period, stop)
        isf[copy] = {"phase": kick_phases(wave, copy, times, level, period).tolist(),
                     "s_per_c": (shifts / (scale * KICK_CHARGE)).tolist()}
    double = isf.pop("double")
    single = np.array(isf["out"]["s_per_c"])
    doubled = interpolate_periodic(double["phase"], double["s_per_c"], isf["out"]["phase"])
    linearity = {"node": "out", "charges_c": [KICK_CHARGE, 2 * KICK_CHARGE],
                 "ratio": float(doubled @ single / (single @ single)),
                 "rms_difference": float(np.sqrt(np.mean((doubled - single) ** 2) / np.mean(single ** 2)))}
    if abs(linearity["ratio"] - 1) > LINEARITY or linearity["rms_difference"] > 2 * LINEARITY:
        raise Failed(f"kicks of {KICK_CHARGE * 1e15:g} and {2 * KICK_CHARGE * 1e15:g} fC disagree (ratio "
                     f"{linearity['ratio']:.3f}, rms difference {linearity['rms_difference']:.3f}), so the ISF is not linear")
    points = bias_points(wave, level, BIAS_POINTS)
    triangle = tracked_triangle(wave, period)

    # device noise at the bias points
    run("noise_ring", ring_noise_deck(vdd, band, vtune, points))
    ring = ring_sources(runner.folder, BIAS_POINTS)

    sampler = {
        "slope_v_per_s": triangle["falling"], "rising_slope_v_per_s": triangle["rising"],
        "triangle_mean_v": triangle["mean"], "triangle_peak_v": triangle["peak"],
        "vmid_v": vmid, "sharing": sharing,
        "frequency_hz": track["frequency"].tolist(),
        "track_v2_per_hz": {group: density.tolist() for group, density in grouped_density(track, SAMPLER_GROUPS).items()},
        "reset_v2_per_hz": {group: density.tolist() for group, density in grouped_density(reset, SAMPLER_GROUPS).items()},
    }
    sampler["capacitance_f"] = sampler_variance({"sampler": sampler}, runner.temperature + 273.15)[1]
    return {
        "note": ESTIMATE,
        "corner": runner.corner, "temperature_c": runner.temperature, "vdd": vdd,
        "band": band, "vtune": vtune, "code": code, "period_s": period,
        "isf": isf, "linearity": linearity, "bias_points": points, "ring": ring,
        "sampler": sampler, "pumps": pumps,
        "cpu_s": {name: runner.cpu[name] for name in names},
    }


# phase noise and jitter

def ring_timing(isf, flicker, exponent, white, frequency):
    """One-sided timing PSD (s^2/Hz) of the free-running ring from one source.

    isf (s/C) and the source's fitted density into each held node are (bias points, nodes) arrays over one
    cycle. A device's current into the held nodes is taken as one source, so its parts add coherently. The
    white part is the cycle average of the squared sum. The flicker part is the square of the cycle average
    of ISF times amplitude, which a symmetric waveform cancels.
    """
    isf = np.asarray(isf, float)[..., None]
    frequency = np.asarray(frequency, float)
    white_rate = np.mean(np.sum(isf * np.sqrt(np.asarray(white, float))[..., None], axis=1) ** 2, axis=0)
    amplitude = np.sqrt(np.asarray(flicker, float))[..., None] * frequency ** (-np.asarray(exponent, float)[..., None] / 2)
    flicker_rate = np.mean(np.sum(isf * amplitude, axis=1), axis=0) ** 2
    return (white_rate + flicker_rate) / (2 * np.pi * frequency) ** 2


def dbc_per_hz(timing_density, carrier_hz):
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.maximum(np.asarray(timing_density, float), 1e-300) / 2)


def aliased(frequency, density, at, rate):
    """One-sided density below rate / 2 of a sequence sampled at rate, from a one-sided density over frequency."""
    frequency, density, at = (np.asarray(values, float) for values in (frequency, density, at))
    floor = density[density > 0].min() * 1e-12 if np.any(density > 0) else 1e-300

    def value(where):
        inside = (where >= frequency[0]) & (where <= frequency[-1])
        found = np.zeros_like(where)
        found[inside] = np.exp(np.interp(np.log(where[inside]), np.log(frequency), np.log(density + floor)))
        return found

    images = np.arange(1, int(frequency[-1] / rate) + 1)[:, None] * rate
    return value(at) + value(images - at).sum(axis=0) + value(images + at).sum(axis=0)


def integrated(frequency, density):
    return float(np.trapezoid(density, frequency))


def sampler_variance(data, temperature_k):
    """Variance (V^2) of the held difference from the sampler's own devices, and the capacitance kT/C gives it.

    The pair's gates are reset to vmid while the floating capacitor tracks, and then share its charge, so
    their reset noise is referred back through the measured sharing.
    """
    sampler = data["sampler"]
    frequency = np.asarray(sampler["frequency_hz"], float)
    gain = (1 - sampler["sharing"]) / sampler["sharing"]
    variance = integrated(frequency, np.asarray(sampler["track_v2_per_hz"]["sampler"], float))
    variance += gain ** 2 * integrated(frequency, np.asarray(sampler["reset_v2_per_hz"]["sampler"], float))
    return variance, BOLTZMANN * temperature_k / variance


def sampler_timing(data, frequency):
    """One-sided densities (s^2/Hz) of the sampled timing error below half the reference, by group."""
    sampler = data["sampler"]
    grid = np.asarray(sampler["frequency_hz"], float)
    gain = (1 - sampler["sharing"]) / sampler["sharing"]
    found = {}
    for group, track in sampler["track_v2_per_hz"].items():
        density = np.asarray(track, float) + gain ** 2 * np.asarray(sampler["reset_v2_per_hz"].get(group, 0.0), float)
        found[group] = aliased(grid, density, frequency, REFERENCE_HZ) / sampler["slope_v_per_s"] ** 2
    return found


def ring_psd(data, frequency):
    """Free-running timing PSD of the ring (s^2/Hz) by device group."""
    phases = data["bias_points"]["phase"]
    isf = np.column_stack([interpolate_periodic(data["isf"][node]["phase"], data["isf"][node]["s_per_c"], phases)
                           for node in NODES])
    found = {}
    for entry in data["ring"].values():
        density = ring_timing(isf, entry["flicker"], entry["exponent"], entry["white"], frequency)
        found[entry["group"]] = found.get(entry["group"], 0) + density
    return found


def jitter(data, loop, frequency_hz, temperature_k, points=800):
    """Integrated random jitter of the locked output and its split by source, with the curves for a plot.

    frequency_hz is the locked carrier. The loop high-passes the ring's noise and that of the pumps and
    resistors, which reach the ring through the filter. The sampler's noise enters like reference noise, and
    the loop passes it. The reference clock's own noise is not part of the estimate.
    """
    checked(data)
    if not (np.isfinite(frequency_hz) and frequency_hz > 0 and np.isfinite(temperature_k) and temperature_k > 0):
        raise BadData(f"carrier {frequency_hz} Hz and temperature {temperature_k} K are not both positive")
    frequency = np.geomspace(*BAND_HZ, points)
    s = 2j * np.pi * frequency
    passed, rejected = loop.closed_loop(frequency)
    high = np.abs(rejected) ** 2
    low = np.abs(passed) ** 2
    to_timing = (loop.kvco_over_f / (2 * np.pi * frequency)) ** 2
    free = ring_psd(data, frequency)
    sources = {f"ring {group}": density * high for group, density in free.items()}

    # the pumps conduct for a share duty of each period: white noise scales with it, flicker with its square
    duty = data["pumps"]["duty"]
    for name, injection in (("CP1", (1.0, 0.0, 0.0)), ("CP2", (0.0, 1.0, 0.0))):
        pump = data["pumps"][name.lower()]
        current = duty * pump["white"] + duty ** 2 * pump["flicker"] / frequency ** pump["exponent"]
        sources[f"pump {name}"] = current * np.abs(loop.filter.response(s, injection)) ** 2 * to_timing * high

    for name, density in loop.filter.resistor_noise(s, temperature_k).items():
        sources[f"filter {name}"] = density * to_timing * high

    for group, density in sampler_timing(data, frequency).items():
        sources[SOURCE_NAMES.get(group, group)] = density * low

    total = sum(sources.values())
    variance = {name: integrated(frequency, density) for name, density in sources.items()}
    whole = integrated(frequency, total)
    ring_free = sum(free.values())
    held, capacitance = sampler_variance(data, temperature_k)
    return {
        "note": ESTIMATE,
        **{key: data[key] for key in ("corner", "band", "vtune") if key in data},
        "jitter_ps": float(np.sqrt(whole) * 1e12),
        "jitter_ps_by_source": {name: float(np.sqrt(value) * 1e12) for name, value in variance.items()},
        "share_pct": {name: float(100 * value / whole) for name, value in variance.items()},
        "ring_free_dbc_hz_1mhz": float(dbc_per_hz(sum(ring_psd(data, np.array([1e6])).values())[0], frequency_hz)),
        "sampler_capacitance_f": capacitance,
        "sampler_sigma_ps": float(np.sqrt(held) / data["sampler"]["slope_v_per_s"] * 1e12),
        "carrier_hz": float(frequency_hz),
        "frequency_hz": frequency.tolist(),
        "dbc_hz": {name: dbc_per_hz(density, frequency_hz).tolist() for name, density in sources.items()},
        "total_dbc_hz": dbc_per_hz(total, frequency_hz).tolist(),
        "ring_free_dbc_hz": dbc_per_hz(ring_free, frequency_hz).tolist(),
    }


def checked(data):
    """The data as measure returns it, or BadData naming what is missing or garbled."""
    def need(condition, message):
        if not condition:
            raise BadData(message)

    def array(values, name, shape=None):
        values = np.asarray(values, float)
        need(values.size > 0 and np.all(np.isfinite(values)), f"{name} is empty or holds a value that is not finite")
        need(shape is None or values.shape == shape, f"{name} has shape {values.shape}, not {shape}")
        return values

    need(isinstance(data, dict), "the noise data is not a dict")
    try:
        for node in NODES:
            phase = array(data["isf"][node]["phase"], f"the {node} ISF's phase")
            array(data["isf"][node]["s_per_c"], f"the {node} ISF", phase.shape)
            need(phase.size >= 8 and np.all((phase >= 0) & (phase < 1)), f"the {node} ISF needs 8 or more phases in [0, 1)")
        phases = array(data["bias_points"]["phase"], "the bias points' phases")
        count = phases.size
        need(count >= 8 and np.allclose(phases, np.arange(count) / count), "the bias points are not evenly spaced over a cycle")
        need(len(data["ring"]) > 0, "no ring device has noise data")
        for device, entry in data["ring"].items():
            need(isinstance(entry["group"], str), f"ring device {device} has no group")
            for key in FIT_KEYS:
                values = array(entry[key], f"{device} {key}", (count, len(NODES)))
                need(key == "exponent" or np.all(values >= 0), f"{device} {key} is negative")
        sampler = data["sampler"]
        need(sampler["slope_v_per_s"] > 0 and np.isfinite(sampler["slope_v_per_s"]), "the sampled slope is not positive")
        need(0 < sampler["sharing"] < 1, f"the sampler's charge sharing {sampler['sharing']} is not between 0 and 1")
        grid = array(sampler["frequency_hz"], "the sampler's frequencies")
        need(np.all(np.diff(grid) > 0) and grid[0] <= BAND_HZ[0] and grid[-1] >= 100 * REFERENCE_HZ,
             "the sampler's frequencies must rise and span the band to well above the reference")
        for key in ("track_v2_per_hz", "reset_v2_per_hz"):
            need("sampler" in sampler[key], f"the sampler's {key} has no sampler group")
            for group, density in sampler[key].items():
                need(np.all(array(density, f"the sampler's {key} {group}", grid.shape) >= 0), f"the sampler's {key} {group} is negative")
        need(integrated(grid, np.asarray(sampler["track_v2_per_hz"]["sampler"], float)) > 0, "the sampler has no noise of its own")
        pumps = data["pumps"]
        need(0 < pumps["duty"] < 1, f"the pump duty {pumps['duty']} is not between 0 and 1")
        for name in ("cp1", "cp2"):
            for key in FIT_KEYS:
                value = float(pumps[name][key])
                need(np.isfinite(value) and (key == "exponent" or value >= 0), f"{name} {key} = {value} is not a density")
    except (KeyError, TypeError, ValueError) as error:
        raise BadData(f"the noise data is garbled: {error!r} is missing or not a number") from None
    return data


def plot(results, path):
    """Phase noise of the locked output by source, with the free-running ring for reference."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        frequency = np.asarray(results["frequency_hz"], float)
        curves = {name: np.asarray(values, float) for name, values in results["dbc_hz"].items()}
        total = np.asarray(results["total_dbc_hz"], float)
        free = np.asarray(results["ring_free_dbc_hz"], float)
        title = f"{results['carrier_hz'] / 1e9:.2f} GHz, {results['jitter_ps']:.2f} ps rms from 10 kHz to 20 MHz"
        if "corner" in results:
            title = f"{results['corner']}, band {results['band']}: {title}"
    except (KeyError, TypeError, ValueError) as error:
        raise BadData(f"the jitter results are garbled: {error!r}") from None
    if any(curve.shape != frequency.shape for curve in (*curves.values(), total, free)):
        raise BadData("a phase-noise curve does not match the frequency grid")
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.semilogx(frequency, free, "k:", label="ring, free running")
    ranked = sorted(curves, key=lambda name: -results["jitter_ps_by_source"][name])
    for name in ranked[:8]:
        axes.semilogx(frequency, curves[name], label=f"{name} ({results['jitter_ps_by_source'][name]:.2f} ps)")
    axes.semilogx(frequency, total, "k", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(total.min() - 10, max(total.max(), free.max()) + 5)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    note = "generated by model/noise.py, an estimate from .noise and the ISF, not a periodic noise analysis"
    figure.text(0.01, 0.005, note, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90, metadata={"Software": "model/noise.py", "Description": ESTIMATE})
    plt.close(figure)
