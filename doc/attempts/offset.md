# Attempts: the residual offset at every corner

Rows: offset_tt, offset_slow, offset_fast (mc.off_mv, sigma of 20 mismatch
samples a corner, fast mode), the reduction goals offset_reduction_* that
divide the raw sigma by them, and the mc bench's own rows memory_*,
replica_amplitude_* and vbp_window_* on the same samples.

## Attempt 1: the replica's lock inside its range, then the whole circuit

What was tried. The three attempts at the replica's lock
(doc/attempts/vbp_range.md) put V_BP's lock inside its range at every corner
with nominal devices, which the offset rows need first. The mc bench then
ran as landed: 2.5 us of settling with the last 50 decisions clocked at zero
input, a 12-step binary search with cancellation held off, one decision to
settle the hold capacitors, a 12-step search with it on, and 12 decisions of
memory searches around the cancelled trip point. A sample gives no figure
when V_BP moves over 5 mV between its first and last decision, when a
search's decisions all have one sign, or when a forced decision of the
memory check comes out wrong.

Figures (clean-clone CI run of 783724a, schematic netlists):

| corner | samples with off_mv | sigma of the off_mv printed | raw sigma |
|---|---|---|---|
| tt | 9 of 20 | 2.81 mV (11 printed) | 6.2 mV |
| slow | 0 of 20 | 2.82 mV (12 printed) | 13.5 mV |
| fast | 13 of 20 | 8.95 mV (20 printed) | 15.5 mV |

Why it fell short. Two faults, found by these runs. V_BP moved 5.2 to 11.9 mV
over the 37 decisions of the searches in 9 samples at tt and 8 at the slow
corner: its lock depends on the decisions' overdrive, so the 50 zero-input
decisions before the searches do not leave it where the searches'
near-balance decisions hold it (doc/failures.md, 66). And where a figure was
formed, the cancelled offset was not correlated with the raw one (sample 12
at tt: raw -3.01 mV, cancelled +5.11 mV), so the residual is set by a term
that the cancel loop does not see; its source was not traced. At the slow
corner the trip point also moved by more than 4 mV within a run (forced
decisions at off_mv +- 4 mV came out wrong in 12 samples). At the fast corner
several replicas barely oscillate with V_BP at the top of its range
(pending: replica_mismatch).

## Attempt 2: the residual traced

