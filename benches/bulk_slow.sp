bulk_slow: bulk loop start-up and regulation, slicer, slow mode (12.5 MS/s, 1/8 bias)
* 20 us from rst_n with clk4 held (settling took 5.7 us at tt), then 50 decisions; a second slicer
* starts with its replica latched (checks in bulk.inc).
* tmx: 1 ns, about 180 points a replica period (185 ns in slow mode at tt); at 2 ns
* ngspice stopped (timestep too small) at the slow and fast corners in func_slow.
.param T=20n spd=0 tset=20u nd=50 tamp=4u tmx=1n aref=0.095
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
