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
The model bench prints the same rows (`handoff_share`) from its own measurements. Each figure is taken from the
hardest case, not the easiest.

| figure | how it is found |
|---|---|
| captured | The loops start quiet, with the helper enabled and vtune moved so that the ring runs a given frequency off, from five phases across the inner zone (both edges and the middle included). A capture is a run of 200 cycles with no helper pulse. The largest offset of either sign that is captured, by bisection to about 5 ppm, the least over both signs, the five phases and eight divider-to-sampler delays. |
| left by the helper | The loop runs with the sub-sampling pumps off for the 480 cycles of the time-out from every start: beyond the outer zone at the target on either side (16 start phases), and cold starts from seven vtune levels across the control window with the divided edge at four places in the reference period. These cover the search's start from vmid, the time-out's band step (which restarts from vmid) and frequency offsets up to the window's ends. The hand-off is the first burst of helper pulses after which the helper stays quiet for 16 cycles, a quarter of the lock window. The residual is the rate of the divided phase over the two cycles that follow the cycle after that burst, which leaves the last pulse's kick on C2 time to pass into C1. The largest over all starts and the eight delays. |
| share | left by the helper over captured, at most 0.5 by design |

A start whose helper never hands off inside the time-out is counted and printed, not taken into the residual, because
there the logic steps the band instead.

The captured figure still rests on the stand-in tap's characteristic beyond its linear part, scaled to the real
ring's gain at the balance point, not on the real ring's characteristic over a whole period. That part of the
budget is not built, and the entry `handoff_budget_real_characteristic` of the pending list stands for it.

## Figures

Computed by `python3 -m model.handoff_budget` from the measurements of model bench runs of commit 85d5a39's tree
(`signoff sim signoff/andsam.toml model --corner C --samples 0`, 2026-12-23, 20:30 UTC, one run at each corner),
with the drawn sampling detector and the helper's near units:

| corner | N | band | captured, ppm | left by the helper, ppm | share | hardest start (vtune, divided phase) |
|---|---|---|---|---|---|---|
| tt | 20 | 8 | 3354 | 2810 | 0.84 | 0.874 V, -3.16 ns |
| tt | 25 | 11 | 2974 | 2602 | 0.87 | 0.912 V, -2.92 ns |
| ss | 20 | 13 | 2324 | 6170 | 2.65 | 0.855 V, +6.25 ns (cold) |
| ss | 25 | 15 | 1558 | 2230 | 1.43 | 0.944 V, -3.47 ns |
| ff | 20 | 0 | 3735 | 5040 | 1.35 | 1.245 V, +6.25 ns (cold) |
| ff | 25 | 4 | 3452 | 4518 | 1.31 | 0.745 V, -12.50 ns (cold) |

The earlier budget, from starts beyond the outer zone at the target alone and with the capture counted from CP1's
zero with the helper off, read 0.66 to 1.12 on the same measurements. Both changes made it harder: cold starts leave
up to 6,170 ppm at ss and N = 20, where the helper's last approach is fast, and a capture from the inner zone's
edges with the helper watching the outer zone reads 14 to 21 % less.

## The whole loop from the hardest start

`make hardest` runs the whole transistor loop at ss from the start that the budget finds hardest among those beyond
the outer zone (N = 25, band 15, the reference lagging by 3.47 ns, `corners/hardest.toml`, without the step). Its run
of 2026-12-23, 21:31 UTC (`signoff sim corners/hardest.toml loop_hardest --corner ss --samples 0 -j 1`, 1,024
CPU-seconds of transient) hands off after 9 helper pulses in 0.20 us, with the divided phase at -0.50 ns. The
sub-sampling loop then does not hold the first lock point: the phase creeps on at 10 to 40 ps a cycle, slides one
ring period in about 40 cycles, and settles at +1.20 ns, inside the outer zone (2.53 ns), so the helper stays
silent and lock holds (0.44 ppm, 0 helper pulses in the locked window, -0.47 ps/us of drift over the window that
the model's settling places at cycles 150 to 190). The start was captured by the budget's own definition, but
only after a slip of one ring period, which the outer zone's width absorbed. A share above 1 predicts such a slip.

## The acquisition gear, sized on the model

The plan's answer is an acquisition gear: R1 raised while `acq` is high (the loops closed, lock not declared) and
the helper's pumps scaled so that its step Ih·R1 stays near 0.3 V. The logic gives `acq` (Control logic,
section Acquisition gear), and the analog part is not built yet. `make gear-study`
(`python3 -m model.gear_study`) sizes it on the model, with the same budget, from the same measurements as the
table above. The phase margins are the least over every lock point and both helper sides, and the bandwidth the
widest sub-sampling crossover, against fref/10 = 4 MHz:

