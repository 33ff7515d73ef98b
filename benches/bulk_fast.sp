bulk_fast: bulk loop start-up and regulation, slicer, fast mode (100 MS/s)
* Windows (checks in bulk.inc): tset = 2.5 us from rst_n, the last npre = 100
* decisions (1 us) clocked, so V_BP settles with the clock running (it moves
* about 16 mV once clocked, doc/failures.md 46); at npre = 50 it was still
* moving in the last tamp at tt. tamp = 0.2 us, 8 replica periods; nd = 50
* decisions (design review DR7); then, unclocked, tw = 2 us for V_BP to
* move back by the clock's shift (about 9 mV at tt) and tpm = 6 us for the
* step response, over four loop time constants (0.13 us read at tt,
* 1.25 us at the slow corner, where 4.5 us was too short).
* A_ref: aref.inc.
* tmx: 0.5 ns, about 50 points a replica period (24 ns in fast mode at tt).
.include aref.inc
.param T=2.5n spd=1 tset=2.5u npre=100 nd=50 tamp=0.2u tw=2u tpm=6u ipm=50n roff=0 tmx=0.5n aref={aref_fast}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
