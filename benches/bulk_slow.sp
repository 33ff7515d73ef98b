bulk_slow: bulk loop start-up and regulation, slicer, slow mode (12.5 MS/s, 1/8 bias)
* Windows (checks in bulk.inc): tset = 14 us from rst_n, the last npre = 4
* decisions clocked (the clock moves V_BP's lock by under 1 mV, doc/failures.md
* 74); V_BP settled 9.9 us after release at the slow corner (CI run of
* 783724a). tamp = 1 us, 5 replica periods;
* nd = 50 decisions (design review DR7); then, unclocked, tw = 2 us for V_BP
* to settle from the clock's stop (about -3 mV, gone in some 1 us) and tpm = 16 us for the step response
* (loop time constant 0.44 us at tt, 3.5 us read by bulk_offset_slow at the
* slow corner, which needs four).
* A_ref: aref.inc.
* tmx: 0.5 ns; at 1 ns this deck stopped (timestep too small, node ibias) a few decisions in at tt,
* and at 2 ns func_slow did at the slow and fast corners.
* The configuration's trtol = 40: with two slicers in the deck, 40 stopped
* with timestep too small at node ibias once clocked and 15 ran; with one
* slicer, 15 stopped at 0.38 ns (node ibias) and 40 ran (signoff sim at tt).
.include aref.inc
.param T=20n spd=0 tset=14u npre=4 nd=50 tamp=1u tw=2u tpm=16u ipm=12n roff=0 tmx=0.5n aref={aref_slow}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
