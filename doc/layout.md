# Sampling detector layout

The drawn block is in main's tree: `make layout` draws it, `signoff/andsam.toml` simulates its reduced netlist in
every bench that holds the sspd, and `.ci/run` runs `signoff/sspd.toml`, which keeps Magic's own netlist, beside
it. It was put into main twice before and taken out twice, at commits d51dbd1 and f233c96 and at commits 99a34fd and
0419830, because the clean-clone CI ran too long on this machine; the third time, commit 1f024cf, came with the
cuts to CI's work of Attempts, ci_time (attempt 4). Runs below that name another tree were made on it (`git checkout
8c1ef7e` holds the earlier whole set, the side line `sspd-in-loop` the first).

The clean-clone CI of commit 8c1ef7e (2026-12-23, started 09:44 UTC, console output and the report's values in
`doc/runs/ci-2026-12-23-0944-drawn*`) simulated the reduced netlist in every bench of `signoff/andsam.toml` and
ran `signoff/sspd.toml` beside it. It took 7,409 s, 123 minutes, past CI's limit of 120, on a machine that also
carried two other runs for most of that time. The block benches took the first 42 minutes, the whole loops
(2,178 to 2,368 CPU-seconds of transient each) most of the next hour, and the faults 12 minutes. The block's own
configuration passed (SIGNOFF PASS: DRC, LVS, the extraction and its three rows). The loop's configuration ended
SIGNOFF FAIL, because the model bench stopped at every corner on a noise deck that instantiated the schematic's
`sspd_track`, which the flat extracted netlist does not hold (mended since in `model/noise.py`), and with it the
filter fault, whose row could not be read. The whole-loop figures with the drawn block:

| figure (whole loop, drawn sspd reduced) | tt | ss | ff | limit |
|---|---|---|---|---|
| locked frequency error (ppm) | 0.20 | 0.46 | 0.42 | within 100 |
| phase drift before the step (ps/us) | 0.199 | 0.397 | 0.419 | within 0.2 (own) |
| helper pulses before and after hand-off | 8, 0 | 7, 0 | 10, 0 | at least 1, then 0 |
| model against transistors on the 10 ps step (%) | 3.44 | 4.51 | 5.70 | at most 20 |
| reference spur at 40 MHz (dBc) | | -48.03 | | at most -32 at ss |
| supply power (mW) | 5.76 | | | at most 14 at tt |
| lagging start at N = 20: error (ppm), drift (ps/us), pulses | 1.77, -1.862, 8 and 0 | | | |
| C1 multiplication, nominal sample | 3.037 to 3.080 | 2.999 to 3.084 | 3.087 to 3.099 | 2.55 to 3.45 |

Mismatch sample 13 of the pump bench at ss again had no CP1 zero over a ring period (Attempts, c1_mult at ss).

What the earlier, stopped CI of commit d8e785b (2026-12-23, started 04:29 UTC) measured with the drawn block in every bench, read from its run folders:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| `signoff run signoff/sspd.toml -j 2` (DRC, LVS, extraction, rows) | SIGNOFF PASS | | | |
| C1 multiplication, nominal sample, lowest to highest | 3.037 to 3.080 | 2.999 to 3.084 | 3.087 to 3.099 | 2.55 to 3.45 |
| C1 multiplication, 20 samples, highest sample | 3.150 | 3.250 (19 samples; sample 13 has no lock point) | 3.146 | |
| sub-sampling bandwidth, every lock point (MHz) | 1.59 to 2.56 | 1.34 to 1.87 | 1.95 to 2.89 | 1 to 4 |
| sub-sampling phase margin (degrees) | 57.8 to 68.1 | 61.6 to 70.2 | 55.6 to 65.5 | at least 45 |
| helper phase margin (degrees) | 61.3 to 64.0 | 65.5 to 66.3 | 54.4 to 59.6 | at least 45 |
| cold-start lock time (us) | 13.0 | 13.0 to 14.6 | 11.4 to 13.0 | at most 20 |
| hand-off failures of 256 starts, each N | 0 | 0 | 0 | 0 |
| search margin (%) | 12.8 to 13.4 | 12.7 to 13.0 | 7.9 to 14.5 | at least 4 |
| hand-off share (own row) | 0.72 to 0.77 | 0.94 to 1.12 | 0.66 to 0.68 | at most 0.5 |
| model's settling of the loop bench's start (cycles) | 123 | 142 | 101 | |

The hand-off sweep at ss, which failed 7 and 15 of 256 starts on the side line, passes with the helper's near
units. The multiplication at ss fails on its mismatch sample 13 (Attempts, c1_mult at ss).

The sampling detector `sspd` is the one drawn block. `layout/sspd.tcl` draws it in Magic from the kit's device
generators (`magic::gencell` on the `sky130::sky130_fd_pr__*` procedures), places every device and wires every net
by explicit coordinates, and writes `build/layout/sspd.gds` and `sspd.mag`. `make layout` runs the script, extracts
Magic's netlist with `signoff extract signoff/sspd.toml sspd` and writes the two netlists that the loop's benches can
read (section Netlists), in about 7 s. Nothing drawn or extracted is committed. `layout/plot.py` draws
`doc/sspd_layout.png` from the GDS with KLayout's Python module
(`$PYTHON_EXE layout/plot.py build/layout/sspd.gds doc/sspd_layout.png`).

![sspd layout](sspd_layout.png)

## Floorplan

The block is 163.0 x 81.5 um. The pump units form one row along the bottom, the other parts sit above a routing
channel, and the clamp sits at the right end of the row.

| cell | contents | size (um) |
|---|---|---|
| `sspd_unit` | one pump unit: tail cells, pair, loads, steering switches; placed five times, abutted | 20.6 x 30.8 |
| `sspd_pump_end` | dummy pair and tail, every terminal on vss, at both ends of the row | 7.0 x 30.8 |
| `sspd_clamp` | the unity-gain clamp amplifier | 35.2 x 33.7 |
| `sspd_hold` | the 14 pF hold on `dump`: four 16 um MIM squares over twelve 10/10 MOS capacitors | 44.1 x 36.6 |
| `sspd_timing` | the sampler's clocks, the pulse timer, its nand3 and the two equal pulse drivers, as one row of gates | 44.0 x 11.9 |
| `sspd_sampler` | isolation inverter, triangle RC, the floating sampling capacitor, the track, transfer and reset switches | 32.0 x 34.3 |
| `sspd_bias` | input diode, pump-code switches, the replica tail and load that set `pbias` | 40.0 x 31.2 |

The row reads end, CP1, CP2, CP1, CP2, CP1, end, so that CP1's three units and CP2's two share one centroid and
a gradient along the row moves both pumps alike. Every net that all units share (`dump`, `pulse`, `pulseb`, `nbase`,
`nbit0` to `nbit2`, `pbias` and the rails) is a metal2 bus that abutment joins. Each unit brings `ga`, `gb` and its
output up to pads on its top edge, and the channel above the row joins them: metal4 lines for `samp`, `dum`,
`vctrl` and `x`, each between vss shields, and metal3 drops from the pads. A CP1 unit takes `dum` on `ga` and `samp`
on `gb`, a CP2 unit the other way round. `vctrl` and `x` leave the block on the left edge on their shielded lines,
and `vctrl` also reaches the clamp's input from above.

Inside each part, wiring uses li, metal1 and metal2; metal3 and metal4 belong to the top level, except over the MIM
capacitors. The ports other than `vctrl`, `x`, `ibias`, `vdd` and `vss` leave on metal3 at the top edge, with `tap`
and `ref` at the top, far from the sampled nodes.

## Rules kept in the drawing

- Every finger has the width of its schematic device. LVS compares total width only, but the kit's models are
  binned by finger width, and a drawn w=4 load against the replica's w=8 moved the clamp 47 mV (Design failures,
  section sspd layout).
- Matched pairs (the pump pair, its loads, the clamp's four pairs, the sampler's switches and capacitors) use one
  generated cell each, side by side in the same orientation. The sampler is mirrored about its vertical axis, and
  its floating capacitor is two MIMs cross-connected so that each plate sees one top and one bottom plate.
- `pulse` and `pulseb` couple equally onto each unit's output node, so that their edges' kicks cancel.

## Checks

`signoff run signoff/sspd.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic's extraction
against `spice/sspd.spice` in netgen), the capacitance extraction and the pump bench on Magic's own netlist at tt,
ss and ff. `signoff/andsam.toml` gives `sspd` its layout and names the reduced netlist as its extracted view, so
every bench of the loop simulates the drawn block. The loop bench loads the ring's tap with a whole `sspd` instance
held in tracking, because a flat extracted netlist carries Magic's device names and its input stage can't be
copied out of it.

