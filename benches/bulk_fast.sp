bulk_fast: bulk loop start-up and regulation, slicer, fast mode (100 MS/s)
* Windows (checks in bulk.inc): tset = 1.5 us (the start-up target from the preset, Bulcom architecture,
* Budgets; 1.03 us read here at tt) + tamp; tamp = 0.2 us,
* 8 replica periods (24 ns at tt) for the amplitude and V_BP's quiet window; nd = 50 decisions (design
* review DR7); tpm = 0.8 us after the decisions for the step response, over five loop
* time constants (0.12 us in bulk_fast at tt).
* A_ref: 77 mV, the amplitude at which the detector balances (ts = tr), read in the scratch runs at tt in
* both modes (the pump's residual offset of about 1 mV moves the lock by about 6 mV of amplitude).
* tmx: 0.5 ns, about 50 points a replica period (24 ns in fast mode at tt).
.param T=2.5n spd=1 tset=2.5u npre=50 nd=50 tamp=0.2u tpm=1.5u ipm=50n roff=0 tmx=0.5n aref=0.051
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