| corner | R1 factor | helper factor | share, N = 20 and 25 | sub-sampling margin (deg) | helper margin (deg) | widest bandwidth (MHz) | sweep failures | slowest cold start (us) | step at lock (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 0.84, 0.87 | 57.8 | 58.6 | 2.56 | 0 | 13.0 | 0.00 |
| tt | 1.5 | 1 | 0.51, 0.64 | 49.1 | 65.1 | 3.73 | 0 | 14.6 | 1.55 |
| tt | 1 | 2/3 | 0.76, 0.76 | 57.8 | 52.7 | 2.56 | 0 | 13.0 | 0.00 |
| tt | 1.5 | 2/3 | 0.45, 0.46 | 49.1 | 64.8 | 3.73 | 0 | 14.6 | 1.58 |
| tt | 1.35 | 0.74 | 0.72, 0.54 | 52.5 | 63.4 | 3.39 | 0 | 14.6 | 1.06 |
| tt | 2 | 1/2 | 0.29, 0.70 | 36.3 | 67.9 | 4.80 (over) | 0 | 17.8 | 3.40 |
| ss | 1 | 1 | 2.65, 1.43 | 61.6 | 64.6 | 1.87 | 0 | 14.6 | 0.00 |
| ss | 1.5 | 1 | 1.55, 1.20 | 54.9 | 62.3 | 2.73 | 1 | 16.2 | 10.50 |
| ss | 1 | 2/3 | 2.36, 1.31 | 61.6 | 60.4 | 1.87 | 0 | 14.6 | 0.00 |
| ss | 1.5 | 2/3 | 1.37, 0.76 | 54.9 | 67.3 | 2.73 | 1 | 16.2 | 10.46 |
| ss | 1.35 | 0.74 | 1.60, 0.83 | 57.7 | 67.2 | 2.48 | 1 | 16.2 | 7.19 |
| ss | 2 | 1/2 | 0.89, 0.61 | 43.8 | 66.9 | 3.52 | 0 | 19.4 | 22.20 |
| ff | 1 | 1 | 1.35, 1.31 | 55.6 | 51.3 | 2.89 | 0 | 13.0 | 0.00 |
| ff | 1.5 | 1 | 0.51, 0.47 | 48.2 | 63.1 | 4.23 (over) | 0 | 14.6 | 0.56 |
| ff | 1 | 2/3 | 0.84, 1.34 | 55.6 | 44.7 | 2.89 | 0 | 13.0 | 0.00 |
| ff | 1.5 | 2/3 | 0.53, 0.41 | 48.2 | 58.9 | 4.23 (over) | 0 | 14.6 | 0.56 |
| ff | 1.35 | 0.74 | 0.98, 0.49 | 51.3 | 57.1 | 3.83 | 0 | 14.6 | 0.39 |
| ff | 2 | 1/2 | 0.29, 0.56 | 35.9 | 63.5 | 5.47 (over) | 0 | 16.2 | 1.25 |

(`make gear-study` on the three run folders above, 2026-12-23, 22:57 UTC, with the helper's gain taken over the
100 to 300 ps pulses as its bench's current rows take it.) The share comes from the budget with the whole run in the
gear. The sweep, the cold start and the step let the gear fall at lock on the falling reference edge, as the logic's
`acq` does: the sweep is the model bench's 256 starts at each N, the cold start its four starts after the search,
and the step the largest change of the divided phase in the 40 cycles after the fall against the same run with R1
kept raised, over the loop bench's starts beyond the outer zone on both sides, eight delays and both N.

The gear of 1.5 and 2/3 meets the budget at tt and nearly at ff, but at ff its widest crossover passes fref/10, so
there R1 can rise by only about 1.4 times. At ss, N = 20, the cold start still leaves 4,380 ppm, 1.4 times what the
geared loop captures. At ss the fall of R1 at lock moves the phase 10.5 ps with R1 times 1.5 and 7.2 ps with
1.35, against the plan's 10 ps, and one start of 512 fails the sweep with either, while tt and ff step 0.4 to
1.6 ps. R1 twice with the helper at half drops the margin below 45 degrees and steps 22 ps at ss. No gear inside the
margin, bandwidth and step caps closes ss at N = 20. The residual there is the helper's own approach rate, so the
next lever is the helper's loop itself in acquisition (a lower current or a smaller CP2 share in its last
approach), within the cold-start budget of 20 us (16.2 us at ss with the gear), judged with this budget and the
model's sweep and then with the whole loop at ss started from the side and offset that the budget finds hardest.
