# Attempts: the S5/S6 charge on the hold capacitors

The kit draws every MOS instance's channel length (2 nm sigma) and width
(4 nm sigma) whatever its area, and ng fingers share one draw. The S5/S6
halves and their dummies leave their channel charge on the hold capacitors
after the cancel loop has opened, so no loop gain divides it (Bulcom design
review, DR16). The fix that the review asks for: the p halves' gate low
level from a line that tracks the hold common mode, the p dummies removed
or re-derived, and the matched devices drawn as several instances.

How the terms were traced. A scratch deck of bias, phases, input switches,
core and SR latch, with ideal-edge phase pulses through kit buffers, fast
mode, nominal devices, V_BP held where the g0 bench gives G0 of about
+7.5 uS (1.062 V at tt, 1.229 V at the fast corner). Each plant (l + 2 nm
or w + 4 nm by alter on one device) ran in a fresh ngspice process: 8
decisions to settle, then 11 search steps from 8 mV. The scatter of the
nominal reading is about 0.05 mV (0.16 mV at worst), so the n halves' and
every w plant's shifts (at most 0.16 mV) lie at that floor.

## Attempt 1: the p halves' gate low level from a line, and separate instances

The input pair's cascode was first referred to vicm (design review DR17),
which raised the track gain at the fast corner. With that alone the length
plants read, in mV input-referred:

| device, l + 2 nm | tt | fast corner |
|---|---|---|
| M17p, S5's p half | -0.547 | -1.250 |
| M18p, S6's p half | +0.654 | +1.266 |
| M19p, S5's p dummy | +0.857 | +1.594 |
| M20p, S6's p dummy | -0.797 | -1.594 |
| M31, latch pull-down | -0.156 | -0.188 |
| M32, latch pull-down | +0.218 | +0.203 |

