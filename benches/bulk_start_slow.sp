bulk_start_slow: bulk loop from the preset and from a latched replica, slow mode (unclocked)
* Checks in bulk_start.inc. tset = 12 us: bulk_slow settles from the preset in
* 5.4 us at tt and 8.6 us at the slow corner with the clock started 4 us
* before its decisions; unclocked here.
* tamp = 1 us, 5 replica periods. A_ref as bulk_slow.
.include aref.inc
.param T=20n spd=0 tset=12u npre=0 nd=0 tamp=1u tmx=0.5n aref={aref_slow}
.include slicer_tb.inc
.include bulk_start.inc
.include ../spice/slicer.spice
.end
