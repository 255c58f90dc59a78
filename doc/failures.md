# Design failures

Each entry is something that did not work while the design was brought up, with its cause and the fix.

## Behavioural twin loop

**Dead-zone PFD twin answered 1 ns late.** The PFD's flip-flops switched about 1.1 ns after their clock in the
first twin loop, so every pulse was a nanosecond late and the dead zones looked a nanosecond wider. XSPICE's
`d_dff` has output rise and fall delays of its own, which default to 1 ns beside `clk_delay`. The twin now sets
them to 1 ps.

**Dead-zone delay line stuck high.** With a rise delay of 1.5 ns and a fall delay of 1 ps, a raw PFD pulse shorter
than the zone made the delay line's output rise after its input had already fallen, and stay high until the next
pulse. The next cycle's pulse then passed with no dead zone, and the helper pumped at a 0.6 ns error. Equal rise
and fall delays make the delayed copy a shifted copy, so the pulse minus the zone is exact.

**Helper hand-off left a frequency error.** In the first locked twin run (plan values, band 7 at tt) the helper
brought the phase error from 1.8 ns to within the inner zone in 0.3 us and fell silent, but vctrl's integral was
still 6 mV high, about 3000 ppm. The sub-sampling loop, whose pump saturates beyond its linear range, could not
remove that before the phase drifted past 1.5 ns, so the helper acted a second time at 1.0 us, and the loop locked
at 2.7 us. No change was made: the second acquisition is expected behaviour of the dead-zone hand-off, and the
whole-loop run allows 3 us for it. The sub-sampling pump's saturated current, which sets how large a residual
frequency error it can take over, is recorded with the pump bench.

## ring

**Head mirror out of saturation.** In the first sizing the gain of band 15 at tt fell from 1016 to 337 MHz/V across
the window, because the narrow pfet heads ran at a high overdrive and lost their headroom against the switching
pfet. The heads and the replica diode were made about three times wider at the same current.

**Duty of 44.6 % at 1.0 GHz.** The fixed pfet head was much weaker than the fixed low-Vt foot, so the rise took
422 ps against a 268 ps fall. A wider fixed head, a wider switching pfet and a smaller fixed foot bring the duty to
49.97 % at tt.

**Band plan short at the corners.** The first cut put the fastest band's top at ss only 2 % above 1.04 GHz, and
after the duty fix the slowest band's bottom at ff sat at 0.817 GHz, above 0.77 GHz. The fixed load capacitor was
lowered and the bank unit raised (66 fF and 21.4 fF), which gives 1.146 GHz and 0.721 GHz.

**Gain outside 300 to 900 MHz/V in some bands (open, pending row `ring_gain`).** The window's bottom sits near the low-Vt threshold, so the
lowest segment's slope is about 0.6 of the middle ones, and with capacitor bands the gain scales with frequency over
an 8 to 1 span across corners. Every band that holds 0.8 or 1.0 GHz at a corner stays inside 300 to 900 MHz/V; the
others do not. The model will carry the measured gain of every band.

**Bench vectors lost between runs.** Vectors made with `let` after a `tran` belong to that run's plot and vanish
at the next one. Every vector is now declared before the first analysis.

**No edge times at ff, 125 C and 1.71 V.** At this crossing the ring bench's rows were voided, although every band
oscillated (0.53 to 1.77 GHz over the window), because the 10-90 % edge measures on `out` and `tap` found no
crossing. The swing was at fault, not the measure. At 1.0 GHz (band 9, vtune 0.847 V) both nodes fall no lower
than 0.200 V, 11.7 % of the supply, because the starved foot is still discharging when the next rise begins, and
they reach 95.8 % at the top. At tt the swing is 3.7 to 98.3 %. The bench now prints the swing of both nodes as
`out_low_pct`, `out_high_pct`, `tap_low_pct` and `tap_high_pct`, measures the edges only where both levels are
crossed, and otherwise prints a note in their place, so that a failed measure can neither void the band rows nor
leave a zero. With that change the crossing gives a band margin of 16.4 % (`signoff sim signoff/andsam.toml ring
--corner ff --at temp=125 --at vdd=1.71`, 2026-12-20). The `duty` and `divider` benches were later run at that
crossing (`ff_hot_low` in Crossing corners). The divider keeps a margin of 89.2 %, and the duty cycle misses for
another reason (next note).

**Duty moves with temperature (open).** At 1.0 GHz the ring's own duty at `out` rises from -40 C to 125 C by
4.4 points on slow transistors (47.8 to 52.2 %) and by 5.2 points on fast ones (48.4 to 53.6 %, with the supply
at 1.71 V when hot), and the outbuf lowers it by about 2 points on slow transistors and less than 1 point on fast ones. The sign-off
corners pair slow with hot and fast with cold, where the two shifts partly cancel. The crossings add them:
`duty_min` is 43.09 % at slow and cold, and `duty_max` 55.33 % at fast and hot (mean - 3 sigma and mean + 3
sigma of 20 samples, `make crossings`, 2026-12-21). No fix was made. A shift of the balance cannot hold both
ends, because the one needs 1.91 points more and the other 0.33 points less, so the ring's rise and fall must
track over temperature or the output must be corrected for duty.

**Slow bands read with vtune 20 mV high.** The capacitance step of 20 mV at 40 ns was reached by every sweep run
longer than 40 ns (3 ns and 24 periods), which at tt were the slower points of bands 0 to 6, so their last cycles
ran at the stepped vtune and read up to 0.37 % fast (band 0 at 0.75 V), and up to 0.79 % at ss. The step source
now stays at zero until the capacitance run, and the old bench with its step removed agrees with the new one
within 0.014 % at every point at tt and ss (`signoff sim signoff/andsam.toml ring --corner tt`, and `--corner ss`,
on a copy of the project with the old deck, 2026-12-20 and 2026-12-21). The lowest gain moved from 244 to 232 MHz/V at tt and from 166 to
149 MHz/V at ss.

**vtune capacitance read 134 fF.** The bench integrated the step source's current between rising edges of `out`,
where the starving devices' gate current peaks, at 50 steps a cycle, and the partial steps at the ends of the
windows lost about a third of the step's charge. A current-controlled source into 1 pF now meters the charge,
which is averaged over four whole cycles before and after the step. At tt the bench reads 206 fF
(`signoff sim signoff/andsam.toml ring --corner tt`, 2026-12-20). C2 of 1.35 pF is still more than twice that.

**Switched-off band plates left floating.** Each band capacitor's plate was tied to vss by its switch when the bit
was low and left floating when it was high. The off switch's drain junction clamped the plate whenever the stage
output pulled it below ground and charged it a little more every cycle, so after a start or a band switch the
ring's frequency rose by 206 ppm at tt, 484 ppm at ss and 26 ppm at ff from the window at 0.1 us to the one at
1.6 us (Ring frequency creep after a start from the operating point). A minimum pfet keeper per bit, gated by the
select line, now ties an off plate to the stage output, and the creep is within 1 ppm at every corner.

**Keepers sized with the bank slowed the fast bands.** The first keepers followed the binary bank (1, 2, 4 and 8
devices a stage). Their channels and junctions load `out` in every band, and band 15 at tt fell from 1.387 to
1.307 GHz at vmid (`signoff sim signoff/andsam.toml ring --corner tt`, 2026-12-23, started 02:58 UTC). One
device a bit still settles a switched-off plate within tens of nanoseconds (bank 2 in about 12 ns at tt), and
with it band 15's top at ss fell only from 1.147 to 1.130 GHz.

**Search margin at ff with the keepers.** The search's sweep scales the ring up by one band step, so at ff and
N = 20 its margin is set by the bottom of band 0. The keepers alone left that bottom at 0.720 GHz and the margin at
4.76 % (the model's band search on the table of `signoff sim signoff/andsam.toml ring --corner ff`, 2026-12-23,
started 03:03 UTC). The bank unit was raised from 21.4 to 22.7 fF, 6 % on every bit, which puts the bottom at
0.695 GHz and the model bench's search margin at 7.92 % (attempts on phase_drift, the fifth).

## helper_cp, filter and bias

