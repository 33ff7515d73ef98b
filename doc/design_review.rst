Design review cases
===================

Cases found by a second reading of the Bulcom plan and specification, each
kept here once it was found to hold for the plan. Each names what in the
design answers it and the run that shows it. The first reading (DR1 to DR10)
and the test or run answering each finding are in the review table
(doc/review.md).

1. The replica's own offset can stop the V_BP loop
---------------------------------------------------

The replica has no offset cancellation, so its raw offset (sigma 6 to
10 mV) gives a static differential output of at least that size. In slow
mode the amplitude reference is only about 20 mV, so a few samples in a
hundred read as "amplitude above reference" to a DC-coupled detector with
no oscillation at all; the pump then lowers V_BP, which damps the replica
further, and nothing restarts it. The plan had no clamp at VDD - 0.25 V,
and the bulk benches used nominal devices only.

Answer, in the bulk loop: the detector compares a soft minimum of the
replica's outputs with the same of their lowpassed copies, so the replica's
DC offset is on both sides and drops out, and the loop regulates on the AC
amplitude; a separate DC comparison (MX1/MX2, turning on near 0.4 V of
split, against about 30 mV for three sigma of the replica's offset) marks a
latched replica and pulls V_BP to its floor, toward oscillation. V_BP is
VDD less a steered 2 uA through 100 kOhm of poly, so it cannot leave
VDD - 0.2 V to VDD (+-20 % with the poly), inside the specification's
VDD - 0.25 V. Runs: the bulk benches start once from their preset and once
from a latched replica (.ic), in both modes; at tt both starts end on the
same V_BP within 0.12 mV, with amplitudes of 104.0 mV (fast) and 105.4 mV
(slow) against A_ref = 95 mV (signoff sim of bulk_fast and bulk_slow at tt;
the whole run's figures at every corner are in the review table). Mismatch samples of the bulk benches in both modes are not
run yet: they stand on the pending list (bulk_mismatch).

2. With clk4 held, V_BP can settle for the wrong speed mode
------------------------------------------------------------

If the registered speed came only from a flop loaded at a decision boundary,
its reset value would bias the replica and the bulk loop while clk4 is held
after rst_n is released; the first boundary would then switch the bias
mode, and V_BP would settle a second time while decisions are already
being made.

Answer, in the sequencer: while rst_n is low the speed pin passes through a
latch to the analog blocks, and that value is held from the release to the
first decision boundary, where the registered copy takes over. Run: the
phases bench changes the pin in reset and again while clk4 is held after
release, and counts spd_errors, held to 0 at every corner by the row
speed_pass_through (0 at tt, slow and fast in signoff sim runs of the
phases bench; the whole run's figures are in the README). The sequencer's own
bench (seq_tb, both pin values with clk4 held) is not built yet and is on
the pending list.

3. The SR latch must close before the core's outputs are equalised
-------------------------------------------------------------------

The SR latch's inputs are enabled by lat_sr, which rises late (once the
outputs have split). A plain delay on lat_sr delays its fall too, so at the
end of latch the equaliser could pull outp and outn together while the SR
inputs still listen; a mismatched SR latch can then flip q, which stays
wrong until the next decision, and a bench that reads q only at the end of
latch would not see it.

Answer, in the phases cell: only lat_sr's rising edge is delayed, its fall
follows lat directly, and the equaliser closes only after lat_sr has
fallen. Runs: the phases bench prints gap_latsr_eq_ps among its gaps, and
the row phase_gaps holds their least to at least 100 ps at every corner (198,
324 and 144 ps at tt, slow and fast in signoff sim runs); the function and recovery benches
read q both at the end of latch and just before the next latch; the mc
bench counts q_flips, the decisions whose q changes between the end of
latch and the next latch, on mismatched samples.

Result: the phases bench holds the gap from lat_sr falling to the
equaliser closing at 212, 340 and 145 ps (tt, slow, fast; clean-clone CI
run), but in one mc sample of 20 at tt q still changed after latch
(q_flips = 1). The case is not closed: it stands on the pending list
(sr_latch_flip) until that sample is traced.