What was run. Scratch decks built from the mc bench: its servo include,
its slicer harness and the leaf netlists of bias, insw, core, phases and
srlatch, with the replica and the bulk loop left out and V_BP held by an
ideal source at its lock (1.078 V at tt; 0.839 V at the slow corner, VDD
less the 241 mV of the CI run's bulk_fast there). Fast mode, nominal
devices, 0.3 us of settling with its last 20 decisions clocked, then the
bench's searches: 12 decisions with oc_en = 0 (raw_mv), one that lets CH
settle, 12 with oc_en = 1 (off_mv). One threshold shift a run, by alter on
the PSP instance's delvto as the known-offset bench does, of one sigma of
that device from the kit's coefficients (3.9 mV um for sg13_lv_nmos, 2.2 mV
um for sg13_lv_pmos, over the square root of the whole device's W L);
CH1 by one sigma of its area, 0.2 % (1 % um over 5 um), as an ideal
0.076 fF beside it. Each figure is the shift from the nominal run (raw
+0.016 mV, off -0.172 mV). The searches end on a grid of 16 to 31 uV, so a
shift under about 0.03 mV reads as 0.

### Contributions at tt (V_BP held at 1.078 V)

| device | size | sigma of Vt | raw shift | cancelled shift | pair (x 1.41) |
|---|---|---|---|---|---|
| M31 latch pull-down | 2u/0.13u | 7.65 mV | +0.87 mV | +0.69 mV | 0.97 mV |
| M17p S5 p half | 12u/0.13u | 1.76 mV | 0 | +0.34 mV | 0.49 mV |
| M5 cross-coupled load | 8u/0.3u | 1.42 mV | -1.00 mV | +0.25 mV | 0.35 mV |
| M1 input device | 4u/0.3u | 3.56 mV | +3.97 mV | -0.16 mV | 0.22 mV |
| M19p S5 p dummy | 6u/0.13u | 2.49 mV | 0 | -0.16 mV | 0.22 mV |
| M7 latch pull-up | 2u/0.13u | 4.31 mV | -0.03 mV | -0.16 mV | 0.22 mV |
| M15 feedback device | 6u/0.3u | 2.91 mV | +4.97 mV | -0.13 mV | 0.18 mV |
| CH1 area | 25 um2 | 0.2 % | 0 | +0.09 mV | 0.13 mV |
| Mbl1 bleed source | 8u/1u | 0.78 mV | -0.50 mV | +0.03 mV | 0.04 mV |
| M3 cascode | 4u/0.13u | 5.41 mV | +1.50 mV | 0 | 0 |
| M17 S5 n half | 6u/0.13u | 4.42 mV | 0 | 0 | 0 |
| M19 S5 n dummy | 3u/0.13u | 6.24 mV | 0 | 0 | 0 |
| M25, M26 equaliser | 1u/0.13u | 10.8, 6.1 mV | 0 | 0 | 0 |
| Msn, Msp track switches | 1.6u/0.5u, 4.8u/0.3u | 4.36, 1.83 mV | 0 | 0 | 0 (one device across the outputs) |
| M13, M14 tails | 12u/1u | 1.13 mV | 0 | 0 | 0 (common mode) |
| Mbs1 bleed switch | 4u/0.13u | 3.05 mV | -0.03 mV | 0 | 0 |
| insw S1 n, p; S3 n, p | 1u, 2u; 0.5u, 1u /0.13u | 10.8, 4.31; 15.3, 6.1 mV | 0 | 0 | 0 |

Against the plan's budget (Bulcom architecture, Budgets), one sigma, the
pairs added in quadrature:

| term | budget | traced |
|---|---|---|
| loop term (M1, M15, M5 in track, bleeds) | 0.5 mV | 0.45 mV |
| S5/S6 charge injection (p halves, p dummies, CH) | 0.4 mV | 0.55 mV |
| input switches | 0.3 mV | under 0.04 mV |
| latch after the track gain (M31/M32, M7/M8) | 0.3 mV | 1.0 mV |
| V_BP ripple | 0.1 mV | not planted (V_BP ideal) |
| all | 0.8 mV | 1.2 mV |

The latch pull-downs are the largest term: the cancel loop does not see
them (they conduct in latch only), so they are divided only by the gain
that the outputs have at the start of latch. At the end of track the
outputs carry 2.7 to 3.0 times the input (fitted over the searches' last
eight decisions); M31's 7.65 mV reads as 0.69 mV, a division by about 11,
so the outputs grow further early in latch before M31/M32 take over (not
traced in detail). The S5 p half matters and the n half does not: at tt
the hold node sits near 0.6 V, where the n half, whose gate swings to
1.2 V, is barely on and holds little channel charge.

The level of V_BP moves the residual little. With 10 mV planted on M1:
off_mv +0.05, -0.23, -0.67, -0.98 and -1.23 mV at V_BP = 0.95, 1.0, 1.078,
1.15 and 1.2 V (raw_mv 10.48 to 11.01 mV). Neither this nor any device
above gives the CI run's 2.81 mV at tt: its excess lies outside what these
decks hold, with V_BP moving during the searches and the replica's lock
per sample the candidates left (not traced here); the mobility, width and
length draws of the kit's mismatch were not planted.

A cheaper read. The differential output at the end of track, fitted
against the input over the eight decisions of a search that lie within
+-2.5 mV, gives the trip point of the track-phase terms within 0.03 to
0.08 mV of the search (nominal -0.169 against -0.172 mV; the S5 p half
+0.199 against +0.172; CH1 -0.066 against -0.078; M5 -0.004 against
+0.078), but it cannot see the latch's own offset (M31: -0.62 against
+0.17 mV from the search). Latch devices need the search.

### The slow corner (V_BP held at 0.839 V)

