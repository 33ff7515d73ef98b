# Run times

Read from the clean-clone CI run of commit f9470a0 (`bash .ci/run` with an
empty HOME on 8 cores, 2026-12-26, 09:33:45 to 10:12:19 UTC, 39 minutes;
scratch runs of the project's own shared the machine for about 20 minutes
of it), one ngspice thread a run, schematic netlists: each run's time is
its folder's run.log written less its run.sp written
(build/signoff/bulcom/spec/BENCH/CORNER). Every bench runs at tt, slow and
fast, mc at 20 mismatch samples a corner. The counts that set these times
are in each deck (settle window tset, clocked decisions npre before the
measured ones, decisions nd, step windows tw and tpm).

| bench | what it simulates | tt, one run | slow | fast | runs | core-seconds |
|---|---|---|---|---|---|---|
| func_fast | bulcom, 2.5 us settle (the last 4 decisions clocked), 18 decisions at 100 MS/s | 346 s | 342 s | 360 s | 3 | 1048 |
| func_slow | bulcom, 12 us settle (the last 4 decisions clocked), 14 decisions at 12.5 MS/s | 437 s | 430 s | 446 s | 3 | 1313 |
| mc | slicer, 2.5 us settle (4 clocked), 33 decisions, one sample a run | 117 s (mean of 20) | 138 s (mean) | 120 s (mean) | 60 | 7496 |
| mc_known | slicer, two runs of the mc deck without the memory block | 176 s | - | - | 1 | 176 |
| bulk_fast | one slicer, 2.5 us settle (4 clocked), 50 decisions, then unclocked 1 us and a 6 us step | 378 s | 379 s | 381 s | 3 | 1137 |
| bulk_slow | one slicer, 14 us settle (4 clocked), 50 decisions, then unclocked 2 us and a 16 us step | 564 s | 491 s | 588 s | 3 | 1643 |
| bulk_start_fast | two slicers unclocked, 3 us (preset and latched replica) | 83 s | 83 s | 86 s | 3 | 252 |
| bulk_start_slow | two slicers unclocked, 12 us | 343 s | 302 s | 349 s | 3 | 994 |
| bulk_offset_fast | bulk_fast with 24 mV on the replica, 8 decisions | - | 312 s | - | 1 | 312 |
| bulk_offset_slow | bulk_slow with 24 mV on the replica, 8 decisions | - | 391 s | - | 1 | 391 |
| g0 | bias and core, op and .ac | 4 s | 5 s | 3 s | 3 | 11 |
| stb | bias and core, .ac | 6 s | 6 s | 5 s | 3 | 17 |
| noise | insw, core and bias, .noise | 3 s | 3 s | 2 s | 3 | 9 |
| phases | seq and phases, 34 ns | 18 s | 17 s | 19 s | 3 | 54 |
| fault crossed_s5_s6 | func_fast at tt on the patched copy (caught: 8 wrong decisions) | 325 s | - | - | 1 | 325 |

The simulations add up to about 15,200 core-seconds, against 24,950 in the
run of 53fa5f5: the replica's on-levels of its own (doc/failures.md 74) let
every bench clock 4 decisions before its measured ones instead of 50 to
100, and the mc bench's searches were cut to 10 steps a mode. The
specification's aim of 30 minutes on 8 cores, and about 10,000
core-seconds for a 2-core machine, is still missed (pending: ci_time). The
next clean-clone CI run, of bdf8036 (documents and comments changed only),
had the machine to itself: 37 minutes (10:13:41 to 10:50:11 UTC) and about
14,000 core-seconds.
signoff starts the mc bench's 60 runs before the bulk benches, so the
slow-mode bulk runs, 5 to 10 minutes each, end the run on a few cores, and
the planted fault's run follows the whole specification on one core.
