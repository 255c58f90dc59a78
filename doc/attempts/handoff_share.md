# handoff_share: what the helper leaves at its hand-off over what the loops capture (at most 0.5)

The row is missed at every corner and both N. Attempt 0 comes from the model bench (`python3 -m model.bench`
under signoff) in the clean-clone CIs of 2026-12-22, started 14:02 and 15:45 UTC, which gave the same values, and
the method is in Hand-off budget. Attempts 1 to 5 are described below the table.

| attempt | what was tried | tt | ss | ff |
|---|---|---|---|---|
| 0 | the helper as built: three units (documented then as 30 uA), least pulse about 50 ps | 1.78 to 1.79 | 2.40 to 2.42 | 1.49 to 1.60 |
| 1 | model only: a CP2 share of 0.9 to 1.0 on the part of a pulse inside the outer zone | | 0.43 to 1.14 | |
| 2 | near units of 0.7 unit with a copy of the input catcher | | 1.15 to 1.21 | |
| 3 | near units of 0.7 unit without the catcher | | 1.45 to 1.50 | |
| 4 | near units of one unit without the catcher | | 1.02 to 1.09 | |
| 5 | as 4, with the outer ramp trimmed back for the near gate's load | 0.83 to 0.87 | 1.01 to 1.09 | 0.73 to 0.81 |
| budget from the hardest start | attempt 5 with the drawn detector, on the corrected budget (not an attempt, the row's new reading) | 0.84, 0.87 | 2.65, 1.43 | 1.35, 1.31 |
| 6 | model only: the acquisition gear, R1 times 1.5 and the helper at 2/3 while acq is high | 0.45, 0.46 | 1.37, 0.76 | 0.53, 0.41 |

Before the row existed, one model-only trial scaled the helper's whole charge-against-width table at ss, to see
whether a weaker helper alone settles the loop sooner. It ran a scratch script (not kept) on the `measured.json`
of the loop bench's own run at ss (`signoff sim signoff/andsam.toml loop --corner ss`, 2026-12-22, 13:01 UTC),
N = 25, band 15, starting 0.3 ns beyond the outer zone from either side:

| helper charge | model settling to 0.2 ps/us, leading and lagging start (cycles) | helper pulses | hand-off failures of 256 starts |
|---|---|---|---|
| as measured | 197 and 175 | 19 and 16 | 4 |
| half | 218 and 186 | 32 and 27 | 4 |
| 0.3 times | 238 and 196 | 46 and 18 | 0 |

A weaker helper takes more pulses to cross the outer zone and settles later, so scaling the whole current is not
the lever. The budget points at the charge of the last pulses instead: a second, smaller current once the phase is
inside the outer zone, or a shorter least pulse. The four failures at full charge come from the loop bench's
pump data, whose sampler phase differs from the model bench's own. The model bench's sweep read 0 at ss in both CIs.

## Attempts 1 to 5: a larger CP2 share inside the outer zone

The helper's residual is the charge that its last approach leaves on C1. A pulse moves the phase mostly by its
kick on vctrl, which passes, and leaves a third of its charge on C1, which stays as frequency error. Inside the
outer zone the phase needs only moving, so the helper's CP2 copy there should take back nearly all that HP1
delivers.

Attempt 1 tried this in the model alone, on the `measured.json` of the model bench at ss from the checklist CI of
c96c1e6 (2026-12-22, 17:15 UTC), with a scratch script (not kept) that scaled the helper's measured table for the
part of an inner-zone pulse before the outer tap. Sweep failures count 256 starts at each N.

| CP2 share inside the outer zone | share, N = 20 and 25 | sweep failures | cold-start cycles after the search |
|---|---|---|---|
| 0.67 (as built) | 2.38, 2.34 | 0, 0 | 113 to 130 |
| 0.90 | 1.14, 1.06 | 2, 0 | 229 to 279 |
| 0.93 | 0.96, 0.87 | 0, 0 | 296 to 366 |
| 0.95 | 0.84, 0.76 | 0, 0 | 383 to 487 |
| 1.00 | 0.52, 0.43 | 0, 0 | never locks |
| 1.05 | 0.24, 0.25 | 0, 0 | never locks |
| 1.10 | | 68, 104 | never locks |

At a share of 1 those pulses leave no charge on C1. A small frequency offset is then held by a pulse every cycle at
a fixed phase inside the outer zone, and the loop never locks. The share must stay below 1 so that this offset is
pulled out, and the cold start slows as it nears 1. A smaller current inside the outer zone (a third or a fifth of
the present one, at the present share) made the residual only 20 to 30 % smaller and the sweep failed 3 to 14 starts.

Attempts 2 to 5 built it. Attempt 2 was not committed, and attempts 3, 4 and 5 are commits 87890c3, 8072346 and
22be921. The PFD's zone cell got a
`near` output, high for the part of an inner-zone pulse before the outer tap, and the helper got an extra CP2 unit
on each side switched by it. Each attempt ran the helper bench (`signoff sim signoff/andsam.toml helper`) and the
dead-zone bench at the corner, and then the model's own evaluation (`model.bench.evaluate`) on the checklist CI's
model data at that corner with the helper and zone tables of those runs, on 2026-12-22 between 19:15 and 19:58 UTC.

- Attempt 2, 0.7 unit, with a copy of the input catcher on the near input. The catcher stretches the least pulses,
  and the near unit took back 0.92 to 1.02 of their charge at ss. The cold start at ss never locked for the two
  targets at the low end of the window (the held phase above), and the sweep failed 10 starts at N = 20.
- Attempt 3, 0.7 unit, without the catcher, so that short pulses keep the outer zone's share (0.63 to 0.68 at 60 ps,
  0.87 at 3 ns). The residual fell to 3,200 to 3,500 ppm, still above the 2,200 to 2,350 ppm captured, and the sweep
  failed 12 starts at each N: the loop now slipped through its lock points slowly enough that lock was declared
  before the helper's second pass.
