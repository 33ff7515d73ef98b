# Run times

Read from the clean-clone CI run of commit 53fa5f5 (`bash .ci/run` with an
empty HOME on 8 cores, 2026-12-26, 02:34:27 to 03:29:13 UTC, 55 minutes;
two signoff sims of an earlier check shared the machine for its first ten
minutes), one ngspice thread a run, schematic netlists: each run's time is
its folder's run.log written less its run.sp written
(build/signoff/bulcom/spec/BENCH/CORNER). Every bench runs at tt, slow and
fast, mc at 20 mismatch samples a corner. The counts that set these times
are in each deck (settle window tset, clocked decisions npre before the
measured ones, decisions nd, step windows tw and tpm, step cap tmx).

| bench | what it simulates | tt, one run | slow | fast | runs | core-seconds |
|---|---|---|---|---|---|---|
| func_fast | bulcom, 2.5 us settle (the last 50 decisions clocked), 18 decisions at 100 MS/s | 556 s | 526 s | 553 s | 3 | 1635 |
| func_slow | bulcom, 12 us settle (the last 50 decisions clocked), 14 decisions at 12.5 MS/s | 822 s | 781 s | 802 s | 3 | 2406 |
| mc | slicer, 2.5 us settle (50 clocked), 37 decisions, one sample a run | 258 s (mean of 20) | 259 s (mean) | 272 s (mean) | 60 | 15762 |
| mc_known | slicer, two runs of the mc deck | 457 s | - | - | 1 | 457 |
| bulk_fast | one slicer, 2.5 us settle (100 clocked), 50 decisions, then unclocked 2 us and a 4.5 us step | 480 s | 499 s | 487 s | 3 | 1466 |
| bulk_slow | one slicer, 12 us settle (50 clocked), 50 decisions, then unclocked 5 us and an 8 us step | 500 s | 460 s | 488 s | 3 | 1448 |
| bulk_start_fast | two slicers unclocked, 3 us (preset and latched replica) | 68 s | 78 s | 73 s | 3 | 218 |
| bulk_start_slow | two slicers unclocked, 12 us | 241 s | 212 s | 271 s | 3 | 724 |
| bulk_offset_fast | bulk_fast with 24 mV on the replica, 8 decisions | - | 398 s | - | 1 | 398 |
| bulk_offset_slow | bulk_slow with 24 mV on the replica, 8 decisions | - | 344 s | - | 1 | 344 |
| g0 | bias and core, op and .ac | 3 s | 3 s | 2 s | 3 | 8 |
| stb | bias and core, .ac | 8 s | 9 s | 5 s | 3 | 22 |
| noise | insw, core and bias, .noise | 3 s | 3 s | 2 s | 3 | 8 |
| phases | seq and phases, 34 ns | 15 s | 19 s | 17 s | 3 | 52 |
| fault crossed_s5_s6 | stb on the patched copy (not caught, doc/failures.md 69) | - | - | - | 3 | 7 s in all |

The simulations add up to 24,950 core-seconds; the specification's aim of
30 minutes on 8 cores, and about 10,000 core-seconds for a 2-core machine,
is missed (pending: ci_time); CI stays under its 120-minute limit on 8
cores. The mismatch bench is 63 % of the total: each of its 60 runs clocks
87 decisions, at about 2.5 s of simulation a decision, against 30 s for the
2.3 us of its unclocked settling (scratch runs of the mc deck cut at tclk
and at tc0, tt). Against the run before (26,160 core-seconds, 67 minutes):
the bulk benches lost their second slicer and their clocked step windows
(2,700 to 2,900 core-seconds each before, 1,450 now), the start from a
latched replica moved to the short unclocked bulk_start benches, and func_slow
gained 40 clocked decisions and 3 us of settling for the redesigned loop.

The commit the README's results table names (783724a) differs in its
benches: bulk_slow and bulk_offset_slow settle for 14 us with 80 clocked
decisions and step windows of 6 us (fast) and 16 us (slow), and the planted
fault runs func_fast at tt (about 550 s) again. Its CI run shared the
machine with another signoff run for 38 minutes, so its times are not
recorded here.
