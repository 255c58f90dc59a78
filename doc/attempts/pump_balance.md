# pump_balance_missing: every mismatch sample keeps a balance point of CP1 less CP2 (at most 0 levels without)

The loop settles where CP1's charge into `vctrl` equals CP2's out of `x`. The pump-pair bench (`benches/pump_pair.spice`,
`make pump-pair`, outside CI)
drives the detector from the real ring at the band and pump code of the search, holds `vctrl` and `x` together at
vmid and vmid +- 0.3 V, and looks for a rising zero of the net charge into C1, over the whole ring period where the
points about its guess find none. The row counts the levels of each of 20 mismatch samples that have no zero, at tt,
ss and ff. The shipped detector misses it.

| design | corner | levels without a balance point | run |
|---|---|---|---|
| shipped detector (dummy plate on vmid, five pump units), drawn and extracted | tt | samples 13 and 18 at vmid + 0.3 V (net charge -15.0 to -0.20 and -16.8 to -0.02 fC a cycle over the period); sample 2 at vmid stopped the bench's first version, its net charge -10.4 to -7.6 fC over 170 ps about the guess; sample 1's operating point did not converge (the bench's first version, before finer source steps); the other 16 balance at every level | `signoff sim signoff/andsam.toml pumps --corner tt -j 4`, 2026-12-24, started 18:52 UTC |
| shipped detector, drawn and extracted | ss | samples 5, 10 and 14 above zero over the whole period at every level (sample 10 +8.5 to +15.3 fC at vmid), samples 7, 11 and 18 below it at vmid + 0.3 V or at vmid too (sample 18 -9.9 to -0.43 fC at vmid), of the 16 samples read while the run went on | clean-clone CI of commit 5cb1c13, 2026-12-24, started 20:19 UTC, read at 21:32 UTC |

The nominal sample balances at every level and corner, with C1's multiplication 3.069 to 3.162 at the balance
point (`signoff sim signoff/andsam.toml pumps --samples 0 -j 3`, 2026-12-24, 19:55 UTC).

## Cause

The net charge into C1 is CP1's less CP2's, a third of CP1's signal, while the offsets of all five units add in it.
A DC reading of the units with the pulse on and the pair balanced, scratch decks of the units and their replica
bias at code 2 on the kit's mismatch (20 samples), gives the offset of the net current referred to the pair's
input. At ss it is 12.3 mV (one sigma) for the shipped units, and the low-Vt pair is most of it: a pair of 16 times
the area takes it to 8.9 mV.

| units (at ss) | net offset, one sigma | referred to the input |
|---|---|---|
| shipped: CP1 three units, CP2 two units, pfets 8/2 | 454 nA | 12.3 mV |
| the same, pfets 8/8 | 419 nA | 11.4 mV |
| three units, CP2 from the b sides of two of them | 403 nA | 10.9 mV |
| the same, pfets 8/8 | 261 nA | 7.1 mV |
| the same, pfets 8/8 and the replica doubled | 234 nA | 6.4 mV |
| the same, pfets 8/8 and the replica four times | 217 nA | 5.9 mV |

With CP2 taken from the b side of a CP1 unit, the pair's own offset moves charge equally into `vctrl` and out of
`x` and cancels in C1, so only one unit's pair offset is left and the standing pfets and the replica become the
lever. The same offsets at tt and ff are within 10 % of these.

## Attempts

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | the dummy plate on the isolation inverter's own mean (x-high poly 0.35 by 8 um, 59 kohm, into a 10 by 10 um nfet capacitor, about 50 ns) in place of vmid, drawn in Magic, DRC and LVS clean, extracted | ss: the nominal sample balances at every level, 7 ps from the reference crossing at vmid, but of the 13 mismatch samples that reached vmid 6 lost the balance point at one level or more, the net charge spanning only about 9 fC over the period (sample 4 at vmid -9.8 to -0.56 fC, sample 5 +1.8 to +10.8 fC) | the drawn block in a copy of the tree, `signoff sim signoff/andsam.toml pumps --corner ss -j 3`, 2026-12-24, 19:25 to 19:37 UTC, stopped there to move to the bench's next version |
| 2 | three pump units whose b sides feed `x` from two of them, and the dummy plate on the triangle's own mean (res_high_po 0.35 by 23 um from `tri` into two 10 by 10 um nfet capacitors), on the schematic | ss: 19 mismatch samples finished, and the 16 read from the run folder before it was reused balanced at every level; sample 7's operating point did not converge in that version of the bench; the nominal sample's multiplication 2.861 to 3.419 over the three levels, against 2.974 to 3.074 with attempt 1's mean reference alone on the schematic, where 19 samples finished too and the 18 read balanced at every level | `signoff sim signoff/andsam.toml pumps --corner ss --schematic -j 3` in two copies of the tree, 2026-12-24, 17:47 to 18:26 UTC |
| 3 | attempt 2 with the standing pfets 8/8 in place of 8/2, the replica doubled, and attempt 1's reference on the dummy plate | ss: 13 mismatch samples finished and balanced at every level, and a 14th at the two levels it reached; sample 9's operating point did not converge in that copy's bench, which lacked the finer source steps, and the run was stopped at 20:08 UTC | `signoff sim signoff/andsam.toml pumps --corner ss --schematic -j 2` in a copy of the tree, 2026-12-24, started 19:37 UTC |
| 4 | attempt 3 drawn and extracted: three units, each with a second steering pair that takes its b side to `outb` during the pulse (to `x` for the two outer units, to `dump` for the middle one), standing pfets 8/8, the replica tail doubled under a 8/8 load of four, and attempt 1's reference on the dummy plate; same outline, 163.0 by 81.5 um, DRC and LVS clean | real ring: at tt all 20 mismatch samples balance at every level (samples 1 and 2 then end on a failed measure of the bench's anchor run, so they give no figure), at ff the 18 that finished do and samples 1 and 13 ran past the 30-minute time-out; at ss samples 5, 7, 13 and 18 lose the balance point at one level or more (sample 18 at all three, its net charge over the period -7.0 to -0.55 fC at vmid), 13 balance at every level and samples 1, 2 and 6 ran past the 30-minute time-out; the nominal sample's multiplication 3.073 to 3.091 at tt, 3.122 to 3.230 at ss and 3.065 to 3.080 at ff; on the stand-in tap the nominal sample gives 3.063 to 3.095 at tt and 3.047 to 3.086 at ff, but at ss its lock search does not settle, its net charge over the period spanning only -5.2 to +0.42 fC | `signoff sim corners/pump_pair.toml pump_pair -j 6` and `--samples 0 -j 2`, `signoff sim signoff/andsam.toml pumps --samples 0 -j 3`, on the branch `dual-units`, 2026-12-25, 00:31 to 01:51 UTC |

