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

Mismatch is not all of it. A common-mode current, one that leaves a unit's two sides alike, reaches C1 through
every output: CP1's three sides push it into `vctrl` and CP2's two sides into `x`, so C1 gets it five times, while
the net signal is one unit's. With the two gate lines tied together, so that no signal reaches the pumps,
attempt 4 (below) put -2.7 fC a cycle into C1 at tt and code 0 and -5.5 fC at code 7 on the schematic, and its
drawn block -1.9 and -1.5 fC at tt and ss, code 0, all at vmid (copies of the stand-in pump bench, by hand,
2026-12-25, 05:40 to 06:38 UTC). Over the whole ring period the drawn block's net charge at ss spans -5.2 to +0.42
fC, so that offset takes up most of its positive side. With the gates held on vmid instead, the schematic gave
-2.0 and -3.9 fC, and the difference, -0.7 fC at code 0, is the gates' common mode, which the transfer lifts by
about 49 mV during the pulse at tt. The rest has two causes, both in the design failures (sspd): the output
switches open while their node floats and leave their channel charge in the outputs, and the replica tail's drain
sits away from the units' tails.

## Attempts

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | the dummy plate on the isolation inverter's own mean (x-high poly 0.35 by 8 um, 59 kohm, into a 10 by 10 um nfet capacitor, about 50 ns) in place of vmid, drawn in Magic, DRC and LVS clean, extracted | ss: the nominal sample balances at every level, 7 ps from the reference crossing at vmid, but of the 13 mismatch samples that reached vmid 6 lost the balance point at one level or more, the net charge spanning only about 9 fC over the period (sample 4 at vmid -9.8 to -0.56 fC, sample 5 +1.8 to +10.8 fC) | the drawn block in a copy of the tree, `signoff sim signoff/andsam.toml pumps --corner ss -j 3`, 2026-12-24, 19:25 to 19:37 UTC, stopped there to move to the bench's next version |
| 2 | three pump units whose b sides feed `x` from two of them, and the dummy plate on the triangle's own mean (res_high_po 0.35 by 23 um from `tri` into two 10 by 10 um nfet capacitors), on the schematic | ss: 19 mismatch samples finished, and the 16 read from the run folder before it was reused balanced at every level; sample 7's operating point did not converge in that version of the bench; the nominal sample's multiplication 2.861 to 3.419 over the three levels, against 2.974 to 3.074 with attempt 1's mean reference alone on the schematic, where 19 samples finished too and the 18 read balanced at every level | `signoff sim signoff/andsam.toml pumps --corner ss --schematic -j 3` in two copies of the tree, 2026-12-24, 17:47 to 18:26 UTC |
| 3 | attempt 2 with the standing pfets 8/8 in place of 8/2, the replica doubled, and attempt 1's reference on the dummy plate | ss: 13 mismatch samples finished and balanced at every level, and a 14th at the two levels it reached; sample 9's operating point did not converge in that copy's bench, which lacked the finer source steps, and the run was stopped at 20:08 UTC | `signoff sim signoff/andsam.toml pumps --corner ss --schematic -j 2` in a copy of the tree, 2026-12-24, started 19:37 UTC |
| 4 | attempt 3 drawn and extracted: three units, each with a second steering pair that takes its b side to `outb` during the pulse (to `x` for the two outer units, to `dump` for the middle one), standing pfets 8/8, the replica tail doubled under a 8/8 load of four, and attempt 1's reference on the dummy plate; same outline, 163.0 by 81.5 um, DRC and LVS clean | real ring: at tt all 20 mismatch samples balance at every level (samples 1 and 2 then end on a failed measure of the bench's anchor run, so they give no figure), at ff the 18 that finished do and samples 1 and 13 ran past the 30-minute time-out; at ss samples 5, 7, 13 and 18 lose the balance point at one level or more (sample 18 at all three, its net charge over the period -7.0 to -0.55 fC at vmid), 13 balance at every level and samples 1, 2 and 6 ran past the 30-minute time-out; the nominal sample's multiplication 3.073 to 3.091 at tt, 3.122 to 3.230 at ss and 3.065 to 3.080 at ff; on the stand-in tap the nominal sample gives 3.063 to 3.095 at tt and 3.047 to 3.086 at ff, but at ss its lock search does not settle, its net charge over the period spanning only -5.2 to +0.42 fC | `signoff sim corners/pump_pair.toml pump_pair -j 6` and `--samples 0 -j 2`, `signoff sim signoff/andsam.toml pumps --samples 0 -j 3`, on the branch `dual-units`, 2026-12-25, 00:31 to 01:51 UTC |
| 5 | attempt 4 with pulse and pulseb non-overlapping (two nand2 and two inverters before the equal drivers), a replica of the pair between `pbias` and the replica tail (gate on `vmidq`), and 16/4 loads in place of 8/8; drawn in the same 163.0 by 81.5 um outline, DRC, LVS and extraction clean | schematic: gates held on vmid, C1 gets +0.08 and -0.32 fC a cycle at tt, codes 0 and 7, and -0.06 and -0.52 fC at ss; on the real ring at ss all 17 samples that finished balance at every level, with multiplication 3.03 to 3.31, and samples 1, 2 and 6 stalled in the operating point; nominal on the real ring 3.16 to 3.46 at tt and 2.96 to 3.49 at ff; on the stand-in tap 3.02 to 3.31, 3.02 to 3.26 and 2.71 to 2.96 at tt, ss and ff. Drawn and extracted, stand-in tap: every sample at tt (2.98 to 3.16) and ff (2.97 to 3.12) gives a value, but at ss the nominal sample's lock search does not settle, its net charge spanning -4.1 to +0.87 fC over the period at code 0 and vmid, and 14 of 20 samples give none (11 whose search does not settle, 3 with no rising zero); drawn, on the real ring, every finished tt (7) and ff (7) sample balances at every level, but at ss 5 of the 7 that finished lose it, four of them at vmid + 0.3 V | schematic: `signoff sim corners/pump_pair.toml pump_pair --corner ss --schematic -j 6` and `--samples 0 --corner tt,ff`, `signoff sim signoff/andsam.toml pumps --samples 0 --schematic`, 2026-12-25, 06:24 to 07:01 UTC, the pump-pair bench with the anchor-run mend of commit f9d9a27; drawn: `signoff sim signoff/andsam.toml pumps -j 8`, 07:03 to 07:18 UTC, and `signoff sim corners/pump_pair.toml pump_pair --corner ss -j 3` and `--corner tt,ff --samples 8 -j 5`, 07:12 to 07:41 UTC, stopped there; all on the branch `attempt5` |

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
mode moves from 850 to 874 mV. The offset behind that lopsided range is the common-mode charge described under
Cause, which attempt 5 takes out.

