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
