# Run times

Read from the clean-clone CI run of commit 448e226 (`bash .ci/run` with an
empty HOME on 8 cores, 2026-12-26, 18:35:56 to 19:14:45 UTC, 39 minutes;
one scratch layout process of the project's own shared the machine for
part of it), one ngspice thread a run, schematic netlists. Each run's time
is its folder's run.log written less its run.sp written
(build/signoff/bulcom/spec/BENCH/CORNER): a wall time, which a shared
machine stretches. The whole of `bash .ci/run` took 13,289 core-seconds of
processor time (user 13,256 s and system 33 s over all its processes, from
/usr/bin/time around it), the figure that a 2-core machine would pay; the
runs' wall times below add up to about 15,100 seconds. Every bench runs at
tt, slow and fast, mc at 20 mismatch samples a corner. The counts that set
these times are in each deck (settle window tset, clocked decisions npre
before the measured ones, decisions nd, step windows tw and tpm) and in
benches/windows.inc (windows and step caps by corner and mode).

| bench | what it simulates | tt, one run | slow | fast | runs | seconds |
|---|---|---|---|---|---|---|
| func_fast | bulcom, 2.5 us settle (2 us fast; the last 4 decisions clocked), 18 decisions at 100 MS/s | 291 s | 288 s | 291 s | 3 | 870 |
| func_slow | bulcom, 5.5 us settle (9 us slow, 5 us fast; 4 clocked), 14 decisions at 12.5 MS/s | 307 s | 378 s | 302 s | 3 | 988 |
| mc | slicer, 2.5 us settle (2 us fast; 4 clocked), 33 decisions, one sample a run; step cap 1 ns at tt, 0.5 ns at slow and fast | 153 s (mean of 20) | 183 s (mean) | 180 s (mean) | 60 | 10306 |
| mc_known | slicer, two runs of the mc deck without the memory block | 206 s | - | - | 1 | 206 |
| bulk_fast | one slicer, 2.5 us settle (4 clocked), 50 decisions, then unclocked 1 us and a 1.5 us step | 293 s | 296 s | 286 s | 3 | 875 |
| bulk_slow | one slicer, 5.5 us settle (9 us slow; 4 clocked), 50 decisions, then unclocked 2 us and a 3 us step (4 us slow, 2.5 us fast); 4 ns step cap | 220 s | 247 s | 217 s | 3 | 684 |
| bulk_start_fast | two slicers unclocked, 2.5 us settle | 55 s | 62 s | 49 s | 3 | 167 |
| bulk_start_slow | two slicers unclocked, 5.5 us settle (9 us slow) | 30 s | 46 s | 27 s | 3 | 103 |
| bulk_offset_fast | bulk_fast with 24 mV on the replica, 8 decisions | - | 276 s | - | 1 | 276 |
| bulk_offset_slow | bulk_slow with 24 mV on the replica, 8 decisions, 20 us settle, 16 us step | - | 177 s | - | 1 | 177 |
| g0 | bias and core, op and .ac | 4 s | 4 s | 3 s | 3 | 11 |
| stb | bias and core, .ac | 9 s | 8 s | 6 s | 3 | 23 |
| noise | insw, core and bias, .noise | 3 s | 4 s | 3 s | 3 | 10 |
| phases | seq and phases, 34 ns | 25 s | 26 s | 19 s | 3 | 69 |
| fault crossed_s5_s6 | func_fast at tt on the patched copy (caught) | 291 s | - | - | 1 | 291 |

The mc bench is two thirds of the total. Where its time goes, and what was
measured of each lever, is in doc/attempts/ci_time.md (attempt 3): 92 % of
an mc run is device evaluation, 4.8 Newton iterations a time point, about
190 points a clocked decision, set by the truncation error that the mV
figures need. Since the run of f9470a0 (15,200 seconds of wall time, 39
minutes, with scratch runs beside it) the windows were set by corner and
mode, the slow mode's step cap went to 4 ns and the mc decks' to 1 ns at
tt; the mc decks' 0.5 ns at the slow and fast corners costs more than the
1 ns of that run. The specification's aim of 30 minutes on 8 cores is
missed (39 minutes here), and so are the design review's 8,000
core-seconds and the specification's about 10,000 for a 2-core machine
(13,289; pending: ci_time). signoff starts the mc bench's 60 runs before
the bulk benches, and the planted fault's run follows the whole
specification on one core.
