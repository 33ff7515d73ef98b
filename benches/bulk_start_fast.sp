bulk_start_fast: bulk loop from the preset and from a latched replica, fast mode (unclocked)
* Checks in bulk_start.inc. tset and the step cap: windows.inc.
* tamp = 0.2 us, 8 replica periods. A_ref as bulk_fast.
.include aref.inc
.include windows.inc
.param T=2.5n spd=1 tset={tsf} npre=0 nd=0 tamp=0.2u tmx={tmf} aref={aref_fast}
.include slicer_tb.inc
.include bulk_start.inc
.include ../spice/slicer.spice
.end
