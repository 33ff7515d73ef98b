# Attempts: the sign-off's simulation time

The specification asks CI to finish in 30 minutes on 8 cores and its
simulations to fit about 10,000 core-seconds, since CI may run on a 2-core
machine in 120 minutes; with the extraction and the model bench still to
come, the design review (DR20) sets 8,000 for the schematic sign-off. The
figures of attempts 1 and 2 are sums over a clean-clone CI run of every
simulation's wall time (its folder's run.log written less its run.sp
written), one ngspice thread a run, which a shared machine stretches;
attempt 3 also gives the processor time of the whole run;
doc/runtimes.md gives the present run bench by bench.

## Attempt 1: fewer clocked decisions before the measured ones

What was tried. The replica got on-levels of its own (doc/failures.md 74),
so the clocked core no longer moves V_BP's lock, and every bench clocks 4
decisions before its measured ones instead of 50 to 100; the mc bench's
searches were cut to 10 steps a mode.

Figures. 24,950 core-seconds in the run of 53fa5f5, 15,200 in that of
f9470a0 (39 minutes, with scratch runs beside it), 14,000 in that of
bdf8036 (37 minutes, alone on the machine).

Why it fell short. The settle windows were still set at every corner by the
slowest corner's loop, and the mc bench's 60 runs took 7,500 of the
core-seconds.

## Attempt 2: windows by corner and mode

What was tried. Settle and step windows set per corner and mode in one
include (benches/windows.inc) from the bulk benches' settle_us and
loop_tau_us; the bias cell's always-on NMOS at V_DS = 0 replaced by a
resistor; the mc decks' step cap halved to 0.5 ns in the hope of fewer
time-step stops.

Figures. The mc bench alone took 13,175 core-seconds in the run of
da1b3c9 (60 runs), and still 4 of 60 stopped; the run's total was not
summed (its machine was lost before its report was read through).

Why it fell short. The halved step cap added 28 % to the mc runs' points
and stopped as many runs (doc/failures.md 92); the windows shortened only
the settle, which is not where most of the time goes (attempt 3).

## Attempt 3: where the time goes, and the levers measured on it

What was tried. Scratch copies of the mc deck at tt with nominal devices
(one ngspice process each, the machine shared with two other processes),
with ngspice's own counters (rusage):

| deck | points (before the clock starts) | seconds | raw_mv | off_mv | memory_mv | amp_ratio |
|---|---|---|---|---|---|---|
| mc as it was (0.5 ns cap) | 12684 (5590) | 172 | 0.0620 | -0.1830 | -0.0625 | 1.000 |
| 1 ns cap | 9891 (2838) | 146 | 0.0622 | -0.1804 | -0.0625 | 0.993 |
| 2 ns cap | 8516 (1465) | 141 | 0.0621 | -0.1805 | -0.0625 | 0.990 |
| 1 ns cap, KLU solver | 9888 (2838) | 143 | 0.0622 | -0.1813 | -0.0625 | 0.993 |
| 0.5 ns cap, KLU solver | 12689 (5590) | 158 | 0.0620 | -0.1830 | -0.0625 | 0.998 |
| trtol 100 (configuration: 40) | 10612 (5574) | 146 | 0.0563 | -0.0801 | -0.1251 | 1.003 |
| reltol 1e-3 (configuration: 1e-4) | 9138 (5560) | 123 | 0.1111 | +0.2752 | none (search out of reach) | 1.001 |
| settle window 1.5 us (windows.inc: 2.5 us) | 10687 (3590) | 150 | 0.0620 | -0.1830 | -0.0625 | 1.268 |

Where the time goes, from the counters of the 1 ns, KLU run: 142.5 s of
analysis, of which 130.5 s loading the devices (92 %), 5.5 s factoring and
1.8 s solving the 1816 equations; 47,773 Newton iterations for 9,889
accepted and 1,643 rejected time points, about 4.8 an accepted point, some
2.7 ms an iteration. The netlist holds 483 MOS instances (387 in the
slicer, 122 of them the phases cell's kit logic; 96 in the bench's kit
buffers and flip-flops). After the clock starts, a decision (4 phases,
10 ns) takes about 190 points: in decision 20 of the 0.5 ns run, 35, 45,
51 and 62 points in cancel, track, latch and reset, with steps of 20 to
45 ps through each phase, set by the local truncation error of the
circuit's own transitions, not by the cap. The 37 decisions of a run (4
clocked before the searches, 10 a search, one to settle the hold
capacitors, 12 for the memory) take about 70 % of its points and more of
its time; the settle window, at the cap, the rest.

Slow mode: with a 4 ns cap instead of 2 ns (about 25 points a replica
period, as in fast mode), bulk_slow read its rows at tt and at the slow
corner within 0.1 us, 0.2 mV and 0.1 deg (210 s against 239 s at tt, 264 s
against 269 s at the slow corner), bulk_start_slow at tt its amplitudes
within 0.1 mV in 36 s against 56 s, and bulk_offset_slow at the slow
corner 8.7 % against 9.0 % in 203 s against 282 s (signoff sim, the
machine shared with up to four other processes).

Kept: the mc decks' cap at 1 ns and the slow mode's at 4 ns. Not kept:
trtol 100 and reltol 1e-3 moved off_mv by 0.10 and 0.46 mV and the memory
by 0.06 mV or beyond the search; a 1.5 us settle left the replica's
amplitude 27 % over A_ref; KLU saved 2 % with the 1 ns cap, within the
scatter of a shared machine.

Figures of the whole run. The clean-clone CI run of fb0bb79 (mc decks at
a 1 ns cap, slow mode at 4 ns), the machine shared with up to four
scratch ngspice runs, took 47 minutes (17:29:27 to 18:16:33 UTC) and
13,572 core-seconds of processor time for the whole of `bash .ci/run`
(user and system time of all its processes, /usr/bin/time), against
18,219 seconds summed over its simulations' wall times: sharing the
machine stretches each run's wall time, so the processor time is the
figure that a 2-core machine would pay. Its mc bench stopped all 20 runs
at the slow corner (doc/failures.md 96), so the closing run has the cap by
corner.

The closing clean-clone CI run, of 448e226 (the mc decks' cap by corner:
1 ns at tt, 0.5 ns at the slow and fast corners, where 1 ns stopped runs),
took 39 minutes (18:35:56 to 19:14:45 UTC) and 13,289 core-seconds of
processor time, one scratch layout process beside it; its simulations'
wall times add up to about 15,100 seconds, the mc bench 10,306 of them
(runs of 153 s at tt, 183 s at the slow corner and 180 s at the fast
corner on average), bench by bench in doc/runtimes.md.

Why it falls short. The sign-off clocks about 2,760 decisions in all: the
mc bench's 60 runs 37 each (2,220), the bulk benches 54 a run, the function
benches 22 and 18, mc_known 50, the planted fault's run 22. At about 190
time points a decision, 4.8 Newton iterations a point and 2.7 ms an
iteration on one slicer's netlist, that is about 6,800 core-seconds before
any settle window, and the points a decision are set by the truncation
error that the mV figures need (trtol 100 moved off_mv by 0.1 mV). 8,000
core-seconds therefore needs fewer decisions or a smaller netlist per
decision, not shorter windows: for example memory searches that share
decisions with the cancelled search, or the mc bench's searches on a
netlist without the bench's kit buffers and flip-flops (96 of the 483 MOS
instances; the phases cell's 122 are the design's and stay). Neither is tried here; both change what the
bench simulates and need the known-answer run and the review's reading
again. Three attempts recorded; the row stays pending (ci_time).
