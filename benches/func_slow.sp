func_slow: whole slicer (bulcom), 12.5 MS/s at 1/8 bias, 24 decisions at +-3, +-30, +-300 mV
* clk4 20 ns; V_BP settles for tset with clk4 held after rst_n release (12 us:
* bulk_slow at tt settled it in 5.7 us).
* tmx 1 ns: at 2 ns this deck stopped, timestep too small, at
* the slow and fast corners a few decisions in.
.param T=20n spd=0 oc=1 tset=12u nd=24 tmx=1n
* vdiff for decision k, held from tk(k) to tk(k+1), repeating every 6 decisions
vdiff dp vss PWL(0 3m {4*T-20p} 3m {4*T} -3m {8*T-20p} -3m {8*T} 30m {12*T-20p} 30m {12*T} -30m
+ {16*T-20p} -30m {16*T} 300m {20*T-20p} 300m {20*T} -300m {24*T-20p} -300m {24*T} 3m) r=0 td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.include decide.inc
.end
