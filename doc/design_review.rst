Design review
=============

Every failing case that a review of the Bulcom plan or of the landed design
found, with its severity, the fix (or the reason for none), and the test or
run that covers it. The plan was reviewed three times by reviewers who had
no part in it and got only the specification and the plan: the first
reading (DR1 to DR10), the second round on the revised plan (DR11 to DR15
and its cases S1 to S3), and the review of the headroom change (H1 to H4,
Bulcom headroom and trim authority). W1 to W5 are what a reading and a run
of the landed first cut found. Unless a line says otherwise, a result is
from the clean-clone CI run that the README's results table names
(schematic netlists; no block is drawn yet).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 20

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - DR1
     - oc_en = 0 with the equaliser open in cancel counts the raw offset twice, so a 2x reduction passes the 4x goal
     - high
     - with oc_en = 0 the equaliser stays on through cancel, S5/S6 stay open and CH goes to vicm; oc_en is registered at a decision boundary
     - mc_known (row known_offset): a 10 mV threshold shift on M1, then M2, reads back as raw_mv within 10 %
     - met: a 10 mV shift reads +10.89 and -10.76 mV, 8.9 % (row known_offset, CI run); with oc_en = 0 the equaliser now opens only once S1/S2 have closed
   * - DR2
     - the cancel time constant left out CH and C_gs15, so cancel settled to 25 % and carried the last decision
     - high
     - tau = (C_out + CH + C_gs15)/(G0 + g_m15); S5/S6 as transmission gates, widened so that R(S5) CH stays above the crossover at the new output common mode
     - stb (rows stability_fast, stability_slow, V_BP at both ends); func_fast and func_slow recovery decisions (err2, err1)
     - stb: 57.7 deg at the slow corner in fast mode (V_BP at VDD), 84 to 89 deg elsewhere (signoff sim); recovery decisions (err2) right at every corner in both modes, err1 right at tt
   * - DR3
     - residual budget in the wrong regime: a = 5, x = 0.5 leaves 23 %
     - high
     - a >= 12 and x <= 0.5 on a +3 sigma sample; raw target 6 to 10 mV
     - mc (offset rows, reduction goals); track_ratio printed by func_fast and func_slow
     - not formed at any corner: many mismatch samples give no figure because the replica does not oscillate (pending: offset_*, doc/attempts/vbp_range.md, attempt 2)
   * - DR4
     - the replica locks below zero by terms that grow in slow mode; the main core regenerates in track
     - high
     - the headroom change (Msp trims a G0 window that crosses zero at every corner), R_f of the replica scaled by 8 with the mode, A_ref lowered
     - g0 bench (G0 against V_BP, both modes); track_ratio in func_fast and func_slow
     - the core's G0 now changes sign inside V_BP's range at tt and both sign-off extremes (g0 bench); track_ratio in the CI run: 3.0 at tt, 2.1 at the fast corner and far over 2 at the slow corner in fast mode (regeneration in track there, 3 wrong decisions), 1.6 to 1.9 in slow mode; open (pending: function_fast)
   * - DR5
     - a stuck bulk loop (replica not oscillating or latched) passes both bulk rows
     - high
     - the bulk benches fail unless the amplitude is within 20 % of A_ref, and start a second slicer from a latched replica
     - bulk_fast, bulk_slow
     - the benches fail as they should where the replica is off A_ref by over 20 % (slow and fast corners in the CI run); at tt the start from a latched replica ends within 0.09 mV of the other (signoff sim)
   * - DR6
     - a bang-bang pump cannot meet settle and ripple together
     - medium
     - a proportional pump into C_INT with a zero, scaled with the mode
     - bulk_fast, bulk_slow (settle_us, ripple over two loop time constants)
     - settle_us 2.2 us (fast) and 6.1 us (slow) at tt in signoff sims with this commit's decks, V_BP ripple 2.5 mV peak to peak (fast); no figure in the CI run (pending: settle_*)
   * - DR7
     - decisions start before V_BP settles; clocking moves g_sw unseen
     - medium
     - V_BP read at the first and last decision of every whole-circuit bench, in one include (benches/vbp_step.inc)
     - rows vbp_steady_func_fast, vbp_steady_func_slow; mc and bulk end with ERROR beyond 5 mV
     - V_BP moved 1.8 to 3.7 mV over the decisions in both function benches at every corner, now with the clock running before the measured decisions
   * - DR8
     - the core's outputs rest at the SR latch's threshold and glitch q before the decision
     - medium
     - SR inputs clocked by lat_sr, no DC path
     - func_fast times only decisions that toggle q (benches/tcq.py); row delay_single_crossing; p_uw in both modes
     - func_fast timed the 10 mV decisions at every corner with no double crossing (q_glitches 0); p_uw at tt 426 uW fast and 98 uW slow
   * - DR9
     - the delay budget gave the sequencer half what kit cells take
     - medium
     - seq 0.7, regeneration 0.6, SR 0.3 ns; the latch-start edge passes one flop and one driver
     - func_fast prints each segment beside tcq_ns (row delay)
     - tcq_ns 1.21 (tt), 1.99 (slow), 1.52 (fast) ns, each under 2.0 ns, the slow corner by 7 ps
   * - DR10
     - the mismatch bench alone could exceed CI's time
     - medium
     - binary search with the step halved every decision; mc and bulk run the slicer with bench phases; settle windows cut to the bulk benches' settling
     - doc/runtimes.md, bench by bench, and the whole CI run
     - missed: the CI run took 67 minutes (22:00:10 to 23:06:46 UTC, spec check 3453 s, faults check 539 s) on 8 cores, the mc bench 60 % of its simulation time (doc/runtimes.md; pending: ci_time)
   * - DR11
     - the replica's DC offset reads as amplitude and parks V_BP
     - high
     - the detector regulates on the AC amplitude; a separate DC detect handles a latched replica; the replica's own RC feedback holds it at DC
     - bulk runs at the slow corner in each mode with a 3-sigma offset planted on the replica; each mc sample's replica amplitude and V_BP
     - the replica's own RC holds it at DC; bulk_offset_fast at the slow corner read 55 mV against 40 mV of A_ref (no figure); the mc samples show the replica failing to oscillate, which traces to the detector's mismatch, not the replica's offset (pending: replica_offset_*, replica_amplitude_*)
   * - DR12
     - switched gate charge steps the on-levels, worth the whole G0 window
     - medium
     - on-level lines decoupled and sunk at a current that recovers them before track
     - func_fast and func_slow print vsp_track_mv and vsn_track_mv (rows vsp_track_*, vsn_track_*, at most 1 mV)
     - vsp_track_mv in func_fast 1.93 (tt), 1.50 (slow), 1.62 (fast) mV, over 1 mV (pending); vsn_track_mv 0.70, 0.67, 0.99 mV; in func_slow both under 0.9 mV
   * - DR13
     - the extracted rows could be judged on schematics
     - medium
     - a drawn block's layout key makes every bench of the configuration simulate its extraction
     - the README's netlist column once the core is drawn
     - not drawn yet (pending: layout_core_replica)
   * - DR14
     - the replica loop's own stability was not shown
     - medium
     - locked rows loop_stability_fast and loop_stability_slow from V_BP's step response at lock
     - bulk_fast, bulk_slow (pm_deg)
     - 71.4 deg (fast) and 72.1 deg (slow) at tt in signoff sims; no figure in the CI run (pending: loop_stability_*)
   * - DR15
     - a change of the speed pin lands on the other mode's lock
     - medium
     - the g0 bench prints where G0 crosses zero in each mode and their difference; re-lock time measured outside CI
     - g0 (zero_diff_mv); make target for the speed toggle
     - zero_diff_mv printed by the g0 bench; the speed-toggle target is not built (pending: speed_toggle)
   * - S1
     - in slow mode a DC-coupled detector reads the replica's offset as amplitude and stops the loop
     - high
     - as DR11
     - as DR11
     - as DR11
   * - S2
     - with clk4 held, V_BP can settle for the wrong speed mode
     - medium
     - the speed pin passes through while rst_n is low and is held to the first boundary
     - phases bench (row speed_pass_through)
     - row speed_pass_through in the CI run (README)
   * - S3
     - the SR latch can listen while the equaliser closes and flip q after latch
     - medium
     - lat_sr falls with lat and before the equaliser closes; the SR latch no longer loads the core with a state-dependent input
     - phases bench (row phase_gaps); q read at the end of latch and before the next in func and mc
     - phase_gaps 196, 321 and 142 ps (tt, slow, fast); the SR latch redrawn with a precharged sense stage; no mc sample flipped q after latch (pending: sr_latch_flip for the still possible half-set case)
   * - W1
     - at the slow corner Msp has 0.43 V of gate drive against a threshold near 0.55 V: V_BP's whole range moves G0 by 0.6 uS where 25 uS is needed; at the fast corner the window sits 20 uS the other way
     - high
     - bleed sources, low-density M5/M6, the Msp on-level diode in weak inversion with its well at mid-range V_BP, Msn carrying most of g_sw (Bulcom headroom and trim authority)
     - g0 bench at every corner and crossing
     - G0 changes sign inside the range at tt and at both extremes in both modes (g0 bench); at ff, 1.08 V, 85 C it stays positive (doc/crossings.md); vsp is 0.075 V at the slow corner and VDD less vsn is 23 to 52 mV (pending)
   * - W2
     - track regeneration at the lock (track_ratio 2.66 at tt): the replica locked at 208 mV peak to peak, above the pair's linear range
     - high
     - A_ref lowered; k kept on Msp with matched fingers
     - track_ratio in func_fast and func_slow
     - A_ref 51 mV (fast) and 39 mV (slow) at tt; track_ratio 3.0 in func_fast at tt with the on-levels clocked, 1.8 in func_slow; the lower A_ref made the detector's mismatch decisive (DR3)
   * - W3
     - start-up ran to VDD first and took 2.5 us to come back: every bench paid that settle window
     - medium
     - preset and pump so that V_BP falls monotonically to its lock
     - bulk_fast, bulk_slow (settle_us)
     - from the preset at the top of the range V_BP falls monotonically to the lock; see DR6
   * - W4
     - the hold nodes move with the output (3.1 mV in track at 300 mV in); what the next cancel leaves is a memory of the last decision
     - medium
     - traced in the mc bench; each search step's result checked against the memory figure
     - mc (memory figure and row)
     - the memory came from the SR latch loading the core by its stored state, not from the core; redrawn, the memory figure reads -0.03 to -0.09 mV at tt (row memory_tt, on the samples that give figures)
   * - W5
     - known_offset read 1.42 of a known offset; one SR latch flip; three mc samples without a figure; stability_slow 40.1 deg
     - medium
     - see DR1, S3, DR2
     - mc, mc_known, stb
     - known_offset met (DR1); no SR flip (S3); stability_slow 88.1 deg and better at every corner (stb); samples without a figure remain, now from the replica (DR3)
   * - H1
     - slow mode at the slow corner leaves about 2 uS of margin, and C/tau_RC was not scaled with the mode
     - high
     - R_f of the replica scaled by 8 with the mode (rhigh segment shorted in fast mode); k on Msp with the core's finger width
     - g0 and bulk_slow at the slow corner
     - slow mode at the slow corner: the function bench right on every decision, V_BP at VDD - 48 mV (CI run)
   * - H2
     - mismatch between replica and core exceeds the margin: the bleed subtraction multiplies current mismatch, and a small Msn in weak inversion is worth 2.2 uS sigma
     - high
     - not yet: larger Msn and bleed devices, one mirror bank for bleeds and tails are open; mc samples print V_BP and the replica's amplitude
     - mc (20 samples a corner); bulk runs on mismatch samples
     - shown by the mc samples: the replica's amplitude runs from 0.01 to 2.6 of A_ref over the samples; the detector's reference ratio (1.02) is the larger part of it; not fixed (pending: replica_mismatch)
   * - H3
     - at power-up and after a speed change V_BP can sit where the core's G0 is negative until the loop relocks
     - medium
     - the preset puts V_BP where the loop starts from a known side; the speed-toggle run measures the relock
     - bulk benches from the preset; make target for the speed toggle
     - the preset is V_BP's top, the oscillating side of any lock inside the range (bulk loop); the speed-toggle run is not built
   * - H4
     - vwr is R times I in absolute terms, so a poly corner shifts it by 25 mV
     - medium
     - none needed: vwr (25 kOhm rppd, 5 uA of vbn units) and the bulk loop's V_BP range (rppd, vbn units) move together with the poly and the bias, so vwr stays at the same point of V_BP's range
     - crossings with passives against transistors (make crossings)
     - make crossings ran g0 and stb with passives against transistors (ss MOS with bcs, ff MOS with wcs): G0 changes sign inside the range at both (doc/crossings.md); the bulk benches were not run there