**Up replica out of regulation.** An nfet-input amplifier driving the HP2 mirror gate lost regulation near the top
of the window, and the replica's drain sat 120 mV below vctrl at 1.5 V. The amplifier now drives a low-Vt cascode
over the mirror diode.

**Short pulses pumped the wrong way, then HP2 took nothing from them.** With HP2 switched at its drain, pulses of 1 ns
or less gave a net charge of the wrong sign (60 ps up gave -20 fC at tt), because the idle mirror kicked its gate at
turn-on. Switching HP2 at its source and turning it on late kept the sign, but a 150 ps up pulse then delivered
14.5 fC into vctrl and 14.8 fC into C1 at ss, so the helper saw the drawn C1 alone on the pulses of the hand-off.
All four pumps now run all the time and are steered between their output and a dump node held at vctrl, so no
mirror gate or source node moves as a pulse starts and HP2 carries its share from the first picosecond. HP2's
switches are driven through inverters from HP1's own gates, so both pumps start on the same edge and stop on the
same edge. The figures in this and the next five notes come from the helper bench, run by `signoff sim` or by hand
from copies of its width sweep, on 2026-12-21.

**Skew between true and bar set the multiplication.** With HP1 and HP2 switched directly by the same true and bar
signals, every picosecond by which bar lagged true widened HP1's pulse and narrowed HP2's. Up and dn moved in
opposite directions, and no sizing of the inverter and pass-gate split held both within 2.55 to 3.45 on 150 ps
pulses (2.4 up and 3.6 dn at tt in the first cut). Driving HP2 from inverted copies of HP1's gates makes a skew
move both pumps alike. A cross-coupled pair between true and bar aligned them as well, but it swallowed every
pulse shorter than about 120 ps at tt and 150 ps at ss, and pulses just above that limit gave a net charge of the
wrong sign.

**Dump offset.** The followers carry the difference between the pump currents, about 2 uA at ss, and with 10 uA
tails the dump sat 22 mV above vctrl at ss and 12 mV below it at ff. That offset is shared into both outputs as a
pulse starts, and it moved the 150 ps up multiplication from 2.5 at ss to 3.4 at ff. The follower tails are now
30 uA, which holds the dump within 16 mV of vctrl at mid-window at every corner and crossing.

**HP2 dn ran away at the top of the window.** A drain switch added to the dn master to match HP2 dn's own switch
left the master no headroom at vctrl 1.455 V at ss. HP2 dn then carried 94 % of HP1's charge on 20 ns pulses, and
the helper_charge share fell to 0.20. The master has no drain switch, which leaves HP2 dn 3 % low on 20 ns pulses
(multiplication 2.81 to 2.84 at mid-window).

**Pulses at the edge of what the drivers pass.** The drivers swallow pulses shorter than about 90 ps at tt, 115 ps
at ss and 72 ps at ff (widths at the source of the helper bench), and both pumps then deliver nothing. Just above
that limit, 2 um HP1 up switches let HP2 take up to 0.7 fC more from x than HP1 put into vctrl (74 to 78 ps at ff,
vmid - 0.3 V). At 1 um the net charge stays positive at every width checked, at the cost of headroom near the top
of the window (helper_charge 0.64 at ss instead of 0.83).

**Bench step.** The charge of a 150 ps pulse came out 5 % off with a 10 ps step and 1 % off with 4 ps, which moved
the multiplication by up to 0.5. The width sweep runs short pulses with a 2 ps step, which agrees with 1 ps.

**Switch leakage at ss.** Pfet switches of 0.15 um length leaked 5.9 nA into vctrl at 125 C. At 0.25 um the
leakage is 11 to 23 pA.

**Slow hold.** Standard-Vt transmission gates at mid-rail took 1.2 us to settle C1 from 0 V at ss. Low-Vt gates and
a 120 uA follower tail in the vmid buffer bring it to 743 ns.

**vmid under hold.** With hold closed, C1 and C2 hang on vmid, and a 10 uA load step took 190 ns to settle at ss
against the plan's 120 ns (with hold open, 12 ns). The follower's settling on that load goes with its
transconductance: a 240 uA tail gave 112 ns and a 320 uA tail 97 ns at ss (56 ns at tt, 31 ns at ff; bench
`vmid_step`, `signoff sim` at each corner). The tail is now 320 uA, 0.36 mW more than before, and the cold-start
hold settling at ss fell to 484 ns.

**Helper bench against the real filter.** Into the real filter a 20 ns pulse delivers 16 to 19 % more net charge
than the bench, with its sources on vctrl and x, shows, because the replica follower takes about 10 ns to follow
vctrl's 0.3 V step. The error only adds net charge, so the sign never reverses. A faster follower rang, so the
slower one was kept, and the model must take the helper's multiplication for long pulses as about 2.3, not 3.

**Short PFD pulses swallowed by the helper's drivers.** The model's cold-start and hand-off sweep at tt parked the
loop at the edge of the outer dead zone: a PFD pulse under about 90 ps died in the helper's input inverter, so the
helper moved no charge, yet the pulse set `hlp_act` and the lock count never started. Cause found by the model
(`model/cycles.py` with the helper's measured charge against width), then seen in the helper bench: 60 ps pulses
delivered under 2 fC. Fix: an input catcher on up and dn (a wide nfet pulled by the pulse, restored by a weak
long pfet about 0.2 ns after it ends), so every pulse the PFD passes reaches both pumps. The helper bench then
read 15 to 23 fC for 60 ps pulses and a multiplication on short pulses of 2.81 to 3.07 at tt, ss and ff (single
`signoff sim` runs of the helper bench, 2026-12-21).

**Near units that held the phase in the outer zone.** The helper's extra CP2 units for the part of a pulse inside
the outer zone first had a copy of the input catcher, so that they switched with the main units. The catcher
stretches the least pulses, and the near unit then took back 0.92 to 1.02 of their charge at ss. Such pulses
leave nothing on C1, and a small frequency offset was held by one of them every cycle at a fixed phase inside the
outer zone: the model's cold start at ss never locked for the two targets at the low end of the window (helper
bench at ss and the model's evaluation on the checklist CI's model data, 2026-12-22). The near chain has no
catcher now, so the least pulses keep the outer zone's share (0.64 to 0.68 at 60 ps) and pull such an offset out,
and the near share grows with width to 0.95 to 1.0 at 3 ns.

## pfd_dz

**Gate delays cannot hold the zones.** The kit's plain gates spread by 1.9 to 2.1 times between ss and ff, against
the inner zone's 2 to 1 window. Each zone now starts with a long-channel delay cell (1.25 to 1.36 times spread),
and and2 stages fed by the raw pulse cancel the reset path.

**Zones read 0.1 to 0.2 ns low from wide pulses.** Narrow pulses are swallowed in the and2 stages and the output
buffers, so the first design's inner zone measured 0.61 ns at tt. One and2 stage was removed after the threshold
was measured directly.

**Activity flag stuck high.** The first clear pulse was 0.12 ns wide and never pulled the latch down, and a latch
of kit cells barely cleared within 0.24 ns. The clear is now widened with a delay cell, and the latch is a ratioed
transistor latch with a clear device strong enough that its keeper cannot set it again.

**Search bias from the zone state.** A 1 ns trial put the dn tap before the ref edge while the earlier cycle's
outer zone was still selected, so ff read 0.59 ns. The bench now finds the inner zones by bisection, with a 20 ps
step, since a 100 ps step moved the result by 38 ps.

**`!=` in an ngspice `if` is always false.** It raises a parser error that is only printed, so the first activity
check could never count an error. The bench uses `ne`.

**Kit-cell detector too heavy for the loop run.** Built of kit cells, the PFD was 339 of the top's 671 MOSFETs and
the largest share of the whole-loop transient. It is now 56 transistors of its own: two dynamic flops with a
shared reset, and each zone tapped from a high_po resistor into a gate capacitor, read by a low-threshold
inverter, so the zones follow the resistor rather than gate delays. The reset path uses the same ramp, so it
tracks the zones over corners. The deadzone bench read an inner zone of 0.46, 0.51 and 0.42 ns and a zone gap of
1.52, 2.02 and 1.11 ns at tt, ss and ff, with no flag errors and no search misses (single `signoff sim` runs of
the deadzone bench, 2026-12-21).

