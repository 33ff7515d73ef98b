# Attempts: the replica's lock inside V_BP's range at every corner

Rows: vbp_range_fast, vbp_range_slow, settle_fast, settle_slow at the slow
and fast corners, and the offset, function and recovery rows that they void
there.

## Attempt 1: bleed sources and a weak-inversion Msp on-level

What was tried. The change written in doc/headroom.md. PMOS bleed sources of
20 uA on each output, M5/M6 at 8u/0.3u carrying about 7 uA, the xo replica
at M5's new density, Msp's on-level diode at 240u/0.3u and 5 units with its
n-well at vwr = VDD - 0.125 V from a 25 kOhm poly resistor, Msn 1.6u/0.5u,
and the replica's bleeds and M5/M6 to match at half size. Then the replica's
Msn was cut from 0.8u to 0.5u and 0.4u (and its Msp set to exactly half the
core's) to move its lock towards mid-range, and the bulk loop's detector was
AC-coupled to the replica's outputs. The sizes tried are the ones
listed here.

Figures (scratch runs on schematic netlists, nominal devices):

- op and .ac of bias and core in track: G0 now changes sign inside V_BP's
  range at every corner in both modes (+27.5, +2.0, -17.4 uS at tt in fast
  mode at the low, middle and top V_BP; +19.3, -7.0, -26.0 at the slow
  corner; +37.9, +11.7, -8.1 at the fast corner; slow mode +10.1, +1.0,
  -4.3 at tt). vsp is 0.07 V at the slow corner in fast mode.
- A transient of bias, replica and bulk loop alone (4 us fast, 12 us slow):
  with the detector as landed, V_BP went to VDD at every corner and mode.
  The replica oscillated at 33 mV (tt, fast mode) against A_ref 95 mV, and
  not at all in slow mode.
- With the replica's Msn at 0.4u the amplitude at tt in fast mode reached
  74 mV with V_BP still at VDD.
- With the detector AC-coupled, V_BP moved off the rail (drop 65.6 mV at tt
  in fast mode), but in slow mode and at the fast corner it ran to its
  floor with the replica static.

Why it fell short. Two faults, found by these runs:

- The higher output common mode (0.77 V at tt, 0.97 V at the fast corner,
  1.08 V in slow mode there) leaves no headroom for the detector's PMOS
  source followers. Their common source sits a V_SG above the replica's
  outputs and reaches VDD, so the detector reads "amplitude low" whatever
  the replica does, and the pump parks V_BP at VDD. The detector has to
  move with the output stage: AC coupling, or an NMOS follower pair with
  a PMOS-input pump.
- Making the replica more negative by a narrower Msn (k on Msn instead of
  on Msp) let it latch statically in slow mode (G0_r + g_m1 below zero, the
  RC's DC feedback no longer holds it). k has to stay on a device whose
  share of G0_r cannot remove the replica's DC stability.

Not run: any whole-circuit bench, the bulk benches, mismatch, the
crossings. The landed design is unchanged by this attempt.

## Attempt 2: the landed headroom design

What was tried. Attempt 1's output stage and on-levels, with the replica
rebuilt around the core's track state (input pair at vicm, feedback pair on
an RC from its own outputs, R_f scaled with the mode), every matched device
at the core's finger width, k = 0.5 on Msp, NMOS followers before the bulk
loop's detector, a reference pair at 1.02 of the sensing pair, a pump three
times stronger, V_BP's floor at VDD - 0.25 V, and the benches clocking
before their measured decisions (doc/headroom.md; doc/failures.md, 38 to
47).

Figures (CI run named in the README, nominal devices unless said):
V_BP locks inside its range in both modes at tt and at both sign-off
extremes: VDD - 0.125 V (tt), VDD - 0.21 V (slow corner) and VDD - 0.04 V
(fast corner) in fast mode, VDD - 0.105 V, VDD - 0.048 V and VDD - 0.105 V in
slow mode (func benches' first decision). func_slow decides every decision
right at every corner; func_fast at tt and the fast corner, not at the slow
corner (3 wrong). On the mismatch samples the replica does not oscillate in
7 of 20 samples at tt and fewer than half of the samples at the fast corner
give an offset figure.

Why it falls short, where it does: the lock's spread over corners (about
0.2 V of the 0.25 V range) comes from Msp's and g_out's spread against g_m5;
at the slow corner in fast mode the core then sits at a negative G0 at the
lock and regenerates in track. On mismatch samples the reference pair,
only 1.02 of the sensing pair so that the lock lies just past the replica's
onset, is within the detector's own mismatch, so a sample's A_ref ranges
from zero to twice its design value. The next attempt: a reference ratio
near 1.25 (an A_ref well above the detector's mismatch) with k raised so
that the core's G0 stays positive at the deeper lock, and a tighter
tracking of g_sp against g_m5 (the vsn branch's headroom first).
