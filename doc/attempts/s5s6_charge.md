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