**The near gate's load moved the outer zone.** The three-input gate that forms `near` from the raw pulse, `wait`
and the outer tap loads the outer tap's detector, and the outer zone grew by 49, 70 and 35 ps at tt, ss and ff
(dead-zone bench, 2026-12-22). At ss this put one of the model's 256 hand-off starts at N = 20 on a lock point at
the zone's edge, which the loop's settling crossed after lock was declared, and the helper as built failed the
same start with the same zones. The outer ramp's resistor was trimmed from 40 to 39 um, which gave 1.99, 2.53 and
1.53 ns, within 6 ps of the zones before, and the sweep passed at every corner again.

## divider and outbuf

**Divider clock collapsed above 2.4 GHz.** The input inverter, held to the size the ring may carry, drove the
prescaler's clock pins directly, so the clock swung only from 0.55 to 1.8 V and the divider failed at 2.29 GHz at
tt. A second clock inverter (n 1 um, p 2 um) now drives them.

**TSPC output dipped to 0.8 V on each rising clock.** The clocked foot of the output stage turned on while its
input was still precharged. A wider pull-down on that node and a narrower clocked foot limit the dip to 1.27 V.

**Duty shifted on the real ring.** An outbuf balanced on a 150 ps stand-in edge gave 2.5 to 3 % too much duty on
the ring's 300 to 400 ps edges, because the second stage switched well above mid-rail. Its pfet was cut to 1.6 um.

**Duty spread too wide.** A narrow standard nfet at the input spread the switching point by 32 mV, which the ring's
4.7 mV/ps slope turns into a duty sigma of 1.2 to 1.5 %, enough to put ss near 55.4 %. A low-Vt input nfet spreads
12 to 15 mV and brings sigma to 0.52 to 0.90 %.

**Operating point of a TSPC mismatch sample.** Gmin and source stepping failed in one sample at tt and the
transient fallback ran for over 10 minutes, so the divider and duty benches start from zero with `uic`.

**Duty bench lost its tuning at ff, 125 C and 1.71 V.** 13 of 20 samples were voided at this crossing. The bench
took the period between the third and fourth rising edges of a ring started from zero, which there is 1.224 ns
against a settled 1.437 ns (band 2, vtune 0.853 V, nominal sample), so its count of cycles was wrong, the secant
search ended at 0.747 GHz for 0.8 GHz in one sample, and the last run held too few cycles for its measures. The count now
starts after 3 ns and the period is read at mid-run. The rows at tt, ss and ff stay met and agree to one decimal
with the earlier figures (`signoff sim -j 1 corners/crossings.toml duty --corner tt`, and ss and ff, 2026-12-21).

**Timestep too small in the divider sweep.** PULSE breakpoints from a period rounded by `alterparam` fell 1e-23 s
apart at ff. The sweep now drives the divider from a sine through a kit inverter.

## sspd

**Pump tails sagged during the pulse.** The pulse timer's current source was mirrored from the pump bias line, and
its full-swing node coupled into the tail gates. The timer has its own small bias line. Its first devices were
large and slow (a 50 ns time constant), so the pulse width moved by 0.33 ns over the first cycles; they are now
1 um by 1 um.

**Multiplication of 3.6 to 3.8 from a common-mode step.** Grounded sample and dummy capacitors shared into the
pair's gates gave a common-mode step of half the difference, which the tail turned into current of the same sign
in CP1 and CP2, so CP2/CP1 read 0.72 to 0.75. A floating sampling capacitor, spread across the gates after the
hold, gives the pairs the difference alone.

**Curved detector.** Sampling the isolation inverter's edge directly gave an incremental gain that fell to 0.73 at
+26 ps. A capacitor on the inverter made a triangle centred at 0.7 V, not vmid, which was worse. An RC of 0.7 ns
after the inverter makes a triangle about the edge's mean, linear to within 4 % over +-45 ps.

**Held difference still settling in the pulse.** Transfer switches of about 12 kohm at mid-rail left the held
difference moving 2 ns into the pulse. They are now low-Vt devices 2 um wide.

**Quiet vmid too slow.** The dummy's quiet vmid first had a 32 ns time constant, so the first cycles measured
differently, and its MOS capacitor was first wired as a diode, which pulled vmid low. It is now about 3 ns, and
the bench adds a warm-up cycle.

**Multiplication followed the clamp's offset.** The dump node sat 7 to 22 mV above vctrl at ss, which made the
multiplication depend on the vctrl level with sigma about 0.1. A closer standing-current replica centred the
offset but pushed the multiplication to 3.0 to 3.7 at ss, so it was not kept. Larger clamp devices with 12 uA tails
and about 12 pF more on the dump node bring sigma to 0.05 to 0.09. The trend with vctrl remains, and ss has the
least margin (3.418 against 3.45).

**Lock search missed part of the period.** The bench's first search skipped two of ten 100 ps intervals, and at ss
5 of 20 samples had their lock point there, so those runs printed no pump lines. The search now covers the period
with a warm-up cycle and wraps round.

**Timestep too small at 130 ns.** A 10 ps step grid met a round tap breakpoint and ngspice stopped at a 1.25e-23 s
step. The tap delay is now an odd 0.5137 ns and the step 9 ps.

**C1 multiplication read low, and spread wide, from the first cycles.** The pump bench ran one warm-up cycle and
then five offsets 10 ps apart, one cycle each. The first cycle after the operating point reads several fC off, the
second still moves by up to 2 % of the signal at ss, and the charges settle over about ten more cycles by an amount
that differs from one mismatch sample to the next. A long form of the bench, with three warm-up cycles and each
offset held for three cycles in the order +20, -20, +20 ps so that the drift cancels, read the multiplication up to
2.6 % above the old bench on the same samples (`signoff sim signoff/andsam.toml pumps --corner tt --samples 3` on a
copy of the project with that deck, 2026-12-21). The bench now runs two warm-up cycles and then tap offsets of -20
and +20 ps on one staircase of 40 ps steps, because a cycle also keeps some memory of the step into it, and equal
steps make that memory the same at both points. It reads within 0.3 % of the long form on those samples, and the
sampled spread narrowed, as the table shows (`signoff sim signoff/andsam.toml pumps --corner tt --samples 20`, and
`--corner ss`, 2026-12-21, against the old bench at tt on 2026-12-20 and, at ss, the full run of 2026-12-20).

| figure | old bench | new bench |
|---|---|---|
| c1_mult_min at tt, mean and sigma | 3.026, 0.063 | 3.057, 0.045 |
| c1_mult_max at tt, mean and sigma | 3.088, 0.052 | 3.109, 0.032 |
| c1_mult_min at ss, mean - 3 sigma | 2.71 | 2.96 |
| c1_mult_max at ss, mean + 3 sigma | 3.42 | 3.29 |

**No zero of CP1 at ss and -40 C (open).** The detector bench stops at the slow and cold crossing with "CP1's
charge has no rising zero over one ring period": CP1 moves -62 to -4.9 fC a cycle over the whole period, and
the difference of CP1 and CP2 reaches no more than +0.65 fC, so the balance point barely exists. The tap's duty
moves with temperature as the ring's output does (ring section), so the isolation inverter's mean falls from
0.775 V at ss to 0.723 V, and the tracked difference on the sampling capacitor spans -217 to -31 mV against vmid,
where at ss it reaches +16 mV (copies of the detector deck stopped after the tracking run, 2026-12-21). No fix was made.
The vmid reference leaves only 16 mV at the triangle's peak even at ss. A reference on the triangle's own mean
removes the offset, but needs a pump unit whose multiplication holds at its balance point (the note on the
bottom plate, below).

