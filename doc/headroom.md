# Headroom and trim authority

This is the part of the Bulcom plan that changed after the first whole-circuit
run. It replaces the core's output stage, the track switches' on-levels, the
replica's feedback and the bulk loop's detector input of the first cut. The
phases, the sequencer and the benches' structure are as before. The plan was
reviewed as written in its first form (bleeds, on-levels, Msn, before the
replica and detector changes); the review's cases are H1 to H4 in the review
table (doc/design_review.rst).

## What the first cut could not do

V_BP moves the threshold of the track switch Msp by only 30 to 45 mV over its
0.25 V range, so the switches' conductance g_sw must already follow the
latch's g_m5 over process, supply, temperature and mode, and Msp must
conduct at every corner for V_BP to trim anything. In the first cut M5/M6
carried the whole 30 uA of each output (fast mode), so the output common
mode VDD - V_SG5 was 0.43 V at the slow corner (ss, 1.08 V, -40 C). Msp's
gate can go no lower than VSS, so it had 0.43 V of gate drive against a
threshold near 0.55 V with its well at V_BP. Its on-level vsp sat at VSS and
V_BP's whole range moved the track conductance by 0.6 uS. The main core's
track conductance G0 = 2 g_sw + g_out - g_m5 stayed at -55 uS there whatever
V_BP did, and at the fast corner it stayed positive.

## The change

1. Bleed sources. A PMOS current source (four pb units, 20 uA in fast mode,
   2.5 uA in slow mode) on each output carries most of the output's DC
   current past M5/M6. M5/M6 carry about 7 uA and are wider (8u/0.3u), near
   weak inversion. The output common mode rises from 0.43 to 0.58 V at the
   slow corner, from 0.60 to 0.77 V at tt and from 0.78 to 0.97 V at the
   fast corner (fast mode). Each bleed has a switch at its supply side that
   is off in latch, so the falling output gets the tails' whole current
   (with the bleeds on in latch, clock-to-q was 3 ns). The pb diode in the
   bias cell carries the same switch, always on, so the bleeds copy pb.
2. The output common-mode replica in the bias cell (xo) follows M5's new
   density.
3. Msp's on-level replica diode runs deep in weak inversion (240u/0.3u at
   5 units, 25 uA in fast mode), so vsp stays above VSS at the slow corner.
   Its n-well sits at vwr = VDD - 0.125 V, the middle of V_BP's range, from a
   25 kOhm poly resistor carrying a mode-independent 5 uA. Its body bias then
   equals Msp's at mid-range V_BP, and V_BP trims Msp above or below that
   copy.
4. Msn (NMOS, two 0.8u/0.5u fingers) carries most of g_sw. It takes its
   gate from xo plus the V_GS of its own replica diode, and its g_ds follows
   g_m5 within about 15 % over the three corners. Msp (six 0.8u/0.3u
   fingers, well on V_BP) trims the rest.
5. The replica is the core's output node at half size with the input pair's
   gates at vicm and the feedback pair's gates on an RC lowpass from each
   output to its own gate, so every device sits where the core's does in
   track (the first cut put the input pair's gates at the outputs' common
   mode, which at the fast corner left the input pair without drain
   voltage). The RC gives negative feedback at DC, so the replica's own
   offset cannot latch it. R_f is 300 kOhm in fast mode and 2.4 MOhm in slow
   mode (an rhigh segment shorted in fast mode), so the onset term
   (C + C_h)/(R_f C_h) falls with the mode as g_m5 does.
6. Every matched device of the replica has the core's finger width. With
   0.8u fingers against 1.6u the narrow-width shift of Vt moved the core's
   G0 at the replica's onset from +17.5 uS at the slow corner to -1.5 uS at
   the fast corner; with equal fingers it lies between +4.4 and +15 uS.
   The replica's Msp is two fingers against the core's six (k = 0.5).
