# Phase-domain model

The model gives the figures that no transistor run in CI can: the bandwidth and phase margin of both loops at
every lock point that the band search can reach, the cold-start lock time with the search, the search's margin,
the hand-off over start phases and the divider-to-sampler delay, and the random jitter. It lives in `model/` and
runs as the command bench `model`, which first simulates the blocks at the corner and then evaluates the loop
with the pump table that the logic holds (`rtl/andsam_pump_table_pkg.sv`). The `loop` bench runs the part of
the same measurements that its comparison needs and holds the model to the transistor loop on a 10 ps reference
step.

## Measured inputs

Every parameter comes from a simulation at the corner in the same run, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. Nothing is taken from the plan.

| input | how it is measured | code |
|---|---|---|
| ring frequency against vtune, every band | the ring bench's own deck, five points over vmid +- 0.3 V | `measure.ring_table` |
| ring vtune capacitance | charge of a 20 mV vtune step over whole cycles | `measure.ring_table` |
| R1, R3, C1, C2, C3 | each device copied from the filter's netlist into a DC and a 1 MHz AC run with the corner's passives | `measure.filter_values` |
| sampling detector characteristic | CP1 and CP2 charge a cycle against the tap's offset, 16 offsets over one tap period and six near the balance point, with the tap at 1.0 GHz and again at 0.8 GHz | `measure.pumps` |
| sub-sampling gain Kt at every code | slope of each pump's charge against offset, +-15 ps about the balance point | `measure.pumps` |
| pump pulse centre | from the pulse node, after the reference edge | `measure.pumps` |
| both pumps' gain with the real ring as the tap, code 3 | the detector bench's deck: the ring tuned to 1.0 GHz and again to 0.8 GHz with its loop loads, two fine sweeps about the balance point | `measure.detector` |
| helper charge against pulse width | into vctrl and through x, up and dn, 60 ps to 20 ns, from the helper bench's deck | `measure.helper_charges` |
| inner and outer dead zones, up and dn | the dead-zone bench's deck | `measure.dead_zones` |
| hold settling | the filter bench's three starts | `measure.hold_settling` |

The loop settles where CP1 and CP2 move equal charge, since then no net charge reaches C1. When the two pumps'
zero offsets differ, that balance point lies away from CP1's own zero by the difference times 1 / (1 - alpha),
so the gains are read about the balance point, not about CP1's zero.

The pump runs use a stand-in tap, an inverter with 100 ps edges at exactly N x fref, because only a tap of known
period can place each reference edge at a chosen offset in one short run. The real ring's tap has slower edges and
its sampled triangle sits 68 to 141 mV below vmid, so the stand-in reads Kt1 8 to 14 % high, by corner (the model
runs of `make table`, 2026-12-21). The detector run measures both gains on the real ring at code 3, and
`measure.real_tap` scales every code's Kt1 and the characteristic's CP1 charge by the real ring's Kt1 over the
stand-in's, and CP2's by its own ratio. The stand-in keeps the ratio between codes and the shape of the
characteristic.

Every lock point takes the data measured with the tap at its own N x fref, 1.0 GHz for N = 25 and 0.8 GHz for
N = 20. The slope about the balance point hardly depends on the ring's period, but the characteristic beyond its
linear part does. At tt the 0.8 GHz characteristic reaches +30 fC and -45 fC, against +22 fC and -37 fC at
1.0 GHz, and the real ring's Kt1 reads 188 uA against 183 uA (the model bench at tt, 2026-12-22). The larger
swing raises the frequency error that the sub-sampling loop captures alone at N = 20. `measured.json` keeps
both sets under `pumps_by_modulus`, and `pumps` holds the 1.0 GHz set as before. The `loop` bench still times both
of its starts on the 1.0 GHz set at either N (Design failures, section Whole loop).

## Linear loops

Both loops are written in seconds of timing. A pump of gain k (charge a reference cycle for each second of
timing error) drives the filter with an average current k e / Tref, of which a share alpha leaves x, so C1 acts
as C1 / (1 - alpha). The ring turns vtune into a relative frequency change Kvco / f. The open loop is

    G(s) = k / Tref * Z(s) * (Kvco / f) / s * exp(-s (Tpulse + Tref / 2))

with Z the filter's vtune per ampere into vctrl (`filter.Filter.pump`, a nodal solution of the three-node
filter with the ring's input on C3). Kvco / f is the slope of the band's segment at the lock point. Because the
charge is set by the timing offset and not by the ring's phase, the bandwidth follows k R1 Kvco / f and is the
same in every band at the same Kvco / f. The bandwidth is the open loop's unity-gain frequency, and the phase
margin is read there. The exp(-s Tref / 2) of the sampling makes the continuous loop the more cautious one. At
the lock point with the highest bandwidth of each corner the sampled loop is also solved exactly, as a train of
charge packets whose loop gain is the sum of the continuous forward path over every alias.

