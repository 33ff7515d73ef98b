speed_up: 12.5 MS/s locked, then the speed pin to 100 MS/s (outside CI)
* Lock as func_slow (tset 12 us, the last 4 decisions clocked), 10 decisions
* at 12.5 MS/s, then 400 at 100 MS/s (4 us: at 200 V_BP was still coming back from an undershoot, doc/toggle.md).
.param T1=20n spd1=0 T2=2.5n spd2=1 tset=12u npre=4 n1=10 n2=400 amp=3m tmx=0.5n
.include speed_toggle.inc
.include ../spice/bulcom.spice
.end