`signoff run signoff/sspd.toml -j 2 --out build/sspd-run2` on this tree (2026-12-23, started 03:46 UTC, 9.5
minutes) ended SIGNOFF PASS: DRC, LVS, the extraction, the lock and both rows passed. An earlier run of the same
tree (02:54 UTC) passed the same checks and failed only the lock, on a copy of the locked limits that had fallen
behind the shared lock, which was then copied in again.

| figure (Magic's netlist, nominal) | tt | ss | ff | limit |
|---|---|---|---|---|
| C1 multiplication, lowest | 3.057 | 3.022 | 3.071 | at least 2.55 |
| C1 multiplication, highest | 3.098 | 3.099 | 3.109 | at most 3.45 |
| drawn area | 13,294 um² | | | |

## Netlists

| netlist | written by | transistors | capacitors | capacitance (fF) | simulated by |
|---|---|---|---|---|---|
| `build/extracted/sspd.spice` | `signoff extract` (Magic) | 256 | 533 | 1,371 | `signoff/sspd.toml` |
| `build/layout/sspd_merged.spice` | `layout/merge_parallel.py` | 152 | 533 | 1,371 | the reduction's check below |
| `build/layout/sspd_reduced.spice` | `layout/reduce.py` | 152 | 360 | 1,653 | `signoff/andsam.toml` |

`layout/merge_parallel.py` joins fingers of one kind and size on the same gate, bulk and diffusion pair into one
device with m = mult = N, sums the junction areas on each node and drops the four shorted dummies. The kit's
mismatch reads `mult`, so a merged device takes one draw with the spread of N parallel fingers, and the pump
bench's printed charges are the same as with Magic's fingers.

`layout/reduce.py` then folds every coupling to a quiet node into ground capacitance: `vdd`, `vss`, `dump` (which
carries the shields), the bias lines `ibias`, `pbias`, `pbc` and the code lines `nbit0` to `nbit2` and `pcode*`. A
folded coupling becomes a capacitor to `vss` on each of its two nodes, so every node keeps its total capacitance
and the sum over the netlist grows by the folded couplings' own. Couplings on the nodes that set the detector's
gain, balance point, pump offset and spur stay as extracted, whatever the other node is: `samp`, `dum`, `ctop`,
`cbot`, `vmid`, `vmidq`, `pulse`, `pulseb` and their drivers' inputs (`pn`, `pm`), `tap`, `iso`, `tri`, `vctrl`
and `x`. Couplings between two nodes that are neither quiet nor listed (the sampler's clocks, the pump units'
inner nodes) stay too. Of Magic's 466 couplings, 173 are folded and 293 (169 fF) stay, and each node ends with
one capacitor to `vss`. signoff requires the project's netlist to match the schematic and to hold at least half of
Magic's capacitance.

## Extracted against schematic

The extracted block holds 13,294 um² of drawn area and 1,371 fF of wiring capacitance. `signoff run
signoff/sspd.toml` of 2026-12-21 (15:25 UTC, branch `sspd-layout`) passed DRC, LVS, the extraction and its rows
(SIGNOFF PASS). The schematic figures are main's schematic, which still has the earlier pulse drivers, the 1 um
isolation pfet and the 20 fF gate capacitors, from `signoff sim signoff/andsam.toml pumps --samples 0` the same
morning with its estimated wire loads. All are the nominal sample, from the pump bench and its stand-in tap.

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff extracted | unit |
|---|---|---|---|---|---|---|
| C1 multiplication, lowest | 3.063 | 3.057 | 3.093 | 3.022 | 3.071 | |
| C1 multiplication, highest | 3.089 | 3.098 | 3.153 | 3.099 | 3.109 | |
| Kt1, code 0 | 130.2 | 125.2 | 65.5 | 55.5 | 191.6 | uA (C/s x 1e6) |
| Kt1, code 7 | 295.8 | 285.5 | 150.7 | 127.6 | 440.4 | uA |
| CP2 to CP1 ratio, code 0 | 0.675 | 0.673 | 0.679 | 0.671 | 0.677 | |

On the real ring (the model bench's detector run at code 3, `make table`, 2026-12-21) the extracted block reads
Kt1 175, 94 and 273 uA at tt, ss and ff against the schematic's 183, 105 and 272 uA, with its balance point 3, 33
and 2 ps from CP1's zero (schematic 52, 116 and 32 ps, from the clean-clone CI run on main of 2026-12-21,
10:19 UTC). Design failures, section sspd layout, gives the three
changes that brought the drawn block there: the pulse drivers, the isolation inverter's threshold, and the gate
capacitors that the wiring replaced.

## Simulation cost

The whole loop's transient is held to one time step limit (20 ps), so the step limit, not the drawn block, sets its
time points. Each run below is the loop bench's own whole-loop deck at tt (`signoff sim` of the loop bench with the
drawn block in, 2026-12-23, 02:57 UTC, stopped once the deck was written; band 11, vtune 0.8846 V, pump code 2) with
only the sspd netlist swapped and the transient cut short, on one thread with `rusage all` after the run. Every run
of a group ran side by side with the others on a machine shared with other work, so CPU seconds compare within a
group only. The first group is 100 ns from the deck's start, which holds two reference edges while the helper starts.
The second is 300 ns of the same deck with the helper held off, so the sub-sampling pumps fire on every one of its
ten reference edges, as in lock.

