speed_down: 100 MS/s locked, then the speed pin to 12.5 MS/s (outside CI)
* Lock as func_fast (tset 2.5 us, the last 4 decisions clocked), 10 decisions
* at 100 MS/s, then 100 at 12.5 MS/s (8 us: bulk_slow's settle and margin).
.param T1=2.5n spd1=1 T2=20n spd2=0 tset=2.5u npre=4 n1=10 n2=100 amp=3m tmx=0.5n
.include speed_toggle.inc
.include ../spice/bulcom.spice
.end
