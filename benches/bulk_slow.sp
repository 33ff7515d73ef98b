bulk_slow: bulk loop start-up and regulation, slicer, slow mode (12.5 MS/s, 1/8 bias)
* Windows (checks in bulk.inc): tset = 12 us from rst_n (V_BP settled in 8.6
* us at the slow corner, 5.4 us at tt), the last npre = 50
* decisions (4 us) clocked; at npre = 10 V_BP still moved 5.2 mV over the
* decisions at tt. tamp = 1 us, 5 replica periods; nd = 50 decisions (design
* review DR7); then, unclocked, tw = 5 us for V_BP to move back by the
* clock's shift and tpm = 8 us for the step response (loop time constant
* 1.08 us at tt; four of them with margin for the slow corner).
* A_ref: aref.inc.
* tmx: 0.5 ns; at 1 ns this deck stopped (timestep too small, node ibias) a few decisions in at tt,
* and at 2 ns func_slow did at the slow and fast corners.
* The configuration's trtol = 40: with two slicers in the deck, 40 stopped
* with timestep too small at node ibias once clocked and 15 ran; with one
* slicer, 15 stopped at 0.38 ns (node ibias) and 40 ran (signoff sim at tt).
.include aref.inc
.param T=20n spd=0 tset=12u npre=50 nd=50 tamp=1u tw=5u tpm=8u ipm=12n roff=0 tmx=0.5n aref={aref_slow}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