In quadrature the four p devices make 1.45 mV at tt and 2.87 mV at the fast
corner (the review's estimate before the cascode change was 1.7 and 7.4 mV).

What was tried. A line vfp from the bias cell, a copy of the output common
mode less the source-gate drop of diode copies of a p instance, decoupled
by 4.6 pF (over 100 times the 29 fC that the p gates draw each decision);
a local inverter in the core drives the p halves between VDD and vfp; the p
dummies removed; the p halves as six 3u instances a side, the n halves as
three 2u instances. Kept on the branch s5s6-charge-attempt, not merged.

Figures. The p charge term fell to about 0.24 mV at tt and 0.19 mV at the
fast corner (12 separate instances; M17pa +2 nm l: -0.094 and -0.063 mV).
But at the slow corner vfp cannot reach VSS: its sink runs in triode and the
returned gate charge (about 3 uA at 100 MS/s) lifts it 10 to 30 mV, so the
p halves lose conduction there. With 12u halves stb read 50.9 deg at the
slow corner (57.7 before) and func_fast there made one wrong decision; with
18u halves, a six-unit sink and 4.6 pF, stb read 58.5 deg but func_fast at
the slow corner still decided the 2 mV input after -100 mV wrong (errors 1,
err2 1), also with a stronger driver. The separate instances alone, with
the gates as they were, left the same decision late (q 0.35 V at the end of
latch).

Why it fell short. The slow corner's 2 mV recovery decision has almost no
margin: every change to S5/S6 tried here flipped it, and the vcas change
needed 1 pF of decoupling on vcas to keep it. A p-half charge term that
the cancel loop cannot see stays in the design: about 1.45 mV at tt and
2.87 mV at the fast corner, one sigma, from this trace.

## Attempt 2: the p gates' low level clamped to VSS below its target

Why it should hold the slow corner. Attempt 1 lost the slow corner because
the line that stood in for VSS could not reach VSS there: its target, the
hold common mode less a p device's V_SG, lies below VSS at that corner, so
its sink ran in triode and the gates' returned charge lifted it 10 to
30 mV. But at the slow corner the p halves need no new low level: with
their gates at VSS their overdrive is already the small one that the line
aims at elsewhere. So the line is attempt 1's where its target lies above
VSS (tt, the fast corner) and is tied to VSS by a switch where it does not;
a sense copy of the line's diode decides, with no hysteresis. Everything
else at the slow corner stays as it is: the halves and the dummies keep
their sizes and fingers (separate instances alone had flipped the slow
corner's recovery decision, Design failures 85), the dummies stay and get
the same low level as the halves so that the nominal charge still cancels
at every corner, and the halves' driver is the size of the kit buffer's
output stage that drove them, two stages from the nand as before.

What was tried. In the bias cell: the line vfp as in attempt 1 (xf, a copy
of the core's M5 at its density; two 3u/0.13u p diodes at 10 uA into a
four-unit sink, so vfp = xf - V_SG; 4.6 pF), a sense copy MF2m at the
diodes' V_SG against a one-unit sink (5 uA), and a skewed inverter that
closes a 20u/0.13u clamp switch MSC from vfp to VSS when the sense carries
under 5 uA; vfp also to VSS in slow mode. Operating point (bias cell alone,
fast mode): vfp 0.227 V at tt and 0.525 V at the fast corner with the
clamp open (sense 5.6 and 6.2 uA), 0.2 mV at the slow corner with the
clamp closed (sense 2.8 uA, each diode 3.0 uA). In the core: M17p/M18p on
gfp = not fb and M19p/M20p on gfd = not fb_b, each from a local inverter
between VDD and vfp (2.24u/1.48u, two fingers). First with three diodes
and a three-unit xf sink (50 uA): power_fast then read 660 uW at tt against
650, so the chain went to 35 uA (two diodes, two units).

Figures, the design as committed (35 uA chain, SR latch inputs 2u) unless
said. The charge trace as attempt 1's (scratch deck of bias, phases, input
switches, core and SR latch, ideal phase pulses through kit buffers, fast
mode, nominal devices, V_BP held at 1.062 V at tt and 1.229 V at the fast
corner, 20 clocked decisions and an 11-step search from 8 mV, one plant a
run). A 2 nm plant moves the trip point by 0.14 to 0.22 mV, near the
reading's floor, so each device was also planted with l + 10 nm and the
shift from the nominal reading divided by 5 (the search's path quantises
the readings: three of the four +10 nm plants at tt read 0.836 mV in
magnitude); the same deck on today's design gives back attempt 1's
figures, so the columns compare:

| device, l + 2 nm (from l + 10 nm / 5), mV | today tt | attempt 2 tt | today fast | attempt 2 fast |
|---|---|---|---|---|
| M17p, S5's p half | -0.609 | -0.175 | -1.275 | -0.197 |
| M18p, S6's p half | +0.599 | +0.159 | +1.281 | +0.194 |
| M19p, S5's p dummy | +0.825 | +0.159 | +1.556 | +0.191 |
| M20p, S6's p dummy | -0.825 | -0.178 | -1.553 | -0.194 |
| four in quadrature | 1.446 | 0.336 | 2.846 | 0.388 |

Planted l + 2 nm directly (50 uA chain, SR latch inputs 1u): 0.34 mV at
tt and 0.42 mV at the fast corner in quadrature (M17p -0.188, M18p +0.138, M19p +0.138, M20p
-0.204 at tt; -0.219, +0.219, +0.203, -0.203 at the fast corner).

stb (`signoff sim signoff/bulcom.toml stb --corner X`): pm_fast_deg 80.97
at tt, 58.58 at the slow corner, 82.19 at the fast corner, against 87.93,
58.71 and 89.08 today; tau_fast_ns 0.573, 0.580 and 0.575 (0.584, 0.579,
0.584 today); pm_slow_deg unchanged (89.67, 88.16, 89.82).

func_fast at the slow corner with the clamped line alone (SR latch as
today): errors 1, err2 1, err1 2, the 2 mV decision after -100 mV at
q = 0.534 V at the end of latch against 0.556 V today (VDD/2 = 0.54 V).
The waveforms of that decision (scratch copies of the bench's deck, today
and attempt 2) differ by about 1 % (the outputs split by 12.0 against
12.1 mV when latch starts) and q crosses VDD/2 about 5 ps later: the
row's margin today is a few ps. With the SR latch's sense inputs and feet
at 2u (1u before) q reaches VDD/2 about 0.23 ns sooner there: func_fast at
the slow corner errors 0, err2 0, err1 0, delay 1.687 ns (1.810 today),
p_uw 468.7 (445.1 today). func_fast at tt: errors 0, err2 0, err1 0,
delay 1.339 ns (0.945 ns today), power_fast 642.3 uW against 650 (597.8
uW today). func_fast at the fast corner: errors 0, err2 0, err1 0, delay
1.480 ns, p_uw 830.0 (the power row is held at tt only). func_slow at the
slow corner: errors 0, err2 0, err1 0, p_uw 103.4. mc at tt with nominal
devices (--samples 0): raw_mv +0.062, off_mv -0.062, memory_mv -0.062,
q_flips 0.

The wider sense inputs cost delay at tt: tcq.py splits the 1.339 ns into
seq 0.287, regen 0.959 and SR 0.093 ns, against 0.287, 0.955 and -0.297
ns today. At tt's output common mode (0.77 V) both 2u inputs discharge
their sense nodes as soon as lat_sr rises, and q waits until the losing
output has fallen (the outputs split by about 0.7 V against 0.2 V today).
Feet of 1u with 2u inputs (scratch copy of the tt deck) gave 1.318 ns: the
foot is not the cause. The SR latch change is its own commit.

Why it held, and where it falls short. The p devices' length term fell
from 1.45 to 0.34 mV at tt and from 2.85 to 0.39 mV at the fast corner, one
sigma input-referred, with the halves and dummies as they were: the line
cuts their overdrive, and with it each device's share of the draw, where
their gates at VSS had given them 0.75 to 0.97 V of V_SG. The slow corner
kept today's p drive (the clamp closed, vfp 0.2 mV) and its loop margin
(58.6 deg), but not its recovery decision: that decision had a few ps of
margin, which the clamped line, like each earlier change to S5/S6, did not
keep; the SR latch's sense inputs were widened to give it about 0.23 ns,
at 0.39 ns of delay at tt. Not settled here: the mc bench ran with nominal
devices at tt only, so the cancelled offset's spread and the wider sense
inputs' own offset and memory over mismatch are not known; the term left
(0.34 and 0.39 mV) is the halves' and dummies' single draws, which
separate instances would cut by the square root of their number (not
tried again: separate instances loaded the outputs, Design failures 85,
and have not been tried against the SR latch's new margin); power_fast
has 7.7 uW of margin at tt; func_slow at tt and the fast corner, the
crossings and the clamp's boundary (where the target lies just below VSS
but the sense still carries 5 to 10 uA, so the line is attempt 1's sink
in triode) were not run. Branch s5s6-charge-attempt-2.

Merged and run in a clean-clone CI run (commit 0ecd162, stopped once the
function benches had ended): func_fast read errors 0, err2 0 and err1 0 at
tt, the slow and the fast corner (p_uw 642.3 at tt), and func_slow errors 0
at tt and at the slow corner, but at the fast corner func_slow made 6 wrong
decisions (err2 1, err1 1): every positive input, each with q still low at
the end of latch and high before the next decision. At the fast corner in
slow mode the outputs' common mode sits higher still, so both 2u sense
inputs discharge their nodes when lat_sr rises and the SR latch sets late
for one sign (the half-set case of Design failures 27, pending
sr_latch_flip). The row function_slow, met before, would fail, so the
attempt was taken out of the design again in its own commit (Design
failures 97). The clamped line without the wider sense inputs loses the
slow corner's 2 mV decision; with them it loses func_slow at the fast
corner: the SR latch needs a sense stage that is not near its threshold at
every output common mode (a cross-coupled sense stage, or inputs referred
below the common mode), tried neither here nor before.
