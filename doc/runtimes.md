# Run times

Read from the clean-clone CI run named in the README (commit aec1578) (`bash .ci/run` on 8
cores, one ngspice thread a run): each run's time is its folder's run.log
written less its run.sp written (build/signoff/bulcom/spec/BENCH/CORNER).
Schematic netlists; every bench runs at tt, slow and fast, mc at 20
mismatch samples a corner. The counts that set these times are in each
deck (settle window tset, decisions nd, step cap tmx).

| bench | what it simulates | tt, one run | slow | fast | runs | core-seconds |
|---|---|---|---|---|---|---|
| func_fast | bulcom, 4 us settle, 24 decisions at 100 MS/s | 439 s | 424 s | 403 s | 3 | 1266 |
| func_slow | bulcom, 12 us settle, 24 decisions at 12.5 MS/s | 649 s | 614 s | 498 s | 3 | 1761 |
| rec_fast | bulcom, 4 us settle, 16 decisions | 452 s | 382 s | 335 s | 3 | 1169 |
| rec_slow | bulcom, 12 us settle, 16 decisions | 511 s | 503 s | 495 s | 3 | 1509 |
| delay_fast | bulcom, 4 us settle, 8 decisions, 0.25 ns step cap | 521 s | 517 s | 345 s | 3 | 1383 |
| mc | slicer, 4 us settle, 28 decisions, one sample a run | 169 s (mean of 20) | 213 s (mean) | 174 s (mean) | 60 | 11121 |
| mc_known | slicer, two runs of the mc deck | 392 s | - | - | 1 | 392 |
| bulk_fast | two slicers, 8 us settle, 50 decisions | 644 s | 677 s | 495 s | 3 | 1816 |
| bulk_slow | two slicers, 20 us settle, 50 decisions | 690 s | 777 s | 639 s | 3 | 2106 |
| stb | core and bias, .ac | 8 s | 15 s | 11 s | 3 | 34 |
| noise | insw, core and bias, .noise | 6 s | 8 s | 5 s | 3 | 19 |
| phases | seq and phases, 34 ns | 32 s | 34 s | 31 s | 3 | 97 |
| fault crossed_s5_s6 | func_fast at tt on the patched copy | 406 s (the faults check) | - | - | 1 | 406 |

The whole CI run (sheets, unit tests, netlists, the sequencer's synthesis,
then `signoff run`): 58 minutes (14:51:24 to 15:49:32 UTC), of which the spec check took 3078 s and the faults check 406 s; the simulations add up to 22671 core-seconds (6.3 core-hours). Design review DR10 and the architecture aim
at 45 minutes on 8 cores: missed. The mismatch bench alone is 11121 core-seconds (49 % of the total) at a 4 us settle window, which the slow corner needs (at 2 us V_BP was still moving 52 mV over the decisions there); cutting it further by counts is not open while V_BP settles so slowly at the slow corner, and fewer corners or samples are not an option. CI stays under its 120-minute limit.

The mc bench after its memory check, at tt (one ngspice thread, this
machine shared with other runs): the bench of the table above, with 28
decisions, took 93 s for the nominal run; with 37 decisions (12 raw, one
settling decision with oc_en = 1, 12 cancelled, 12 for the memory check) and
the redrawn SR latch the nominal run took 96 s (signoff sim) and the 20
mismatch samples took 96 s each on average (scratch copies with the
project's seeds). Each decision costs about 1.1 s of a run, the 4 us settle
window most of the rest. mc_known (two runs of 25 decisions): 154 s. Both
decks then set trtol = 15 against the configuration's 40 (a sample stopped
with 'timestep too small' at 40; doc/failures.md, 27): one sample took 121 s
against 96 s at 40 (scratch copies), about 25 % more, and the nominal run
121 s (signoff sim); at 60 runs a CI run
that adds some 1500 core-seconds to the mismatch bench; mc_known took 185 s
(signoff sim at tt).
Bulk benches after the replica loop's start-up redesign (single `signoff sim` runs of this design,
two simulations side by side on the shared machine, so not comparable to the CI table to the
second): bulk_fast at tt about 7 minutes (0.3 + 1.7 us held, 50 decisions in 0.5 us, then 0.8 us for
the margin step; 644 s in the table above at 8 us held); bulk_offset_fast at the slow corner 304 s
(8 decisions); bulk_slow at tt about 10 minutes (0.3 + 6 us held, 4 us of decisions, 5.5 us for the
margin step, at a 0.5 ns step cap: at 1 ns it stopped with timestep too small; 690 s above at 20 us
held and 1 ns). The slow deck's margin step could overlap its decisions (the clocked on-level shift is
under 0.5 mV in slow mode), saving about 3 us of simulated time; not done yet.
