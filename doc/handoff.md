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

From the model bench of the clean-clone CI of 2026-12-22, started 21:32 UTC, at tt, ss and ff, with the helper's
near units and the sampling detector measured at 0.8 GHz for N = 20. No crossing was run: the crossings' model
data do not exist yet, because `make crossings` runs the block benches alone.

| corner | N | band | captured alone, ppm | left by the helper, ppm | share |
|---|---|---|---|---|---|
| tt | 20 | 7 | 4341 | 2961 | 0.68 |
| tt | 25 | 11 | 3086 | 2546 | 0.83 |
| ss | 20 | 13 | 3135 | 2557 | 0.82 |
| ss | 25 | 15 | 2212 | 2242 | 1.01 |
| ff | 20 | 0 | 4907 | 3160 | 0.64 |
| ff | 25 | 3 | 3770 | 2741 | 0.73 |

Before the near units, in the clean-clone CI of 14:02 UTC with the detector at 1.0 GHz for both N, the helper left
5,300 to 6,300 ppm and the share was 1.49 to 2.42. The near units halve the residual, and the budget still fails
everywhere, by a factor of 1.3 to 2 against its target, most at ss and N = 25, where the sub-sampling loop
captures least. The hand-off sweep passes at every corner (0 failures of 256 at each N), and the whole loop hands
off after 7 to 9 helper pulses (17 at ss before). In the model the loop at ss settles in 136 cycles from the loop
bench's start instead of 197.

The captured figures rest on the stand-in tap's characteristic beyond its linear part, which is larger than the
real ring's, so they may be optimistic (Design failures, section Whole loop).

## Levers

A single-pass hand-off with the margin of 2 needs the residual below about 1,100 ppm at ss and N = 25. The near
units are built, and the trials of a smaller current inside the outer zone and of shares up to one are recorded
in the attempts on handoff_share. The levers left are on the capture side: more sub-sampling gain at the low-gain
lock points, and a detector centred on the triangle's own level, whose capture does not depend on the direction
of the slip. Each is to be judged first with this budget and the model's sweep, and then with the
whole loop at ss started from the side and offset that the model finds hardest.
