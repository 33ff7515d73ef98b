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
     - @DR1@
   * - DR2
     - the cancel time constant left out CH and C_gs15, so cancel settled to 25 % and carried the last decision
     - high
     - tau = (C_out + CH + C_gs15)/(G0 + g_m15); S5/S6 as transmission gates, widened so that R(S5) CH stays above the crossover at the new output common mode
     - stb (rows stability_fast, stability_slow, V_BP at both ends); func_fast and func_slow recovery decisions (err2, err1)
     - @DR2@
   * - DR3
     - residual budget in the wrong regime: a = 5, x = 0.5 leaves 23 %
     - high
     - a >= 12 and x <= 0.5 on a +3 sigma sample; raw target 6 to 10 mV
     - mc (offset rows, reduction goals); track_ratio printed by func_fast and func_slow
     - @DR3@
   * - DR4
     - the replica locks below zero by terms that grow in slow mode; the main core regenerates in track
     - high
     - the headroom change (Msp trims a G0 window that crosses zero at every corner), R_f of the replica scaled by 8 with the mode, A_ref lowered
     - g0 bench (G0 against V_BP, both modes); track_ratio in func_fast and func_slow
     - @DR4@
   * - DR5
     - a stuck bulk loop (replica not oscillating or latched) passes both bulk rows
     - high
     - the bulk benches fail unless the amplitude is within 20 % of A_ref, and start a second slicer from a latched replica
     - bulk_fast, bulk_slow
     - @DR5@
   * - DR6
     - a bang-bang pump cannot meet settle and ripple together
     - medium
     - a proportional pump into C_INT with a zero, scaled with the mode
     - bulk_fast, bulk_slow (settle_us, ripple over two loop time constants)
     - @DR6@
   * - DR7
     - decisions start before V_BP settles; clocking moves g_sw unseen
     - medium
     - V_BP read at the first and last decision of every whole-circuit bench, in one include (benches/vbp_step.inc)
     - rows vbp_steady_func_fast, vbp_steady_func_slow; mc and bulk end with ERROR beyond 5 mV
     - @DR7@
   * - DR8
     - the core's outputs rest at the SR latch's threshold and glitch q before the decision
     - medium
     - SR inputs clocked by lat_sr, no DC path
     - func_fast times only decisions that toggle q (benches/tcq.py); row delay_single_crossing; p_uw in both modes
     - @DR8@
   * - DR9
     - the delay budget gave the sequencer half what kit cells take
     - medium
     - seq 0.7, regeneration 0.6, SR 0.3 ns; the latch-start edge passes one flop and one driver
     - func_fast prints each segment beside tcq_ns (row delay)
     - @DR9@
   * - DR10
     - the mismatch bench alone could exceed CI's time
     - medium
     - binary search with the step halved every decision; mc and bulk run the slicer with bench phases; settle windows cut to the bulk benches' settling
     - doc/runtimes.md, bench by bench, and the whole CI run
     - @DR10@
   * - DR11
     - the replica's DC offset reads as amplitude and parks V_BP
     - high
     - the detector regulates on the AC amplitude; a separate DC detect handles a latched replica; the replica's own RC feedback holds it at DC
     - bulk runs at the slow corner in each mode with a 3-sigma offset planted on the replica; each mc sample's replica amplitude and V_BP
     - @DR11@
   * - DR12
     - switched gate charge steps the on-levels, worth the whole G0 window
     - medium
     - on-level lines decoupled and sunk at a current that recovers them before track
     - func_fast and func_slow print vsp_track_mv and vsn_track_mv (rows vsp_track_*, vsn_track_*, at most 1 mV)
     - @DR12@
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
     - @DR14@
   * - DR15
     - a change of the speed pin lands on the other mode's lock
     - medium
     - the g0 bench prints where G0 crosses zero in each mode and their difference; re-lock time measured outside CI
     - g0 (zero_diff_mv); make target for the speed toggle
     - @DR15@
   * - S1
     - in slow mode a DC-coupled detector reads the replica's offset as amplitude and stops the loop
     - high
     - as DR11
     - as DR11
     - @S1@
   * - S2
     - with clk4 held, V_BP can settle for the wrong speed mode
     - medium
     - the speed pin passes through while rst_n is low and is held to the first boundary
     - phases bench (row speed_pass_through)
     - @S2@
   * - S3
     - the SR latch can listen while the equaliser closes and flip q after latch
     - medium
     - lat_sr falls with lat and before the equaliser closes; the SR latch no longer loads the core with a state-dependent input
     - phases bench (row phase_gaps); q read at the end of latch and before the next in func and mc
     - @S3@
   * - W1
     - at the slow corner Msp has 0.43 V of gate drive against a threshold near 0.55 V: V_BP's whole range moves G0 by 0.6 uS where 25 uS is needed; at the fast corner the window sits 20 uS the other way
     - high
     - bleed sources, low-density M5/M6, the Msp on-level diode in weak inversion with its well at mid-range V_BP, Msn carrying most of g_sw (Bulcom headroom and trim authority)
     - g0 bench at every corner and crossing
     - @W1@
   * - W2
     - track regeneration at the lock (track_ratio 2.66 at tt): the replica locked at 208 mV peak to peak, above the pair's linear range
     - high
     - A_ref lowered; k kept on Msp with matched fingers
     - track_ratio in func_fast and func_slow
     - @W2@
   * - W3
     - start-up ran to VDD first and took 2.5 us to come back: every bench paid that settle window
     - medium
     - preset and pump so that V_BP falls monotonically to its lock
     - bulk_fast, bulk_slow (settle_us)
     - @W3@
   * - W4
     - the hold nodes move with the output (3.1 mV in track at 300 mV in); what the next cancel leaves is a memory of the last decision
     - medium
     - traced in the mc bench; each search step's result checked against the memory figure
     - mc (memory figure and row)
     - @W4@
   * - W5
     - known_offset read 1.42 of a known offset; one SR latch flip; three mc samples without a figure; stability_slow 40.1 deg
     - medium
     - see DR1, S3, DR2
     - mc, mc_known, stb
     - @W5@
   * - H1
     - slow mode at the slow corner leaves about 2 uS of margin, and C/tau_RC was not scaled with the mode
     - high
     - R_f of the replica scaled by 8 with the mode (rhigh segment shorted in fast mode); k on Msp with the core's finger width
     - g0 and bulk_slow at the slow corner
     - @H1@
   * - H2
     - mismatch between replica and core exceeds the margin: the bleed subtraction multiplies current mismatch, and a small Msn in weak inversion is worth 2.2 uS sigma
     - high
     - not yet: larger Msn and bleed devices, one mirror bank for bleeds and tails are open; mc samples print V_BP and the replica's amplitude
     - mc (20 samples a corner); bulk runs on mismatch samples
     - @H2@
   * - H3
     - at power-up and after a speed change V_BP can sit where the core's G0 is negative until the loop relocks
     - medium
     - the preset puts V_BP where the loop starts from a known side; the speed-toggle run measures the relock
     - bulk benches from the preset; make target for the speed toggle
     - @H3@
   * - H4
     - vwr is R times I in absolute terms, so a poly corner shifts it by 25 mV
     - medium
     - none needed: vwr (25 kOhm rppd, 5 uA of vbn units) and the bulk loop's V_BP range (rppd, vbn units) move together with the poly and the bias, so vwr stays at the same point of V_BP's range
     - crossings with passives against transistors (make crossings)
     - @H4@
