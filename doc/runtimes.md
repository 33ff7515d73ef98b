# Run times

Read from the clean-clone CI run named in the README (`bash .ci/run` on 8
cores, one ngspice thread a run, schematic netlists): each run's time is its
folder's run.log written less its run.sp written
(build/signoff/bulcom/spec/BENCH/CORNER). Every bench runs at tt, slow and
fast, mc at 20 mismatch samples a corner. The counts that set these times
are in each deck (settle window tset, clocked decisions npre before the
measured ones, decisions nd, step cap tmx).

| bench | what it simulates | tt, one run | slow | fast | runs | core-seconds |
|---|---|---|---|---|---|---|
| func_fast | bulcom, 2.5 us settle (the last 50 decisions clocked), 18 decisions at 100 MS/s | 586 s | 530 s | 599 s | 3 | 1714 |
| func_slow | bulcom, 9 us settle (the last 10 decisions clocked), 14 decisions at 12.5 MS/s | 395 s | 374 s | 376 s | 3 | 1145 |
| mc | slicer, 2.5 us settle (50 clocked), 37 decisions, one sample a run | 256 s (mean of 20) | 256 s (mean) | 247 s (mean) | 60 | 15177 |
| mc_known | slicer, two runs of the mc deck | 427 s | - | - | 1 | 427 |
| bulk_fast | two slicers, 2.5 us settle (50 clocked), 50 decisions, 1.5 us step | 867 s | 942 s | 890 s | 3 | 2699 |
| bulk_slow | two slicers, 9 us settle (10 clocked), 50 decisions, 5.5 us step | 996 s | 955 s | 947 s | 3 | 2899 |
| bulk_offset_fast | bulk_fast with 24 mV on the replica, 8 decisions | - | 798 s | - | 1 | 798 |
| bulk_offset_slow | bulk_slow with 24 mV on the replica, 8 decisions | - | 682 s | - | 1 | 682 |
| g0 | bias and core, op and .ac | 3 s | 3 s | 2 s | 3 | 8 |
| stb | bias and core, .ac | 5 s | 5 s | 4 s | 3 | 15 |
| noise | insw, core and bias, .noise | 2 s | 2 s | 2 s | 3 | 7 |
| phases | seq and phases, 34 ns | 17 s | 17 s | 17 s | 3 | 50 |
| fault crossed_s5_s6 | func_fast at tt on the patched copy (caught) | 538 s | - | - | 1 | 538 |

The whole CI run: 67 minutes (22:00:10 to 23:06:46 UTC, spec check 3453 s, faults check 539 s). The simulations add up to 26160
core-seconds. The specification's aim of 30 minutes on 8 cores, and about
10,000 core-seconds for a 2-core machine, is missed; CI stays under its
120-minute limit on 8 cores. The mismatch bench is 60 % of the total: each
sample now simulates 50 clocked decisions before its 37 measured ones (V_BP
moves about 16 mV once the clock starts and must settle before the search),
and its time-step control is tighter (trtol 15). The bench settings of this
commit differ from that run in the bulk benches' clocked decisions (100 fast
and 50 slow, against 50 and 10 in the run), which adds to their time.
