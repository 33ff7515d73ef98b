bulk_fast: bulk loop start-up and regulation, slicer, fast mode (100 MS/s)
* 8 us from rst_n with clk4 held (settling took 0.36 us at tt), then 50 decisions; a second slicer
* starts with its replica latched (checks in bulk.inc).
* tmx: 0.5 ns, about 50 points a replica period (24 ns in fast mode at tt).
.param T=2.5n spd=1 tset=8u nd=50 tamp=2u tmx=0.5n aref=0.095
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