Attempt 1's drawing is kept on the branch `detector-centre`, and attempt 4's drawing, with attempt 1's, on the
branch `dual-units`; neither is on main. Attempt 4 mends tt and ff on the real ring but not ss, where the nominal
sample itself has little positive side. Over a whole ring period at vmid, the nominal sample at ss gives CP1 -20.2
to +10.4 fC, CP2 -11.7 to +8.9 fC and their difference -8.4 to +1.5 fC a cycle (the real-ring deck with the
whole-period sweep forced, by hand, 2026-12-25, 01:20 to 01:31 UTC). CP1's range is lopsided, and CP2's less so, so the
difference starts from an offset that the nominal sample already carries at ss. Integrating over the whole
reference cycle in place of the pulse's 14 ns moved the difference by 0.05 fC (01:12 to 01:15 UTC), so the offset is charge that the
pulse delivers. Attempt 4 also changes the detector's gain on the real ring: Kt1 198, 89 and 294 uA at tt, ss and ff (codes 2, 3
and 2) against the shipped block's 149, 95 and 243 uA (pump-pair bench, nominal, 2026-12-24, 19:55 UTC), because
three pairs load the sampled lines where five did. The model bench at ff with the drawn attempt then gives a sub-sampling bandwidth of 2.36 to
3.54 MHz and a phase margin of 52.6 to 64.5 degrees (`signoff sim signoff/andsam.toml model --corner ff`, 01:20 to
01:37 UTC), inside their rows. The schematic of attempt 4 reads a multiplication of 3.298 to 3.530 at tt on the real
ring, above 3.45, while the extracted block reads 3.073 to 3.091.

The same sweep with the sampler's nodes saved (by hand, 2026-12-25, 01:48 to 02:04 UTC) points past the triangle.
The triangle sits evenly about its mean (0.725 to 0.955 V about 0.836 V), but the difference on the pair's gates,
the same from 2.5 to 7 ns after the reference edge, spans only -29 to +19 mV over the period, while their common
mode moves from 850 to 874 mV. The difference on the floating capacitor was read at the edge itself, before the
track switch opens, so the held value was not measured. The next step is the sampling and the transfer: the held
difference at the switch's opening, the gate capacitance of the three pairs, which changes with their split, and
the common mode that the held plates bring to gates reset to `vmidq`.
