bulk_start_fast: bulk loop from the preset and from a latched replica, fast mode (unclocked)
* Checks in bulk_start.inc. tset = 3 us: bulk_fast settles from the preset in
* about 2.2 us with the clock started 1 us before its decisions; unclocked here.
* tamp = 0.2 us, 8 replica periods. A_ref as bulk_fast.
.include aref.inc
.param T=2.5n spd=1 tset=3u npre=0 nd=0 tamp=0.2u tmx=0.5n aref={aref_fast}
.include slicer_tb.inc
.include bulk_start.inc
.include ../spice/slicer.spice
.end
