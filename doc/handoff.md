# Hand-off budget

The helper stops pumping once the divided phase lies inside its inner dead zone, and from the next quiet cycle
the sub-sampling loop alone must hold the ring on one lock point. It can do so only if the frequency error that
the helper leaves is smaller than the largest error that the sub-sampling loop captures without slipping a ring
period. The design target is a margin of 2, that is a residual of at most half the captured error, at every corner
and crossing and at both N. Below that the hand-off works by chance: the phase slips, leaves the outer zone, and
the helper takes a second pass, which the model's sweep and the whole loop at ss both show today.

The helper's residual is the charge that its last approach leaves on C1. A pulse moves the phase mostly through
its kick on vctrl, which passes into C1 within a few cycles, and with the outer zone's CP2 share of two thirds it
leaves a third of its charge on C1 as frequency error. Inside the outer zone the phase only needs moving, so
there the helper takes back nearly all of its charge. The zone cell of `pfd_dz` gives a `near` output for the part
of an inner-zone pulse before the outer tap fires, and `helper_cp` switches one more CP2 unit on each side while it
is high. The near chain has no input catcher, so the least pulses, which the catcher stretches, keep the outer
zone's share and still pull a small frequency offset out of the zone. A share of one on every pulse would hold
such an offset at a fixed phase inside the outer zone, with a pulse every cycle, and the loop would never lock.

## Definitions

Both figures are computed by `python3 -m model.handoff_budget FOLDER ...` from the block data that a model bench
run left in `FOLDER/measured.json`, with the committed pump table, at the band that the search picks for each N.

| figure | how it is found |
|---|---|
| captured alone | The loop starts on a lock point (sampled offset zero) with the helper off and vtune moved so that the ring runs a given frequency off. The largest offset of either sign after which the divided phase stays within half a ring period of its start for 200 cycles, by bisection, the least over eight divider-to-sampler delays. |
| left by the helper | The loop starts beyond the outer zone as in the model's hand-off sweep (both sides, 16 start phases, 8 delays) with the sub-sampling pumps off. The rate of the divided phase over the two cycles that follow the cycle after the helper's first burst ends, which leaves the pulse's kick on C2 time to pass into C1. The largest over all starts. |
| share | left by the helper over captured alone, at most 0.5 by design |

## Figures

From the measured data of the clean-clone CI of 2026-12-22, started 14:02 UTC (its model bench at tt, ss and ff),
computed on 2026-12-22 at 15:20 UTC. No crossing was run: the crossings' model data do not exist yet, because
`make crossings` runs the block benches alone.

| corner | N | band | captured alone, ppm | left by the helper, ppm | share |
|---|---|---|---|---|---|
| tt | 20 | 7 | 3394 | 6061 | 1.79 |
| tt | 25 | 11 | 3086 | 5486 | 1.78 |
| ss | 20 | 13 | 2349 | 5690 | 2.42 |
| ss | 25 | 15 | 2212 | 5315 | 2.40 |
| ff | 20 | 0 | 3921 | 6258 | 1.60 |
| ff | 25 | 3 | 3770 | 5616 | 1.49 |

The budget fails everywhere, by a factor of 3 to 5 against its target. The helper leaves 5,300 to 6,300 ppm,
because each of its pulses moves C1 by at least the charge of its shortest pulse (18 to 23 fC into `vctrl` at ss, with
about two thirds of it taken back from `x`) and the burst ends only once the phase has reached the inner zone, at the
speed that the burst built up. The sub-sampling loop captures 2,200 to 3,900 ppm, least at ss, where its gain is
lowest. The hand-off sweep still passes (0 failures of 512 at each corner in the same run) because the helper's
second pass recovers the slip, and that second pass is what makes the whole loop at ss run 229 reference cycles.

The N = 20 rows above were computed with the sampling detector measured at 1.0 GHz. The model bench now measures
it with the tap at 0.8 GHz for N = 20, and `model.handoff_budget` refuses run folders without that data. In the
model bench at tt and ss (`signoff sim signoff/andsam.toml model`, 2026-12-22, schematic) the helper leaves the
same error at N = 20, while the sub-sampling loop captures more, because the detector's characteristic at
0.8 GHz swings further past its linear part. The N = 25 rows are unchanged.

| corner | N | band | captured alone, ppm | left by the helper, ppm | share |
|---|---|---|---|---|---|
| tt | 20 | 7 | 4341 | 6061 | 1.40 |
| ss | 20 | 13 | 3135 | 5690 | 1.82 |

The budget still fails at both, by a factor of 2.8 to 3.6 against its target. The captured figures rest on the
stand-in tap's characteristic beyond its linear part, which is larger than the real ring's, and the transistor
loop's lagging start at N = 20 still takes two passes (Design failures, section Whole loop).

## Levers

A single-pass hand-off needs the residual below about 1,100 ppm at ss. The levers are a second, smaller helper current once the phase is inside the outer zone; a shorter least pulse in the
helper's input catcher; more sub-sampling gain at the low-gain lock points; and a detector whose average over a
slip does not act as a brake. Each is to be judged first with this budget and the model's sweep, and then with the
whole loop at ss started from the side and offset that the model finds hardest.
