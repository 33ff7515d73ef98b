func_fast: whole slicer (bulcom), 100 MS/s: function, recovery, delay, power
* V_BP settles once (tset after rst_n release, clk4 running for the last npre
* decisions of it), then 18 decisions:
*   0-5    function: +3, -3, +30, -30, +300, -300 mV
*   6-9    recovery at 2 mV: -100, +2, +100, -2 mV (err2)
*   10-13  recovery at 1 mV: -100, +1, +100, -1 mV (err1, not in errors)
*   14-17  delay: +10, -10, +10, -10 mV, each toggling q
* Checks and figures: decide.inc. The deck then writes the waveforms and the
* delay decisions' window (kdelay, ndelay) for benches/tcq.py, which times
* clk4 to q there.
* tset: windows.inc. npre = 4: the replica and the bulk loop sit on lines that the core's clocking
* does not load (doc/failures.md 74), so the clock moves V_BP's lock by
* under 1 mV; its start still steps V_BP by about 2.4 mV for some 0.4 us
* at tt, inside the 5 mV over the decisions.
* tmx: the step cap of the clock-to-q timing (0.5 ns read tcq_ns at tt within
* 0.1 ps of 0.25 ns).
.include windows.inc
.param T=2.5n spd=1 oc=1 tset={tsf} npre=4 nd=18 tmx={tmd} kdelay=14 ndelay=4
* vdiff for decision k, held from tk(k) to tk(k+1)
vdiff dp vss PWL(0 3m {4*T-20p} 3m {4*T} -3m {8*T-20p} -3m {8*T} 30m {12*T-20p} 30m {12*T} -30m
+ {16*T-20p} -30m {16*T} 300m {20*T-20p} 300m {20*T} -300m {24*T-20p} -300m {24*T} -100m
+ {28*T-20p} -100m {28*T} 2m {32*T-20p} 2m {32*T} 100m {36*T-20p} 100m {36*T} -2m
+ {40*T-20p} -2m {40*T} -100m {44*T-20p} -100m {44*T} 1m {48*T-20p} 1m {48*T} 100m
+ {52*T-20p} 100m {52*T} -1m {56*T-20p} -1m {56*T} 10m {60*T-20p} 10m {60*T} -10m
+ {64*T-20p} -10m {64*T} 10m {68*T-20p} 10m {68*T} -10m) td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.include decide.inc
.csparam kdelay={kdelay}
.csparam ndelay={ndelay}
.control
* the delay decisions' window, from the start of cancel of the first to
* that of the one after the last
let tw0 = tc0 + (2+4*kdelay)*T
let tw1 = tc0 + (2+4*(kdelay+ndelay))*T
set wr_singlescale
set wr_vecnames
wrdata tcq_waves.txt v(clk4) v(q) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.lat)
echo "$&tw0 $&tw1" > tcq_window.txt
let tper_ns = T * 1e9
echo "tcq_period_ns = $&tper_ns"
.endc
.end