**Gain spread read at CP1's zero, not where the loop locks.** The noise model's sampled slope, taken where the
tracked difference against vmid falls through zero, spread from 0.34 V/ns at ss to 1.34 V/ns at ff, because at
1.0 GHz the real ring's tracked triangle has its mean 68 to 141 mV below vmid and crosses vmid near its rounded
peak. The detector bench, with the real ring as the tap, shows the same spread in CP1's slope at its own zero
(84, 171 and 281 uA at ss, tt and ff). The loop does not lock there. It settles where CP1 and CP2 move equal
charge, and every pump unit carries a standing offset. With the pulse on and the pair balanced, its pfet gives
80 nA more than the pair draws at tt, because the replica tail sits at 0.59 V of drain against the units' 0.31 V,
and switching adds about as much again. With three CP1 units against two CP2 units this puts the balance point
five times as far from the reference crossing as CP1's zero, further down the triangle's falling side, so CP1's
slope at the balance point spreads 2.60 times from ss to ff, not four. There CP1 and CP2 each move 9 to 11 fC a
cycle in opposite directions. The vmid reference was kept (below).

**Bottom plate on the triangle's own mean, not kept.** A low-pass of `tri` (res_high_po 0.35 by 47 um into a
10 by 10 um nfet capacitor, about 40 ns) in place of `vmidq` on the dummy plate brought the triangle offset to
-3 to -5 mV and CP1's zero to the mean crossing, where CP1's slope spreads only 2.41 times (104, 176 and 250 uA).
At the balance point it did worse than vmid. The 0.7 ns RC makes the falling side an exponential that is steepest
near its top, and the balance point moved 45 to 130 ps down it, so CP1's slope fell by 13 to 28 % and its spread
rose to 2.97. Adding a replica of the pair above the replica tail (two low-Vt nfets of 6 by 0.5 um, gates on
`vmidq`) brings the replica to the units' drain voltage and cuts the standing offset to -19 nA and the charge at
balance to about 4 fC, which gives a spread of 2.44 with the mean reference. On the pump bench as it stood before
its rework, that pair lowered c1_mult_min to 2.35 at ss and 2.53 at tt (mean - 3 sigma of 20 samples), against
2.71 and 2.84 for the kept design and the specification's 2.55. The reworked pump bench's lock search, which
starts near the kept design's lock point, did not settle on it, so it has no figure there. A mean reference needs
a pump unit whose multiplication holds at the new operating point.

| sspd | corner | kt1 (uA) | kt2 (uA) | balance against CP1's zero (ps) | CP1 charge at balance (fC) | triangle offset (mV) |
|---|---|---|---|---|---|---|
| vmid reference (kept) | tt | 182.8 | 122.9 | -52.1 | -9.4 | -109.5 |
| | ss | 104.5 | 70.1 | -115.5 | -11.3 | -68.4 |
| | ff | 272.1 | 182.9 | -32.0 | -9.2 | -141.3 |
| mean reference | tt | 159.6 | 106.9 | -65.8 | -11.0 | -2.9 |
| | ss | 75.5 | 49.9 | -130.3 | -12.3 | -3.3 |
| | ff | 224.4 | 150.2 | -44.5 | -10.8 | -4.7 |
| mean reference and replica pair | tt | 174.3 | 117.6 | -22.3 | -3.9 | -3.2 |
| | ss | 106.2 | 71.8 | -38.1 | -4.1 | -3.6 |
| | ff | 259.0 | 175.2 | -15.7 | -4.2 | -4.6 |

Every row is from `signoff sim -j 1 signoff/andsam.toml detector --corner C` of 2026-12-21, the two variants with
their netlist in a copy of the tree. The standing offsets are from an operating point of the sspd with the pulse
held on and both gates on vmid, and the multiplication figures from `signoff sim -j 1 signoff/andsam.toml pumps
--corner C --samples 20` of the same date.

**The pump bench read the multiplication where the loop does not settle.** The pump bench found CP1's own zero on a
stand-in tap and read both pumps' slopes there, but the loop settles where CP1's charge into `vctrl` equals CP2's
out of `x`. That net charge is a third of CP1's signal, while the offsets of all five units add in it, and the real
ring's triangle sat below vmid, so its positive side was small. On the real ring at tt, mismatch samples 13 and 18
have no zero of CP1 less CP2 over the whole ring period at vmid + 0.3 V (net charge -15.0 to -0.20 and -16.8 to
-0.02 fC a cycle), although each CP1 alone crosses zero (pump-pair bench, 2026-12-24, started 18:52 UTC). The
pump-pair bench (`benches/pump_pair.spice`, `make pump-pair`) drives the detector from the real ring at the search's
band and code, looks for that balance point at three levels, and reads the multiplication there; row
`pump_balance_missing` counts the levels without one. It runs outside CI, because in the clean-clone CI of commit
5cb1c13 its runs kept the loop benches waiting for over 80 minutes. The stand-in pump bench of both configurations
reads at the balance point too. The shipped detector still misses the row (Attempts, pump balance).

**Mismatch samples stalled the operating point.** With the kit's mismatch on, an `.ic` on a ring node or the bias
block's default source stepping left some samples' operating points unsolved, and ngspice's transient operating
point then ran past the 30-minute time-out (tt sample 1, ss sample 7). The pump-pair bench starts the ring with a
200 ps current pulse on the tap and steps the sources in 200 steps, and both samples' operating points converge
(runs by hand, 2026-12-24). It is not solved: in the clean-clone CI of commit 5cb1c13 (2026-12-24, started 20:19
UTC) tt sample 2 and ss samples 1, 2 and 6 stalled in the transient operating point of their first runs, although
a plain `op` of ss sample 1's deck converges, and each such run ends at the 30-minute time-out without a figure.
Two tries on attempt 5's schematic did not mend it (by hand, 2026-12-25). A short transient operating point (20 ns
in 50 ps steps) let ss samples 2 and 6 start, but left `vmid` at 0.19 V and `dump` at 0.05 V, and those samples then
read -97 to -10 fC a cycle at the window's ends. Hints on the slow nodes (`vmid`, `dump`, `vmidq`, `pbias` and
`ibias_ss`) made the plain operating point converge at the deck's first state, but not at the band and vtune of
the bench's own first run, where ss samples 1, 2 and 6 still stalled.

**Output switches leave charge in C1 each cycle (open).** pulseb runs one inverter behind pulse, so at the pulse's
end the switches to `vctrl` and `x` open while the switches to `dump` are still open and the unit's node floats.
Each output switch's channel charge then goes wholly into its output as it opens, but comes from both sides as it
closes. That leaves about 0.4 fC a side in each cycle, of the same sign on every output, and CP1 and CP2 carry it
into C1 together, five sides against the one unit whose signal is left in C1. With the gates held on vmid, the
three-unit detector of attempt 4 put -2.0 fC a cycle into C1 at tt and code 0, and -3.9 fC at code 7 (schematic,
copies of the stand-in pump bench with the gates on a source, by hand, 2026-12-25, 06:03 to 06:38 UTC). A narrower
switch scaled it down. Dummy switches on the outputs did not move it, because a dummy returns in each cycle what it
takes. With pulse and pulseb non-overlapping, each rising only after the other has fallen, every output switch
opens and closes with its node floating alike, and code 0 read +0.29 fC. The shipped detector's units use the same
switches and pulse lines, but were not measured this way. The non-overlapping drivers are drawn with attempt 5 and
are not on main (Attempts, pump balance).

**Replica standing current off at the high codes (open).** The replica tail's drain sits on `pbias`, which falls as
the code rises (0.27 V at tt and code 7, against 0.30 V on the units' tails, and 0.47 V at code 0 against 0.36 V),
and attempt 4's 8/8 loads were close to the edge of saturation at code 7. The units' standing current then missed
half their tail by -79 nA a side at tt, code 7, with `vctrl` at vmid (an operating point of attempt 4's units and
replica with the pulse on and both gates on vmid, by hand, 2026-12-25). A replica of the pair between `pbias` and
the replica tail, its gate on `vmidq`, and 16/4 loads in place of 8/8 (the same area) bring it to -22 nA at code 7
and -6 nA at code 0, and to -22 to -5 nA at ss and ff. With the non-overlapping drivers as well, the gates held on
vmid gave +0.08 and -0.32 fC a cycle at codes 0 and 7. Both are drawn with attempt 5, not on main.

**Pump-pair bench's anchor run found no zero.** The bench took the tracked difference's first fall after the anchor
edge, but a fall just after it can come after the hold, and then the measure found nothing (ss sample 5 of attempt
5 on the schematic, 2026-12-25). The fall is now read from two periods before the anchor, and the guess takes it
modulo the period anyway.

## Whole loop

**No band at vmid for 1.0 GHz at ss.** With the ring's real loads, band 15 runs 0.957 GHz at vmid at ss, and the
loop bench's tuning stopped because no band bracketed 1.0 GHz at the middle of the window (`signoff sim` loop at
ss, 2026-12-20). The ring bench's band margin at ss (14.7 %) already said that 1.0 GHz lies in band 15 above vmid.
The bench now takes the end band when the target lies past it at vmid, and looks for the target up to the edge of
the control window; at ss it finds vtune 0.920 V in band 15, and the loop locks there. 1.0 GHz at ss sits near
the top of the band plan, with 14.7 % to spare.

