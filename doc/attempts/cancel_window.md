# Attempts: the cancel window at the slow corner

The goal cancel_settling_slow asks S5/S6 to conduct at least five time
constants of the cancel loop at the slow corner in the fast mode (Bulcom
design review, DR19). The window is the phases bench's fb_on_ns, from the
earlier of fb and fb_b turning S5/S6 on to the later turning them off; the
time constant is the stb bench's tau_fast_ns, C_c / (G0 + g_m15) from the
closed-loop response of the core alone, the larger of its two V_BP ends.
Figures are from `signoff sim` on the schematic netlists.

With the sequencer as it stands, S5/S6 conduct 2.08 ns at the slow corner
(2.24 ns at tt, 2.32 ns at the fast corner) against tau = 0.574 ns: 3.6
time constants. The cancel phase is one clk4 period (2.5 ns), and the
break-before-make gaps take the rest.

## Attempt 1: cancel from clk4's falling edge in mid reset

What was tried. The sequencer gained a flop on clk4's falling edge (ecn);
rst became the reset flop and not ecn, and can the cancel flop or ecn, each
one inverting gate from its flops, so neither can glitch. trk and lat were
untouched, so the edge that starts latch still passes one flop and one
driver, and no new signal crossed from the sequencer to the slicer. The
slicer benches' phase pulses and the mc bench's oc_en switching time
followed the new timing.

Figures. S5/S6 conducted 3.35 ns at the slow corner (3.51 at tt, 3.57 at
the fast corner), 5.8 times stb's tau; the least gap stayed 142 ps at the
fast corner, and spd_errors stayed 0. But mc at the slow corner with
nominal devices read a memory beyond the search's reach, over +0.37 mV with
the sign of the last decision (about -0.2 mV before), and func_fast at the
slow corner made one wrong decision, a 2 mV one after 100 mV of the other
sign (errors 1, err2 1; 0 before). At tt mc read memory_mv -0.063 mV and
off_mv -0.183 mV, as before.

Why it fell short. At the slow corner the equaliser turns on 1.19 ns after
the reset edge: it waits for the SR latch's enable to fall, through that
enable's gate and driver, a buffer's gap, a nor gate and the equaliser's
driver. Starting cancel in mid reset left the equaliser on for 0.9 ns
instead of 2.15 ns, so S5/S6 closed on 13 to 16 mV of residue instead of 5
to 7 mV. And the clocked loop settles more slowly than the core alone: in
the mc bench's clocked cancel the hold nodes decayed with about 1.1 ns
while the outputs' common mode was still settling from S5/S6's closing,
where the core alone, kicked by 0.4 fC at the lock's V_BP, decays with
0.61 ns as stb's fit says. So five of stb's time constants do not settle
the clocked loop, and a window that meets the goal need not settle. The
change was undone in its own commit; the bench figures and rows stayed.

## Attempt 2: mid-reset cancel with the equaliser's off edge held back

What was tried. The sequencer and the benches' phase pulses as in attempt
1, and in the phases cell the equaliser's off edge held back by a kit delay
cell (the equaliser still turns on from rst at once), so that part of the
half period went back to the equaliser. Its turn-on, 1.1 ns after the reset
edge behind the SR latch's enable, cannot be shortened much: the gap from
that enable falling to the equaliser turning on is 145 ps at the fast
corner, so one stage fewer would break the 100 ps that the gaps need, and
the path from lat to the enable saves at most about 0.1 ns. The edge that
starts latch still passed one flop and one driver. Kept on the branch
cancel-window-attempt-2, not merged.

Figures. S5/S6 conducted 3.03 ns at the slow corner (5.3 tau; 3.30 ns at
tt, 3.43 ns at the fast corner), the equaliser about 1.25 ns; the least gap
stayed 142 ps and spd_errors 0. func_fast at the slow corner made two wrong
decisions (errors 2, err2 2, err1 2; tcq_ns 1.840), at tt none (tcq_ns
1.046, p_uw 575). mc at the slow corner with nominal devices gave no memory
figure (a memory search beyond its reach). Scratch copies of that deck with
searches of 1 mV steps read a memory of +1.50 mV with this timing and -1.00
mV with the sequencer as it stands (trtol 7 and 40 alike).

