Design review findings
======================

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases through it from the
specification and the plan alone. A second reading of the plan added cases 10 to 14. Cases 15 to 19 come from the
review of the first whole loop (Design review of the plan, section Review of the first loop), which read its
netlists, benches and scripts, ran a clean-clone CI and two more starts of the transistor loop. Cases from 20 on
come from the review of the model, the logic and the drawn detector, and from the review of the hand-off budget,
the helper and the drawn block's cost, each naming its finding. Each row gives the failing
case, how much it costs, what was changed, and the test or run that now covers it. A row marked pending names the
entry of ``signoff/pending`` that stands until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one dead zone of 1.5 ns at N = 25, a start at 3 ns leaves the helper stopped at +1.5 ns inside the
       capture range of a sub-sampling lock point at +1.7 ns. The two loops then pump against each other every
       cycle, so lock is never declared.
     - Breaks hand-off, lock declaration and lock time.
     - ``pfd_dz`` has an inner and an outer dead zone with a state flip-flop between them. The helper starts past
       the outer zone, works down to the inner one and returns to the outer zone after a reference cycle without
       activity.
     - Rows ``helper_acted`` and ``handoff`` of the whole-loop run, and the model's ``handoff_sweep``.
   * - 2
     - A long up pulse drives vctrl 0.68 V above x and clips HP1 near 1.41 V at ss while HP2 keeps pulling, so the
       net charge into C1 turns negative above x = 0.96 V and the loop runs away.
     - Breaks cold start in low-gain bands.
     - The helper current is fixed (Ih times R1 is 0.3 V). HP2 carries two thirds of the current that HP1 actually
       delivers, through a replica of HP1's output branch. The control window is where the charge keeps its sign.
     - Row ``helper_charge`` (bench ``helper``) at every corner, and the model's ``lock_time`` from vmid to either
       end of the search's reach.
   * - 3
     - A band plan set at tt leaves 1.0 GHz outside every band at ss, and an 8 % overlap puts a target only 3.9 %
       inside either band.
     - Breaks ``band_margin`` and lock at ss.
     - Band edges are set at ss and ff, with 10 % overlap and an 18 % fine range or more.
     - Row ``band_margin`` (bench ``ring``) at every corner.
   * - 4
     - Hold released after the bias start leaves C1 charging, so the first search window reads the ring 13 % slow
       and ends 2.3 % short of 0.8 GHz. One count in 32 cycles is over half a band step.
     - Breaks cold start and relock.
     - Hold from reset, vmid settled within 120 ns, 16 settling cycles, the nearer bracketing band from stored
       counts and a long final window, and a time-out that steps once and then flags.
     - Row ``logic_bench``: cold starts at every corner and both N, and a band that cannot lock, stepped once
       and then locked in its neighbour or flagged. The model's ``search_margin``.
   * - 5
     - At R1 of 15 kohm a CP1 unit carries 0.24 uA, whose mirror pole falls to 4 to 7 MHz, or whose matching
       spreads the multiplication by 29 to 37 %.
     - Breaks ``c1_mult`` or ``ss_phase_margin``.
     - Filter impedance scaled down 4.5 times (R1 3.3 kohm, C1 36 pF), pump units of 1 uA or more, no pfet
       mirror in the ratio path.
     - Rows ``c1_mult_min`` and ``c1_mult_max`` (bench ``pumps``, 20 mismatch samples at every corner) and the
       planted fault ``cp2_three_units``, aimed at the nominal row ``c1_mult_nominal_max``, and the model's
       ``ss_phase_margin``.
   * - 6
     - Starving devices present 0.27 to 0.63 pF at vtune, and with C2 of 0.3 pF the second pole falls to 12 to
       15 MHz.
     - Weakens phase margin.
     - The ring bench prints the vtune capacitance, C3 counts it, and C2 is at least twice it.
     - Bench ``ring`` prints ``vtune_cap_ff``, the model adds it to C3, and its ``ss_phase_margin`` holds the
       margin.
   * - 7
     - When the reference stops, lock stays asserted while the PFD's held DN drives the ring to its band bottom,
       and reference-clocked logic misses the raw activity pulse.
     - Breaks lock reporting.
     - A watchdog on the divided clock, a latched activity flag, asynchronous reset.
     - The latched flag is checked in the whole-loop run (``hlp_act_mismatches``). The watchdog is checked by row
       ``logic_bench`` (reference stopped 2 us, lock cleared within four divided cycles, relock) and the
       asynchronous reset by row ``logic_reset``.
   * - 8
     - In lock the divided edge sits on a fixed grid, and for some lock points the Gray count changes inside the
       sampling aperture on every cycle.
     - False lock and loss of lock.
     - The count is sampled on the falling reference edge and a difference of one is accepted.
     - Row ``logic_bench``: the locked divided edge on the falling reference edge with a synchroniser that
       resolves at random, 1000 locked cycles without a loss of lock.
   * - 9
     - About 500 BSIM4 devices for 6 us at 50 steps a cycle take 11 to 50 minutes a corner.
     - Threatens CI time.
     - The run starts 0.3 ns beyond the measured outer zone and prints its CPU time. Over 30 minutes at a corner
       the specification's two-run substitute serves.
     - Stretch row ``loop_cpu``.
   * - 10
     - With an inner zone of 0.45 ns and a divider delay that puts a sub-sampling lock point at 0.70 ns, the
       helper working inward and the sub-sampling loop pulling outward balance near 0.62 ns, and lock is never
       declared.
     - Breaks hand-off and lock declaration.
     - The sub-sampling pumps are off while ``hlp_act`` is high, that is while the inner zone is selected, and
       act again once the helper has been idle for a reference cycle.
     - The whole-loop run (``handoff``, ``activity_flag_loop``) and the model's ``handoff_sweep``, which sweeps the
       divider-to-sampler delay over one ring period.
   * - 11
     - N written to 20 after the search has started leaves it in a band that cannot reach 0.8 GHz, and a change of
       N after lock leaves the loop lost unless automatic restart is on.
     - Breaks calibration after a change of N.
     - The search starts only on a register start bit, and any later change of N clears lock, asserts hold and
       restarts the whole search.
     - Row ``logic_bench`` (start bit, and a change of N after lock with automatic restart off) and the planted
       fault ``logic_n_change_no_restart``.
   * - 12
     - A substitute run with a behavioural ring would read the spur and the power without the sampler's kick on
       the transistor ring.
     - The spur and power rows could pass on the wrong circuit.
     - Spur and power are read only from an all-transistor run. At every corner the whole loop runs on transistors
       (under 40 minutes of CPU a corner), so no substitute is used.
     - Rows ``spur`` and ``power`` of the whole-loop run.
   * - 13
     - A model run that fits its own pump table at each corner can report about 2 MHz everywhere, while the chip
       holds one table.
     - Bandwidth rows could pass on a table the chip does not hold.
     - One table fitted to the data of all three corners, used by the logic package and every corner's figures.
     - ``make table`` writes the one table into the logic's package, and the model bench reads it back at every
       corner for ``ss_bandwidth``, ``ss_phase_margin``, ``helper_phase_margin``, ``lock_time`` and ``jitter``.
   * - 14
     - A sticky activity flag that clears only with ``hlp_en`` keeps lock from being declared.
     - Breaks lock declaration.
     - ``hlp_act`` is high during reference cycle k+1 exactly when the helper pump received a pulse in cycle k. It
       is updated on the rising reference edge and read by the logic on the falling edge.
     - The whole-loop run counts the cycles where the flag departs from this definition (``hlp_act_mismatches``),
       and bench ``deadzone`` checks a scripted sequence (``hlp_act_errors``).
   * - 15
     - A clean-clone CI took 94 of its 120 minutes on one machine and 207 on another of the same kind (840
       CPU-minutes), failing on time-outs alone. The pump fault reran 60 mismatch runs, and ``pfd_dz`` was 339 of the
       top's MOSFETs, all kit cells.
     - Blocks every later landing.
     - Lean ring, divider and pump benches; the pump fault aimed at the nominal row ``c1_mult_nominal_max``; the
       loop's band and vtune taken from ring-only runs with the real loads; ``pfd_dz`` redrawn as 56 transistors of
       the project's own; KLU in the whole-loop run; model measurements run side by side.
     - Each bench's time in the clean-clone CI run is in the README. That run took 79 minutes, so the 45-minute
       target is still missed and stands on the pending list (``ci_time``), with the whole-loop run at ss as its
       cause.
   * - 16
     - Lock judged on frequency alone: 100 ppm over 1 us is 100 ps of drift, and the ss run read -8.89 ppm with
       about 9 ps of drift in its window.
     - An unlocked loop could pass ``lock`` and ``handoff``.
     - The loop bench runs until the model says that the divided-minus-reference phase drifts under 0.2 ps a
       microsecond, and judges the microsecond before the 10 ps step.
     - Rows ``phase_drift`` and ``phase_spread`` at every corner, and ``phase_drift_lagging``.
   * - 17
     - HP2 took nothing on a 150 ps pulse, so the helper saw the drawn C1 alone (margin 36 to 41 degrees), and a
       150 ps dn pulse delivered twice the charge of an up pulse. Pulses under about 90 ps were later found to be
       swallowed by the helper's drivers while they still set ``hlp_act``.
     - ``helper_phase_margin`` would pass on data that is not the circuit's, and a start could park at the zone's
       edge.
     - Always-on helper pumps steered to a dump, HP2 switched from HP1's gates, and an input catcher that stretches
       every pulse the PFD passes. The model takes the measured charge against width, up and dn.
     - Rows ``helper_mult_short_min`` and ``helper_mult_short_max`` (150 and 300 ps, up and dn, every corner), and
       the model's ``helper_phase_margin`` and ``handoff_sweep``.
   * - 18
     - A pump gain per radian of a 1.0 GHz ring reads band 0 2.17 times low, and a table fitted from it puts low
       bands above 4 MHz. The stand-in tap of the pump runs also reads Kt1 8 to 14 % high against the real ring.
     - Bandwidth and margin rows could pass on the wrong gain.
     - Kt in charge per second of offset at every code, scaled at code 3 to the real ring's by the detector run,
       and Kvco/f per band and vtune segment. One pump table fitted over tt, ss and ff.
     - Rows ``ss_bandwidth`` and ``ss_phase_margin`` at every lock point and corner, with the committed table, and
       the planted fault ``filter_r1_r3_swapped``.
   * - 19
     - The whole loop was started only with the reference leading, at N = 25. Lagging, the helper overshot and
       handed off at 0.67 us instead of 0.13 us.
     - Half of the helper's behaviour and the 0.8 GHz mode were never closed on transistors.
     - A whole-loop run at tt from the lagging side at N = 20, and the model's hand-off sweep over both sides, 16
       start phases and 8 divider-to-sampler delays, at N = 20 and 25, printing the largest overshoot.
     - The lagging start in the ``loop`` bench at tt (rows ``lock_lagging``, ``helper_acted_lagging``, ``handoff_lagging``,
       ``phase_drift_lagging``, ``activity_flag_lagging``) and the model's ``handoff_sweep`` at every corner.
   * - 20
     - From Design review of the plan, section Review of the model, the logic and the drawn detector, finding 15.
       The helper's first burst leaves a frequency error that the sub-sampling loop cannot hold, so the phase
       slips and the helper takes a second pass. The schematic detector passes the model's sweep only because its
       lopsided characteristic brakes a slip in one direction, and the drawn block fails it at ss.
     - The hand-off works by chance, and the whole loop at ss runs 229 reference cycles for the second pass.
     - Pending: a hand-off budget on paper (Hand-off budget), which found the helper leaving 5,300 to 6,300 ppm
       against 2,200 to 3,900 ppm that the sub-sampling loop captures alone. The helper now takes back nearly all
       of its charge inside the outer zone (near units in ``pfd_dz`` and ``helper_cp``), which halves what it
       leaves, but the budget is still missed (attempts on handoff_share, 1 to 5). The capture side is not changed.
     - Row ``handoff_share`` (at most 0.5, model, every corner, N = 20 and 25), pending as
       ``andsam:spec:handoff_share``, and the model's ``handoff_sweep``.
   * - 21
     - A lock window of 241 to 255 was accepted and never locked, and 240 locked at 20.2 us. Lock needs a window
       with helper activity and a quiet one inside the 480-cycle time-out (Design review of the plan, section
       Review of the model, the logic and the drawn detector, finding 17).
     - One register write breaks calibration: the time-out steps a good band and then flags a failure.
     - LOCK_WINDOW refuses with ``pslverr`` every value over 160, which leaves 160 cycles of acquisition beside two
       windows. The loop model's longest acquisition from vmid is 88 cycles.
     - Logic bench case ``longest_lock_window`` at tt, ss and ff (161 and 255 refused and without effect, 160 locks
       before the time-out), the ``registers`` case, and ``test_acquisition_fits_the_lock_window_bound``.
   * - 22
     - The time-out stepped the band with hold low and both pumps on, a restart loaded band 8 one reference edge
       before hold rose, and ``pcode`` was a combinational lookup that could glitch on the reference edge (Design
       review of the plan, section Review of the model, the logic and the drawn detector, finding 18).
     - A band switch with the loops closed after vctrl has run toward a rail, and acquisition after a time-out or a
       change of N starting from a disturbed filter.
     - ``band`` and ``pcode`` are flops of the sequencer that load only on an edge with hold on before and after
       it. The time-out asserts hold, steps the band one cycle later and settles 16 cycles before acquiring again.
       The loop model rails vtune at the supply and settles it under hold with a third of the measured hold
       settling time.
     - Every logic bench case checks each change of ``band`` and ``pcode`` against ``hold``, the ``n_change_after_lock``
       case samples them every reference cycle, and ``band_cannot_lock`` checks the held step.
   * - 23
     - The model built every N = 20 lock point on the detector measured with the tap at 1.0 GHz, while the
       characteristic beyond its linear part depends on the ring's period (Design review of the plan, section
       Review of the model, the logic and the drawn detector, finding 19).
     - Every 0.8 GHz bandwidth, margin, hand-off, lock time and jitter figure rested on data that is not the
       circuit's at that frequency.
     - The model bench runs the stand-in pump runs and the detector deck with the tap at 0.8 GHz as well, beside
       the 1.0 GHz runs, and every N = 20 lock point takes that data. At tt the N = 20 bandwidths rose by about 3 %
       and the capture of the sub-sampling loop alone by 28 %, and at ss by 2 % and 33 %.
     - Rows ``ss_bandwidth``, ``ss_phase_margin``, ``jitter``, ``lock_time``, ``handoff_sweep`` and
       ``handoff_share`` at N = 20, and ``tests/test_model_bench.py`` and ``tests/test_model_measure.py``.
   * - 24
     - The model declared lock after 64 quiet cycles on a sliding window with no time-out, while the logic
       declares it at the end of aligned windows inside a 480-cycle time-out (Design review of the plan, section
       Review of the model, the logic and the drawn detector, finding 20).
     - ``lock_time`` read 0.33 to 1.60 us early at tt and ss, and the hand-off sweep judged lock by a rule that the
       chip does not use.
     - The model follows the sequencer: aligned windows from the first closed-loop edge, the count and
       ``hlp_act`` read through the falling-edge synchronisers, lock loss, and the time-out with its one held band
       step and the calibration failure after a second.
     - Rows ``lock_time`` and ``handoff_sweep``, and the lock tests of ``tests/test_model_cycles.py`` and
       ``tests/test_model_bench.py``.
   * - 25
     - On a fresh machine whose ``python3`` is Debian's 3.13 with numpy 2.5.5, a unit test of the pump script
       failed, because the script refused a pump pair only when two fitted slopes were exactly equal and the fits
       there differed in the last bit. The requirements were unpinned (Design review of the plan, section Review
       of the hand-off budget, the helper and the drawn block's cost, finding 30).
     - The README's test command fails on a machine that CI may get.
     - Equal slopes are refused within a relative 1e-6. ``requirements.txt`` pins every package at a version that
       both Python 3.11 and Debian's 3.13 install, and ``make test`` runs the unit tests in a second environment
       built on ``/usr/bin/python3``.
     - ``make unit-debian`` in every CI run, and ``test_pumps_broken_input_fails``.
   * - 26
     - The datasheet's margin on the signed frequency error was the limit less the value (100.3 for -0.29 ppm),
       and the row, a lone maximum on a signed figure, would have passed a loop locked 150 ppm low. The README
       carried figures that no cited run held, and the kept run logs named neither their commit nor their times
       (Design review of the plan, section Review of the hand-off budget, the helper and the drawn block's cost,
       finding 31).
     - A missed lock row could pass, and figures could not be traced to their runs.
     - The loop benches print ``freq_error_ppm`` as a magnitude and the sign as ``freq_offset_ppm``. ``.ci/run``
       prints the commit, the start and the wall time. The README's results table has a view column, and its
       figures come from the run that it names. No run kept in ``doc/runs`` has its report's values beside it
       yet, because no whole run of this tree has ended.
     - Rows ``lock``, ``lock_typical`` and ``lock_lagging``, and the console output of every later CI.
   * - 27
     - The drawn block's extracted netlist seemed to double the whole loop's CPU time (3,067 to 3,661 against
       1,480 to 2,027 CPU-seconds in two separate CIs), and the cause was never profiled (Design review of the
       plan, section Review of the hand-off budget, the helper and the drawn block's cost, finding 29).
     - The drawn block stayed out of the loop, because its CI ran past 120 minutes.
     - The loop's own deck was profiled with each view of the sampling detector (Sampling detector layout,
       section Simulation cost). With the 20 ps step limit the time points and Newton iterations agree within
       0.4 %, and the drawn block costs about 5 % a simulated nanosecond, so the doubling came from longer runs
       and slower machines, not from the wiring. A reduced netlist (fingers merged, couplings to quiet nodes
       folded to ground) was built for the loop's benches while the block's own configuration keeps Magic's. The
       block went in with CI's work cut (commit 1f024cf): the loop and model benches share their detector, helper
       and dead-zone runs, the helper deck runs in parts, the pump bench starts from the drawn lock point, and the
       model bench's own runs go behind the loop's (Attempts, ci_time, attempt 4).
     - The reduced netlist in every bench of every clean-clone CI since commit 1f024cf (``doc/runs/ci-2026-12-23-1744*``),
       ``tests/test_reduce.py``, ``tests/test_merge_parallel.py`` and ``tests/test_runner.py``; ``ci_time`` stays
       pending while CI takes over 45 minutes. The profile and the reduction's check are in Sampling detector layout.
   * - 28
     - ``vmid`` feeds the dummy plate, so folding its couplings to ground would hide a shift of Kt and of the
       balance point that the pump rows do not see (Design review of the plan, section Review of the hand-off
       budget, the helper and the drawn block's cost, finding 36).
     - The loop's benches would simulate a detector whose zero is not the drawn one.
     - The reduction keeps every coupling on ``samp``, ``dum``, ``ctop``, ``cbot``, ``vmid``, ``vmidq``, the
       pulse lines, ``tap``, ``iso``, ``tri``, ``vctrl`` and ``x``. Folding every coupling moved the balance
       point 19 ps at tt, the reduction about 1 ps.
     - The reduction's check at tt, ss and ss at -40 C against Magic's netlist on Kt1, Kt2, the multiplication
       and the balance point (Sampling detector layout, section Reduced against Magic's netlist), made on commit
       d8e785b's tree, and the whole loop's spur at ss on both netlists (-48.05 and -48.03 dBc, commit 8c1ef7e's
       tree); row ``spur`` on the reduced netlist in every CI since commit 1f024cf.
   * - 29
     - The helper's residual was taken only from starts beyond the outer zone at the target's vtune, while the
       search and the time-out's band step leave the ring further off (Design review of the plan, section Review
       of the hand-off budget, the helper and the drawn block's cost, finding 24).
     - The hand-off budget read low.
     - The residual is the worst over those starts, cold starts from seven vtune levels across the control window
       with the divided edge at four places in the reference period, and eight delays, read at the first burst
       after which the helper stays quiet for 16 cycles (Hand-off budget, section Definitions).
     - ``tests/test_handoff_budget.py`` (the burst, the rate in Hz with its sign, a lost phase, the starts) and
       the row ``handoff_share`` in every CI; the row is pending (1.43 and 2.65 at ss).
   * - 30
     - The captured error was taken from CP1's zero with the helper off, so the eight delays gave one run eight
       times, on the stand-in tap's characteristic (finding 25).
     - The hand-off budget read high.
     - Capture is counted as 200 cycles without a helper pulse, with the helper enabled, from five phases across
       the inner zone, both signs and eight delays. The real ring's characteristic over a whole period is not
       built (pending ``handoff_budget_real_characteristic``).
     - ``tests/test_handoff_budget.py`` (a known capture limit of either sign, the least over the inner zone) and
       the row ``handoff_share``.
   * - 31
     - In lock the helper still judges the outer zone, whose edge moves with temperature, so a lock point taken
       cold near the edge can wake the helper as the die warms and throw lock (finding 26).
     - A loss of lock over a warm-up, and with restart a new search.
     - Planned: a monitor zone past the farthest lock point that the loop can reach, below a quarter reference
       period, selected once lock is declared. Not built.
     - Pending ``helper_monitor_zone``.
   * - 32
     - The helper's units are about 38 uA up and 26 uA down, while the netlist's comment and the datasheet said
       30 uA (finding 27).
     - The helper's gain and phase margin differ by side from what the documents state.
     - Measured, the two sides are nearly equal: 94.4 uA up and 95.0 uA down at tt for three units (89.5 to
       103.3 uA over tt, ss and ff), the slope of charge against the input's width over the 100 to 300 ps pulses
       (helper bench, ``signoff sim`` at each corner, 2026-12-23, 21:10 UTC), so the estimate from the device sizes
       did not hold. The measured currents stand in ``spice/helper_cp.spice`` and the datasheet, and the model's
       helper gain now takes the same pulses, so it uses the current that the bench checks (it took 60 to 150 ps
       before and read 111 to 120 uA).
     - Rows ``helper_current_up`` and ``helper_current_dn`` (79 to 111 uA) of the helper bench at every corner,
       and ``tests/test_posts.py``.
   * - 33
     - A dummy plate referred to the triangle's own mean was dropped because the pump bench's lock search started
       before the reference settled (finding 28).
     - The detector's centring over temperature, and the multiplication at ss with mismatch.
     - Planned: the dummy's reference from the triangle's mean, the benches settling it first, the drawing
       changed to match. Not built.
     - Pending ``detector_centre``, with ``andsam:spec:c1_mult_min``, ``andsam:spec:c1_mult_max`` and
       ``crossing_detector_ss_cold``.
   * - 34
     - A raised pump code in acquisition could only return under hold, and a hold in lock throws the ring 4 to
       6 % (finding 32).
     - A gear on the pump code would lose lock at the gear change.
     - The acquisition gear is R1 alone. The code changes only under hold.
     - The gear is not built (pending ``acquisition_gear``); ``make gear-study`` sizes it on R1 and the helper's
       current alone (Hand-off budget, section The acquisition gear, sized on the model).
   * - 35
     - A gear large enough for the hardest-start budget drops the acquisition phase margin below 45 degrees
       (finding 33).
     - An unstable or ringing acquisition.
     - The gear is capped by 45 degrees at every corner and lock point and by fref/10, and the helper's residual
       is cut too. On the model R1 times 1.5 keeps 48.2 degrees at worst but passes fref/10 at ff (4.23 MHz),
       and its fall at lock moves the phase 10.5 ps at ss (7.2 ps at 1.35 times).
     - ``make gear-study`` (2026-12-23, 22:57 UTC); rows on the acquisition margin and the gear's step wait for
       the gear (pending ``acquisition_gear``).
   * - 36
     - With R1 raised the helper's step Ih·R1 grows to 0.45 to 0.56 V and runs HP1 out of compliance near the top
       rail at ss (finding 34).
     - The helper's charge loses its sign near the window's top.
     - The helper scales to about 2/3 while ``acq`` is high. Sized on the model only.
     - ``make gear-study``; pending ``acquisition_gear``.
   * - 37
     - With the helper gated in lock, a lock window below 2N can't see a loop settled one harmonic away
       (finding 35).
     - A false lock one harmonic off.
     - The helper stays awake in lock, beyond a monitor zone. Not built.
     - Pending ``helper_monitor_zone``.
   * - 38
     - Mismatch samples lose the balance point of CP1 less CP2 on the real ring.
     - No lock point on such a chip.
     - The pump bench reads the real ring at the balance point. The circuit is not mended.
     - Row ``pump_balance_missing``; pending.
