# Review table

One line for each finding of the design review of the Bulcom plan (DR1 to
DR10): the test or run that answers it, and its result. Unless a line says
otherwise, results are from the whole sign-off run named in the README's
results table (schematic netlists; no block is drawn yet). The second
review's cases are in doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| DR1: raw offset counted twice with cancellation held off | mc_known bench (row known_offset, tt): a 10 mV threshold shift (PSP delvto) on M1, then on M2, must read back as raw_mv within 10 % | @DR1@ |
| DR2: cancel time constant without CH | stb (the core in its cancel state with CH in the loop; rows stability_fast, stability_slow, V_BP at both ends); rec_fast and rec_slow (no memory of a 100 mV decision at 2 mV and 1 mV) | @DR2@ |
| DR3: residual budget in the wrong regime | mc (rows offset_*, raw_offset_*, goals offset_reduction_*); track_ratio printed by func_fast and func_slow | @DR3@ |
| DR4: the replica locks below zero by terms that grow in slow mode | track_ratio of func_fast and func_slow at every corner (under 2: G0 > 0) | @DR4@ |
| DR5: a stuck bulk loop passes both bulk rows | bulk_fast, bulk_slow: ERROR unless the amplitude is within 20 % of A_ref, and a second slicer started from a latched replica (.ic) must end within 5 mV of the first | @DR5@ |
| DR6: a bang-bang pump cannot meet settle and ripple | bulk_fast, bulk_slow (proportional pump: transconductor into C_INT, cells/bulkloop.cir; rows settle_*, vbp_range_*) | @DR6@ |
| DR7: decisions before V_BP settles; clocking unseen | every whole-circuit bench prints V_BP at its first and last decision: rows vbp_steady_func_*, vbp_steady_rec_* (at most 5 mV); mc, bulk and delay end with ERROR beyond 5 mV; bulk benches end with 50 clocked decisions | @DR7@ |
| DR8: core outputs rest at the SR latch's threshold | srlatch inputs clocked by lat_sr (cells/srlatch.cir); delay_fast times only decisions that toggle q and fails on a double crossing (benches/tcq.py, known-answer tests in tests/test_tcq.py); p_uw in both modes | @DR8@ |
| DR9: delay budget too small for kit cells | delay_fast prints each segment (seq_ns, regen_ns, sr_ns) beside tcq_ns; the phases bench prints clk4 to the latch drivers | @DR9@ |
| DR10: the mismatch bench alone could exceed CI's time | doc/runtimes.md: each bench's time at one corner and the whole CI run | @DR10@ |