- Attempt 4, one unit (0.64 at 60 ps, 0.91 at 1 ns, 0.95 to 0.96 at 3 ns at ss). Cold start 12.8 to 13.8 us, sweep
  1 failure at N = 20. A trial at 1.2 units gave 0.71 to 0.80 but never locked from two cold starts. The one failure
  came from the outer zone, which the near gate's load on the outer tap had moved 35 to 70 ps later: with the
  helper as built and the new zones, the same start failed the same way (a lock point on the zone's edge, crossed
  by the loop's settling after lock was declared).
- Attempt 5, as 4 with the outer ramp's resistor trimmed from 40 to 39 um, which put the outer zone back at 1.99,
  2.53 and 1.53 ns at tt, ss and ff. The sweep passes at every corner and both N, and the cold start takes 11.0 to
  13.8 us against 10.6 to 11.5 before (limit 20).

Attempt 5 halves the residual, but the share stays above 0.5 everywhere, and nearest to 1 at ss. This lever cannot
reach the target alone: its share inside the outer zone is bounded by the held phase at 1, and the least pulses keep
the outer zone's share because the catcher must stretch them. The rest must come from the capture side, where
the sub-sampling loop captures least at ss (2,212 ppm at N = 25) and least in the direction in which the detector's
characteristic is weak (2,349 against 2,886 ppm at N = 20): a detector centred on the triangle's own level, and
more sub-sampling gain at the low-gain lock points.

The clean-clone CI of 2026-12-22, started 21:32 UTC, ran attempt 5 with the model's other repair, the sampling
detector measured at 0.8 GHz for N = 20: 0.68 and 0.83 at tt, 0.82 and 1.01 at ss, 0.64 and 0.73 at ff for N = 20
and 25, with the hand-off sweep at 0 everywhere and the cold start at 11.4 to 14.6 us.

## The budget from the hardest start, and attempt 6: the acquisition gear on the model

The budget was corrected before any further attempt (Hand-off budget, section Definitions). Its residual now comes
from cold starts across the control window as well as from starts beyond the outer zone, and its capture from the
inner zone's edges with the helper enabled. On the measurements of model bench runs of commit 85d5a39's tree
(`signoff sim signoff/andsam.toml model --corner C --samples 0`, 2026-12-23, 20:30 UTC) it reads 0.84 and 0.87 at
tt, 2.65 and 1.43 at ss and 1.35 and 1.31 at ff for N = 20 and 25, against 0.66 to 1.12 for the old budget on the
same data.

Attempt 6 sized the plan's acquisition gear on the model alone, with `make gear-study` (`python3 -m
model.gear_study` on the same three run folders, 2026-12-23, 21:40 UTC): R1 scaled while `acq` is high, every
helper charge scaled with it, the same budget. Its table is in Hand-off budget, section The acquisition gear, sized
on the model. R1 times 1.5 with the helper at 2/3 gives 0.45 and 0.46 at tt, 1.37 and 0.76 at ss and 0.53 and 0.41
at ff, with the sub-sampling margin at 48.2 degrees or more, but the widest crossover at ff (4.23 MHz) passes
fref/10. R1 twice with the helper at half gives 0.29 to 0.89 but drops the margin to 35.9 to 43.8 degrees. No gear
within the margin and bandwidth caps closes ss at N = 20, where a cold start leaves 4,380 ppm with the gear. With the gear falling at lock in the cycle model (the logic's `acq`, `make gear-study` of 22:57 UTC), the fall
moves the locked phase 10.5 ps at ss with R1 times 1.5 and 7.2 ps with 1.35, against the plan's 10 ps, and the
model's sweep fails one start of 512 at ss with either. The gear is not built in the circuit yet.