With 10 mV planted on M1 and the input held at zero, the cancelled trip
point moved every decision: h1 - h2 at the end of cancel read +16.7 and
-1.3 mV in turn, the decisions alternated 1, 0, 1, 0, and the outputs at the
end of track read +22 and -28 mV, about +-7.7 mV at the input with the
corner's track gain of 3.3 (the +-30 mV decisions read +-95 mV there). It
follows the last decision, not the input: with +-30 mV inputs h1 - h2 kept
the same alternation. vicm stayed within 14 uV of 0.7 V at the end of every
cancel, so its 10 kOhm is not the cause.

Cause (waveforms of decisions 4 and 5). In reset the equaliser (1u n, 1u p)
sits near threshold at the 0.58 V common mode: with G0 its conductance was
about 20 uS, and the outputs carried the hold nodes' error amplified,
g_m15 (h1 - h2 error) / (G_eq + G0), 33 to 35 mV with the sign of the last
decision, flat over the last 0.3 T of reset. S5/S6 closing shares that
onto CH at once (h1 - h2 stepped by 7 to 11 mV within 0.1 T), and the
cancel loop, settling with a time constant of about 0.65 ns in the 0.75 T
that S5/S6 conduct, ends on the other side of its target. The hold nodes'
own disturbance over latch (the outputs' full swing through S5's off
capacitance) came back within 1.3 mV by the end of reset.

### The change tried, and why it was not kept

The equaliser's halves from 1u to 8u each, drawn as two 4u devices of two
fingers with source and drain swapped, and the replica's off equaliser to
half of them. A single 8u device of four fingers had moved the nominal
cancelled offset from -0.17 to -0.52 mV at tt (an even finger count puts
more junction on the source side); the swapped pair read -0.17 mV again.

Figures with the 8u halves:

- Slow corner, the mc bench's searches and memory block (nmem = 3, forced
  decisions at off_mv +- 4 mV), V_BP held. Before: with nominal devices
  h1 - h2 alternated +-8.7 mV through the cancelled search and after it, a
  decision forced at off_mv + 4 mV came out 0, and off_mv read +1.33 mV
  (-1.33 mV with 10 mV on M1, whose raw_mv read 23.97 mV). After: h1 - h2
  moved by +-0.2 mV at most, every forced decision came out right, off_mv
  read -0.077 mV nominal and -0.016 mV with 10 mV on M1 (raw_mv 14.01 mV,
  still 40 % over the planted 10 mV there). Both memory searches still
  ended on one side in both runs: the trip point after the forced
  decisions lay about 0.1 mV above off_mv, beyond their +-0.125 mV reach.
- Slow corner, 10 mV on M1, fixed inputs: the reset residue fell from
  +-33 to +-35 mV to under 0.6 mV, h1 - h2 at the end of cancel held 7.3
  to 7.7 mV (8.0 and 7.2 right after the +-30 mV decisions, settling
  back), and at zero input every decision came out the same. With 4u
  halves the alternation was still +-3 mV on h1 - h2 (reset residue +-6
  to 8 mV); with 6u halves +-0.9 mV, dying away over some ten decisions;
  with the p half alone at 8u (n half 1u) +-0.8 mV.
- tt, V_BP held: nominal raw +0.016 and off -0.172 mV as before, and the
  S5 p half, CH1 and M5 terms as before; with the four-finger version M31
  and M1 as before, and the raw reading of 3.56 mV planted on M1 fell from
  3.97 to 3.59 mV (the stronger equaliser holds the outputs while oc_en =
  0). Fast corner (V_BP held at 1.285 V), nominal off -0.32 mV and M1's
  term -0.16 mV.
- stb: 88.0 deg at tt, 58.1 deg at the slow corner (fast mode, V_BP at
  VDD; 63.3 at VDD - 0.25 V), 89.1 deg at the fast corner; slow mode 88.0
  to 89.8 deg.
