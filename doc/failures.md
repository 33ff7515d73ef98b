# Design failures

Each failure met while designing, with its cause and its fix. Figures are from
the runs named; "scratch" means a deck outside the project's benches.

| # | failure | cause | fix |
|---|---|---|---|
| 1 | Cancellation left 21% of a 10 mV input-referred offset (scratch transient of the core with ideal phases, typical) | the residual is 1/a with a = g_m15 T_track / C_out; the first cut had g_m15 = 0.17 mS against C_out = 58 fF, a = 2.8 (the output carries the cross-coupled loads, both pairs and the track switches) | feedback pair to 30 uA and 6u/0.3u: g_m15 = 0.26 mS, a near 10 (scratch AC: g_m1/C_out = 3.5e9 /s) |
| 2 | Operating point of the whole slicer failed with NaN on every node (func_fast, typical) | with oc_en = 1 the hold capacitors float in reset: no DC path to the gates of M15/M16 | the benches give the hold capacitors a power-up state by .ic (0.6 V); any state is cancelled in the first cancel phase |
| 3 | The whole-circuit bench ran 10 ps steps: over 5 minutes for 0.3 us | a 10 ps transient step caps ngspice's time step | each bench sets the step cap to T/25 (100 ps fast, 800 ps slow); source edges still force fine steps |
| 4 | `let x = (a > b)` in a .control block wrote a file named after b | ngspice reads `>` there as output redirection | comparisons in .control use gt and lt |
| 5 | The sequencer's netlist stopped on an unknown kit cell (sg13g2_or3_1) in signoff's runs | a `netlist` cell is included as it is; only the kit cells that the decks and schematics use are added | the netlist writer (syn/json2spice.py) copies the kit cells that seq uses, unchanged, into seq.spice |
| 6 | The phases bench's operating point failed at the slow corner | DC convergence of the kit's buffer and delay-cell chains | that bench starts its transient from zero (uic) with rst_n low |
| 7 | With oc_en = 0 the gap from the equaliser opening to S3/S4 opening was 73 ps at typical (phases bench) | eq was decoded later than fb, so S3/S4 waited for fb only | S3/S4 open only once eq, chr and fb are all off (one nand3b) |
| 8 | Gaps up to 760 ps at the slow corner, S1/S2 closing 2.4 ns after the clock (phases bench) | dlygate4sd1 cells on the gap paths | buf_1 where a delay is needed, the gates alone elsewhere |
| 9 | Cancel-loop phase margin 32 deg at the slow corner (fast bias) and a closed loop unstable at the slow bias with V_BP = VDD (stb bench, slow corner; a scratch transient held a +-57 mV limit cycle) | S5/S6 were 0.5 um NMOS switches working near threshold: the hold node sits at the output common mode, so R(S5) reached about 1 MOhm in slow mode and R CH came near the loop's natural frequency | S5/S6 made transmission gates (NMOS 2u plus PMOS 4u, dummies resized): stb gives 61 deg or more at tt, slow and fast in both modes |
| 10 | The input pair ran in triode at tt (Vds 42 mV against Vdsat 162 mV; noise bench gm15/gm1 = 3.2) | vcas from two wide diodes was only 0.78 V at tt | the lower vcas diode made narrower: vcas 0.85 V at tt fast (0.95 at the slow corner, 0.74 at the fast corner); noise at tt fell from 1.96 to 1.30 mV, still over the stretch row |
| 11 | The core's track conductance G0 was 47 to 112 uS at tt in fast mode over the whole V_BP range (scratch .ac scan of the core in track), against g_m15 of about 250 uS: a residual near 20 to 30 % | the Msp on-level replica matched Msp's size, so vsp (0.08 V) turned Msp on harder than the latch's gm5 needs | the Msp replica diode made 1.5 times wider (vsp higher): G0 84 to 22 uS fast and 28 to -12 uS slow over V_BP at tt, so V_BP and the replica can trim it near zero; the fast-mode range still sits high at tt and ff, and at the slow corner in fast mode G0 is below zero over the whole V_BP range (open at the corners) |
| 12 | The first stb draft never printed pm_slow_deg, and read 23 deg at tt where the loop gain gives 79 | it read the peaking of the output impedance, which carries the zero of S5 and CH, and refused responses with no peak | the two-pole estimate is read at the hold nodes (no zero), from the peak or the -90 deg point, with a return-ratio cross-check printed beside it |
| 13 | The replica's Msn was 0.3u/0.5u where the design asks half of the core's (then 1.2u/0.5u); found by reading the device tables side by side, not by a run | a sizing slip when the replica was drawn up: its g_sw(Msn) was a quarter of the core's, not half, so the replica's lock did not stand for half of the core's G0 | replica Msn made half of the core's (now 0.35u/0.5u against 0.7u/0.5u) |
| 14 | The fast-mode lock sat outside V_BP's range at tt (G0 22 to 84 uS fast over the whole range, scratch .ac scan) | the core's Msn (1.2u) alone gave most of the needed g_sw, leaving V_BP little to trim | Msn 0.7u/0.5u (0.58 of its on-level diode): the replica locks at V_BP 1.065 V fast and 1.185 V slow at tt (scratch of bias, replica and bulk loop) |
| 15 | V_BP took over 20 us to settle in slow mode at tt (scratch of bias, replica and bulk loop) | the pump's tail scaled with the bias (1/8 in slow mode), so the slow loop was both 8 times slower and 8 times weaker | MO5/MO6 join seven more tail units in slow mode: 0.5 uA in both modes; slow settle about 8 us at tt |
| 16 | V_BP moved 13.6 mV over 24 decisions in both modes (func_fast, func_slow at tt), 37 mV over 50 decisions in bulk_fast and 18 mV in bulk_slow, against 5 mV (design review DR7) | the clocked gates of Msn and Msp draw charge from their on-level lines every decision: at one unit of bias current, clocking moved vsp 14.2 mV, xo 5.7 mV and vsn 1.5 mV (scratch of the whole slicer at tt, fast mode); the replica, which is static, sees the shifted lines too, so the bulk loop moved V_BP to follow, after the settle window | the vsp line and the xo diode run at 10 and 9 units, vsn at 2 (bias cell, 66 uW more in fast mode): func_fast at tt then moves V_BP by 2.5 mV over its decisions, p_uw 408 |
| 17 | The core regenerates in track in both modes at the replica's lock (design review DR4): func_fast at tt reads track_ratio 2.8 (v(T)/v(T/2) over 2: G0 below zero, about -1.0 C_out/T), and func_slow at tt has the outputs at +-93 mV already at mid-track with +-3 mV in (track_ratio 1.0 because they are clamped, not because G0 > 0) | A_ref, 95 mV differential peak in both modes, is above the input pair's linear range (about 2 n U_T, 70 to 80 mV in weak inversion): the replica's small-signal G0_r at that amplitude lies well below -C/tau, by dG(A_ref), and the margin k = 0.25 does not make up for it; in slow mode, deeper in weak inversion, dG is larger still | open: A_ref near 0.3 of the linear range in each mode (a detector that resolves a 25 mV amplitude against its own offset) or a larger, mode-dependent k; on the pending list (track_regeneration) with these figures |
| 18 | The V_BP range does not hold the replica's lock over corners (bulk_fast and mc at the slow corner, signoff sim; the first whole run at the fast corner): fast mode locks at VDD - 0.18 V at tt, sits on the floor VDD - 0.2 V at the slow corner with the replica at 267 mV (A_ref 74 mV there), and at the top at the fast corner with no oscillation at all | V_BP moves Msp's threshold by only some 40 mV over its range, so g_sw must already track g_m5 over corners; the on-levels from the output common-mode replica do not: g_sw falls short of g_m5 at ss and -40 C, and exceeds it at ff and 85 C | open (pending: vbp_range_corners and the settle, range, offset and function rows it voids) |
| 19 | The operating point at t = 0 failed at the slow corner (ss, -40 C) in every slicer-level run, mismatched or not (first whole run: mc, bulk_fast, bulk_slow) | the replica, unbiased at t = 0 (ibias ramps from 0), has no well-conditioned DC point there; a run without the replica converged, and an operating-point hint on its outputs (.nodeset) was not enough for the nominal run | the transient benches start from uic (a power-up with every node at 0 V but the hold capacitors, rst_n low, ibias ramping) |
| 20 | The planted fault (S5/S6 crossed) was not caught by function_fast_tt (first whole run) | decide.inc ended the run with ERROR when V_BP moved over 5 mV, so the faulty slicer gave no errors figure at all, and a run that gives no value is no catch | V_BP's step is held to 5 mV by rows of its own (vbp_steady_*), and the errors figure is always printed: the fault then gives 12 wrong decisions of 24 (signoff sim in a patched copy, tt) |
| 21 | delay_fast stopped on a missing vector, xdut.xsl.lat (signoff sim at tt) | lat is a net of bulcom between seq and slicer, so its name is xdut.lat | the deck and benches/tcq.py read v(xdut.lat) |
| 22 | func_slow stopped with "timestep too small" at the slow and fast corners, a few decisions in, on a kit buffer's inner node or ibias (whole run on a clean clone, killed after the function benches) | a 2 ns step cap in slow mode, met by the 50 ps clock edges after microseconds of large steps; default trtol (7) stopped too, so the looser time-step control was not the cause | step cap 1 ns in the slow-mode benches (func_slow, rec_slow, bulk_slow): the same deck then ran to its end at the slow corner (scratch copy of the run) |
| 23 | With the delay decisions merged into func_fast, the planted fault (S5/S6 crossed) gave no value for function_fast_tt (signoff sim at tt on a patched copy) | q stuck at 1, so no decision of the delay window toggled q; tcq.py exited 1, and a post that fails voids every figure of its run, the 8 wrong decisions included | tcq.py exits 1 only when its files are missing or garbled or no latch starts in its window; when no decision there toggles q, or q crosses VDD/2 twice (q_glitches, row delay_single_crossing), it withholds tcq_ns, so the delay row fails alone: the fault then reads errors = 8 (function_fast_tt missed) and delay not measured |
| 24 | The mc bench read a 10 mV threshold shift of M1 as raw_mv = +14.0 mV and of M2 as -14.5 mV at tt (mc_known, clean-clone CI run; a scratch copy with V_BP held at 1.02 V read +14.0 mV too) | with oc_en = 0 the equaliser opened at track start, 0.56 ns before S1/S2 closed: the outputs integrated the input device's offset from the equaliser's release (and started from its residual across the equaliser, -5.3 mV), the input only once the gates had settled, so the offset counted 1.4 times | phases: with oc_en = 0 the equaliser opens only once S1/S2 have closed and a buffer delay has passed (0.33 ns at tt), and S3/S4 no longer wait for it: mc_known then read +10.54 and -10.89 mV (8.9 %, signoff sim at tt); the rest of the error is not traced |
| 25 | The mc searches ended within microvolts of points tested before; a memory check (trip point after a decision forced to 0 less that after one forced to 1) read +0.47 mV at tt (scratch copy of mc, V_BP held at 1.02 V) | the SR latch loaded the core's outputs by its stored state: the input device under the high side of the latch was near cut-off and the other fully on, and their gate loads on outp, outn differed; with the inputs at the foot of the stacks the latch's high node kicked the input device's drain when lat_sr rose (-0.59 mV), and a NAND latch straight on precharged sense nodes still left -0.28 mV through its own state-dependent gate load | SR latch: a precharged sense stage (outside latch sp = sn = VDD) through two inverters into a NOR latch, so the core meets the same load at every latch start: memory +0.03 mV (same scratch copy) |
| 26 | With the memory check in place, mismatch sample 4 at tt read off_mv = +0.0006 mV while both memory searches found every decision 0 up to +0.22 mV above it (scratch copy of mc with the project's seeds) | the first decision with oc_en = 1 came straight after the oc_en = 0 decisions, with the hold capacitors still at vicm from them; one cancel phase did not bring them to the cancelled state, that decision came out wrong (q = 1 at 0 mV) and the binary search, whose later steps add up to less than its first, could not climb back | mc bench: two decisions with oc_en = 1 at zero input before the cancelled search (nw = 2) |
| 27 | In mismatch sample 16 at tt (first whole run, and a scratch copy of that run with the project's seed) q changed after the end of latch in decision 12 (q_flips = 1) | the search's input sat within microvolts of the trip point and the core stayed metastable through the whole latch phase (outputs 0.66 V, a few mV apart, until 2.3 ns after latch start); lat_sr rose 0.4 ns after lat with both outputs above the input devices' threshold, so both stacks of the SR latch pulled down and left it half set (a 0.30 V, b 0.22 V when lat_sr fell), and its keepers resolved it the other way after lat_sr had fallen | SR latch redrawn (failure 24): outside latch no path from the core reaches the stored state; the half-set case remains in principle (both sense nodes can discharge when the core is still metastable at lat_sr), so the searches' last step is 16 uV instead of 4 uV (nraw = 12); no flip in 20 samples at tt with both changes (scratch copies) |
| 28 | Mismatch sample 5 at tt stopped with 'timestep too small', ngspice naming node ibias, 4.547 us in (scratch copy of mc with the project's seed; the first whole run had two such stops on ibias) | the configuration's trtol = 40 (a loose time-step control chosen for run time): the step had grown to 0.1 to 0.27 ns while the core was still splitting 1.7 ns into a latch, and Newton then failed at every smaller step; ibias itself sat still (0.36274 V); 1 pF on ibias did not help (the run stopped earlier, at 4.357 us, again in a latch) | mc and mc_known set trtol = 15 in the deck: sample 5 runs to its end and reads off_mv = 1.5775 mV, against 1.5772 mV at ngspice's default 7; sample 1 reads off_mv -1.109 mV against -1.080 mV at 40; a run takes about 25 % longer |
| 29 | From the preset, V_BP first rose to VDD (1.20 V) in the first 0.5 us while the replica oscillated at 413 mV peak to peak, and came within 5 mV of its lock (1.019 V) only after 2.1 us (scratch of bias, replica and bulk loop, tt, fast mode; 2.09 us in bulk_fast) | at release the detector's lowpassed copies lpp/lpn were still charging from 0 V, so tr sat low and the detector read a low amplitude; the preset (vint tied to tr, V_BP mid-range) was on neither known side of the lock; the steering pair sat near its end at the lock (90 % of its current), where its gain is a third of its mid value, and the pump's 0.5 uA tail slewed vint over 0.6 V | preset at the top of V_BP's range (the oscillating side of any lock inside it), lpp/lpn tied together and charged within the preset, ts/tr charged by 16 times their tails within the preset; a PI pump (R_Z C_INT zero on the RBP C_BP pole); the steering pair degenerated, over a 0.3 V range: 1.03 us in bulk_fast at tt, monotonic; 4.1 us slow (scratch of bias, replica and bulk loop, tt) |
| 30 | With the steering pair referenced to tr, V_BP fell, rose by 55 mV and fell again in slow mode (scratch, tt) | in slow mode tr charges at 62.5 nA into 200 fF and took about 3 us to reach its level; V_BP followed tr through the steering pair | the steering pair referenced to o1, the pump's mirror diode, which settles with the pump's tail; ts and tr preset as in 23 |
| 31 | The lock amplitude differed by mode: 95 mV fast and 58 mV slow with ts - tr at -3.4 and +2.7 mV (scratch, tt) | the pump's own offset: vint sits wherever the lock asks (up to 0.15 V from o1), and the pump's finite output resistance turns that into an input offset, about 6 mV of amplitude per mV | cascodes on the pump's input pair: ts - tr at -1.0 mV fast and +0.9 mV slow, 83 and 70 mV; A_ref re-read as the detector's balance point, 77 mV in both modes |
| 32 | With both pump cascodes on tr, ts - tr read +90 mV after release in slow mode and V_BP went to VDD for 1 us (scratch, tt) | the cascodes' gates loaded tr alone, so tr and ts no longer settled alike | each cascode's gate on its own input's gate (ts or tr): equal loads |
| 33 | The first loop-margin step, a 5 % step of the second slicer's ibias, read 35 % overshoot (bulk_fast at tt) | the step also moved the steering pair's tail, so V_BP jumped by 5 % of its drop through RBP at once, a path outside the loop | the step is a current (50 nA fast, 12 nA slow) into the pump's integrator node vint of the second slicer, whose response is the closed loop's T(s) |
| 34 | The integrator-node step read 8 % overshoot where the scratch run of the same loop read 1.2 % (bulk_fast at tt) | the clock's ripple on V_BP (about 2 mV peak to peak) was read as the peak | the step response is read from V_BP averaged over each decision (4 T) |
| 35 | A lock near the top of V_BP's range read a low amplitude in slow mode: 30 mV at VDD - 0.053 V (scratch, tt, the lock moved by delvto on the replica's Msp) | the pump's output cannot fall below about 0.77 V in slow mode (its cascodes sit under ts/tr, about 1.0 V), and the steering pair needed vint lower than that to turn MA off, so the pump ran out of range and its offset grew | MB 8 times MA: the pair balances with vint 75 mV above o1; 67 mV at VDD - 0.035 V; above VDD - 0.03 V the amplitude still falls (37 mV at VDD - 0.014 V) |
| 36 | bulk_slow stopped with timestep too small at node ibias a few decisions in (signoff sim at tt), at a 1 ns step cap and once at 0.5 ns | the ibias pins had no capacitance in the bench: a node of 10 MOhm and a few gate capacitances, kicked by the clocked tails through vbn | 1 pF on each ibias pin in bulk.inc (a pin's capacitance), step cap 0.5 ns: bulk_slow then ran to its end at tt twice; bulk_offset_slow at the slow corner still stopped the same way (open) |
| 37 | V_BP moved 8.0 mV over bulk_fast's 50 decisions and 6.1 mV over bulk_slow's at tt (limit 5), so neither bench forms its figures | when clocking starts, the on-levels move (vsp +0.89 / +0.41 mV, vsn -0.52 / -0.25 mV, fast / slow), and Msp's gate moves G0 about 7 times as much as its well, so the replica's lock moves by several mV; the loop now follows within the decisions (time constant 0.125 / 0.6 us); in slow mode an earlier build of the loop moved only 1.4 mV, so the loop itself adds part of it | open: on-levels steadier under clocking than DR12's 1 mV (bias cell), and the loop's own clock sensitivity in slow mode to be traced (pending: settle_fast, settle_slow) |
| 38 | At the slow corner the replica's lock lay below V_BP's floor and at the fast corner above its top (first whole run; g0 bench: G0 -52.8 to -57.2 uS over V_BP's range at the slow corner, fast mode) | M5/M6 carried all 30 uA of each output, so the output common mode (0.46 V at the slow corner) left Msp 0.46 V of gate drive against a threshold near 0.55 V | bleed sources carry 20 of the 30 uA, M5/M6 wider, Msp's on-level diode in weak inversion with its well at mid-range V_BP, Msn carries most of g_sw (doc/headroom.md); G0 now changes sign inside the range at every corner in both modes (g0 bench) |
| 39 | With the higher output common mode, V_BP ran to VDD at every corner (scratch run of bias, replica and bulk loop) | the detector's PMOS followers sit a V_SG above the replica's outputs (0.77 to 1.08 V), so their tails had no headroom and the detector read a low amplitude whatever the replica did | NMOS followers shift the outputs down a V_GS before the detector |
| 40 | The replica did not oscillate at the fast corner with V_BP anywhere in its range, and oscillated far too readily at the slow corner (scratch onset scan) | its input pair's gates sat at the outputs' common mode (0.97 V at the fast corner), above what the cascode at vcas leaves; and its Msn and Msp had other finger widths than the core's, whose narrow-width Vt shift differs by corner (the core's G0 at the replica's onset went from +17.5 uS at the slow corner to -1.5 uS at the fast one) | the replica's input pair's gates at vicm as the core's, its feedback pair on an RC from its own outputs; every matched device with the core's finger width: the core's G0 at the onset then lies between +3 and +15 uS |
| 41 | The replica did not oscillate in slow mode at any V_BP (scratch onset scan) | its RC resistor (300 kOhm) loads the output by 1/R_f, a term that stayed the same in slow mode while g_m5 fell by 6 | R_f scaled by 8 with the mode (an rhigh segment shorted in fast mode), tau_RC from R, not C |
| 42 | The cancel loop's margin fell to 28.6 deg at the slow corner in fast mode with V_BP at VDD (stb bench) | the hold node now sits at 0.58 V there, where both halves of S5/S6 are near threshold: R(S5) CH came near the loop's crossover | S5/S6 widened to 6u (n) and 12u (p) with their dummies: 57.7 deg |
| 43 | stb stopped at the fast corner in slow mode (g_m15 read as negative) | with G0 near zero the track-state operating point need not be the symmetric one, and g_m15 = -(v_o/v_h) G0 changes sign | a 10 kOhm keeper across the outputs in the track-state runs only, its 2/R taken off G0 |
| 44 | Clock-to-q 3.1 ns and wrong decisions at tt (func_fast, a clone with the interim bulk loop) | with the bleeds on in latch the falling output had only the tails' current less the bleed's, 10 uA | bleed switches at the supply side, off in latch, and cross-coupled NMOS pull-downs in latch: 1.0 ns |
| 45 | Power 152 uW in slow mode at tt (func_slow), 63 uW over the first cut | the cross-coupled pull-downs, footed to VSS, pulled the low output below the tail nodes, and the input and feedback pairs then conducted backwards from the high output: 220 uA through the latch phase (op of the core in latch) | a diode under the pull-downs stopped it but left regeneration too weak (2.6 ns); a current-limited foot of 4 vbn units keeps the pull-downs strong and bounds what the pairs can carry: 95 uW |
| 46 | V_BP moved 16 mV over the decisions of bulk_fast at tt | Msp's gates draw about 1.5 uA from the vsp line at 100 MS/s; at 5 units of line current that shifts vsp by 2 mV once the clock starts, and the bulk loop follows it through the replica, which sees the same line | the benches clock npre decisions before the measured ones, as the slicer runs in use. A 20-unit line was tried: it moved xo and starved the vsn branch (M10 in triode at tt), so the window moved; not kept |
| 47 | func_slow and bulk_slow stopped with timestep too small at node ibias once clocked (signoff sim at tt) | the configuration's loose time-step control (trtol 40) with the slow-mode step cap | 1 pF pin capacitance on ibias in both harnesses and trtol 15 in the slow-mode decks |
| 48 | The replica did not oscillate in 7 of 20 mismatch samples at tt and in most at the fast corner (amp_ratio 0.01 to 2.2), and with nominal devices the amplitude was 65 and 29 mV at the slow and fast corners against 40 and 61 mV (CI run: mc, bulk_fast) | the reference pair at 1.02 of the sensing pair gave a lock signal n U_T ln 1.02, about 0.7 mV, against a detector and pump offset sigma near 3 mV (pump pair 2u/2u, detector tails 1u/1u) and a systematic pump offset of (vint - o1) over a gain near 95: ts - tr at lock -2.0 mV at the slow corner and +0.5 mV at the fast corner (scratch of bias, replica and bulk loop) | reference pair 9/8 of the sensing pair (signal about 4 mV), pump pair 128 um^2 each, pairs 32 and 36 um^2, tails 64 um^2, the pump's cascodes biased from its own source node (49 to 56): amplitude 0.90 to 1.04 of the tt amplitude (scaled with absolute temperature) at the three corners in both modes (scratch); 0.79 to 1.24 on the mismatch samples whose lock lies inside the range (scratch, 10 samples at tt, both modes): open, the pump's input offset on three samples (doc/attempts/vbp_range.md, attempt 3) |
| 49 | With the reference pair at 1.5 and then 1.25 of the sensing pair, V_BP stayed at VDD at the fast corner and in slow mode (scratch) | the lock asked 90 to 120 mV of amplitude, and the replica gives at most 96, 70 and 48 mV with V_BP at VDD (tt fast, tt slow, fast corner fast); with k = 2 (one Msp finger) it reached the amplitude, but fast mode then sat on V_BP's floor at tt and at the slow corner, and in slow mode the replica latched at power-up and V_BP sat on its floor for 5 us | ratio 9/8 (A_ref 60 / 54 mV at tt), k = 0.5, R_f 600 kOhm in fast mode |
| 50 | The pump's input offset moved with its output: ts - tr -2.8 mV at vint - o1 = +0.18 V (scratch, tt, fast) | with the cascodes' gates on ts and tr the input devices kept only 0.09 V across them (op of the pump alone): output conductance 0.42 uS, a gain near 60; the degenerated steering pair asked vint to move by up to 0.27 V | cascode gate cg from a long diode (MD) on the pair's source node: the pump's offset moves by +0.36 to -0.38 mV over vint - o1 of -0.1 to +0.1 V (DC run of the pump alone at tt, final sizes); steering pair matched and undegenerated, vint within about +-0.12 V of o1 |
| 51 | In fast mode at the slow corner V_BP stayed at VDD for 1.5 us after release (scratch) | the cascodes' gate cg, 0.3 pF of gate, charged from 0.125 uA; with 1 uA into MD instead, MD took most of the pump's 1.25 uA tail and V_BP stayed at VDD | cg pulled to VDD in the preset (MK5), MD at about 0.125 uA; the pump's tail back at 3.75 uA |
| 52 | In slow mode V_BP fell to 0.31 V below VDD at release and stayed below its floor for 5 us (scratch, tt) | two causes: ts and tr, charged from pd during the preset, sat at 0.2 V at release (the pump's gates on them); and a slow-mode lowpass 8 times longer (so that lpp/lpn would not carry the slow oscillation) let lpp lag the outputs' DC by 110 mV | ts and tr pulled to VDD in the preset; the lowpass's difference filtered across lpp and lpn (CL1/CL2), its common mode kept fast |
| 53 | Mismatch samples with the lock inside the range held 0.71 and 0.73 of the nominal amplitude (scratch, 10 samples at tt, fast mode, a build before failure 55) with the r pair on the outputs' common mode | the replica's DC split d between the outputs reached ts alone, and reads as amplitude, n U_T ln cosh(d / 2 n U_T) | lpp and lpn each carry their own side's DC again (difference lowpassed across): 0.86 to 1.06 on the same samples with that build |
| 54 | In slow mode the amplitude at the slow corner was 0.80 of A_ref (scratch) | the followers ran at 1/8 of their current in slow mode, where their gain fell to 0.58 to 0.65 against 0.73 to 0.80 in fast mode | followers at 2 uA in both modes (seven more sink units joined in slow mode): gain 0.80 to 0.84 at every corner and mode |
| 55 | V_BP hunted by +-2 to +-3 mV in slow mode at tt and at the fast corner (scratch), and its step response overshot by 45 % fast and 30 % slow (bulk_fast, bulk_slow at tt: margin estimates 28 and 39 deg) | with the 9/8 reference, the pump pair in weak inversion and the steering pair undegenerated the loop gain rose some 4 times, and the detector's and the replica's envelope poles stayed where they were | pump tail 2 / 0.75 uA (was 3.75 / 1.6) and the detector capacitors CS1/CS2 removed (the pump's gates load ts and tr): 58.7 deg fast and 55 deg slow at tt (bulk benches); at 1 / 0.5 uA V_BP was still moving 3 us (fast) and 10 us (slow) after release at the slow corner (scratch). V_BP still wanders by 10.7 mV in slow mode when clocked (open) |
| 56 | With lpp and lpn joined only by the capacitor across them, V_BP fell 135 mV after release and came back to 12 mV at the fast corner in fast mode (scratch) | their common mode had no capacitance to ground but the r pair's gates, which couple the fall of tr from VDD into them | 75 fF from each to ground (CL3/CL4): 25 mV, then 12 mV |
| 60 | vsp moved 1.50 to 1.93 mV from its clock-held value once clocked (func_fast at the three corners; limit 1) | the vsp line ran at 5 units (25 uA), and Msp's gates inject about 1.5 uA at 100 MS/s; the 20-unit line tried before (46) moved xo because M8 kept its width and took the extra current | vsp line at 14 units with its replica diode M12 at 672u (the same density) and M8 widened to 40u so that xo keeps its density at about 70 uA: 0.32 mV at tt and at the slow corner (signoff sim) and 0.24 mV at the fast corner (a scratch copy of func_fast's deck) |
| 61 | vsp's line on a stack of its own (its own M5 replica diode at the line's current, then a weak-inversion sink fed from a pb unit): the replica's onset at the slow corner moved past VDD - 0.3 V and the fast corner's lock spread grew (scratch op and .ac scan of bias, core and replica) | the sink M13 runs in triode at the slow corner (vsp 0.075 V: 50 of 70 uA), and while M12 draws from xo that shortfall lowers M8's current and raises xo there, which keeps Msn strong at the slow corner; on its own stack that help went. The pb-fed sink carried 1.28 times its current at tt and 1.6 times in slow mode (a pb unit at a high V_SD) | not kept: M12 draws from xo as before (60) |
| 62 | Msn's on-level 41 to 52 mV below VDD in fast mode and 23 to 26 mV in slow mode (g0 at the three corners; limit 100), M10 in triode | vsn = xo + V_GS of Msn's replica, and xo sits at the output common mode, so the headroom is V_SG5 - V_GS(Msn on). In slow mode V_SG5 is 0.25 to 0.41 V over the corners; 0.1 V below that, an NMOS with its source at 0.67 to 1.07 V and its body at VSS carries under 1.5 uS per 0.8u finger. At the slow corner in fast mode both on-levels share one supply: vsp + V_SG(Msp on) + V_GS(Msn on) + 0.1 V = 0.075 + 0.51 + 0.45 + 0.1 = 1.14 V against 1.08 V | slow mode: vsn at VSS, Msn off in core and replica, Msp alone the track switch (one more unit on its line): the core's G0 at the replica's onset is 5.0 to 12.7 uS over the corners (3.2 to 9.9 before). Fast mode: not fixed (on the pending list) |
| 63 | vsn moved 1.06 mV from its clock-held value at tt after 60 (func_fast; limit 1) | two terms of opposite sign: Msn's gates draw about 0.3 uA from vsn, and the vsp line's clocked injection lowers M8's current and lifts xo and vsn; with M8 at 70 uA the lift fell and the draw remained. With the vsn line doubled (8 units) the lift won at the slow corner: 0.94 mV there, 0.32 mV at tt | vsn line at 6 units (M10 and M11 1.5 times wider, the same density) and M9 at two units so that M8 keeps its current: 0.53 mV at tt (signoff sim), 0.60 mV at the slow corner and 0.73 mV at the fast corner (func_fast's deck, scratch copies) |
| 64 | func_fast at the slow corner: wrong decisions (3 of 18 in the CI run; after 60 to 63 decisions 1, 3 and 4, and 13 for err1, signoff sim), read as regeneration in track (track_ratio 8379) | each wrong decision is followed by an input of the other sign, which the bench applies 0.3 T after that decision's latch edge; at the slow corner the latch starts about 0.7 ns after the clk4 edge (sw falls, en rises), and S1/S2 stay closed through latch (Bulcom architecture, Phases), so the new input drives the input pair into a latch that has not split (decision 1 of the CI run's deck: outputs 14 mV apart the right way at the latch's start, gp - gn went from -3 to +29.7 mV as the +30 mV input arrived, and the latch went positive). The track ratio is the same delay: S1/S2 close about 1.7 ns after the track edge there, so the outputs do not move between 0.3 T and 0.65 T and the ratio divides by nearly zero. The core's G0 at the lock is about +10 uS there (op and .ac) | not fixed (on the pending list). Tried: the input tail cut in latch by a series switch (4u/0.13u, gate en_b), scratch func_fast at the slow corner: clock-to-q 1.65 ns against 1.96, but 2 wrong decisions (the +-3 mV ones): the reset leaves 25 to 35 mV on the outputs there (equaliser halves near threshold at a 0.58 V common mode), the cancel, still ringing, hands track a 6 mV residue of the other sign, and with the tail off in latch nothing after track moves the outputs the right way; not kept |
| 65 | func_fast's wrong decisions at the slow corner (64) | the bench applied each input 0.3 T after the previous decision's latch edge, inside that latch (S1/S2 conduct through latch) | the function benches apply decision k's input 0.3 T after edge 2+4k, the end of the latch before it, and hold it through its own latch, as the mc and bulk benches already did; the datasheet states the hold. func_fast at the slow corner then read errors 0, err2 0, err1 2 (signoff sim, merged design) |
| 66 | mc at tt, 3 mismatch samples: V_BP moved 6.4, 10.5 and 12.3 mV over the decisions, no figures (signoff sim) | the clocked decisions before tc0 had been given +-30 mV to shorten the run; once the searches' decisions near balance began, V_BP moved about 10 mV (V_BP printed every 50 ns, sample 2): the on-level lines' load depends on how long the latch takes to split, and the replica follows them | back to zero input before tc0 (near balance, as the searches); that V_BP depends on the decisions' overdrive was on the pending list (clocked_vbp), mended in 74 |
| 67 | bulk_slow at tt stopped at 0.38 ns, timestep too small at node ibias, once the latched-start slicer had moved to its own bench | trtol 15 in the deck, which two slicers had needed | the slow bulk decks run at the configuration's trtol 40 |
| 68 | Slow mode, after the detector redesign: func_slow's V_BP moved 17.8 mV (tt) and 7.1 mV (slow corner) over its decisions, bulk_slow's was still moving at 8.6 us at the slow corner | the windows were set for the earlier loop: 9 us with 10 clocked decisions | tset 12 us with the last 50 decisions clocked in func_slow, bulk_slow and bulk_offset_slow, 12 us in bulk_start_slow |
| 69 | The planted S5/S6 fault, aimed at stability_fast to save CI time, was not caught (CI run of 53fa5f5) | on the patched copy the stb bench read 0 deg at tt, but at the slow corner in fast mode the broken loop's response never reached -90 deg, so the bench printed ERROR and no figure; a row with a run that gives no value is no catch | the fault aimed back at function_fast_tt (func_fast at tt, wrong decisions) |
| 70 | bulk_fast at the slow corner, bulk_offset_slow at the slow corner and bulk_slow at tt gave no figures (CI run of 53fa5f5) | step windows under four loop time constants (1.25 us fast at the slow corner, 3.5 us slow with 24 mV planted) and, at tt in slow mode, V_BP leaving its band 1 us before the decisions with 50 clocked | step windows 6 us fast and 16 us slow (unclocked, cheap), bulk_slow and bulk_offset_slow at 14 us with 80 clocked decisions |
| 71 | At the slow corner in fast mode the cancelled trip point moved every decision: with nominal devices and V_BP held at 0.839 V, h1 - h2 at the end of cancel alternated +-8.7 mV through the mc bench's searches and a decision forced at off_mv + 4 mV came out 0; with 10 mV planted on M1 and zero input the decisions alternated 1, 0, 1, 0 (outputs +22 and -28 mV at the end of track, about +-7.7 mV at the input). The CI run's forced decisions at off_mv +- 4 mV were wrong in 12 of 20 samples (scratch decks from the mc bench) | the equaliser (1u n, 1u p) sits near threshold at the 0.58 V common mode: with G0 it gave about 20 uS, so in reset the outputs carried the hold nodes' error amplified, g_m15 dh / (G_eq + G0), 33 to 35 mV with the sign of the last decision; S5/S6 closing shared that onto CH, and the cancel loop, settling at about 0.65 ns in the 0.75 T that S5/S6 conduct, handed the next decision a hold error of the other sign | not fixed. Tried: equaliser halves of 8u each, as two 4u devices of two fingers with source and drain swapped: reset residue under 0.6 mV, h1 - h2 within 7.2 to 8.0 mV at fixed inputs, every forced decision right (4u halves still left +-3 mV, 6u +-0.9 mV dying away); but func_fast at the slow corner then decided the 2 mV inputs after 100 mV late (errors 2, tcq 1.903 ns against 0 and 1.803 ns unchanged; 6u: errors 2, tcq 1.879 ns), the equaliser loading the outputs; not kept |
| 72 | One 8u equaliser device of four fingers (the change tried for 71) moved the nominal cancelled offset at tt from -0.17 to -0.52 mV (scratch mc decks, V_BP held) | an even finger count gives the source side more junction than the drain side, so the outputs' capacitances differ | each half drawn as two devices with source and drain swapped: -0.17 mV again (the change itself was not kept, 71) |
| 73 | The latch pull-downs M31/M32 (2u/0.13u, 7.65 mV sigma) reach the cancelled offset at tt with 0.69 mV a sigma, 0.97 mV for the pair, against the plan's 0.3 mV for the whole latch (scratch mc decks, V_BP held, one delvto planted a run) | they conduct in latch only, so the cancel loop does not see them, and the outputs carry only 2.7 to 3.0 times the input at the end of track | not fixed. Tried: M31/M32 at 8u/0.26u, which halved the term but loaded the outputs, moved the nominal offset by -0.25 mV and doubled the slow corner's alternation of 71 with 4u equaliser halves; not kept |
| 74 | V_BP's lock moved with the clocking and with the decisions' overdrive: against its unclocked lock (1.0712 V), -4.6 mV with +-30 mV decisions and +8.5 mV with decisions at +-0.1 mV, near the trip point (scratch trace of one slicer, nominal devices, tt, fast mode: 2.5 us unclocked, 60 decisions of each, V_BP and the lines averaged over the last 30 decisions of each stretch) | the replica and the bulk loop shared every bias line with the clocked core. With all their lines fed from ideal copies of the unclocked values, V_BP stayed within 0.06 mV; with the core's Msp well on an ideal copy of V_BP instead, it still moved -4.5 and +8.3 mV (the well accounts for 0.1 to 0.2 mV); with vicm alone held, -4.6 mV (no change). pb held alone: -9.7 and -10.2 mV, so pb carried the overdrive-dependent part: the core's bleed gates (about 160 fF) kicked pb's 100 fF every decision, and its mean rose 0.15 mV at +-30 mV and 0.35 mV near balance. The rest, about -10 mV once clocked, came from the on-levels: the core's switch gates draw from them, vsn -0.8 mV, vsp +0.8 mV, xo +0.4 mV | Cpb 2 pF (pb's mean then moves 0.005 mV; V_BP -8.4 and -8.0 mV in the same trace), and the replica's vsn and vsp from a cell of their own (onlevels: a half-scale copy of the bias cell's xo, vsn and vsp chain, unclocked, with its own vwr). Same trace: +0.83 and +0.87 mV at tt, +0.60 and +0.33 mV at the fast corner, +0.27 and +0.48 mV at the slow corner after 12 us unclocked, -0.06 and +0.06 mV in slow mode at tt (40 decisions each). func_fast at tt: 0 errors, 544.5 uW (57 uW more), vsp and vsn clocked shifts 0.27 and 0.33 mV, V_BP step 0.82 mV; func_slow at tt: 0 errors, 130.7 uW (18 uW more), V_BP step 0.11 mV. The copy's mismatch: vsn's copy minus vsn 1.8 mV sigma, vsp's 2.4 mV (40 seeds, DC of bias and onlevels, tt, fast mode; vsp's 2.7 mV sigma and +0.35 mV mean in slow mode, where its half-unit M13s is narrower than a unit); 1 mV on the core's vsp moves its G0 zero by 6.7 mV of V_BP and 1 mV on vsn by -5.1 mV (g0 deck at tt with a 1 mV source in the line, scratch), so the copy spreads the core's G0 at the lock by about 19 mV of V_BP (4 uS) sigma in fast mode, against about 46 mV estimated from the track switches' own areas (the kit's delvto coefficients, core against replica) |
| 75 | Mismatch samples stopped with 'timestep too small' at node ibias in the latch of a near-balance decision: sample 14 at tt at the configuration's trtol 40 (signoff sim), samples 16 at tt and 11 at the slow corner at trtol 15 (clean-clone CI run of f45fa8f), samples 5 and 14 at tt at trtol 40 with rshunt 1e12 (CI run of f9470a0), once the decks clocked 4 decisions before the searches instead of 50 | not traced to a device: a failing run changed in almost any way (a resistor on ibias, 20 clocked decisions, rshunt 1e12) ran on, so the time-step sequence meets a step that does not converge; sample 14 stopped at the same 3.0867 us with itl4 = 100 and with maxord = 2 (scratch copies) | not fixed (78). rshunt 1e12 (1 TOhm from every node to ground) stays in the configuration's options: it let the three runs of the first two rows finish, but not the others; rshunt 1e9 let sample 14 finish, but 1 nS at every node loads the bulk loop's integrator and the replica's RC, so it is not used; the mc decks at trtol 40 |
| 76 | The memory searches ended outside their reach in 7 of 20 samples at tt once the offset searches were cut to 10 steps (mc, signoff sim) | the off search then ends up to 62.5 uV from its trip point, and the memory searches reached only +-0.125 mV around it, against a memory of about -0.06 mV | the memory searches from sm = 0.125 mV (+-0.25 mV, to 31 uV) |
| 77 | func_fast at the slow corner: the 2 mV decision after 100 mV of the other sign came out late (q 0.24 V at the end of latch, right before the next; errors 1, err2 1), where it had been right (clean-clone CI run of f45fa8f; scratch copies with 20 and 50 clocked decisions before the decisions, and with Msp at 7 and 8 fingers, the same) | with the replica's on-levels on their own copy (74) the core no longer locks where it regenerated in track at the slow corner (track_ratio 16 to 22 against 62 before), so a small decision after a large one has less signal at the start of latch, and the latch, whose pull-downs draw about 20 uA through the 15 kOhm foot, had no time to spare there (the 1 mV decisions were already late before) | foot resistor 10 kOhm (about 30 uA): errors 0, err2 0, err1 1 at the slow corner (scratch copy of that run's deck) and errors 0 at tt with p_uw 546 (a 5 kOhm foot gave the same at the slow corner) |
| 78 | Mismatch samples 5 and 14 at tt (the seeds of 75) stopped again at 3.13 and 3.09 us, 'timestep too small' at node ibias, in scratch copies of the mc deck on the design of f9470a0 | not found. The bias cell's M0, an always-on NMOS from ibias to vbn with no DC current, sits at V_DS = 0, and both samples ran to their end with a 5 kOhm poly resistor in its place; but in the next clean-clone CI run (237d078, with 1 ns step caps) 5 of 60 samples stopped at node ibias or at a kit buffer's inner node, and a copy of one of them (tt sample 2) ran through once only its stop time was changed: the stop follows the exact time-step sequence, so a change that makes one run finish shows nothing (as 75 says) | M0 stays replaced by the resistor (R0), which isolates vbn as well and has no V_DS = 0 device; the stops are not fixed (pending: timestep_stops) |
| 79 | V_BP stayed within a few mV of VDD for about 0.5 us after rst_n's release before it moved toward its lock (nominal, tt, fast mode; V_BP and vint printed every 50 ns in a scratch copy of the mc deck); settle 1.1 us | at release MK4 lets tr fall from VDD, and the r pair's gate capacitance (about 0.3 pF against 75 fF from lpp and lpn to ground) drags lpp and lpn down with it, so tr undershoots by about 0.27 V and the pump reads no amplitude: vint fell to 0.48 V, 0.37 V below its lock, and had to climb back before V_BP moved | tried, not kept: the lp ties opened some 0.3 us after release (a slow inverter and 250 fF on their gates). Fast mode settled in 0.91 us instead of 1.1 at tt (bulk_start_fast), but slow mode in 5.03 us instead of 4.15 (bulk_start_slow; 5.29 us with the ties held four times longer), so the preset's dead zone stands |
| 80 | Cancel started from clk4's falling edge in mid reset gave S5/S6 3.35 ns at the slow corner (5.8 times stb's tau of 0.574 ns), but mc there (nominal devices) read a memory over +0.37 mV with the sign of the last decision (about -0.2 mV before) and func_fast there made a wrong 2 mV decision after 100 mV (errors 1, err2 1) (signoff sim) | at the slow corner the equaliser turns on 1.19 ns after the reset edge, behind the SR latch's enable, so a mid-reset cancel left it on 0.9 ns instead of 2.15 ns and S5/S6 closed on 13 to 16 mV of residue instead of 5 to 7 mV; the clocked loop also decays with about 1.1 ns, not the core's 0.61 ns, while the outputs' common mode settles from S5/S6's closing | undone (the cancel window's attempt 1, doc/attempts/cancel_window.md); the goal cancel_settling_slow stays open |
| 81 | track_ratio, timed from S1/S2's closing edge instead of clk4's, read 2.11 at tt and 2.39 at the slow corner (func_fast) and 2.41 at the slow corner (func_slow), over the 2 that marks G0 > 0 (signoff sim) | it had been timed from the clk4 edge that starts track, 0.94 ns before S1/S2 close at tt, so its first sample fell before the input reached the gates and the ratio read low | timing mended; the core's G0 at the lock, read this way, is at or below zero at tt and the slow corner (pending: track_gain) |
| 82 | The input pair ran in triode: M1's V_DS 0.094 V against V_DSsat 0.146 V at tt and 0.051 V against 0.185 V at the fast corner (op of bias and core in track) | vcas came from two diodes on VSS, so it fell with the corner while the pair's source rose with it | vcas = vicm - V_GS of a copy of M1 + I R (rppd, 37 kOhm) + V_GS of a diode copy of M3: g0 reads M1's margin over V_DSsat at 64 to 124 mV in fast mode and 118 to 218 mV in slow mode over the three corners (rows input_pair_saturation_*) |
| 83 | With that stack and 150 fF on vcas, func_fast at the slow corner decided the +2 mV input after -100 mV late (errors 1, err2 1) (signoff sim) | vcas now has about 50 kOhm of source impedance, so the cascodes' gate charge from the outputs' swing moved it within a decision | vcas decoupling 1 pF: errors 0, err2 0, tcq_ns 1.806 at the slow corner |
| 84 | The S5/S6 p halves' gates driven between VDD and a line vfp that tracks the hold common mode: stb read 50.9 deg at the slow corner (57.7 before) and func_fast there made a wrong decision; with 18u halves 58.5 deg, but the 2 mV decision after -100 mV stayed wrong (signoff sim) | at the slow corner vfp cannot reach VSS: its sink runs in triode and the returned gate charge lifts it by 10 to 30 mV, so the p halves lose conduction where the n halves are weak too | not kept (the S5/S6 charge's attempt 1, doc/attempts/s5s6_charge.md; branch s5s6-charge-attempt) |
| 85 | The S5/S6 halves and dummies drawn as separate instances, gates unchanged, left func_fast's 2 mV decision after -100 mV late at the slow corner (q 0.35 V at the end of latch) (signoff sim) | that decision has almost no margin at the slow corner (77, 83): a small change in the hold nodes' charge flips it | not kept |
| 86 | Cancel from clk4's falling edge with the equaliser's off edge held back by a kit delay cell (fb_on_ns 3.03 at the slow corner, 5.3 tau; the equaliser on 1.25 ns): func_fast at the slow corner errors 2, err2 2, err1 2, and mc there gave no memory figure; scratch copies with 1 mV memory searches read +1.50 mV (-1.00 mV with the sequencer as it stands) | S5/S6 close on 12 to 15 mV of residue with the sign of the last decision, a floor that the equaliser reaches in about 0.37 ns; the cancel loop rings (about 17 % overshoot) and leaves about 0.9 mV when S5/S6 open | undone (the cancel window's attempt 2, doc/attempts/cancel_window.md; branch cancel-window-attempt-2) |
| 87 | The replica's lock spread about 60 mV sigma of V_BP, and its fast-mode corners spanned 31 to 240 mV (scratch lock deck of bias, onlevels, replica and bulk loop) | per mV of Vt the lock moved 21 mV for the single pb unit, 14 mV for each replica tail, 11 mV for the pb diode and 7.7 mV for the replica's single Msn finger; at the slow corner vsp (0.075 V, sink in triode) and vsn (41 mV under VDD) sit at their rails | Msn 3 x 3 and Msp 2 x 4 arrays of the core's fingers, the Msn on-level diodes as arrays of 1.4u fingers, pb from 8 units, vwr by mode: sigma 43 mV at tt (20 samples), 29 mV at the fast corner (12); corners 58 to 197 mV fast, 85 to 171 mV slow; the 25 mV margin with 3 sigma is still not met (vbp_range attempt 4) |
| 88 | Replica tails at four times their area: as 2 x 6 arrays of 2u/1u units the lock moved 80 mV up and slow mode was pinned at VDD; as 12u/2u devices it fell past the floor (scratch lock runs, tt) | a stack of two 1u units carries less than one unit, and a device twice as long carries more: neither copies the vbn unit's current | the tails stay single units until the vbn line has a longer unit |
| 89 | A 2 x 6 stack of 1.2u/0.5u fingers as Msn's on-level diode sat 4 mV above the single diode (vsn_headroom_fast 50.5 to 46.4 mV, g0 at tt) | the stack's fingers ran at a higher density than the single diode's | fingers of 1.4u in both chains: 50.59 mV |
| 90 | func_fast at the slow corner decided the 2 mV input after 100 mV of the other sign wrong (errors 1, err2 1) in the clean-clone CI run of 237d078, with a settle window of 2.6 us; with 2.5 us on the same design it was right (signoff sim) | the slow corner's 2 mV recovery decision has almost no margin (77, 83, 85): the settle window moves V_BP's state at the decisions by a fraction of a mV, and that is enough to flip it | the window back at 2.5 us, where the rows were met before; the margin itself is not mended (pending: recovery_margin_slow) |
| 91 | bulk_offset_slow at the slow corner: V_BP still moving after 13.3 us, no figure (CI run of 237d078) | with the replica's arrays and the centred locks, V_BP settles 13.7 us after release there with 24 mV planted on the replica | settle window 20 us for that deck |
| 92 | The mc bench's 60 runs took 13,175 core-seconds in the clean-clone CI run of da1b3c9, against 7,496 in that of f9470a0, and still 4 of 60 stopped with 'timestep too small' (tt sample 8, slow corner samples 3, 6 and 11) | the step cap of 0.5 ns (from 1 ns, for fewer stops): a nominal run at tt took 12684 points against 9891 and 172 s against 146 s (scratch copies, figures within 2.6 uV); the stops follow the exact step sequence (75, 78), not the cap; the rest of the cost difference, beyond the points, was not traced | cap 1 ns again at tt; at the slow and fast corners 1 ns stopped more runs, so 0.5 ns stays there (96; benches/windows.inc) |
| 93 | S5/S6 doubled (two n and two p instances of the former halves a switch), M15/M16 at 12u and cancel from clk4's falling edge in mid reset: the goal's figure met at the slow corner (fb_on_ns 3.364 against tau_fast_ns 0.595, 5.65; stb's slower pole 0.47 ns against 0.73, 69.6 deg), but func_fast there made three wrong decisions (errors 3, err2 2, err1 2, tcq_ns 1.990; the same with time points every 50 ps in a scratch copy) and mc there gave no memory figure (a memory favouring the last decision: +1.0 mV with 1 mV searches at the deck's 0.5 ns step, +0.50 mV at 50 ps); p_uw 635 at tt (signoff sim) | the reset still leaves the outputs 11 to 17 mV apart with the sign of the last decision when S5/S6 close; sharing that onto CH starts the loop about 4.4 mV off, and the damped loop undershoots and is still -0.10 to -0.23 mV (after a 1) on the other side when S5/S6 open; the doubled switches add output capacitance, so the slow corner's latch has no time to spare | undone (the cancel window's attempt 3, doc/attempts/cancel_window.md; branch cancel-window-attempt-3) |
| 94 | With the S5/S6 p gates' low level on a line clamped to VSS below its target (the S5/S6 charge's attempt 2), func_fast at the slow corner decided the 2 mV input after -100 mV late (errors 1, err2 1, err1 2; q 0.534 V at the end of latch against 0.556 V before, VDD/2 0.54 V) although the clamp held the p gates at VSS there (signoff sim; waveforms from scratch copies of the bench's deck) | the decision's margin was a few ps: the outputs split by 12.0 mV when latch started against 12.1 mV before, and q crossed VDD/2 about 5 ps later; at the slow corner's low output common mode (about 0.55 V) the SR latch's 1u sense inputs discharged their node only once the winning output had risen far (q crossed when the outputs had split by about 0.55 V) | SR latch sense inputs and clock feet 2u: q reaches VDD/2 about 0.23 ns sooner, func_fast at the slow corner errors 0, err2 0, err1 0, delay 1.687 ns (signoff sim). It costs delay at tt, 1.339 ns against 0.945 ns: at tt's 0.77 V output common mode both wider inputs discharge their nodes once lat_sr rises, and q waits for the losing output to fall (not mended) |
| 95 | power_fast read 660 uW at tt against 650 (func_fast, signoff sim) with the vfp chain of attempt 1's size (50 uA: three diodes, a three-unit xf sink) | the chain added about 60 uW at tt | two diodes into a four-unit sink, a two-unit xf sink: 35 uA, the clamp's sense still 2.8 uA against its 5 uA bar at the slow corner (op): power_fast 642.3 uW at tt (597.8 uW without the chain) |
| 96 | With the mc decks' step cap at 1 ns, all 20 mismatch runs at the slow corner stopped with 'timestep too small' at node ibias, each at 2.9966 us (in the memory searches), and sample 18 at the fast corner at 2.406 us; none of the 20 at tt stopped (clean-clone CI run of fb0bb79) | not traced: the same stop time in every slow sample points to a step sequence that the slow corner's clocking sets whatever the mismatch, as func_slow's first clock edge after long steps did (benches/windows.inc) | cap by corner: 1 ns at tt, 0.5 ns at the slow and fast corners (benches/windows.inc) |
| 97 | With the S5/S6 charge's attempt 2 merged (clamped vfp line, SR latch sense inputs 2u), func_slow at the fast corner made 6 wrong decisions, every positive input with q still low at the end of latch (clean-clone CI run of 0ecd162, stopped after the function benches); func_fast at the three corners and func_slow at tt and the slow corner read no error | the wider sense inputs, which gave the slow corner's 2 mV decision 0.23 ns, sit near their threshold at the higher output common mode of slow mode at the fast corner, so both sense nodes discharge when lat_sr rises and the latch sets late for one sign (27) | attempt 2 taken out of the design (its own commit; branch s5s6-charge-attempt-2); the SR latch's sense stage is not redrawn (pending: s5s6_charge, sr_latch_flip) |
