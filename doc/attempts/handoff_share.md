# handoff_share: what the helper leaves at its first hand-off over what the sub-sampling loop captures alone (at most 0.5)

The row is missed at every corner and both N, and no circuit change has been tried on it yet. The figures come
from the model bench (`python3 -m model.bench` under signoff) in the clean-clone CIs of 2026-12-22, started 14:02
and 15:45 UTC, which gave the same values, and the method is in Hand-off budget.

| attempt | what was tried | tt | ss | ff |
|---|---|---|---|---|
| 0 | the helper as built: three 30 uA units, least pulse about 50 ps | 1.78 to 1.79 | 2.40 to 2.42 | 1.49 to 1.60 |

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