| sspd netlist | equations | matrix non-zeros | time points | rejected | Newton iterations | load time (s) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 100 ns, schematic of main with its wire loads | 2953 | 20030 | 5191 | 115 | 21790 | 60.5 | 82.2 |
| 100 ns, Magic's, fingers merged | 2955 | 20414 | 5207 | 131 | 21901 | 63.6 | 87.3 |
| 100 ns, merged, every coupling folded to ground | 2955 | 20016 | 5209 | 131 | 21900 | 65.0 | 89.7 |
| 100 ns, reduced | 2955 | 20340 | 5207 | 131 | 21898 | 58.8 | 79.8 |
| 300 ns pumping, schematic of main | 2953 | 20030 | 15585 | 335 | 63478 | 189.1 | 244.9 |
| 300 ns pumping, merged | 2955 | 20414 | 15641 | 382 | 63630 | 195.6 | 256.6 |
| 300 ns pumping, merged, every coupling folded | 2955 | 20016 | 15623 | 370 | 63595 | 188.7 | 247.8 |
| 300 ns pumping, reduced | 2955 | 20340 | 15641 | 383 | 63632 | 194.3 | 252.9 |
| 300 ns pumping, behavioural twin of sspd | 2146 | 14193 | 25057 | 4963 | 94037 | 187.0 | 242.2 |