- func_fast at tt: 0 errors, err2 0, err1 0, tcq 1.266 ns (1.181 ns in the
  README's CI run), p_uw 489.7.
- func_fast at the slow corner: errors 2, err2 2 (the 2 mV decisions after
  100 mV of the other sign, decisions 7 and 9), tcq 1.903 ns, where the
  unchanged design, run just after with all else the same, gave errors 0,
  err2 0 (err1 2 in both) and tcq 1.803 ns. The wrong decisions are late
  ones: q was wrong at the end of latch and right before the next. The
  equaliser's overlap and junction load the outputs, and the slow
  corner's latch had about 0.1 ns to spare for a 2 mV decision. With 6u
  halves: errors 2, err2 2, tcq 1.879 ns.

So the function rows at the slow corner would be lost to mend the offset
rows there, and the change is not kept: the core and the replica stand
as before this attempt. A scratch fixed-input run of the slow corner's
recovery sequence with bench phase pulses (no sequencer delay) decided
every 2 and 1 mV decision right with the 8u halves; the whole circuit's
timing into latch (sequencer and phases) leaves less time, not traced
further. Tried and not kept either: M31/M32 at 8u/0.26u (four fingers)
with 4u equaliser halves halved M31's term at tt (+0.34 mV for its 2.70 mV sigma)
but moved the nominal cancelled offset to -0.42 mV and doubled the slow
corner's alternation (h1 - h2 +-5.8 mV against +-2.9): their gate charge
loads the outputs through cancel and track.

### Why it falls short

- At tt the traced residual is 1.2 mV, against the plan's 0.8 mV: the latch
  pull-downs alone give 0.97 mV for the pair, three times their budget,
  because the outputs carry only about 3 times the input at the end of
  track. A longer track window (S1/S2 close late in track, Design
  failures, 64), or latch devices that load the outputs less per unit of
  matching, would cut it; neither is done.
- The S5/S6 p halves and their dummies give 0.55 mV against 0.4.
- At the slow corner the cancelled trip point still alternates decision by
  decision on the design as it stands (Design failures, 71). A stronger
  reset that does not load the outputs (a longer reset, or the hold
  error not amplified onto the outputs in reset), a cancel loop that
  settles faster there, or more latch time at the slow corner would let
  the equaliser change stand; none is tried.
- The CI run's 2.81 mV at tt is not explained by these terms; the mc
  bench was not rerun.

## Attempt 3: V_BP held still through the searches

What was tried. The replica's on-levels from an unclocked half-scale copy
of their chain and pb's decoupling raised to 2 pF (doc/failures.md 74), so
that V_BP's lock no longer follows the clocking or the decisions'
overdrive; the mc bench then clocks 4 decisions before its searches instead
of 50, searches 10 steps a mode, and reaches +-0.25 mV in its memory
searches. Nothing in the core changed (attempt 2's equaliser change was not
kept).

Figures (clean-clone CI run of f45fa8f, schematic netlists, trtol 15 in the
mc deck; one sample at tt and one at the slow corner stopped with 'timestep
too small', doc/failures.md 75):

| corner | samples with off_mv | sigma of off_mv | raw sigma | V_BP over the decisions |
|---|---|---|---|---|
| tt | 19 of 20 | 2.28 mV (-2.31 to +5.68 mV) | 8.08 mV | 1.87 mV at most |
| slow | 0 of 20 (19 printed) | 1.44 mV printed | 13.36 mV | 4.44 mV at most |
| fast | 19 of 20 | 8.26 mV (-15.9 to +17.3 mV) | 13.91 mV | 1.84 mV at most |

Why it fell short. V_BP now holds still in every sample (under 2 mV at tt
and at the fast corner), so what remains is the circuit's own. At tt the
residual, 2.28 mV, is about twice what attempt 2 traced device by device
(1.2 mV with V_BP held at the nominal lock): each sample's replica locks
its own V_BP, so its core sits at its own G0, and the latch term, the
largest traced, is divided by a track gain that depends on that G0; this
was not traced further. At the slow corner every sample printed a cancelled
offset (sigma 1.44 mV, inside 2 mV), but every sample's memory searches
ended on one side, so no figure stands: the cancelled trip point alternates
with the last decision there (doc/failures.md 71), which attempt 2's
equaliser cured at the cost of the slow corner's recovery decisions. At the
fast corner several replicas barely oscillate with V_BP at its top
(amp_ratio down to 0.001): the replica's mismatch against the core (pending:
replica_mismatch) leaves those cores far from G0 = 0, and the residual
follows.

The next CI run (f9470a0), with the latch's foot resistor at 10 kOhm for
the slow corner's recovery decisions (doc/failures.md 77), trtol 40 in the
mc deck and rshunt in the configuration, read 2.58 mV at tt over 18 samples
(two stopped, doc/failures.md 75), 9.02 mV at the fast corner over 20, and
at the slow corner again no figure (19 of 20 samples with a memory search on
one side; 1.60 mV printed).

## Attempt 4: the third review's repairs

What was tried. The repairs of the third design review (DR16 to DR20) on
the schematic: the input pair's cascode referred to vicm, so that M1 keeps
its V_DS 64 to 124 mV over V_DSsat at the three corners in fast mode (DR17);
the replica's Msn, Msp and Msn on-level diodes as arrays of separate
fingers, pb from eight units, and each mode's lock centred through vwr
(DR18, vbp_range attempt 4); the bias cell's always-on NMOS at V_DS = 0
replaced by a resistor. The S5/S6 charge (DR16) and the cancel window at
the slow corner (DR19) were tried and not kept (doc/attempts/s5s6_charge.md,
doc/attempts/cancel_window.md), so the core's S5/S6, its dummies and the
sequencer's timing are as in attempt 3.

Traced terms, one sigma input-referred, fast mode (scratch traces with l
planted by alter, nominal devices, V_BP held near the lock; the S5/S6
charge's attempt 1 has the table), beside the plan's budget (Bulcom
architecture, Budgets):

| term | tt | fast corner | budget |
|---|---|---|---|
| S5/S6 p halves and p dummies, length draw | 1.45 mV | 2.87 mV | 0.4 mV (S5/S6 charge) |
| latch pull-downs M31/M32, length draw | 0.27 mV | 0.28 mV | 0.3 mV (latch after the track gain) |

Figures (the closing clean-clone CI run, of 448e226, schematic netlists,
20 mismatch samples a corner; the mc decks' step cap 1 ns at tt and 0.5 ns
at the slow and fast corners, benches/windows.inc):

| corner | samples with off_mv | sigma of off_mv | raw sigma | lock sigma (VDD - V_BP) |
|---|---|---|---|---|
| tt | 20 of 20 | 1.51 mV (-2.81 to +3.69 mV) | 6.29 mV | 36.5 mV (17 to 153 mV) |
| slow | 0 of 20 (16 printed) | 0.71 mV printed | 12.83 mV printed | 40.1 mV (123 to 249 mV) |
| fast | 20 of 20 | 2.61 mV (-4.45 to +6.20 mV) | 6.01 mV | 30.1 mV (4.7 to 108 mV) |

The sigmas here are the sample standard deviations of the figures that each
run printed; signoff's own figure for each row is in the README's table
(offset_tt 1.511 mV, offset_fast 2.613 mV). The memory rows: at tt every
sample read -0.0625 to 0.000 mV (memory_tt met), at the fast corner -0.063
to +0.0002 mV (memory_fast met); at the slow corner 16 samples' memory
searches ended on one side or a forced decision came out wrong, samples 3,
6 and 11 stopped on time steps and sample 18's V_BP moved 39 mV over the
decisions, so every slow-corner mc row gives no figure. The replica's
amplitude: 3 samples outside 0.8 to 1.2 of A_ref at tt, 1 at the fast
corner (0.784). The run of da1b3c9 (0.5 ns cap at tt as well) read the
same figures at the slow and fast corners; at tt its sample 8 stopped and
the 19 others gave 1.53 mV (raw 5.73 mV).

Why it falls short, and what is met. At tt the row offset_tt is met, 1.51
mV against 2 mV, with its reduction 6.29 / 1.51 = 4.2 (goal met) and
memory_tt: the saturated input pair and the replica's arrays were enough
there, with the S5/S6 p devices' term (1.45 mV traced) the largest left.
At the fast corner the residual, 2.61 mV, is what that term (2.85 mV
traced) predicts, and it is divided by no loop gain: it needs the S5/S6
repair, whose two attempts each lost a recovery decision (the slow corner's
2 mV one, or with the SR latch widened, func_slow at the fast corner). At
the slow corner the cancelled trip point still follows the last decision
(the cancel window, DR19, three attempts), three samples stopped on time
steps, and the deck's 0.5 ns steps through cancel misread that loop (the
cancel window's attempt 3). So offset_fast, offset_slow and the slow
corner's rows stay on signoff/pending with these figures.
