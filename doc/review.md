# Review table

One line for each finding of the design review of the Bulcom plan (DR1 to
DR10): the test or run that answers it, and its result. Unless a line says
otherwise, results are from the whole sign-off run named in the README's
results table (schematic netlists; no block is drawn yet). The second
review's cases are in doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| DR1: raw offset counted twice with cancellation held off | mc_known bench (row known_offset, tt): a 10 mV threshold shift (PSP delvto) on M1, then on M2, must read back as raw_mv within 10 % | met at tt: +10.54 mV (M1) and -10.89 mV (M2), 8.9 % (signoff sim of mc_known on the schematic netlists, after the change below; the whole run read +14.0 and -14.5 mV): with oc_en = 0 the equaliser had opened 0.56 ns before S1/S2 closed, so the outputs integrated the offset longer than the input; it now opens once S1/S2 have closed (cells/phases.cir; failures 23) |
| DR2: cancel time constant without CH | stb (the core in its cancel state with CH in the loop; rows stability_fast, stability_slow, V_BP at both ends); rec_fast and rec_slow (no memory of a 100 mV decision at 2 mV and 1 mV) | stb: 81.8 to 89.3 deg at tt, 86.6 to 89.6 at the fast corner, 65.1 to 68.2 at the slow corner, but 40.1 deg there in slow mode with V_BP at its top end (stability_slow missed, pending); rec_fast and rec_slow at tt: err2 = err1 = 0 (met); at the corners, where the lock lies outside V_BP's range, rec_fast has 4 (fast) and 1 (slow) wrong decisions and rec_slow 8 (fast) |
| DR3: residual budget in the wrong regime | mc (rows offset_*, raw_offset_*, goals offset_reduction_*); track_ratio printed by func_fast and func_slow | offset_fast 2.007 mV sigma (missed), offset_slow 8.76 mV (missed); offset_reduction_fast passes (22.9 / 2.0 mV) on raw readings that land on the search's own steps, so it shows nothing yet; mc at tt: 17 of 20 samples read, off_mv -1.88 to +0.99 mV; two stop with 'timestep too small' and one has q_flips = 1, so the sigma row is not formed; most readings sit within microvolts of a point the search tested earlier, which points to a memory of the last decision; at the slow corner the readings fall on the search's alternating fixed points (10.67 mV and so on). Track ratio: see DR4. Open (pending: offset_*, goals) |
| DR4: the replica locks below zero by terms that grow in slow mode | track_ratio of func_fast and func_slow at every corner (under 2: G0 > 0) | missed: track_ratio in func_fast 2.84 at tt, 8.06 at the slow corner (G0 below zero: the core regenerates in track), 1.98 at the fast corner, where the replica does not oscillate at all; func_slow's outputs are clamped by mid-track at tt (ratio 1.00 because clamped); A_ref is above the pair's linear range (doc/failures.md 17; pending: track_regeneration) |
| DR5: a stuck bulk loop passes both bulk rows | bulk_fast, bulk_slow: ERROR unless the amplitude is within 20 % of A_ref, and a second slicer started from a latched replica (.ic) must end within 5 mV of the first | at tt met in both modes: amplitude 104.0 mV (fast) and 105.3 mV (slow) against A_ref 95 mV, latched start within 0.02 mV of the other; at the fast corner the replica does not oscillate (V_BP at its top) and at the slow corner it oscillates at 267 mV with V_BP on its floor: the bench fails there, as it should, rather than pass a stuck loop (pending: vbp_range_corners) |
| DR6: a bang-bang pump cannot meet settle and ripple | bulk_fast, bulk_slow (proportional pump: transconductor into C_INT, cells/bulkloop.cir; rows settle_*, vbp_range_*) | at tt: settle_us 2.09 (fast) and 5.97 (slow), under the 3 and 10 us targets, V_BP 3.5 and 2.0 mV steady over 50 clocked decisions; at the slow and fast corners no figure (DR5) |
| DR7: decisions before V_BP settles; clocking unseen | every whole-circuit bench prints V_BP at its first and last decision: rows vbp_steady_func_*, vbp_steady_rec_* (at most 5 mV); mc, bulk and delay end with ERROR beyond 5 mV; bulk benches end with 50 clocked decisions | at tt: 1.6 (func_fast), 1.8 (func_slow), 1.3 (rec_fast), 1.5 (rec_slow) mV, after the on-level lines were made stiffer (doc/failures.md 16); at the slow corner in slow mode 25.5 (func_slow) and 18.6 mV (rec_slow): missed there (pending: vbp_steady_*_slow); mc: no sample over 5 mV at tt in this run (3 of 20 in the first whole run, at a 2 us settle window) |
| DR8: core outputs rest at the SR latch's threshold | srlatch inputs clocked by lat_sr, through a sense stage precharged outside latch (cells/srlatch.cir); delay_fast times only decisions that toggle q and fails on a double crossing (benches/tcq.py, known-answer tests in tests/test_tcq.py); p_uw in both modes | delay_fast timed 8 or 9 toggling decisions at each corner with no double crossing; p_uw at tt 460.9 uW fast and 89.4 uW slow (power rows met); with the SR latch's sense stage, tcq_ns 0.918 at tt and 1.412 at the slow corner (signoff sim; the fast corner not rerun) |
| DR9: delay budget too small for kit cells | delay_fast prints each segment (seq_ns, regen_ns, sr_ns) beside tcq_ns; the phases bench prints clk4 to the latch drivers | tcq_ns 1.06 (tt), 1.53 (slow), 1.41 (fast), each under 2.0 ns; segments seq/regeneration/SR: 0.29/0.79/-0.01 ns at tt, 0.47/0.65/0.41 at the slow corner, 0.20/1.06/0.16 at the fast corner (the SR segment runs from the outputs' split to q and can be slightly negative); clk4 to the latch drivers 434, 715 and 291 ps in the phases bench |
| DR10: the mismatch bench alone could exceed CI's time | doc/runtimes.md: each bench's time at one corner and the whole CI run | missed: the whole CI run took 58 minutes on 8 cores against the 45-minute aim, the mc bench 49 % of its simulation time (doc/runtimes.md); the servo halves its step every decision (14 a mode) and mc and bulk run the slicer with bench phases, as planned |