**A fraction of a ppm read as a wrong unit.** At ff the locked error was -0.08 ppm, which `signoff sim` took for a
figure printed in the wrong unit. The loop bench names `freq_error_ppm` as printed in ppm.

**Drift at ss read as lock.** The first whole-loop run at ss read -8.89 ppm over its last microsecond, about 9 ps
of phase drift, and passed its 100 ppm row. The window began 2.1 us after the start, and at ss the sub-sampling
loop, the slowest of the three corners, was still settling from the hand-off. The run of 2026-12-21 at ss, which
runs longer, shows the divided-minus-reference phase still moving by 74 ps between cycles 88 and 120 and settled
only near cycle 150. The bench now asks the model when the loop will have settled, judges the microsecond before
the step on its phase drift and spread, and stops the step's comparison from seeing the settling.

**A slow creep of the ring.** After the settling, the phase still drifted by about 0.6 ps/us at tt and ss, and
0.06 ps/us at ff. The ring alone, with its loads and vtune held, rises in frequency by 200 to 500 ppm over its
first microseconds, and the loop follows it. The switched-off band capacitors of the stage whose output is high
in the operating point start with the whole supply across them. Once the ring runs, their floating plates swing
below ground, and the off switch's junction pumps charge onto them every cycle, less as they rise, so the plates
climb by about a kT/q for each e-fold of time and load the output less and less. The same happens on silicon
whenever a bank is switched off while its stage output is high, as in the band search. A resistor of about
100 kohm across each band capacitor holds an off plate at the output's mean and removed the creep in the ring
alone, but it moves every band's frequency (+0.25 % at tt, -0.9 % at ss) and was not kept. The bank now holds
its off plates with a keeper on each (section ring, switched-off band plates left floating), and the ring alone
no longer creeps. The whole loop has not been run with it, so the `phase_drift` row stays open (Ring frequency
creep after a start from the operating point, and the attempts on phase_drift).

**A locked window that came before the ring's creep had faded.** With the helper's near units the model settled
at ss in 136 cycles instead of 197, and the locked window moved to cycles 108 to 148. There the transistor loop's
phase still rose with the ring's start-up creep, which the model does not hold: 2.42 ps/us of drift and 2.40 ps
of spread at ss, against a spread of at most 2 (loop bench at ss, 2026-12-22, 20:03 UTC). The window now starts
no earlier than 160 cycles (4 us) after the start, and the same run then read 0.79 ps/us and 0.78 ps at ss,
0.17 ps/us at tt and 0.04 ps/us at ff (loop bench at each corner, 20:30 UTC). With the held-plate band bank the
guard was taken out again, and the window ends 12 cycles after the model's settling.

**A ring table of one band could not be written.** The loop bench's ring table holds only the band that the search
picks, and writing it stopped on the missing bands. The table now writes and reads back its own bands.

**The model's run too short for a late step.** At ss the model settled in 197 cycles, and the step's comparison
asked for cycles past the end of the model's unstepped run, which stopped the bench after its transient. The
model's run now covers the latest step.

**The lagging run's window ended past the run.** With the drawn block in the loop, ngspice ended the lagging run a
hair before its stop time, and the locked window, which ends at the stop time in a run without a step, no longer
lay inside it, so the bench stopped after its 3.7 us transient (side line's CI of 2026-12-21, 21:54 UTC). The
window now ends at the run's last point where that comes first.

## Control logic

**A single toggle would alias on a slow divided clock.** A one-bit reference toggle, sampled in the divided domain,
looks still when two reference edges fall between divided edges, which happens below about 0.67 of the reference.
At ss the search's first step counts band 8 at 0.57 of 1.0 GHz, and the calibration-failure case runs the ring at
half speed, so the watchdog would have flagged a reference loss in the middle of the search. The reference now
advances a two-bit Gray count, which cannot alias between 0.27 and 2 times the reference.

**Status read the watchdog without a synchroniser.** The first STATUS lock bit was the `lock` pin, which the
divided-domain watchdog gates, so an APB read could capture a changing bit. The bit now comes from the sequencer's
lock and the synchronised loss.

**Loop enables decoded from the state.** `hold`, `hlp_en` and `ss_en` were first a decode of the four state bits,
which can glitch when several bits change at once. They now come from a flop, one cycle after the state, and
`n25` is delayed to change on the same edge as `hold`.

**Icarus 13 rejects array parameters.** `localparam logic [2:0] PUMP_CODE [16]` stops Icarus with "unpacked
array parameters are not supported yet", and packed array parameters fail the same way. The generated package
holds the table as one 48-bit vector with a lookup function, which Icarus and Yosys both take. Icarus 13 also has
no `inside` operator, so the RTL compares states one by one.

**Reset test saw unknown outputs.** With `rst_n` initialised to 0 in its declaration the asynchronous reset saw no
falling edge, so every flop stayed X. The test now drives reset from X to 0 at time zero, as a pin does at power-up.

**Divided edges lost on a reference edge.** The loop model first found the next divided edge from the ring's phase,
so an edge that fell exactly on a reference edge was skipped when that edge moved the phase (found by its unit
test, where a window came out one edge short). The model now counts its transitions.

**Lock windows over 240 never locked.** The register took lock windows up to 255, while the sequencer looks for a
quiet window after a first window with helper activity, inside a 480-cycle time-out. A window of 240 locked at
20.2 us and 241 or more stepped the band and then flagged a calibration failure. Windows over 160 are now refused,
which leaves 160 cycles for the acquisition beside two windows.

**Band moved with the loops closed.** The time-out stepped the band with hold low and both pumps on, a restart
loaded band 8 one edge before hold rose, and `pcode` was a lookup of the table by band that could glitch on a
reference edge. The loop model hid all three, because it put vtune back at vmid the instant hold rose and railed it
at the window's edge. `band` and `pcode` are now flops that load only with hold on, the time-out steps through a
held settle, and the model settles hold with a time constant and rails vtune at the supply.

## Noise model

**Device noise did not add up.** The kit's resistors report their noise as `onoise_r.PATH.rbody` with `_1overf` and
`_thermal` parts, not in the transistors' `onoise.m.PATH.MODEL.1overf` form, so the sampler's resistors were missed.
Both forms are read, and a run whose devices do not add up to the output noise within 2 % fails.

**Flicker is not 1/f.** The flicker of `nfet_01v8_lvt` falls as about f^-1.2, so an A/f fit over 1 kHz to 1 GHz was
1.4 times low at 1 MHz and 3.5 times low at 10 kHz. The exponent is now fitted over 1 kHz to 20 MHz.

**Sampled slope read at the wrong level.** The sampler copy in the kick run first tracked an ideal vdd/2, while the
bias block's vmid sits 16 mV lower at tt (0.8835 V) and 15 mV lower at ss. The tracked triangle crosses vmid near
its peak, so this moved the slope at ss from 0.34 to 0.12 V/ns. The copy now tracks the bias block's vmid from the
sampler's own run, and the slope is read after the triangle's level has settled (twelve cycles).

**The loaded ring needed the schematic's track switch.** The ring copies of the period and kick runs load their tap
with the sspd's input stage, whose track switches were instances of `sspd_track`. With the drawn block in the
netlist that subcircuit does not exist, because Magic's netlist is flat, so the model bench stopped at every corner
in the clean-clone CI of commit 8c1ef7e (2026-12-23, 09:44 UTC), and the filter fault's row went unread. The decks
now carry their own copy of the switch, and the period deck of that run ran with it.

**The pulse run ended before the drawn block's pulse.** The kick run's single reference edge lasted 12 ns, which
held the schematic detector's pump pulse. The drawn block's pulse starts 3.5 to 4.8 ns after the edge and lasts
about 5.2 ns, so at ss it had not ended by 12 ns, and the model bench at ss stopped on "1 pulse rises, 0 falls" in
the clean-clone CI of 2026-12-23, 16:06 UTC, with seven of its rows unread. The run lasts 20 ns now; run alone on
that CI's ss netlist it read a 5.19 ns pulse.

## Hand-off budget

**The helper's gain came from the wrong pulses.** The model's small-signal helper loop takes its current as the
slope of charge against width on the hand-off's short pulses, selected between 60 and 300 ps within 1 %. The
helper bench records the width at the helper's own input, where the 300 ps pulse arrives as 307 to 310 ps and the
60 ps pulse as 51.5 ps at ss, so the fit took 60 to 150 ps at tt and ff and only 100 and 150 ps at ss, and read
111 to 120 uA for three units. The least pulse also loses charge at the drivers. The fit now takes the 100 to
300 ps pulses with a tenth of tolerance, as the helper bench's current rows do, and reads 89.5 to 103.3 uA. The
helper's phase margin fell from 54.4 to 51.3 degrees at ff, still above 45 (model bench data of 2026-12-23,
20:30 UTC, recomputed).

