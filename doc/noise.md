Random jitter
=============

The specification's jitter row (`model.jitter_ps`, at most 15 ps rms from 10 kHz to 20 MHz, stretch 12 ps) is judged
on a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so every jitter
and phase-noise figure of `model/noise.py` is an estimate built from simulated sensitivities and device noise. The
jitter of a noiseless transient is never reported as random jitter.

The estimate has two halves. The ring's free-running phase noise comes from its impulse sensitivity function (ISF),
measured with small charge kicks, and from the device noise that `.noise` gives at points of the ring's cycle. The
in-band sources (the sub-sampling pumps, the filter resistors and the sampler) are measured at the lock point and
reach the output through the linear loop of `model/loop.py`.

Ring
----

### Impulse sensitivity

One transient holds five copies of the ring at the band and vtune under test, each loaded as in the loop: the
outbuf into 200 fF, the divider with 10 fF on its output, and the sampling detector's isolation inverter, RC and
tracking sampler, copied from the sspd netlist. The copy's vmid is the bias block's vmid at the corner. One copy is
never kicked. Three copies take 24 kicks of 2 fC on out, tap and mid, and the fifth takes 4 fC on out. A kick is a
4 ps current trapezoid. The kicks are 2 + 1/24 cycles apart, so that they walk once through the cycle, and the run
uses 200 time steps a cycle.

The shift of a kick is the mean offset of the kicked copy's edges from the unkicked copy's over the cycle after the
kick, less the same mean over the cycle before it. Every crossing of vdd/2 on the three stage nodes counts, in both
directions. The offsets settle to within 0.01 ps one cycle after a kick. The kick's phase is read from the kicked
copy's own last rising crossing of out, and the ISF is given in seconds of timing shift per coulomb.

The 4 fC copy checks that the kicks stay linear. `measure` fails when its ISF differs from the 2 fC one by more
than 5 % in scale or 10 % rms.

### Device noise

The ring alone is frozen at 32 evenly spaced points of one cycle of the unkicked copy: voltage sources hold the
three stage nodes at their transient values, and a current-controlled voltage source reads the noise current into
each held node. `.noise` runs from 1 kHz to 1 GHz at every point and node, on the sparse solver, and every device's
flicker and thermal generators are read by name. The flicker part is fitted as A/f^n over 1 kHz to 20 MHz, because
the kit's `nfet_01v8_lvt` flicker falls as about f^-1.2 while the pfet's falls as 1/f. The white part B is fitted
over the whole sweep. The kit's negative thermal noise of a fully-on `nfet_g5v0d10v5` does not arise, since the
design has none, and any negative or non-finite density fails the run.

### Phase noise

A device's currents into the three held nodes are taken as one source. With h the ISF of each node at each bias
point, the timing PSD of the free-running ring is

    S(f) = [ <(sum h sqrt(B))^2> + <sum h sqrt(A f^-n)>^2 ] / (2 pi f)^2

where < > is the average over the cycle, and L(f) is 10 log10((2 pi f0)^2 S(f) / 2). The devices are grouped as
switching pairs, tuned feet, fixed feet, heads (mirrored and fixed), replica and diode, and band switches (with
the off-plate keepers).

In-band sources
---------------

| source | measurement | path to the output |
|---|---|---|
| CP1, CP2 | `.noise` of the sspd on the real bias block with the pulse forced on, the pair's gates held at vmid and vctrl and x held at the lock vtune; the pulse width from a transient of one reference edge | into vctrl (CP1) and out of x (CP2), through the filter to vtune, then (Kvco/f)/(j 2 pi f) and 1/(1+G) |
| R1, R3 | `Filter.resistor_noise` at the corner's temperature | vtune, then (Kvco/f)/(j 2 pi f) and 1/(1+G) |
| sampler kT/C | `.noise` of the held difference while the sampler tracks, and of the pair's gates while they are reset, the latter referred back through the charge sharing measured in the same transient | aliased at 40 MHz, divided by the sampled slope squared, then G/(1+G) |
| vmid | the bias block's share of the same `.noise` | as the sampler |

The pumps carry the pair's current to the filter only during the pulse (about 17 % of the reference period), so
their white density is scaled by the duty and their flicker density by its square. CP1 and CP2 are taken as
uncorrelated. The sampled slope is that of the tracked difference where it falls through zero after the tap's
rising edge, the crossing that the loop locks to, read after the triangle's level has settled.

Left out
--------

