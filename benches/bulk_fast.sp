bulk_fast: bulk loop start-up and regulation, slicer, fast mode (100 MS/s)
* Windows (checks in bulk.inc): tset = 2.5 us from rst_n, the last npre = 4
* decisions clocked (the clock moves V_BP's lock by under 1 mV, doc/failures.md
* 74). tamp = 0.2 us, 8 replica periods; nd = 50
* decisions (design review DR7); then, unclocked, tw = 1 us for V_BP to
* settle from the clock's stop (about -3.4 mV at tt, gone in some 0.4 us)
* and tpm = 6 us for the step response, over four loop time constants (0.13 us read at tt,
* 1.25 us at the slow corner, where 4.5 us was too short).
* A_ref: aref.inc.
* tmx: 0.5 ns, about 50 points a replica period (24 ns in fast mode at tt).
.include aref.inc
.param T=2.5n spd=1 tset=2.5u npre=4 nd=50 tamp=0.2u tw=1u tpm=6u ipm=50n roff=0 tmx=0.5n aref={aref_fast}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
