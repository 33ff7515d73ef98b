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
