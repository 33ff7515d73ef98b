bulk_slow: bulk loop start-up and regulation, slicer, slow mode (12.5 MS/s, 1/8 bias)
* Windows (checks in bulk.inc): tset from rst_n, the last npre = 4 decisions
* clocked (doc/failures.md 74); tamp = 1 us, 5 replica periods; nd = 50
* decisions (design review DR7); then, unclocked, tw = 2 us for V_BP to settle
* from the clock's stop (about -3 mV, gone in some 1 us) and tpm for the step
* response. tset, tpm and the step cap: windows.inc. A_ref: aref.inc.
.include aref.inc
.include windows.inc
.param T=20n spd=0 tset={tss} npre=4 nd=50 tamp=1u tw=2u tpm={tps} ipm=12n roff=0 tmx={tms} aref={aref_slow}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