- The reference clock's own noise, which lies outside the IP.
- The divider, which is outside the sub-sampling loop once the helper is silent, and the outbuf, whose own noise is
  added after the ring and is small beside it.
- The helper pumps, which are off in lock, and supply noise.
- The frozen bias points are quasi-static, so the dynamic state of the foot, head and bias nodes is not carried
  into `.noise`. A device's injections into the three nodes are added coherently, which moves the replica and diode
  group by up to 5 dB at low offsets and the ring's total by 0.2 dB.
- The loop is the continuous-time approximation, with the sampling's Tref/2 as delay.

Results
-------

The runs below used the development bench `noise_dev` of commit c8bc4be (since removed), which finds vtune for the
target, calls `measure` and then `jitter` with the plan's loop: R1 3.3 kohm, C1 36 pF, C2 1.35 pF, R3 1.1 kohm,
C3 0.33 pF, Kt 190 uA, CP2 at 2/3 of CP1, Kvco/f 0.55 per volt and 4 ns of pump delay, which give 2.14 MHz and 61
degrees. Each was run on 2026-12-20 as
`signoff sim signoff/andsam.toml noise_dev --corner C --out /work/runs/noise/final_C`, and the 0.8 GHz case with
`NOISE_TARGET=0.8e9 NOISE_BAND=7 NOISE_VTUNE=0.936` added. All are on the schematic with estimated wire loads.

| corner | carrier | band | vtune (V) | jitter (ps rms) | ring | pumps | R1 and R3 | sampler and vmid | free ring L(1 MHz) (dBc/Hz) | CPU of `measure` (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0 GHz | 11 | 0.880 | 1.88 | 1.41 | 0.93 | 0.72 | 0.40 | -103.1 | 65 |
| ss | 1.0 GHz | 15 | 0.919 | 2.27 | 1.62 | 0.98 | 0.83 | 0.94 | -102.3 | 56 |
| ff | 1.0 GHz | 3 | 0.968 | 1.56 | 1.13 | 0.85 | 0.64 | 0.23 | -104.8 | 62 |
| tt | 0.8 GHz | 7 | 0.934 | 1.84 | 1.37 | 0.93 | 0.72 | 0.35 | -105.3 | 65 |

The columns after the total are the rms sums of each group's share. The largest single source is the fixed feet's
flicker at tt and ss (0.95 and 0.98 ps) and CP1 at ff (0.74 ps). The free-running ring lands 12 to 15 dB below the
plan's -90 dBc/Hz at 1 MHz. Its flicker and white parts are equal at 1.1 MHz at tt (0.6 MHz at ss, 1.5 MHz at ff). CPU times are from a machine shared with
other runs, and the kick run takes over 90 % of them.

| corner | ISF rms, out (s/C) | ISF mean, out (s/C) | sampled slope (V/ns) | triangle mean, peak against vmid (mV) | vmid (V) | kT/C capacitance (fF) | sampler sigma (ps) | pulse (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 444 | 58 | 0.785 | -112, +49 | 0.8835 | 11.9 | 0.75 | 4.28 |
| ss | 575 | 93 | 0.342 | -76, +21 | 0.8395 | 15.1 | 1.76 | 4.33 |
| ff | 298 | 28 | 1.342 | -142, +101 | 0.9313 | 9.6 | 0.43 | 4.05 |

The tracked triangle at 1.0 GHz sits 76 to 142 mV below vmid, so the loop locks near its peak, where the slope is
lower than at its mean and falls from 1.34 V/ns at ff to 0.34 V/ns at ss. The pump gain follows this slope, so a
loop whose Kt is scaled by the slope relative to tt has 1.0 MHz at ss, and `jitter` on the same ss data then gives
3.5 ps. The kicks agreed with the doubled kicks to within 0.3 % in scale and 1.1 % rms at every corner.

![phase noise by source at ss](noise_ss.png)

Use
---

`measure(runner, band, vtune, code=3)` runs the decks through a command bench's runner and returns the ISF, the
fitted device noise at every bias point, the bias points, the sampler's slope, charge sharing and noise, and the
pumps' densities and duty, as a dict that `json` can write. `jitter(data, loop, frequency_hz, temperature_k)` takes
that dict, a `model.loop.Loop` and the locked carrier, and returns `jitter_ps`, `jitter_ps_by_source`, the shares
and the curves that `plot(results, path)` draws. Each fails with a message naming the missing or garbled item.