The drawn block costs the whole loop about 5 % over the schematic a simulated nanosecond. Time points and Newton
iterations are the same within 0.4 %, and the wiring adds no node, because only capacitance is extracted. Its 533
capacitors add 2 % to the matrix and about 3 % to the load time an iteration. Folding every coupling to ground
takes back the matrix's share and nothing measurable of the CPU time, and the reduced netlist sits between the
two. The sspd's transistors are about a third of the load: with the behavioural twin in its place, each iteration
loaded in 2.0 ms against 3.0 ms, but its event-driven pulse added 60 % more time points and the run took as long.
The rest of the load is the other blocks' 368 transistors, which neither view of the sspd changes.

The deck therefore does not hold the twofold rise that the side line's clean-clone CI of 2026-12-21 showed (3,067 to
3,661 CPU-seconds against 1,480 to 2,027 in an earlier CI on the schematic). Those were separate runs, and a run's
length follows the model's settling at the measured gains, so the two CIs need not have simulated the same number of
cycles. CPU seconds also move with the machine and its load: on this machine the same deck ran at about 820
CPU-seconds a simulated microsecond on either netlist, against about 230 in the clean-clone CI of 2026-12-22 (21:32
UTC), and the detector deck at ss took 348 s on the merged netlist and 456 s on the reduced one, eight minutes apart.
The whole loop was not run on both netlists side by side, so the twofold figure is not traced further here.