The ring's gain spreads beyond the plan's 300 to 900 MHz/V (244 to 975 MHz/V at tt, 166 to 674 at ss and 396 to
1385 at ff over all bands and vtune segments, from the ring bench's run of 2026-12-20). The model carries each
band's measured gain at its lock point, so that spread is judged where it matters, in the bandwidth and margin of
every lock point.

The helper loop has the same form with k the helper's current and alpha its CP2 share, both read as the slopes
of charge against width between 60 and 300 ps, the width of the hand-off's last pulses.

## Cycle-by-cycle loop

`model/cycles.py` runs the loop one reference cycle after another. The filter's node voltages follow
dV/dt = -C^-1 G V exactly between events on a 0.5 ns grid, and the ring's phase in cycles is the integral of the
band's f(vtune). At each reference edge the sampler reads the tap's offset from the ring's phase and, unless
`hlp_act` is high, both pumps deliver the measured characteristic's charge a pulse centre later. The PFD compares
the reference with the divided edges, which fall where the ring's phase passes a multiple of N. Each raw pulse
loses the dead zone of the present state (inner while `hlp_act` is high) and delivers the measured charge for
the width that is left, into vctrl and out of x, cycle by cycle while it lasts. `hlp_act` for a cycle is the
helper's activity in the cycle before.

Lock is declared by the sequencer's rules (`cycles.LockDetector`). The run's cycle 0 is the first reference edge
with the loops closed, one edge after the search's last window ends, which is where the logic starts its first
lock window and its 480-cycle time-out. Windows are aligned, 64 cycles long by the register's default, so they
end on cycles 63, 127 and so on. A window passes when no edge in it saw `hlp_act` and its divided count is
within one of its length, and lock is declared on its last edge. The logic reads the divided count and
`hlp_act` through two flip-flops on the falling reference edge, so the model takes each 1.5 cycles before the
edge that uses it. The first window's count begins 2.5 cycles before the run, where the ring is taken to run at
its starting frequency. A time-out without lock ends the run's lock test, and so does a loss of lock, which
the logic declares on any `hlp_act` or on a window whose count is off by more than one.

## Search, lock time and hand-off

The band search (`model/search.py`) is the logic's: four successive-approximation steps from band 8, counts of
32, 32, 32 and 128 reference cycles after 16 cycles of settling, and the nearer of the two bracketing bands by
their counts scaled to one window. `tests/test_search_agreement.py` checks it against the logic bench's own
prediction on the three corners' ring tables. The search margin is the lowest margin of N x fref inside the
picked band over 64 ring offsets that span one band step, four divided-clock phases and a hold residual of
+-1 mV, which the measured hold settling allows once the 1 us bias start has passed.

The cold start is the bias start, the search's 288 cycles, then the cycle-by-cycle loop from vmid until lock is
declared, in the band that the search picks, for the two searches of the sweep that leave the target at the
lowest and the highest vtune. A time-out steps the band as the logic does, up when the last window counted slow,
down when fast, and towards the search's other bracketing band when the count was exact. Acquisition then
starts again from vmid 18 cycles later (hold, the band's load and 16 settling cycles). A second time-out, or a
step past band 0 or 15, is a calibration failure, and the figure is then the time of the failure, a lower
bound.

The hand-off sweep starts the cycle-by-cycle loop at the target's vtune with the phase error beyond the outer
zone by 16 steps over one ring period, from either side, with the tap's lock points placed at 8 positions over
one ring period against the PFD's zero (the divider-to-sampler delay), at N = 20 and 25. A start fails when lock
is not declared before the time-out, when the logic drops it again, or when the helper acts after it has been
declared.

## Pump table

`make table` runs the model bench at tt, ss and ff, and `model/table.py` picks for each band the code that keeps
the sub-sampling bandwidth nearest 2 MHz at every corner and N at once (the smallest largest ratio either way).
It writes `rtl/andsam_pump_table_pkg.sv`, which the logic reads and which the model bench reads back at every
corner, so that every corner's figures use the one table that the chip holds.

## Agreement with the transistors

The `loop` bench holds the model to the transistor loop on a 10 ps reference step taken once the loop has settled.
The model's step response follows the transistors' within 4.7 % of the step at tt, 4.1 % at ss and 11.8 % at ff
(the specification allows 20 %), with its largest difference in the first 25 cycles: the model's overshoot is about
0.35 ps larger, and at ff its first cycles recover faster (the clean-clone CI run of 2026-12-21, started 04:50
UTC).

The model's hand-off is less faithful than its linear loop. From the bench's leading start at tt the transistor
loop locked at -0.08 ns of divided-minus-reference phase, while the model's helper overshot one ring period
further and the model locked at -1.13 ns, one lock point away. Both are lock points of the sub-sampling loop, and
the step compares each response with its own unstepped run, so the comparison is not affected. The transistors
also show a slow creep of the ring's frequency, which the model does not carry (Design failures, section Whole
loop).
