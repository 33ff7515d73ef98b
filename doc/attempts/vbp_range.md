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

## Attempt 3: a lock amplitude that holds over corners and mismatch

What was tried. The detector's reference ratio raised from 1.02 to 9/8, so
that the lock signal n U_T ln(9/8), about 4 mV, stands well above the
detector's and the pump's offsets, with those offsets cut: pump pair 128 um^2
each in weak inversion, sensing and reference pairs 32 and 36 um^2, tails
64 um^2, mirror 128 um^2; the pump's cascodes biased from a long diode on the
pair's own source node (with their gates on ts/tr the input devices kept
0.09 V and the pump's gain was near 60, so its offset moved with vint); the
steering pair matched and undegenerated, so vint stays within about 0.12 V
of o1; followers at 2 uA in both modes (gain 0.80 to 0.84); the lowpassed
copies lpp/lpn filtered across (CL1/CL2) with their common mode fast; ts, tr
and the cascodes' gate pulled to VDD in the preset; the pump's tail 2 / 0.75
uA (fast / slow) for the loop's margin. The replica's R_f raised to 600 kOhm
in fast mode (2.7 MOhm slow), k kept at 0.5. Ratios of 1.5 and 1.25 and
k = 2 were tried first and dropped (doc/failures.md, 49). Design failures 48
to 56 record the steps.

Figures. Scratch runs of bias, replica and bulk loop alone (nominal devices;
drop VDD - V_BP; amplitude and its ratio to the tt amplitude scaled with
absolute temperature):

| mode | corner | drop | amplitude | ratio |
|---|---|---|---|---|
| fast | tt | 117 mV | 60.1 mV | 1 |
| fast | slow | 225 mV | 48.7 mV | 1.04 |
| fast | fast | 13 mV | 64.2 mV | 0.90 |
| slow | tt | 86 mV | 54.6 mV | 1 |
| slow | slow | 39 mV | 41.8 mV | 0.99 |
| slow | fast | 64 mV | 64.4 mV | 0.99 |

The core's G0 at these locks (g0 bench, interpolated between its three
V_BP): about +9 uS fast and +1 uS slow at tt, +14 and +1 uS at the slow
corner, positive over the whole range at the fast corner: above zero at
every nominal lock, but by little in slow mode.

Mismatch, 10 samples at tt (scratch configuration, seeds 1 to 10, the same
samples in both modes), amplitude against the nominal tt amplitude:
fast mode, the lock inside VDD - 0.225 to VDD - 0.025 V in 7 samples, their
amplitudes 0.81 to 1.23; two more sit within 25 mV of VDD (0.73 and 0.93),
and one (sample 6) does not oscillate with V_BP at VDD. Slow mode: 5 inside
the range (0.79 to 1.24), one at VDD - 0.240 V (1.03), one at VDD with 0.88,
and three (samples 1, 6, 10) do not oscillate with V_BP at VDD. Against 1.02:
7 of 20 samples at tt without oscillation and 0.01 to 2.2 in the CI run.

