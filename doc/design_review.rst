Design review
=============

Every failing case that a review of the Bulcom plan or of the landed design
found, with its severity, the fix (or the reason for none), and the test or
run that covers it. The plan was reviewed three times by reviewers who had
no part in it and got only the specification and the plan: the first
reading (DR1 to DR10), the second round on the revised plan (DR11 to DR15
and its cases S1 to S3), and the review of the headroom change (H1 to H4,
Bulcom headroom and trim authority). A third round (DR16 to DR20) was one
reviewer's reading and scratch runs of the landed design after the corners
work, whose figures were rerun here. W1 to W5 are what a reading and a run
of the landed first cut found; W6 is what a run of the function bench at the
slow corner found; W7 to W10 are what the traces of V_BP's lock and of the
cancelled offset, and the CI runs after them, found; W11 is what a scratch
run of the replica loop at a crossing found. Unless a line says otherwise,
a result is from the clean-clone CI run that the README's results table names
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
     - met: a 10 mV shift reads +10.56 and -10.44 mV, 5.6 % (row known_offset, CI run); with oc_en = 0 the equaliser now opens only once S1/S2 have closed
   * - DR2
     - the cancel time constant left out CH and C_gs15, so cancel settled to 25 % and carried the last decision
     - high
     - tau = (C_out + CH + C_gs15)/(G0 + g_m15); S5/S6 as transmission gates, widened so that R(S5) CH stays above the crossover at the new output common mode
     - stb (rows stability_fast, stability_slow, V_BP at both ends); func_fast and func_slow recovery decisions (err2, err1)
     - stb: 57.7 deg at the slow corner in fast mode (V_BP at VDD), 86 to 90 deg elsewhere and at the crossings; recovery decisions at 2 mV right at every corner in both modes; at 1 mV right at tt in both modes and at every corner in slow mode, 2 wrong at the slow corner in fast mode (the rows are set at tt) (CI run)
   * - DR3
     - residual budget in the wrong regime: a = 5, x = 0.5 leaves 23 %
     - high
     - a >= 12 and x <= 0.5 on a +3 sigma sample; raw target 6 to 10 mV
     - mc (offset rows, reduction goals); track_ratio printed by func_fast and func_slow
     - tt met: 1.51 mV over 20 samples against a raw 6.29 mV (reduction 4.2); fast corner 2.61 mV against raw 6.01 mV; slow corner not formed, no sample gives a figure (CI run; pending: offset_fast, offset_slow, doc/attempts/offset.md, four attempts)
   * - DR4
     - the replica locks below zero by terms that grow in slow mode; the main core regenerates in track
     - high
     - the headroom change (Msp trims a G0 window that crosses zero at every corner), R_f of the replica scaled by 8 with the mode, A_ref lowered
     - g0 bench (G0 against V_BP, both modes); track_ratio in func_fast and func_slow
     - G0 changes sign inside V_BP's range at tt and both sign-off extremes in both modes (g0 bench) and is positive at every nominal lock (+8 to +12 uS fast, about +1 to +2 uS slow); func_fast and func_slow decide every decision right at every corner (CI run). The slow-corner failures first read as regeneration in track were the bench's input arriving inside the latch (W6); track_ratio is not a G0 reading there, since S1/S2 close about 1.7 ns after the track edge at the slow corner
   * - DR5
     - a stuck bulk loop (replica not oscillating or latched) passes both bulk rows
     - high
     - the bulk benches fail unless the amplitude is within 20 % of A_ref; the start from a latched replica runs beside one from the preset in its own unclocked benches (bulk_start_fast, bulk_start_slow), so the clocked bulk benches simulate one slicer
     - bulk_fast, bulk_slow; bulk_start_fast, bulk_start_slow (rows latched_start_fast, latched_start_slow, within 5 mV)
     - latched_start rows met at every corner (CI run); the 20 % amplitude check holds in bulk_fast and bulk_slow at every corner where they give figures
   * - DR6
     - a bang-bang pump cannot meet settle and ripple together
     - medium
     - a PI pump (transconductor into C_INT with R_Z), scaled with the mode
     - bulk_fast, bulk_slow (settle_us, ripple over two loop time constants)
     - settle_us 1.26 (tt), 1.89 (slow), 1.27 us (fast) in fast mode and 3.88, 6.16, 3.03 us in slow mode, every corner inside 20 us, the slow corner over the plan's 1.5 and 5 us targets; V_BP ripple 2.3 to 4.4 mV peak to peak (CI run)
   * - DR7
     - decisions start before V_BP settles; clocking moves g_sw unseen
     - medium
     - V_BP read at the first and last decision of every whole-circuit bench, in one include (benches/vbp_step.inc)
     - rows vbp_steady_func_fast, vbp_steady_func_slow; mc and bulk end with ERROR beyond 5 mV
     - V_BP moved under 1.8 mV over the decisions in both function benches at every corner, and under 4.1 mV over the mc searches at tt and 1.6 mV at the fast corner (CI run; at the slow corner sample 18's V_BP moved 39 mV, its replica barely oscillating), once the replica had on-levels of its own (W7)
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
     - tcq_ns 0.945 (tt), 1.810 (slow), 1.209 (fast) ns, each under 2.0 ns (CI run)
   * - DR10
     - the mismatch bench alone could exceed CI's time
     - medium
     - binary search with the step halved every decision; mc and bulk run the slicer with bench phases; settle windows cut to the bulk benches' settling
     - doc/runtimes.md, bench by bench, and the whole CI run
     - missed: the CI run took 39 minutes on 8 cores and 13,289 core-seconds of processor time, the mc bench about 10,300 of its runs' wall times (doc/runtimes.md; pending: ci_time, three attempts in doc/attempts/ci_time.md); binary searches of 10 steps, four clocked decisions before the measured ones (W7), windows and step caps by corner and mode
   * - DR11
     - the replica's DC offset reads as amplitude and parks V_BP
     - high
     - the detector regulates on the AC amplitude; a separate DC detect handles a latched replica; the replica's own RC feedback holds it at DC
     - bulk runs at the slow corner in each mode with a 3-sigma offset planted on the replica; each mc sample's replica amplitude and V_BP
     - the replica's own RC holds it at DC; with 24 mV planted at the slow corner the amplitude stays within 20 % of A_ref in both modes (11.9 % fast, 15.1 % slow; rows replica_offset_*); the mc samples show the replica barely oscillating in some samples at the fast corner, which traces to the replica's mismatch against the core (H2) (CI run)
   * - DR12
     - switched gate charge steps the on-levels, worth the whole G0 window
     - medium
     - on-level lines decoupled and sunk at a current that recovers them before track
     - func_fast and func_slow print vsp_track_mv and vsn_track_mv (rows vsp_track_*, vsn_track_*, at most 1 mV)
     - vsp_track_mv and vsn_track_mv under 1 mV in both function benches at every corner (CI run), after the vsp line went to 14 units (doc/failures.md 60 to 63); in slow mode Msn is off (vsn = VSS)
   * - DR13
     - the extracted rows could be judged on schematics
     - medium
     - a drawn block's layout key makes every bench of the configuration simulate its extraction
     - the README's netlist column once the core is drawn
     - not drawn yet (pending: layout_core_replica)
   * - DR14
     - the replica loop's own stability was not shown
     - medium
     - locked rows loop_stability_fast and loop_stability_slow from V_BP's step response at lock, taken unclocked after the decisions (the clock stops at tend)
     - bulk_fast, bulk_slow (pm_deg)
     - margin estimates 56.5 (tt), 72.6 (slow), 67.4 (fast) deg in fast mode and 62.4, 67.8, 58.7 deg in slow mode (CI run)
   * - DR15
     - a change of the speed pin lands on the other mode's lock
     - medium
     - the g0 bench prints where G0 crosses zero in each mode and their difference; re-lock time measured outside CI
     - g0 (zero_diff_mv); make target for the speed toggle
     - make toggle at tt on the design before the detector's 9/8 pair: 100 to 12.5 MS/s re-locked in 2.72 us with no wrong decision; 12.5 to 100 MS/s no wrong decision, but V_BP undershot to 160 mV below VDD and had not settled 2 us after the toggle (doc/toggle.md; pending: speed_toggle); zero_diff_mv printed by the g0 bench
   * - DR16
     - the kit draws each MOS instance's length (2 nm sigma) and width (4 nm) whatever its area; the S5/S6 p halves and p dummies put about 40 mV of channel charge on CH after the cancel loop opens, 1.7 mV (tt) and 7.4 mV (fast corner) sigma input-referred, most of the measured residual
     - high
     - not fixed after two attempts (doc/attempts/s5s6_charge.md). The input pair's cascode referred to vicm (DR17) lowered the p devices' term to 1.45 mV at tt and 2.85 mV at the fast corner (length plants traced device by device). Attempt 1, the p gates' low level from a line that tracks the hold common mode, cut it to about 0.2 mV but lost the slow corner's 2 mV recovery decision, where the line cannot reach VSS. Attempt 2, that line clamped to VSS below its target, cut it to 0.34 and 0.39 mV but lost the same decision; with the SR latch's sense inputs at 2u it kept it and then made 6 wrong decisions in func_slow at the fast corner (CI run of 0ecd162), so it was taken out again (branches s5s6-charge-attempt, s5s6-charge-attempt-2)
     - scratch traces with l planted by alter beside delvto; stb and func_fast at the three corners on attempt 2 (signoff sim); func_fast and func_slow at the three corners in the clean-clone CI run of 0ecd162; mc (rows offset_*)
     - pending: s5s6_charge; offset rows as the CI run reads them (doc/attempts/offset.md, attempt 4)
   * - DR17
     - the input pair ran in triode at tt and at the fast corner (vcas from diodes on VSS): M1's V_DS 0.050 V against V_DSsat 0.185 V at the fast corner, track gain 1.73
     - high
     - vcas = vicm - V_GS of a copy of M1 + I R + V_GS of a diode copy of M3, decoupled by 1 pF (150 fF left the slow corner's 2 mV recovery decision late)
     - g0 prints M1's and M3's V_DS margins over V_DSsat (rows input_pair_saturation_fast, input_pair_saturation_slow, at least 50 mV)
     - met: M1's margin 98, 64 and 124 mV in fast mode and 169, 118 and 218 mV in slow mode at tt, slow and fast (signoff sim of g0 on the merged design; CI run)
   * - DR18
     - the replica's own switches spread its lock about 60 mV sigma of V_BP, wider than the range allows; the nominal locks sat 31 mV below VDD at the fast corner and 10 mV above the floor at the slow corner, and the CI run pinned 5 of 20 samples at each end
     - high
     - the replica's Msn and Msp and the Msn on-level diodes as series-parallel arrays of separate instances of the core's finger, at four times their area or more; pb from several units into several diodes; vwr set per mode so that each mode's nominal lock is centred
     - bulk_fast and bulk_slow at every corner (nominal locks); mc rows vbp_window_* and replica_amplitude_*, and the lock's sigma printed at each corner (rows lock_sigma_*)
     - nominal locks (bulk benches, signoff sim of the merged design) 101, 200 and 59 mV below VDD in fast mode and 166, 84 and 171 mV in slow mode at tt, slow and fast; the sigmas as the CI run prints them
   * - DR19
     - S5/S6 conduct 2.1 ns at the slow corner against the cancel loop's tau of 0.57 ns (3.6 tau), so the reset's residue, with the sign of the last decision, reaches the next decision as memory
     - high
     - not fixed after three attempts (doc/attempts/cancel_window.md). A mid-reset cancel start gave 3.35 ns, with the equaliser's off edge held back 3.03 ns (5.3 tau), and with S5/S6 doubled and M15/M16 at 12u 3.36 ns against 0.595 ns (5.65 tau, the goal's figure met), but each left a memory near 0.5 to 1 mV at the slow corner and wrong 2 mV recovery decisions there: the reset leaves the outputs 11 to 17 mV apart when S5/S6 close, and the loop then ends on the other side of its target, so the reset's residue must fall first. The mc and func_fast decks' 0.4 to 0.5 ns steps through cancel at the slow corner misread that loop (a 50 ps cap moved off_mv from 0.689 to -0.190 mV, nominal devices, scratch copies). track_ratio is now timed from S1/S2's closing edge
     - phases prints S5/S6's conduction time (fb_on_ns), stb the loop's tau (tau_fast_ns); the goal cancel_settling_slow divides them (at least 5); mc rows memory_slow and offset_slow
     - 2.08 / 0.58 = 3.6 at the slow corner (CI run); pending: goal cancel_settling_slow, memory_slow, offset_slow
   * - DR20
     - the sign-off's simulations took about 14,000 core-seconds and 37 minutes on 8 cores, 117 minutes on 2 before the extraction and the model are added; most of it settling windows set by the slowest corner
     - high
     - settle and step windows by corner and mode in one include (benches/windows.inc) from the bulk benches' settle_us and loop_tau_us; step caps of about 25 points a replica period (1 ns fast, 4 ns slow), 0.5 ns for func_fast's timing, 1 ns for func_slow, and for the mc decks 1 ns at tt and 0.5 ns at the slow and fast corners, where 1 ns stopped runs; where the time goes measured on the mc deck (ci_time attempt 3, doc/attempts/ci_time.md): device evaluation of 483 MOS instances, some 190 time points a decision set by the truncation error. The time-step stops are not traced (doc/failures.md 75, 78, 96)
     - doc/runtimes.md, bench by bench, from the clean-clone CI run
     - 13,289 core-seconds of processor time and 39 minutes on 8 cores in the CI run, against 8,000 and 30 (pending: ci_time; doc/attempts/ci_time.md, three attempts)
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
     - G0 changes sign inside the range at tt and at both extremes in both modes (g0 bench); at ff, 1.08 V, 85 C it stays positive in fast mode (doc/crossings.md); vsp is 0.076 V at the slow corner and VDD less vsn is 42 to 51 mV in fast mode (pending: vsp_margin_fast, vsn_headroom_fast, doc/failures.md 62)
   * - W2
     - track regeneration at the lock (track_ratio 2.66 at tt): the replica locked at 208 mV peak to peak, above the pair's linear range
     - high
     - A_ref lowered; k kept on Msp with matched fingers
     - track_ratio in func_fast and func_slow
     - A_ref 67 mV (fast) and 61.5 mV (slow) at tt with the detector's reference at 9/8, and the core's G0 positive at every nominal lock (DR4)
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
   * - W6
     - the function benches applied each input 0.3 T after the previous decision's latch edge; at the slow corner latch starts about 0.7 ns after its clk4 edge, and S1/S2 conduct through latch, so the next input drove the input pair into a latch that had not split
     - high
     - each input is applied after the latch before it has ended and held through its own latch (benches/bulcom_tb.inc), as the mc and bulk benches did; the datasheet states the hold; opening S1/S2 at latch start is not tried
     - func_fast at the slow corner (row function_fast)
     - function_fast met at every corner (CI run; doc/failures.md 64, 65)
   * - W7
     - V_BP's lock followed the clocking and the decisions' overdrive (-4.6 mV with +-30 mV decisions, +8.5 mV near balance, at tt): the replica shared pb and the switch on-levels with the clocked core, so the mc searches lost their figures and every bench clocked 50 to 100 decisions before its measured ones
     - high
     - the replica's on-levels from an unclocked half-scale copy of their chain (cell onlevels), pb decoupled by 2 pF; the benches clock 4 decisions before the measured ones
     - scratch trace of one slicer with each line held in turn (doc/failures.md 74); vbp_step of the mc, func and bulk benches
     - V_BP's clocked lock within 0.9 mV of its unclocked one at the three corners (scratch); V_BP moved under 4.1 mV over the mc searches at tt and 1.6 mV at the fast corner (CI run; 39 mV in the slow corner's sample 18); a step of about 2.4 mV remains when the clock starts
   * - W8
     - at the slow corner the cancelled trip point alternates with the last decision (h1 - h2 +-8.7 mV at the end of cancel): the equaliser, near threshold at the 0.58 V common mode, leaves 33 to 35 mV of the last decision on the outputs for the cancel to take up
     - high
     - not fixed: equaliser halves of 6u and 8u stop the alternation but load the outputs, and the slow corner's 2 mV recovery decisions then come out late (func_fast errors 2)
     - scratch mc decks with V_BP held (doc/failures.md 71, 72; doc/attempts/offset.md, attempt 2); mc at the slow corner (memory_slow, offset_slow)
     - memory searches end on one side in every sample at the slow corner, so no offset_slow figure stands (pending: offset_slow, memory_slow)
   * - W9
     - the latch pull-downs M31/M32 reach the cancelled offset with 0.97 mV sigma for the pair, against 0.3 mV budgeted for the whole latch: the cancel loop does not see them and the outputs carry only 2.7 to 3 times the input at the end of track
     - medium
     - not fixed: 8u/0.26u pull-downs halved the term but moved the nominal offset and doubled the slow corner's alternation (W8)
     - scratch mc decks, one device's threshold shifted at a time (doc/attempts/offset.md, attempt 2)
     - the traced terms add up to 1.2 mV at tt against the plan's 0.8 mV; the mc bench reads 1.51 mV at tt (offset_tt met) and 2.61 mV at the fast corner (pending: offset_fast), CI run
   * - W10
     - with V_BP no longer following the clocking (W7), the slow corner's 2 mV decision after 100 mV of the other sign came out late: the core had locked where it regenerated in track there, which had hidden a latch with no time to spare
     - high
     - foot resistor of the latch pull-downs 10 kOhm (15 before): about 30 uA in latch
     - func_fast at the slow corner (rows function_fast, recovery_2mv_fast; doc/failures.md 77)
     - errors 0, err2 0 at every corner (CI run)
   * - W11
     - slow mode, ss, 1.32 V, -40 C: replica loop out of range; V_BP rails at VDD, amplitude below A_ref
     - low
     - none: the offset rows are fast mode only
     - scratch run of the replica loop alone
     - not fixed (pending: crossings_long)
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
     - shown by the mc samples: with the detector's reference at 9/8 the amplitude holds 0.47 to 1.22 of A_ref at tt, but at the fast corner several samples barely oscillate with V_BP at its top (amp_ratio down to 0.011), the replica's own mismatch against the core; not fixed (pending: replica_mismatch)
   * - H3
     - at power-up and after a speed change V_BP can sit where the core's G0 is negative until the loop relocks
     - medium
     - the preset puts V_BP where the loop starts from a known side; the speed-toggle run measures the relock
     - bulk benches from the preset; make target for the speed toggle
     - the preset is V_BP's top, the oscillating side of any lock inside the range; the speed-toggle run: see DR15
   * - H4
     - vwr is R times I in absolute terms, so a poly corner shifts it by 25 mV
     - medium
     - none needed: vwr (25 kOhm rppd, 5 uA of vbn units) and the bulk loop's V_BP range (rppd, vbn units) move together with the poly and the bias, so vwr stays at the same point of V_BP's range
     - crossings with passives against transistors (make crossings)
     - make crossings ran g0 and stb with passives against transistors (ss MOS with bcs, ff MOS with wcs): G0 changes sign inside the range at both (doc/crossings.md); the bulk benches were not run there
