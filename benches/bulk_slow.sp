bulk_slow: bulk loop start-up and regulation, slicer, slow mode (12.5 MS/s, 1/8 bias)
* Windows (checks in bulk.inc): tset = 6 us: the start-up target from the preset (5 us, Bulcom
* architecture, Budgets; 4.2 us read here at tt) plus tamp; tamp = 1 us,
* 5 replica periods (185 ns at tt); nd = 50 decisions (design review DR7); tpm = 5.5 us after the
* decisions for the step response, over four loop time constants (1.18 us in bulk_slow at tt).
* A_ref: 77 mV, as in bulk_fast (the detector's balance point, the same in both modes).
* tmx: 0.5 ns; at 1 ns this deck stopped (timestep too small, node ibias) a few decisions in at tt,
* and at 2 ns func_slow did at the slow and fast corners.
* trtol 15 over the configuration's 40: at 40 this deck stopped with timestep
* too small at node ibias once clocked (signoff sim at tt)
.option trtol=15
.param T=20n spd=0 tset=9u npre=10 nd=50 tamp=1u tpm=5.5u ipm=12n roff=0 tmx=0.5n aref=0.039
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
