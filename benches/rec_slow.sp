rec_slow: overdrive recovery, whole slicer (bulcom), 12.5 MS/s at 1/8 bias
* 2 mV after 100 mV of the other sign, both signs, twice (err2); then the same
* at 1 mV (err1). Nominal devices.
* tmx 1 ns: at 2 ns func_slow (the same harness) stopped, timestep too small, at
* the slow and fast corners a few decisions in.
.param T=20n spd=0 oc=1 tset=12u nd=16 tmx=1n
vdiff dp vss PWL(0 -100m {4*T-20p} -100m {4*T} 2m {8*T-20p} 2m {8*T} 100m {12*T-20p} 100m {12*T} -2m
+ {16*T-20p} -2m {16*T} -100m {20*T-20p} -100m {20*T} 2m {24*T-20p} 2m {24*T} 100m {28*T-20p} 100m {28*T} -2m
+ {32*T-20p} -2m {32*T} -100m {36*T-20p} -100m {36*T} 1m {40*T-20p} 1m {40*T} 100m {44*T-20p} 100m {44*T} -1m
+ {48*T-20p} -1m {48*T} -100m {52*T-20p} -100m {52*T} 1m {56*T-20p} 1m {56*T} 100m {60*T-20p} 100m {60*T} -1m)
+ td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.include decide.inc
.end