Bulk benches (signoff sim, nominal devices): bulk_fast at tt: settle_us
1.81, drop_mv 130.4, pm_deg 58.7 (overshoot 9.9 %, loop time constant
0.125 us), vbp_pp_mv 2.4, amplitude 67.1 mV, the start from a latched
replica 0.06 mV apart, no wrong decision. bulk_slow at tt: no figures: V_BP
of the first slicer wandered by 10.7 mV peak to peak over the clocked
decisions and crossed its 5 mV band 0.26 us before them; its margin
estimate 55 deg (overshoot 13 %, loop time constant 0.52 us), amplitude
61.5 mV, the latched start 1.4 mV apart. The benches' A_ref is now this
tt reading, 67 and 61.5 mV (the clocked slicer reads 12 % more than the
scratch runs).
At the slow corner (A_ref scaled to 52.0 and 47.8 mV): bulk_fast gives no
figures because V_BP's step response is slow, loop time constant 0.565 us
against a 1.5 us window that needs four (the lock at VDD - 0.231 V, near the
floor, where the steering pair's gain is low); otherwise amplitude 59.7 mV
(1.15), settle 2.12 us, margin estimate 64.5 deg, ripple 3.7 mV, the latched
start 0.02 mV apart, no wrong decision. bulk_slow gives no figures: V_BP
still moving before the decisions (settle 8.66 us in a 9 us window) and by
9.8 mV over them, the latched start 9.4 mV apart; amplitude 50.5 mV (1.06),
lock VDD - 0.039 V, margin estimate 68.8 deg, loop time constant 0.84 us.
A scratch DC run of the pump alone with the kit's mismatch (8 seeds, tt)
reads its input offset at -1.0 to +0.72 mV, sigma about 0.6 mV.

Why it falls short, where it does:
- The amplitude on mismatch samples spreads from 0.79 to 1.24: the pump's
  input read -1.4 to +1.3 mV at the lock on three samples of ten (its input
  offset, in the same sense in both modes), against a sigma near 0.5 mV
  estimated from the kit's Pelgrom coefficients; the amplitude moves by
  about 16 % a millivolt. The pump's mismatch is not yet traced.
- Four samples of twenty do not oscillate, or not enough, with V_BP at VDD,
  and three more lock within 25 mV of an end: the replica's own mismatch
  against the core (pending: replica_mismatch), not the detector.
- In slow mode V_BP wanders by about 10 mV when the slicer is clocked (the
  scratch runs, unclocked, hold it within 2 mV).
- The nominal lock at the fast corner in fast mode sits 13 mV below VDD and
  at the slow corner 225 mV: the spread is the on-levels' (the on-level
  lines' second pass, doc/headroom.md, was made beside this attempt).

- At the slow corner the loop is slow where the lock sits near an end of the
  range: fast mode near the floor (0.565 us), slow mode still settling at
  the end of the 9 us window.

Not run: bulk_fast and bulk_slow at the fast corner, bulk_offset_fast and
bulk_offset_slow, mismatch at the slow and fast corners, the mc bench.

### Attempt 3 in the whole circuit (CI run)

With the on-level lines' second pass merged (doc/headroom.md) and the bench
windows set for the new loop, the clean-clone CI run that the README names
read, with nominal devices: V_BP locked inside its range in both modes at
every corner (bulk_fast, bulk_slow); the amplitude within 20 % of A_ref wherever the bulk benches gave
figures; the core decides every function and 2 mV recovery decision right
at every corner in both modes (func_fast, func_slow).

On the 20 mismatch samples a corner (mc, fast mode): the amplitude held
0.47 to 1.22 of A_ref at tt (1.02 reference: 0.01 to 2.2), 0.82 to 2.32 at
the slow corner and 0.011 to 1.06 at the fast corner, where several
samples barely oscillate with V_BP at its top. The offset rows are still not
formed: at tt 9 samples and at the slow corner 8 lose their figures
because V_BP moved over 5 mV during the searches (its lock depends on the
decisions' overdrive, and the fast-mode loop's time constant is about 1.2 us
at the slow corner against 0.5 us of clocked decisions before the searches);
at the slow corner the trip point moved by over 4 mV during every run. The
cancelled figures that were printed spread with a sigma of 2.8 mV (tt and
slow corner) and 9.0 mV (fast corner), against raw sigmas of 6.2, 13.5 and
15.5 mV: the cancellation removes little, and its residual's source is not
traced.

This is the third recorded attempt. The rows vbp_range_*, settle_*,
loop_stability_* are met at every corner (V_BP 132, 241 and 35 mV below VDD
in fast mode at tt, slow and fast, 113, 41 and 108 mV in slow mode); the offset rows, the reduction
goals and the mismatch rows (replica_amplitude_*, vbp_window_*, memory_*)
stay on signoff/pending as unmet with these figures.

## Attempt 4: the lock's spread over mismatch (design review DR18)

What was tried. The replica's Msn as a 3 x 3 array of the core's 0.8u/0.5u
finger and its Msp as 2 in series by 4 in parallel of the 0.8u/0.3u
finger: each keeps its W/L, at nine and four times the area, and each
instance gets its own draw of Vt, length and width. The Msn on-level
diodes as arrays of separate 1.4u/0.5u fingers in both chains (2 x 6 in
onlevels, 2 x 12 in the bias cell), Msp's on-level diode as four separate
instances. A scratch lock deck (bias, onlevels, replica and bulk loop only,
through signoff sim with its models) then planted 1 mV on one device's gate
at a time: the lock moved 21.4 mV per mV for the single pb unit (bias M3),
11.3 mV for the pb diode (M4), 14 mV for each replica tail, 7.7 mV for the
replica's old single Msn finger (0.65 mV per finger of the array). pb now
comes from eight separate units into eight diodes (35 uA more in fast mode,
4.4 uA more in slow mode). vwr, the well of Msp's on-level diode, sits
85 mV below VDD in fast mode and 160 mV in slow mode (a 16 kOhm segment
shorted in fast mode), which centres each mode's lock and moves the core
with the replica, so the core's G0 at the lock stays near 10 uS (fast) and
2 uS (slow) at tt.

Figures (scratch lock deck, schematic netlists; VDD - V_BP):

| design | fast mode tt / slow / fast | slow mode tt / slow / fast |
|---|---|---|
| before | 128.7 / 238.6 / 31.1 mV | 108.8 / 40.4 / 108.1 mV |
| after | 101.0 / 196.9 / 58.3 mV | 165.8 / 85.0 / 171.4 mV |

The lock's sigma in fast mode: about 55 mV at tt before (4 samples), 61 mV
with the arrays of Msn and Msp alone (12 samples), 43.4 mV at tt (20
samples, 9 to 188 mV) and 29.0 mV at the fast corner (12 samples) after
every change. The bulk benches on the merged design read 101, 200 and 59
mV in fast mode and 166, 84 and 171 mV in slow mode at tt, slow and fast.

Why it falls short. The corners' spread plus three sigma must stay 25 mV
inside the range: in fast mode that asks a sigma of about 10 mV, against
43 mV. What remains is the replica's tails and pb unit (the lock reads
M5's current, the tails' current less the bleed's): 1 mV on a tail moves
the lock 14 mV (about 22 mV sigma each), and pb about 21 mV. Tails at four
times the area did not copy the vbn unit's current (2 x 6 arrays of units
moved the lock 80 mV up and pinned slow mode at VDD; 12u/2u devices took it
past the floor), so the next step is a longer vbn unit for the whole line.
At the slow corner in fast mode both on-level lines sit at their rails (vsp
0.075 V with its sink in triode, vsn 41 mV under VDD): an ideal sink moved
that lock from 211 to 96 mV, so the output common mode must be re-derived
or the sink hold its current at 50 mV. The detector and the pump add about
10 mV sigma.
