mc: offset with cancellation held off (raw_mv) and on (off_mv), slicer, 100 MS/s
* One mismatch sample a run. A servo finds the input at which the slicer
* balances: after each decision the input steps against it, the step halving
* every decision (no noise in a transient), 14 decisions with oc_en = 0, then
* 14 with oc_en = 1 from zero again. The offset is minus the balancing input.
* The servo is bench-side behaviour (an ideal integrator), outside the IP.
* q_flips counts changes of q outside latch (it must hold until the next latch).
.param T=2.5n spd=1 tset=3u nd=28 nraw=14 s0=16m vos_bench=0
* oc_en: 0 for the first nraw decisions, then 1 (changed in a reset phase)
voc oc0 vss PWL(0 0 {tc0+(4*nraw-0.5)*T} 0 {tc0+(4*nraw-0.5)*T+50p} {vdd})
* servo (bench-side): decision index k = floor((time - tc0)/4T); the update
* window is 3.2T to 3.7T into each decision (reset, after latch), when q holds
* that decision: the input steps by s0 2^-k against q.
bk kd vss V=floor((time-{tc0})/{4*T})*(time > {tc0})
bw win vss V=((time-{tc0}-v(kd)*{4*T}) > {3.2*T}) * ((time-{tc0}-v(kd)*{4*T}) < {3.7*T}) * (time > {tc0})
cs1 sraw vss 1p
cs2 soc vss 1p
bs1 vss sraw I={1p*s0/(0.5*T)} * pow(2, -v(kd)) * ((v(q) > {vdd/2}) ? -1 : 1) * v(win) * (v(kd) < {nraw-0.5})
bs2 vss soc I={1p*s0/(0.5*T)} * pow(2, -(v(kd)-{nraw})) * ((v(q) > {vdd/2}) ? -1 : 1) * v(win) * (v(kd) > {nraw-0.5})
* vos_bench: a known offset added at the input (0 here; the known-offset bench sets it)
bd dp vss V=((v(kd) < {nraw-0.5}) ? v(sraw) : v(soc)) + {vos_bench}
.include slicer_tb.inc
.include ../spice/slicer.spice
.control
set num_threads=1
save q xdut.vbp sraw soc lat rst
tran 10p $&tend 0 $&tmax
let ta = tc0 + (4*14)*T - 0.5*T
let tb = tend - 0.1*T
meas tran vraw find v(sraw) at=$&ta
meas tran voc find v(soc) at=$&tb
let raw_mv = -1000 * vraw
let off_mv = -1000 * voc
echo "raw_mv = $&raw_mv"
echo "off_mv = $&off_mv"
.endc
.end
