bulk_offset_slow: bulk loop with a 3-sigma offset planted on the replica, slow mode (design review DR11)
* The bulk_slow deck (A_ref and step cap as there; settle and step windows of the slow corner, where it runs, with room for the planted offset: V_BP settled 13.7 us after release in the CI run of 237d078 (doc/failures.md 91), where the loop time constant read 3.5 us, and 6.54 us, 0.52 us in signoff sim of a77e338 on the same cells; the windows stand for the longer) with 8 decisions and roff = 24 mV as delvto on the
* replica's M1. The replica's input-referred offset sigma, from the kit's mismatch
* parameters (delvto sigma 3.9 mV um / sqrt(W L) NMOS, 2.2 mV um PMOS): M1/M2 8u x 0.3u 2.52 mV each,
* M15/M16 3u x 0.3u 4.11 mV each, M5/M6 2u x 0.3u 2.84 mV each; with g_m15/g_m1 and g_m5/g_m1 taken as 1,
* sigma = sqrt(2 (2.52^2 + 4.11^2 + 2.84^2)) = 7.9 mV, 3 sigma 24 mV. An estimate, not a mismatch run.
* A DC-coupled detector would read this offset as amplitude; the AC detector must still hold the
* amplitude within 20 % of A_ref (amp_err_pct).
.include aref.inc
.include windows.inc
.param T=20n spd=0 tset=20u npre=4 nd=8 tamp=1u tw=2u tpm=16u ipm=12n roff=24m tmx={tms} aref={aref_slow}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