Attempt 5's drawing is kept on the branch `attempt5`, and as a patch against commit 1b6bb4a beside this record
(`pump_balance_attempt5.patch`). It is not on main either, because drawn it loses the balance point at ss on the
stand-in tap, the nominal sample too, whose multiplication is a row that main meets at ss. On the schematic the
pumps' common-mode charge is gone and every finished ss sample balances on the real ring, so what is left is in the
drawing. Drawn, the net charge's swing over the period halves: at ss, code 0 and vmid on the stand-in tap it spans
-4.1 to +0.87 fC against -6.4 to +4.1 fC on the schematic, and CP1 -10.0 to +4.8 fC against -17.6 to +15.0 fC (the
whole-period sweep forced, by hand, 2026-12-25, 07:23 to 07:26 UTC). The triangle spans 260 mV drawn against 311 mV
(07:20 to 07:23 UTC), and the loss is in the transfer onto the gates. Over the period the difference tracked on the
sampling capacitor just before the reference edge spans 133 mV drawn against 174 mV on the schematic, but the
pair's gate difference during the pulse spans 36 mV against 106 mV (ss, code 0, vmid, the stand-in tap stepped 100
ps a cycle, by hand, 07:28 to 07:33 UTC). On the schematic the gates keep 0.61 of the tracked swing and drawn 0.27,
as if each gate line carried about 95 fF more than the schematic's, where the reduced netlist puts about 27 fF of
wiring on each. Where the rest goes, more load on `samp` and `dum` or a reset switch that still conducts while the
transfer switch shares, is the next step. Through its zero the gates' difference moves 0.16 mV a picosecond drawn
against 0.30 mV on the schematic, while CP1 takes 0.41 and 0.31 fC a millivolt of it over the period, so the pumps
themselves are not weaker drawn.

On the real ring the drawn block balances at every level on every tt and ff sample that finished (tt samples 1 and
3 to 8, ff samples 2 to 8), but at ss only on samples 4 and 8 of the seven that finished. Samples 3, 5, 7 and 10
lose it at vmid + 0.3 V (net charge -9.7 to -0.03, -11.1 to -0.37, -9.2 to -1.2 and -8.8 to -0.44 fC a cycle), and
sample 9 at every level (-27.0 to -5.1 fC at vmid). That is worse than attempt 4 drawn, and the top of the window
is where the pumps' common-mode charge remains largest on the schematic (-0.65 fC at ss and code 0 with the gates
held on vmid). Operating points stalled on ss samples 1, 2 and 6, tt sample 2 and ff sample 1, and the runs were
stopped at 07:41 UTC (`signoff sim corners/pump_pair.toml pump_pair --corner ss -j 3` and `--corner tt,ff --samples
8 -j 5`, 2026-12-25, from 07:12 UTC).