**The budget read kindly on both sides.** Its residual came only from starts beyond the outer zone at the target,
and its capture from CP1's zero with the helper off. Cold starts across the control window leave up to 6,170 ppm
at ss, N = 20, against 2,572 ppm from the old starts, and a capture from the inner zone's edges with the helper
enabled reads 14 to 21 % less. The budget now takes both from the hardest case (Hand-off budget, section
Definitions), and the row reads 0.84 to 2.65 against 0.66 to 1.12 before.

## Crossings

**The crossing configuration held a row twice.** `corners/crossings.toml` added its own `c1_mult_nominal_min` for
the nominal-only pump bench, and `signoff/andsam.toml`, which it includes, later gained a row of that name, so
`signoff validate corners/crossings.toml` refused the file and `make crossings` could not start. The crossing file's
copy is gone, and the included rows judge the pump bench there.

## sspd layout

The drawing and the fixes below are in commit afa2e0f, and the block in every bench and the whole loop is on the
side line `sspd-in-loop` (commit fa9f5bf). Main keeps both in its history without their changes
(`git branch sspd-in-loop fa9f5bf`); its loop still simulates the schematic.

**Fingers of another width moved the clamp 47 mV.** The first drawing of the pump unit split the pair into w=3
fingers and the pfet loads into w=4 fingers, against the schematic's w=6 and w=8 devices, and the replica load in
the bias part was drawn at w=8. LVS compares only total width, and passed. The kit's models are binned by finger
width, so the units' loads no longer carried half their tails' current, the five units pushed a net current into
`dump`, and the clamp's output sat 47 mV above vctrl at tt. CP2 then read -25 fC a cycle at CP1's zero crossing
(the schematic reads -2.5 fC), and at ss CP1's charge had no zero crossing over the ring period at all, so the pump
bench stopped. Merging the fingers back to the schematic's widths in the extracted netlist put the clamp back at
4 mV. Every finger of the drawn block now has the schematic device's own width, the clamp's included.

**Steering clocks coupled onto the pair's output.** With the widths right, CP2 still read about -12 fC at ss. Taking
out only the capacitors on pulse and pulseb in the extracted netlist brought it back to the schematic's -3 fC. The
unit's `a` strap ran 16.6 um beside the pulse bus (0.93 fF to pulse, 0.35 fF to pulseb), so each pulse edge kicked
`a`, and the kick at the rising edge went into the pump's output while the one at the falling edge went into
`dump`. Two metal2 shields tied to `dump` now sit outside pulse and pulseb, and the output riser lies between the two
gate risers, so both clocks couple equally (0.29 and 0.32 fF on `a`, 0.25 and 0.21 fF on `out`) and their kicks
cancel.

**The pulse drivers were sized for the estimated load.** `pulse` and `pulseb` run along the whole pump row and carry
about 45 fF each as drawn, against the 2 fF estimate, and the two buses lay 0.3 um apart with 12.9 fF between them,
which counts twice as they switch in opposite directions. Their slow edges left CP2 an offset of about -8 fC at ss,
and at ss the model's pump run found no point where CP1 and CP2 balance. A dump-tied shield now separates the
buses, the timer's nand3 that drives `pulseb` is three times wider, and `pulse` comes from an inverter three times
the small one. The wider nand3 loads the slow delay chain, so the pulse comes about 1.3 ns later and 0.8 ns wider
at tt, and the model's pulse run, which it outlasted at ss, now runs to 15 ns. A version that kept the nand3 small
and drove the buses through two more stages was drawn too; its extracted pumps gave a CP2-to-CP1 ratio that moved
from 0.64 to 0.73 over the corners and levels (C1 multiplication 2.73 to 3.66), and removing all wiring
capacitance did not make it steady, so it was dropped without its cause being found.

**The sampled nodes carry 20 times their estimated wire load.** The schematic carried 2 fF on `samp` and `dum`. Drawn,
each is about 37 fF: five units' gate wiring, an 83 um line along the pump row and the sampler's own wiring, with
samp and dum at first coupled by 13 fF. The coupling was cut to 3 fF by vss shields between the lines and inside
each unit. The sampler's gain (Kt) of the finished block is still 16 % below the schematic's at tt and 17 % at ss
(`signoff run signoff/sspd.toml`, 2026-12-21), with the wider pulse included, so the pump table was fitted again on
the extracted block.

**Generated devices landed inside each other.** `dev` read its edit cell from `cellname list self`, which after a
`getcell` names the instance just placed, so the next new device was generated inside the previous one and the part
grew to thousands of DRC errors without any Magic error. `dev` now takes the edit cell from `use_cell` and clears the
selection after every placement.

**The extracted block broke the model's hand-off at ss.** With the pump table fitted on the extracted block
(`make table`, 2026-12-21, codes 3 and 4), the model's hand-off failed in all 256 starts at ss for N = 25 (band 15)
and for N = 20 (band 13), both at code 3, against none on the schematic. After the helper stopped, the phase kept
drifting by about 4 ps a cycle and the helper acted again. At code 3 the stand-in tap's gains at the balance point
read 41.0 and 26.1 uA against the real ring's 87.5 and 58.1, so the stand-in's characteristic was scaled by 2.1 and
2.2, offsets included; on the schematic the two agreed within 14 %. The balance point lay 249 ps from CP1's zero
at ss (116 ps on the schematic, 115 and 70 ps extracted at tt and ff). Taking `pulse` and `pulseb` along the
channel to the left end cell brought the failures at ss down to 3 of 256 for one modulus (model bench at ss,
2026-12-21; the balance point then lay 259 ps from CP1's zero), and taking the bias lines to the right end cell as
well changed nothing. The cause was the pulse drivers, in the next entry.

**Pulse drove pulseb's bus from pulseb itself.** The timer's nand3 drove `pulseb` along the whole pump row (about
45 fF drawn and ten switch gates), and `pulse` came from an inverter on that same bus. At ss `pulseb` fell in
447 ps (20 to 80 %) and `pulse` rose 311 ps after it, so for about 300 ps at each edge the two steering switches
of every unit were out of step, which leaves each unit a fixed offset charge (an inference from the timing, not
traced switch by switch). The five units' common
offset charge moves CP1's and CP2's zero crossings apart, because their gates are swapped, and the loop's balance
point lies twice that distance beyond CP1's zero. Removing only the capacitances on `pulse` and `pulseb` from the
extracted netlist brought CP2's charge at CP1's zero back from -4.8 to -2.8 fC at ss (-2.5 fC with every wiring capacitance removed). The
nand3 now drives only two drivers of equal size: `pulse` is one inverter from it and `pulseb` two, through a small
middle inverter. In the drawn block at ss `pulseb` falls in 176 ps and `pulse` rises in 246 ps, pulse leading by
116 ps, and CP2's charge at CP1's zero is 0.0 fC at code 0 (hand-run pump deck on the extracted block at ss,
2026-12-21, before the gate capacitors went). With the first isolation inverter, the stand-in tap's balance point
then lay 48, 6 and 0 ps from CP1's zero at ss, tt and ff, against 207, 83 and 53 ps before (code 3, the model's pump run repeated by hand on the extracted netlists).

