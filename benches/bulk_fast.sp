bulk_fast: bulk loop start-up and regulation, slicer, fast mode (100 MS/s)
* Windows (checks in bulk.inc): tset from rst_n, the last npre = 4 decisions
* clocked (doc/failures.md 74); tamp = 0.2 us, 8 replica periods; nd = 50
* decisions (design review DR7); then, unclocked, tw = 1 us for V_BP to settle
* from the clock's stop (about -3.4 mV at tt, gone in some 0.4 us) and tpm for
* the step response. tset, tpm and the step cap: windows.inc. A_ref: aref.inc.
.include aref.inc
.include windows.inc
.param T=2.5n spd=1 tset={tsf} npre=4 nd=50 tamp=0.2u tw=1u tpm={tpf} ipm=50n roff=0 tmx={tmf} aref={aref_fast}
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
