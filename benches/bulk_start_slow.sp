bulk_start_slow: bulk loop from the preset and from a latched replica, slow mode (unclocked)
* Checks in bulk_start.inc. tset and the step cap: windows.inc.
* tamp = 1 us, 5 replica periods. A_ref as bulk_slow.
.include aref.inc
.include windows.inc
.param T=20n spd=0 tset={tss} npre=0 nd=0 tamp=1u tmx={tms} aref={aref_slow}
.include slicer_tb.inc
.include bulk_start.inc
.include ../spice/slicer.spice
.end