**The triangle's mean followed the isolation inverter's threshold.** The ring's tap swings slowly, so the isolation
inverter's threshold sets the duty of its output and so the triangle's mean. With a 0.5/1 um inverter the real
ring's triangle sat 109, 68 and 141 mV below vmid at tt, ss and ff (detector bench, `triangle_offset_mv`, on the
schematic), so the loop locked near the top of the characteristic, where CP1's charge rose only 10.8 fC above
zero at tt against 47 fC below it. With the new pulse drivers the last of that margin went: on the real ring at tt
CP1's charge never crossed zero (highest -2.1 fC), and the model's detector run stopped. A 2 um pfet centres tt
(-21 to +32 fC) and ff (-41 to +41 fC) but leaves CP1's charge above zero everywhere at ss; 1.5 um gave -32 to
+21 at tt, -5.8 to +16.6 at ss and -50 to +30 at ff; the pfet is now 1.25 um, and the balance point on the real
ring lies 3, 33 and 2 ps from CP1's zero at tt, ss and ff (model bench, `make table`, 2026-12-21, with the next
entry's change). `benches/ring.spice` carries the same inverter as the ring's tap load.
A reference taken from the triangle's own mean instead of vmid (iso through 23 k into the 1.7 pF under the
sampling capacitors) centred the real ring at every corner, but it settles for about 240 ns from the operating
point, so the pump bench's lock search failed at every corner, and a two-pole version of it split CP1's and CP2's
charges at tt and ff; it was not kept.

**The drawn wiring on samp and dum cut the sampler's gain.** Each sampled node carries about 37 fF of drawn
wiring against the 2 fF estimate, on top of the schematic's 20 fF gate MIM, so the floating capacitor's difference
spread over almost twice the capacitance, and the real ring's Kt1 at code 3 read 157, 84 and 246 uA at tt, ss and
ff against the schematic's 183, 105 and 272 uA. The gate MIMs are gone, since the wiring now does their work; Kt1
reads 175, 94 and 273 uA (model bench, `make table`, 2026-12-21).

**A centred characteristic leaves the hand-off at ss to the helper.** With the three changes above, the model's
hand-off at ss fails in 7 of 256 starts for N = 20 and 15 for N = 25 (0 at tt and ff, and 0 at ss on the schematic).
The helper's first burst leaves a frequency error that slips the phase through more than two ring periods, and a
centred characteristic averages to nearly zero over a slip, where the schematic's lopsided one braked the lagging
side by chance. The attempts and the traced start are in Attempts, handoff_failures at ss with the extracted
sampling detector. Not fixed: the block stays out of the loop until the helper leaves less frequency error or the
detector brakes a slip by design.

**Magic's fingers doubled the pump bench's time.** Magic writes every drawn finger as its own transistor, so the
extracted block holds 256 transistors where the schematic has multiplied devices, and one nominal pump run at tt
took 4.0 minutes on one thread with klu, where the schematic took 2.0 minutes without klu. The first clean-clone CI
with the block in the loop ran its mismatch samples at about 9 minutes each on eight busy cores. On the side line,
`make layout` passes Magic's netlist through `layout/merge_parallel.py`, which joins fingers of one kind and size
on the same gate, bulk and diffusion pair into one device with m = mult = N, sums the junction areas on each node
and drops the four shorted dummies. The loop's configuration simulates the merged netlist (152 transistors,
2.1 minutes for the same run, every printed charge the same to the last digit), and the block's own configuration
keeps Magic's.

**The extracted block doubled the whole loop's CPU time.** With the merged netlist in every bench, the side line's
clean-clone CI of 2026-12-21 (21:54 UTC, console output in `doc/runs/ci-2026-12-21-sspd-in-loop.log`) ran the
whole-loop transients in 3593, 3661 and 3067 CPU-seconds at tt, ss and ff, against 1480, 2027 and 1542 on the
schematic, and the spec group alone took 106 minutes. The run was stopped at 00:09 UTC, 135 minutes in, with its
faults group still running, past the 120-minute limit.
The block's 533 wiring capacitors (1,371 fF, 309 fF of it between signal nodes) are a large part of it: the
detector deck, which runs the ring with the whole sspd as its tap load, took 9.1 minutes at tt on one thread with
them and 5.9 minutes with the block's capacitors removed (klu made no difference there). Not fixed: the whole loop
at every corner is over the 30 minutes past which the specification's two-run substitute serves, and the block
can land only with that substitute built.