Why it fell short. At the slow corner the reset leaves a floor, not a slow
tail: with this timing the outputs are 12 to 15 mV apart, with the sign of
the last decision, when S5/S6 close, and the equaliser reaches that level
within about 0.37 ns, so more equaliser time barely lowers it (with the
sequencer as it stands the level is still falling, 20, 11, then 4 to 8 mV at
S5/S6's closing). The cancel loop then rings: the outputs cross zero about
1.25 ns after S5/S6 close, overshoot by about 17 %, and are still 0.9 mV
apart when S5/S6 open. The memory changes sign with the window but stays
near 1 mV either way, against the 0.1 mV that the memory rows allow. A
window of five of stb's time constants does not settle this loop: the
reset's residue must fall about fifteenfold, or the loop be damped, before a
longer window helps. The change was undone in its own commit.

The memory that the mc bench's own searches read at the slow corner
(about -0.2 mV, nominal) lies at the edge of their reach (+-0.25 mV around
the cancelled trip point); the 1 mV searches above read -1.0 mV, so the
slow corner's memory is larger than the bench can show.

## Attempt 3: a faster, damped loop (S5/S6 doubled, M15/M16 widened) with the mid-reset window

Analysis, before the runs. In cancel the half circuit is the output node
(C_o, G0), S5 of resistance R, the hold node C_h = CH + C_gs15 and g_m15
from it back into the output: D(s) = s^2 R C_h C_o + s (C_o + C_h + G0 R
C_h) + (G0 + g_m15), as the stb bench's header has it. The sum of the two
closed-loop pole rates is 1/(R C_o) + 1/(R C_h) + G0/C_o, which does not
hold g_m15: while the poles are complex, both decay with twice the inverse
of that sum, so more g_m15 only rings more, and the settling is set by R
C_h. stb's tau_fast_ns, C_c/(G0 + g_m15), is the first-order coefficient of
D, not the decay. At the slow corner (1.08 V, -40 C) the hold node sits at
the output common mode, 0.58 V: the n halves see 0.50 V of gate drive, the
p halves 0.58 V against a threshold raised by 0.5 V of well bias, both near
threshold. stb there gives f90 355 MHz and Q 0.82 at V_BP = VDD, so R is
about 8 kOhm, R C_h about 0.4 ns, and the slower pole decays with 0.73 ns
(tau_decay_fast_ns), while tau_fast_ns reads 0.58 ns. At tt and the fast
corner the switches are strong and the loop is overdamped (88 deg), so
there tau_fast_ns is the settling. Attempts 1 and 2 took the window longer
and left the loop as it was; this attempt makes R smaller, so the loop both
settles faster and rings less, and keeps attempt 1's window so that the
goal's figure is met as well: C_c grows with the switches' capacitance, and
tau_fast_ns could not reach the 0.42 ns that 2.08 ns would need without
about 50 % more feedback current (power, the output common mode at the slow
corner, and the replica's copy of the core).

What was tried. S5/S6 each drawn as two n and two p instances of the former
6u/12u halves, with two dummies each (separate instances, so the kit's
per-instance length draw grows the switch-charge term by sqrt(2), not 2);
M15/M16 at 12u (four 3u fingers, 345 uS at the slow corner against 279) to
take C_c's growth back out of tau_fast_ns; the phases cell's S5/S6 drivers
at inv_4 and buf_4 for the doubled gate load; and attempt 1's sequencer
(cancel from clk4's falling edge in mid reset) with the slicer benches'
phase pulses. stb at the slow corner over the sizes tried (scratch copies
of its deck, the worse V_BP end): S5/S6 x1.5 with M15 6u: tau 0.62 ns,
decay 0.52 ns, 68.5 deg; x2 with M15 6u: 0.69, 0.43, 73.4; x2 with M15 9u:
0.62, 0.45, 71.0; x2 with M15 12u: 0.58, 0.46, 69.6; x3 with M15 6u: 0.83,
0.60, 78.9 (overdamped, slower again); x1 with M15 12u: 0.53, 0.77, 53.7.

Figures (signoff sim, schematic netlists, this design):
- stb: tau_fast_ns 0.595 at the slow corner (0.579 before), 0.629 at tt,
  0.633 at the fast corner; tau_decay_fast_ns 0.472 at the slow corner
  (0.732 before); pm_fast_deg 69.6 / 88.8 / 89.5 (58.7 / 87.9 / 89.1
  before), pm_slow_deg 89.0 / 89.8 / 89.9.
- phases: fb_on_ns 3.364 at the slow corner, 3.520 at tt, 3.576 at the fast
  corner; gap_min_ps 339.2, 211.2, 145.3; spd_errors 0. The goal reads
  3.364 / 0.595 = 5.65 at the slow corner.
- g0: every row as before; the core's G0 moved by +4.3 to +4.9 uS at the
  fast corner in fast mode (it no longer crosses zero in V_BP's range: +3.8
  uS at V_BP = VDD), -2.4 to -0.5 uS at the slow corner, +0.7 to +1.8 uS at
  tt, the replica unchanged.
- func_fast at the slow corner: errors 3, err2 2, err1 2, tcq_ns 1.990
  (1.84 with attempts 1 and 2), p_uw 471, track_ratio 2.51: the -3 mV
  decision after +3 mV ended latch with q at 0.66 V, the +2 mV after -100
  mV and the -2 mV after +100 mV came out wrong.
- func_fast at tt: errors 0, err2 0, err1 0, delay 1.185 ns (about 1.05
  before), p_uw 635.2 (about 571 with attempt 1's sequencer alone): the
  doubled switch gates and their drivers cost about 60 uW against the 650
  uW row.
- A scratch copy of func_fast at the slow corner with time points every 50
  ps from the first clocked decision gave the same three wrong decisions
  (errors 3, err2 2, err1 2; the -3 mV after +3 mV now fully resolved the
  wrong way), so the failure is the design's, not the step's.
- mc at the slow corner, nominal devices: no memory figure, the memory
  searches all one way (3 of 3 and 0 of 3: the slicer favours its last
  decision by more than their reach); off_mv -0.060, raw_mv 0.062 (before:
  no memory figure either, the other way, off_mv 0.689, raw_mv 0.062).

Scratch copies of the mc deck at the slow corner with 1 mV memory searches
(resolution about 0.25 mV): +1.0 mV with the deck's 0.5 ns step cap, and
+0.50 mV with a 50 ps cap or with time points forced every 50 ps from the
first clocked decision (both gave +0.50, off_mv 0.064 and 0.061); the
design as it stands reads -1.0 mV with either cap (attempt 2's scratch at
0.5 ns, this attempt's at 50 ps). An equaliser of twice the width on top
(two 1u devices a half, source and drain swapped) still read +0.50 mV (50
ps cap).

Why it fell short. Traced in the scratch runs' waveforms (memory block,
nominal devices, 50 ps cap): after the latch the hold nodes carry about 5 %
of the outputs' difference through C_gd15 and the switches' overlap, and
the equaliser, on for 0.85 ns only and near threshold, leaves the outputs
11 to 17 mV apart with the sign of the last decision when S5/S6 close (up
to 55 mV after a near-balance decision, whose latch resolves late). S5/S6
share that onto CH: the hold difference rises to about 4.4 mV 0.85 ns after
they close, the loop brings it back through zero at about 2.1 ns, it
undershoots to -0.19 mV at 2.6 ns and is still -0.10 to -0.23 mV after a 1
(+0.05 to +0.08 mV after a 0, +0.31 mV after a near-balance decision) when
S5/S6 open, 3.1 ns after closing: the stored value now errs against the
last decision, so the next one favours it, where the design as it stands
(window 2.08 ns, the loop not yet through zero) disfavours it by about 1
mV. With the deck's 0.5 ns step the same waveforms undershoot to -0.45 mV
and decay with about 1 ns (+1.0 mV of memory). A damped loop and a window
of 5.65 tau do not remove a memory whose start is the reset's residue: the
hold difference must start under about 1 mV, that is the outputs equalised
to about 2 mV when S5/S6 close, for the memory to fall under 0.1 mV; an
equaliser strong enough for that (8u halves, Design failures 71) loaded the
outputs before. The doubled switches load the outputs too (18 um more of
switch junction on each): tcq at the slow corner is 1.990 ns against the
2.0 ns limit, and the -3 mV decision after +3 mV did not resolve within
latch.

The time step. The mc and func_fast decks cap the step at 0.5 ns, and with
trtol 40 ngspice takes 0.4 to 0.5 ns steps through cancel, against a loop
that decays with 0.47 to 0.56 ns: the second-order Gear method then damps
the loop's modes too little (per step 0.45 of the error where the circuit
leaves 0.37, at one time constant a step). The 1.1 ns decay that attempts 1
and 2 read in the clocked cancel is probably mostly this: on this design
the clocked cancel decays with about 1 ns at the deck's step and with about
0.56 ns at a 50 ps cap, and the core alone, kicked in time with 5 ps steps,
with 0.47 ns as stb says (the earlier design's clocked cancel was not
traced at 50 ps). The memory and the recovery decisions at the slow corner
are therefore read with an error of the same order as the figures
themselves (+1.0 against +0.5 mV here); the design as it stands reads -1.0
mV either way, but its off_mv at the slow corner moves from 0.689 mV (0.5
ns) to -0.190 mV (50 ps). func_fast at the slow corner on the design as it
stands gave the same decisions with time points every 50 ps as with the
deck's step (errors 0, err2 0, err1 2; scratch copy). Time points every 50
ps over the decisions cost about four times the mc run (10 minutes against
2.5 at the slow corner); not changed in the benches.

The change was undone in its own commit; the branch cancel-window-attempt-3
keeps it (commit 2cac7c9), not merged. What is left for DR19 after three
attempts: the reset residue itself (the equaliser's strength at the slow
corner without loading the outputs, or the hold nodes' coupling to the
latch swing) before any window or loop change, and the benches' step
through cancel before a memory of 0.1 mV can be read at all.
