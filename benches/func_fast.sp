func_fast: whole slicer (bulcom), 100 MS/s, 24 decisions at +-3, +-30, +-300 mV
* clk4 2.5 ns; V_BP settles for tset with clk4 held after rst_n release (4 us:
* bulk_fast settled it in 0.36 us at tt; mc at the slow corner had V_BP still
* moving 52 mV over its decisions after 2 us).
.param T=2.5n spd=1 oc=1 tset=4u nd=24 tmx=0.5n
* vdiff for decision k, held from tk(k) to tk(k+1), repeating every 6 decisions
vdiff dp vss PWL(0 3m {4*T-20p} 3m {4*T} -3m {8*T-20p} -3m {8*T} 30m {12*T-20p} 30m {12*T} -30m
+ {16*T-20p} -30m {16*T} 300m {20*T-20p} 300m {20*T} -300m {24*T-20p} -300m {24*T} 3m) r=0 td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.include decide.inc
.end