**The merged netlist turned LVS into the layout fault's build.** On the side line, `make layout` runs `signoff
extract`, which matches the layout against the schematic before the netlist is merged. The planted layout slip
(a CP1 drop on the vss shield) then stopped the fault's build with an LVS mismatch at `vctrl`, which signoff does not
count as a catch, and the CP2 fault's patched schematic no longer matched the merged netlist, which gave errors, not
failures (side line's CI of 2026-12-21, 21:54 UTC). The layout fault must be given as a command that expects the
mismatch, or the drawing and the merge must be separate targets so that the pump bench sees the slip. Not fixed.

**No wiring slip reaches the multiplication rows.** A slip that passes LVS was looked for in its place: four shields
left out (between `samp` and `dum` in the channel, and each of the three `dump` shields in the pump unit) moved C1's
multiplication by at most 1.7 %, the largest at tt to 3.016 to 3.079 (pump bench, nominal sample, 2026-12-23), because
both pumps share the sampled lines and one drawn cell. Section Planted layout fault of the layout manual gives the
couplings and runs. The layout fault keeps its LVS-refused patch, so it still can't be caught. Not fixed.

**A mismatch sample at ss put CP1's zero outside the ring period.** In the same run, sample 13 of the pump bench at
ss read CP1's charge between +2.1 and +14.3 fC over a whole ring period, so the run stopped with no lock point,
and the other 19 samples gave mean + 3 sigma of 3.489 for the multiplication at ss (at most 3.45); tt and ff gave
2.862 to 3.235 and 2.807 to 3.254. The drawn block's balance point lies near the edge of the triangle at ss, as
the review of the drawn detector found, and the cure is the detector centred on the triangle's own level. Not
fixed.

**A 40 ps step limit in the pump bench is not safe.** It halved the pump bench's CPU time and moved the extracted
block's multiplication at tt by 0.2 %, but on the schematic at tt the lowest multiplication went from 3.06 to 2.80,
because each slope comes from two points 40 ps apart. The bench keeps its 13 ps step.

**A behavioural ring and divider do not shorten the whole loop.** The specification lets a settling run with a
behavioural oscillator and dividers stand in for a whole loop that takes over 30 minutes. Tried on 2026-12-22 on
the loop bench's own open-loop deck at ff (schematic, reference and helper enabled, 500 ns, one thread each, two
or four runs at once): all transistors 269 CPU-seconds; an XSPICE `d_osc` ring with a `d_fdiv` divider and no
output buffer 244 s; the older quadrature twin of `spice/beh/ring.spice` was slower than the transistors and was
stopped. A 60 ns profile (`rusage all`) of the transistor top showed why: 3172 time points (about 19 ps apiece,
at the 20 ps step limit) with 4.2 Newton iterations each, and 25 of the 33 transient seconds spent loading device
equations of the whole top, of which the ring and the divider are about a third. A longer step limit does not
help either: 200 ns at 20, 40 and 80 ps limits took 139, 123 and 142 s (10666, 6445 and 5407 points, 45188, 35827
and 44310 iterations). So the behavioural settling run would cost nearly as much as the transistors.
Two transistor runs side by side were weighed next, from the model of the loop bench's own run at ss
(`signoff sim ... loop --corner ss`, 2026-12-22, 03:34 UTC, its measured.json): an acquisition run until the
model's phase stays within 5 ps of its end needs 91 to 121 cycles plus the window (about 173), and a locked run
started on the model's lock point needs 128 cycles to settle from 30 ps off it, where that run's transistors
locked 61 ps from the model's point; so the longer of the two holds about 173 cycles against the whole loop's 223,
and the locked run would start off its lock point. Not built: the settling to 0.2 ps a microsecond, which both
runs need, is what makes the run long.

A second look on 2026-12-22 (the loop bench's own deck at ss, 300 ns, one thread on a core of its own, on the
machine of the 14:02 UTC CI): all transistors took 48 CPU-seconds. With a `d_osc` ring, a `d_fdiv` divider, no
output buffer and a 100 ps step limit it took 29 s, 40 % less, because the transistors that the 1 GHz tap drives
(the sampler's isolation inverter and triangle) still set the time points. The settling run would be 40 % shorter
and the locked transistor run would come on top, so it is not built. Simulator options on the transistor deck gave
nothing usable: reltol 2e-3 and 3e-3 took 50 and 48 s (edges within 0.6 ps of the default's), trtol 10 took 49 s
(the same edges), and bypass took 38 s but moved the divided edges 180 ps in 300 ns.

**Hand runs of a bench deck took twice their CPU.** ngspice 45 here, run by hand on a deck from a run folder,
started a second OpenMP thread that spun beside the first and was counted in the run's CPU time, so eight hand runs
loaded sixteen threads. signoff's start-up file sets `num_threads=1`, so a hand run takes
`SPICE_USERINIT_DIR=build/signoff/<run>/spice` (or its own `set num_threads=1`) to time what CI times.

**Timing the whole loop on the stand-in tap's gains moved its window.** So that the detector run could go on
beside the transient, the loop bench took the run's length from the model with the stand-in tap's pump gains.
Those gains are higher than the real ring's, and the model settled 24, 9 and 6 cycles sooner than with the real
gains at ff, tt and ss (88 against 112, 113 against 122, 191 against 197; clean-clone CI of 2026-12-22, 04:38 UTC), so the locked window came earlier: the lagging start's drift at tt read -0.336 ps/us against its
0.2 limit, where it had read 0.044, and the leading start's 0.894 against 0.637. Reverted: the run is timed on
the real ring's gains again, and the detector run goes before the transient. The step comparison now takes 20
cycles (500 ns) where it took 40; the step settles within about 12 at every corner (ss: -9.8 ps in the first cycle,
under 0.5 ps from the eighth; `signoff sim ... loop --corner ss`, 2026-12-22, 03:34 UTC, 223 cycles, -0.82 ppm,
17 pulses then none, model 4.30 %, spur -40.19 dBc).

**Timing the lagging run on the 0.8 GHz detector data left it unsettled (open).** With the detector measured at
0.8 GHz, the model hands the lagging N = 20 start at tt off in one pass and settles in 125 cycles, against 164
with the 1.0 GHz data. The transistor loop still takes two passes (17 helper pulses, hand-off at 0.98 us), so
over the microsecond before cycle 137 it drifted -1.55 ps/us against the row's 0.2, where the run to cycle 176
reads 0.044 (`signoff sim signoff/andsam.toml loop_lagging --corner tt`, 2026-12-22, both runs). The whole-loop
bench therefore times its run on the 1.0 GHz data at either N, while the model bench's N = 20 figures use the
0.8 GHz data. The model's characteristic beyond its linear part is larger than the real ring's, which fits the
single pass: scaled to the real ring's slope, the stand-in tap's characteristic reaches +30 fC at 0.8 GHz and
+22 fC at 1.0 GHz, where the detector deck's coarse sweep on the real ring reads at most +21 and +11 fC over its
100 ps steps (model bench at tt, 2026-12-22).

**A lower priority held the model bench at 23 of its 30 minutes.** So that the whole-loop transients would not
share the processor with the model bench's five runs, the clean-clone CI of 2026-12-22 (06:12 UTC) ran the model
bench at nice 10; it then took 23.0 to 23.6 minutes against its 30-minute time-out, where it had taken 16 to 17
without it in the CI of 04:38 UTC, and the loop benches gained only their first minutes. Taken out again.

**The loop bench copied its tap load out of the sspd's netlist.** `andsam_meas/loop.py` built the ring's tap load
from the `xisn`, `xisp`, `xrf` and `xcf` lines of the sspd subcircuit, and Magic's flat netlist names its devices
X0 onwards, so with the drawn block in `signoff/andsam.toml` the loop bench stopped before its first ring run. On
commit d51dbd1's tree the tap load became a whole `sspd` instance held in tracking with its pumps unbiased, as on
the side line. Main, back on the schematic detector, copies the input stage again.

**The drawn block's cost in the whole loop is about 5 %, not twofold.** The loop bench's own whole-loop deck at tt,
cut to 100 ns from its start and to 300 ns with the helper held off so that the pumps fire every cycle, ran with
main's schematic sspd, the merged extracted netlist, the merged netlist with every coupling folded to ground and the
reduced netlist, side by side on one thread each (2026-12-23, 03:12 to 03:26 UTC). The 20 ps step limit fixes the
time points in every view, the Newton iterations agree within 0.4 %, and the merged netlist took 5 % more CPU than
the schematic (256.6 against 244.9 s over the 300 ns). The 533 wiring capacitors add no node and 2 % to the matrix,
so neither folding them nor the reduced netlist gains measurably there. On the pump bench, whose deck is nearly all
sspd, the merged netlist takes half as much again as the schematic (145.8 against 96.6 s side by side at tt), and the
reduced netlist 127.2 s. The detector deck at tt took 385, 407 and 396 s side by side with the schematic, the merged
netlist and the merged netlist without couplings, not the 9.1 and 5.9 minutes measured before. The twofold figure
compared two separate CIs, whose runs need not hold the same number of cycles, on machines whose CPU seconds for one
deck differ by more than three times (about 820 CPU-seconds a simulated microsecond here against about 230 in the CI
of 2026-12-22, 21:32 UTC). Not traced further: the two whole loops were not run side by side (Sampling detector
layout, section Simulation cost).

**The reduced netlist reads the multiplication about 0.6 % low.** It reads C1's multiplication 0.5 to 0.8 % below the
merged netlist's on the pump bench at tt, ss and ss at −40 °C, and Kt2 up to 0.6 % low, partly because `ibias`,
`pbias` and `pbc` are not ideal rails: the pump units' inner nodes kick them through the couplings, and all units
share them. Keeping those three lines' couplings (pump bench at tt, 2026-12-23, 03:38 UTC) put the lowest
multiplication at 3.0528 against 3.0567 merged and 3.0366 reduced, and the highest at 3.0865 against 3.0982 and
3.0802; keeping `dump`'s couplings alone moved it by 0.004. The bias lines stay folded, as the architecture's
verification plan gives them, because the difference is about a twentieth of the rows' margin. The reduction buys no
CPU time either, so the choice between the two netlists does not bear on CI time.
**The drawn block in every bench made the CI too long for this machine.** The clean-clone CI of commit d8e785b
(2026-12-23, started 04:29 UTC) ran the drawn block's reduced netlist in every bench and `signoff/sspd.toml`
beside it. signoff starts benches in the order of the specification's rows, and the pump bench's 63 runs on the
drawn block took about 2.6 minutes each, so the loop benches began 36 minutes in and their transients, after the
block measurements, 62 minutes in. At about 800 CPU-seconds a simulated microsecond on this machine, a transient
of 133 to 174 reference cycles takes 45 to 60 CPU-minutes, which put the run's end past CI's 120 minutes. It was
stopped at 86 minutes. The block went out of main's loop again (commit f233c96), and the loop's length on this
machine stays open under `ci_time`.

**The block's own configuration, run behind the loop's, timed out.** In the same CI `.ci/run` ran
`signoff/sspd.toml` at niceness 10 beside `signoff/andsam.toml`, so that the loop's runs would come first. With all
eight cores busy its pump runs got a small share of a core: two of its three had done under 3 CPU-minutes after 23
minutes and ran past their 30-minute time-out, the third took 23 minutes for about 4 CPU-minutes, and the
configuration ended SIGNOFF FAIL. It runs at normal priority
again; only the model bench, whose time-out is its whole run, keeps its own runs behind the loop's.
