# c1_mult_min and c1_mult_max at ss with the drawn sampling detector (mean - 3 sigma at least 2.55, mean + 3 sigma at most 3.45, 20 samples)

The rows are met on the schematic detector at every corner (clean-clone CI of 2026-12-22, 21:32 UTC: 2.96 to
3.29 at ss) and missed at ss once the pump bench simulates the drawn block. tt and ff stay met in every attempt.
Each figure comes from the pump bench's 20 mismatch samples at ss in a whole `signoff run signoff/andsam.toml`.
A sample whose run stops counts as a failure of both rows, because the row can't be judged on it.

| attempt | what was tried | ss, sample 13 | ss, the other 19: mean - 3 sigma to mean + 3 sigma | run |
|---|---|---|---|---|
| 1 | the drawn block in every bench, fingers merged, every coupling kept, pump table fitted on it | CP1's charge +2.1 to +14.3 fC over a whole ring period, no lock point | 2.604 to 3.489 | side line `sspd-in-loop`, clean-clone CI of 2026-12-21, 21:54 UTC |
| 2 | the same drawing on the reduced netlist (couplings to quiet nodes folded to ground), the held-plate band bank, the pump table fitted again | the same, +2.1 to +14.3 fC, no lock point | 2.673 to 3.439 (mean 3.056, sigma 0.128) | clean-clone CI of commit d8e785b, 2026-12-23, started 04:29 UTC and stopped at 05:55 UTC after its block benches |

Sample 13 is the same draw in both runs, because every sample has its own fixed seed. Its offset keeps CP1's
charge above zero over the whole ring period, so the sampled triangle never reaches the dummy's level there.
Which device's mismatch does it was not traced. The reduction moved
the multiplication by under 1 % (Sampling detector layout, section Reduced against Magic's netlist), so it is
neither the cause nor the cure. The cure is the detector centred on the triangle's own level (the dummy plate's
reference taken from the triangle's mean), which needs the block redrawn and measured again at every corner and
crossing. It is not built, so there is no third attempt yet, and the rows stay pending with attempt 2's figures. The
clean-clone CI of commit 8c1ef7e (2026-12-23, 09:44 UTC), which put attempt 2's tree into every bench again with
no change to the detector, lost the same sample (`doc/runs/ci-2026-12-23-0944-drawn.log`); it is a repeat, not an
attempt.
