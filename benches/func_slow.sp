func_slow: whole slicer (bulcom), 12.5 MS/s at 1/8 bias: function, recovery, power
* V_BP settles once (tset after rst_n release, clk4 running for the last npre
* decisions of it), then 14 decisions:
*   0-5    function: +3, -3, +30, -30, +300, -300 mV
*   6-9    recovery at 2 mV: -100, +2, +100, -2 mV (err2)
*   10-13  recovery at 1 mV: -100, +1, +100, -1 mV (err1, not in errors)
* Checks and figures: decide.inc.
* tset: windows.inc. npre = 4: the replica and the bulk
* loop sit on lines that the core's clocking does not load (doc/failures.md
* 74); the clock's start steps V_BP by about 3 mV for some 1 us at tt.
.include windows.inc
.param T=20n spd=0 oc=1 tset={tss} npre=4 nd=14 tmx={tmc}
* vdiff for decision k, held from tk(k) to tk(k+1)
vdiff dp vss PWL(0 3m {4*T-20p} 3m {4*T} -3m {8*T-20p} -3m {8*T} 30m {12*T-20p} 30m {12*T} -30m
+ {16*T-20p} -30m {16*T} 300m {20*T-20p} 300m {20*T} -300m {24*T-20p} -300m {24*T} -100m
+ {28*T-20p} -100m {28*T} 2m {32*T-20p} 2m {32*T} 100m {36*T-20p} 100m {36*T} -2m
+ {40*T-20p} -2m {40*T} -100m {44*T-20p} -100m {44*T} 1m {48*T-20p} 1m {48*T} 100m
+ {52*T-20p} 100m {52*T} -1m) td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.include decide.inc
.end