7. The bulk loop's detector takes the replica's outputs through NMOS
   followers, a V_GS down: its PMOS followers had no headroom left at 0.77
   to 1.08 V. The reference pair is 1.02 of the sensing pair, so the replica
   locks just past its onset, and V_BP's floor is VDD - 0.25 V.

## What the op and .ac scan gives

From the g0 bench's method (op and .ac of bias and core in track, 10 uA into
ibias, V_BP from a source) and a scan of the replica's onset at fixed V_BP;
scratch runs on the schematic netlists, nominal devices. G0 is in uS at
V_BP = VDD - 0.25 V, VDD - 0.125 V and VDD.

| corner | mode | output CM | vsp | G0 at the low, middle and top V_BP | replica onset, VDD - V_BP | core's G0 at the onset |
|---|---|---|---|---|---|---|
| tt | fast | 0.77 V | 0.34 V | +42.5, +11.3, -12.2 | 141 mV | +15.2 |
| tt | slow | 0.87 V | 0.52 V | +14.4, +3.2, -3.3 | 138 mV | +4.4 |
| slow | fast | 0.58 V | 0.08 V | +21.3, -9.5, -31.2 | beyond 250 mV | - |
| slow | slow | 0.67 V | 0.22 V | +18.6, +5.7, -1.3 | 83 mV | +3.3 |
| fast | fast | 0.97 V | 0.63 V | +65.4, +32.1, +6.9 | 39 mV | +14.8 |
| fast | slow | 1.08 V | 0.84 V | +22.6, +10.1, +2.7 | 133 mV | +10.9 |