The pump bench is another matter, because the sspd is nearly all of its deck. Its nominal sample at tt
(`signoff sim CONFIG pumps --corner tt --samples 0`, one thread) ran twice with the three netlists side by side
(2026-12-23, 03:38 and 03:42 UTC). Magic's wiring costs it half as much again as the schematic, and the reduced
netlist takes back 6 to 13 % of the merged netlist's time.

| sspd netlist | CPU, first run (s) | CPU, second run (s) |
|---|---|---|
| schematic of main, with its wire loads | 96.6 | 108.1 |
| Magic's, fingers merged | 145.8 | 160.2 |
| reduced | 127.2 | 151.3 |

The detector deck, which runs the ring with the whole sspd as its tap load, shows no large share either. Run by
hand at tt with three netlists side by side (2026-12-23, 03:56 UTC, one thread), it took 385 s with the schematic of
main, 407 s with the merged netlist and 396 s with every coupling folded to ground. The same netlists read Kt1
182.8, 175.4 and 177.0 uA and the balance point 52.1, 2.9 and 21.7 ps before CP1's zero, so folding the couplings
of the sampled nodes and `vmid` moves the balance point by 19 ps, which is why the reduced netlist keeps them.

## Reduced against Magic's netlist

Each pair below was run on the same day with the same deck, once with the merged netlist (every coupling) and once
with the reduced one: the pump bench's nominal sample with its stand-in tap (`signoff sim CONFIG pumps --corner C
--samples 0`, with two copies of `signoff/andsam.toml` under `build/cmp` that differ only in the netlist), and the
detector deck, which the model bench runs on the real ring at code 3 (`benches/detector.spice` as the loop bench
wrote it at tt, run by hand with the corner's header). Kt1 and Kt2 are CP1's and CP2's slopes at the balance point,
and the balance point is its distance from CP1's zero. All runs were made on 2026-12-23: the pump bench at tt at
03:04 (merged) and 03:09 UTC (reduced), at ss and at ss and −40 °C (`--at temp=-40`) at 03:25 and 03:28 UTC; the
detector deck at tt inside the loop bench's run of 02:54 UTC (merged) and by hand at 03:03 UTC (reduced), at ss at
03:09 and 03:17 UTC, and at ss and −40 °C at 03:30 UTC.

| figure | tt whole | tt reduced | difference | ss whole | ss reduced | difference | ss, −40 °C whole | ss, −40 °C reduced | difference |
|---|---|---|---|---|---|---|---|---|---|
| Kt1, real ring, code 3 (uA) | 175.4 | 175.34 | -0.03 % | 94.43 | 94.37 | -0.06 % | 154.56 | 156.11 | +1.00 % |
| Kt2, real ring, code 3 (uA) | 118.93 | 118.67 | -0.22 % | 64.12 | 63.95 | -0.27 % | 106.5 | 106.94 | +0.41 % |
| balance point from CP1's zero (ps) | -2.92 | -3.97 | -1.05 ps | -32.83 | -33.7 | -0.87 ps | -14.94 | -15.82 | -0.88 ps |
| C1 multiplication, real ring, code 3 | 3.109 | 3.098 | -0.35 % | 3.115 | 3.102 | -0.42 % | 3.217 | 3.176 | -1.27 % |
| C1 multiplication, pump bench, lowest | 3.0567 | 3.0366 | -0.66 % | 3.0222 | 2.9992 | -0.76 % | 3.0438 | 3.0253 | -0.61 % |
| C1 multiplication, pump bench, highest | 3.0982 | 3.0802 | -0.58 % | 3.099 | 3.0839 | -0.49 % | 3.1489 | 3.1274 | -0.68 % |
| Kt1, pump bench, code 0 (uA) | 124.89 | 124.6 | -0.23 % | 55.32 | 55.27 | -0.09 % | 118.91 | 118.68 | -0.19 % |
| Kt2, pump bench, code 0 (uA) | 84.06 | 83.57 | -0.58 % | 37.13 | 37.09 | -0.11 % | 80.21 | 79.84 | -0.46 % |

The reduced netlist holds Kt1 within 1 % and Kt2 within 0.6 % of the whole netlist's, and its balance point lies
about 1 ps further from CP1's zero at every corner. C1's multiplication reads 0.5 to 0.8 % lower on the pump bench
and up to 1.3 % lower on the real ring at ss and −40 °C. Part of that comes from the folded bias lines (Design
failures, section sspd layout): with the couplings of `ibias`, `pbias` and `pbc` kept, the multiplication at tt reads
3.0528 to 3.0865, against 3.0567 to 3.0982 whole and 3.0366 to 3.0802 reduced.

The whole loop at ss was run on the merged netlist, every coupling kept (`signoff sim` of the loop bench at ss in a
copy of commit 8c1ef7e's tree whose `signoff/andsam.toml` names `build/layout/sspd_merged.spice` as the extracted
view, 2026-12-23, 09:44 to 11:12 UTC), beside the clean-clone CI of the same commit, which ran it on the reduced
netlist (started 09:44 UTC).

| figure, whole loop at ss | whole netlist | reduced netlist | difference |
|---|---|---|---|
| reference spur at 40 MHz (dBc) | -48.05 | -48.03 | +0.02 dB |
| locked frequency error (ppm) | 0.34 | 0.46 | |
| phase drift before the step (ps/us) | 0.291 | 0.397 | |
| model against transistors on the step (%) | 4.94 | 4.51 | |
| helper pulses before and after hand-off | 7, 0 | 7, 0 | |
| whole-loop transient (CPU s) | 2950 | 2368 | |

## Planted layout fault

The layout fault must be a slip that passes LVS and moves a short row of the loop's configuration. The first
patch moved a CP1 output drop onto a vss shield, which LVS refuses, so `make layout` stopped before any bench ran
and the fault could not be caught. No slip that changes only the drawn wiring was found to replace it. The runs
below were made on commit 99a34fd's tree, with the drawn block in every bench.

Four parasitic slips were drawn, each in a copy of the tree with `make layout` rerun (LVS matched every time, and
`layout/reduce.py` kept 293 couplings and folded 173 in each), and the pump bench's nominal sample was run on the
reduced netlist with `signoff sim signoff/andsam.toml pumps --corner C --samples 0 -j 1` on 2026-12-23. The
coupling named is the extracted capacitor that the slip changes.

| slip | coupling as drawn, with the slip (fF) | corner, start (UTC) | C1 multiplication | lock point (ps) |
|---|---|---|---|---|
| none | | tt, 09:49 | 3.037 to 3.080 | 6.6 |
| | | ss, 10:30 | 2.999 to 3.084 | 17.5 |
| | | ff, 10:30 | 3.087 to 3.099 | -6.9 |
| channel shield between `samp` and `dum` left out | `samp` to `dum`, 2.96 and 6.63 | tt, 09:39 | 3.041 to 3.085 | 6.8 |
| unit's upper `dump` shield left out (`pulseb` to the `ga`/`gb` risers) | `pulseb` to `samp`, 0.05 and 0.10 | tt, 09:39 | 3.046 to 3.088 | 5.3 |
| unit's lower `dump` shield left out (`pulse` to the `a` strap) | `pulse` to each unit's `a`, 0.28 and 0.92 | tt, 09:43 | 3.016 to 3.079 | -10.0 |
| | | ss, 09:58 | 3.000 to 3.031 | -20.4 |
| | | ff, 09:58 | 3.054 to 3.094 | -17.4 |
| unit's middle `dump` shield left out | `pulse` to `pulseb`, 5.08 and 10.73 | tt, 09:43 | 3.026 to 3.079 | 10.3 |
| 40 fF from `pulse` to `vss` added to the reduced netlist (edge skew, not a drawing) | | tt, 09:49 | 3.043 to 3.085 | 3.5 |

None comes near the limits of 2.55 and 3.45. CP1 and CP2 take their gates from the same `samp` and `dum` lines and
are the same drawn cell, and the bench holds `vctrl` and `x`, so a coupling on the sampled nodes scales both pumps'
slopes alike and a kick on them or on `a` only moves the lock point. The lower shield, whose slip moved the lock
point most (17 ps at tt and 38 ps at ss, about 2 fC a cycle into `vctrl` at tt), changed the multiplication by at
most 1.7 % (its highest at ss). An edge skew from 40 fF more on `pulse` alone changed nothing either. The one
mechanism on record that moved the ratio this far is a common-mode step on the pair's gates (Design failures,
section sspd), and through the floating capacitor that needs an imbalance between `samp` and `dum` comparable to
their whole load, far beyond any one missing shield. The helper bench simulates `helper_cp` alone, so its rows can't see the drawn block, and the other short
benches load the ring with a stand-in of the sspd's input. A slip that couples a clock onto a bias line (`pbias`,
`nbase`) is folded to ground by the reduction and reaches no bench of the loop's configuration at all.

A third search, on commit 1f024cf's tree, looked at the slip that the common-mode mechanism needs: `samp` routed
the long way round, so that it carries more ground capacitance than `dum`. Before drawing it, the reduced netlist
was given 50 fF and then 100 fF from `samp` to `vss` alone (about 1.5 and 3 times the 35 fF of wiring that `samp`
and `dum` each carry), and the pump bench's nominal sample ran at tt (`signoff sim signoff/andsam.toml pumps
--corner tt --samples 0 -j 1` in two copies of the tree, 2026-12-23, 18:38 UTC):

| `samp` to `vss` added | C1 multiplication | Kt1 at code 0 (uA) | lock point (ps) |
|---|---|---|---|
| none (the same bench, 15:49 UTC) | 3.039 to 3.080 | 124.6 | 6.7 |
| 50 fF | 2.994 to 3.036 | 109.4 | 16.9 |
| 100 fF | 2.971 to 3.015 | 101.7 | 23.4 |

The extra load takes a fifth off both pumps' gain and moves the lock point 17 ps, but the multiplication moves 2.2 %
at most, a sixth of the way to its nearer limit, and the sub-sampling bandwidth's rows (1 to 4 MHz) hold a fifth
less gain with room. So none of the three searches found a wiring slip that LVS passes and a short row of the
specification catches, and `fault_layout` stays pending with these three attempts; a layout fault needs a row that
the drawn wiring alone can move, such as one on the detector's balance point, which the specification does not
hold.