The loop locks a little past the onset, where the replica's amplitude
reaches A_ref. At the slow corner in fast mode the onset lies beyond the
range in this scan, while the closed loop locked at VDD - 0.19 V in a run of
bias, replica and bulk loop alone. The spread of the lock over corners
(about 0.2 V of V_BP's 0.25 V) comes from Msp's and g_out's spread against
g_m5 (slow to fast corner: 2 g_sp +27 uS, g_out +18 uS); it is the open
part of this change.

## The on-level lines, second pass

What the first pass left: the vsp line at 5 units moved vsp 1.5 to 1.9 mV
once clocked; vsp 0.075 V at the slow corner in fast mode; Msn's on-level
23 to 52 mV below VDD, its PMOS source M10 in triode. The changes:

1. The vsp line at 14 units (70 uA in fast mode), its replica diode M12 at
   672u so that its density stays, and M8 (xo) at 40u so that xo keeps its
   density with the line's current through it. M12 still draws from xo: on
   a stack of its own the slow corner's lock moved out of the range, because
   the sink M13 runs in triode there (vsp 0.075 V, about 50 of 70 uA), and
   through xo that shortfall keeps Msn strong at the slow corner
   (Design failures, 61).
2. The vsn line at 6 units, M11 1.5 times as wide (the same density), and
   xo's sink at 2 units so that M8 keeps its current. M10 is still in triode
   (about 14 uA at tt). Two things move vsn once clocked: Msn's gates draw
   about 0.3 uA from it, and the vsp line's injection lowers M8's current
   and lifts xo; at 4 units the first gave 1.06 mV at tt, at 8 units the
   second 0.94 mV at the slow corner (Design failures, 63).
3. Slow mode: vsn is VSS, so Msn is off in the core and in the replica, and
   Msp alone sets g_sw; its line takes one more unit there. At 1/8 bias
   V_SG5 is 0.25 to 0.41 V over the corners, and an on-level 0.1 V below VDD
   would leave Msn (source at the output common mode, body at VSS) under
   1.5 uS per 0.8u finger.

Figures: the g0 bench (signoff sim, schematic netlists) for the common mode,
the on-levels and G0 at V_BP = VDD - 0.25 V, VDD - 0.125 V and VDD; the
replica's onset from a scratch op and .ac scan of bias, core and replica
(25 mV steps of V_BP; the onset is where the real part of the replica's
differential output admittance at its resonance, where the imaginary part
crosses zero, changes sign); the core's G0 there is read at 1 kHz as in
the g0 bench. Before / after this pass:

| corner | mode | CM | vsp | VDD - vsn | G0 low, middle, top V_BP (uS) | replica onset, VDD - V_BP | core's G0 at the onset |
|---|---|---|---|---|---|---|---|
| tt | fast | 0.77 V | 0.339 / 0.342 V | 52 / 51 mV | +42.3, +11.1, -12.4 / +37.9, +7.9, -14.5 | 147 / 158 mV | +15.9 / +15.0 |
| tt | slow | 0.87 V | 0.523 / 0.512 V | 26 mV / VSS | +14.2, +3.1, -3.4 / +17.0, +3.1, -5.3 | 149 / 170 mV | +4.8 / +7.4 |
| slow | fast | 0.58 V | 0.075 / 0.076 V | 42 / 42 mV | +20.9, -9.9, -31.5 / +19.4, -10.8, -32.0 | 260 / 264 mV | +23.7 / +23.4 |
| slow | slow | 0.67 V | 0.215 / 0.204 V | 23 mV / VSS | +18.5, +5.6, -1.4 / +25.5, +8.4, -1.4 | 91 / 89 mV | +3.2 / +5.0 |
| fast | fast | 0.97 V | 0.629 / 0.636 V | 52 / 48 mV | +65.0, +31.8, +6.5 / +56.3, +25.0, +1.6 | 36 / 59 mV | +13.0 / +11.8 |
| fast | slow | 1.07 V | 0.843 / 0.835 V | 23 mV / VSS | +22.3, +9.9, +2.4 / +22.7, +8.5, -0.2 | 125 / 169 mV | +9.9 / +12.7 |

Where the closed loop locked (func benches, signoff sim at tt and the slow
corner, a scratch copy of func_fast's deck at the fast corner; first
decision): fast mode VDD - 0.127 V at tt, VDD - 0.223 V at the slow corner
and VDD - 0.053 V at the fast corner (VDD - 0.125, 0.210 and 0.038 V in the
CI run), where the core's G0 at 1 kHz is about +8.3, +12.1 and +10.7 uS;
slow mode VDD - 0.049 V at the slow corner (VDD - 0.048 V), where it is
about +1.8 uS (about +0.9 before) and the track ratio reads 1.96. The loop
locks 20 to 40 mV past the onset, towards VDD. A detector with a larger
A_ref locks further towards VDD, and the core's G0 at the lock falls with
it: the margin left is about the core's G0 at the onset in the table, 12 to
23 uS in fast mode and 5 to 13 uS in slow mode, less the extra conductance
the larger amplitude takes.

The corner spread in fast mode is the first pass's: Msn's conductance is
flat over the corners (20 to 22 uS at mid-range V_BP in fast mode, op),
while Msp's is 26 / 34 / 39 uS at the slow, typical and fast corners and
g_out 18 / 25 / 36 uS, against g_m5 of 125 to 129 uS. Most of Msp's spread
is its line's current (M13 in triode at the slow corner, channel-length
modulation at the fast one).

## What is still open

- vsp at the slow corner in fast mode is 0.075 V, short of the 0.1 V margin,
  and vsn lies 42 to 51 mV below VDD in fast mode, short of 100 mV: at the
  slow corner the two on-levels together need more than the 1.08 V supply
  (Design failures, 62).
- The fast-mode onset spreads from VDD - 0.264 V (slow corner) to
  VDD - 0.059 V (fast corner); with the loop locking 20 to 40 mV past it,
  the slow corner sits at VDD - 0.223 V and a deeper lock at the fast corner
  reaches VDD.
- In slow mode at the slow corner the core's G0 at the lock is about
  +1.8 uS: k = 0.5 on Msp alone leaves little for a larger A_ref there.
- Power: the lines add about 60 uA in fast mode; power_fast reads 640 uW at
  the fast corner (a scratch copy of func_fast's deck) against 650.
- Mismatch between replica and core (review case H2) is only run through
  the mc bench's samples.
