* Speed toggle after lock (design review DR15), whole circuit: outside CI
* The deck sets T1, spd1 (the mode locked first), T2, spd2 (the mode after the
* toggle), tset and npre (the first lock, as in the func benches), n1
* decisions before the toggle, n2 after it, amp and tmx.
* The speed pin changes half a T1 before the decision boundary after decision
* n1 - 1 (edge Eb, which starts its reset and where the sequencer takes speed),
* and clk4 runs at T2 from that edge on, as a user switching both would.
* Decision k takes +amp for even k and -amp for odd k.
* Figures: wrong_before and wrong_after (decisions before and from the
* toggle on that q got wrong), relock_us (from the toggle to the last time
* V_BP lay over 5 mV from its final value, the mean over the last four
* decisions), drop1_mv and drop2_mv (VDD - V_BP just before the toggle and
* at the end), vbp_end_pp_mv (V_BP's peak to peak over the last quarter
* of the run, which must be under 5 mV or relock_us is withheld).
.param oc=1 trel=300n
.param tc0={trel+tset}
.param tclk={tc0-4*T1*npre}
.param eb={2+4*n1}
.param ttog={tc0+(eb-1)*T1}
.func tedge(n) {(n <= eb) ? tc0+(n-1)*T1 : ttog+(n-eb)*T2}
.func tk(k) {(k <= n1) ? tedge(2+4*k)+0.3*T1 : tedge(2+4*k)+0.3*T2}
.param tend={tedge(6+4*(n1+n2))}

* clk4: T1 up to the toggle, T2 from edge Eb on (both low at the switch)
vck1 ck1 vss PULSE(0 {vdd} {tclk} 50p 50p {T1/2-50p} {T1})
vck2 ck2 vss PULSE(0 {vdd} {ttog} 50p 50p {T2/2-50p} {T2})
bck ck0 vss V=(time < {ttog-0.25*T1}) ? v(ck1) : v(ck2)
xbck clk4 ck0 vdd vss sg13g2_buf_2
vsp sp0 vss PWL(0 {spd1*vdd} {ttog-0.5*T1} {spd1*vdd} {ttog-0.5*T1+50p} {spd2*vdd})
xbsp speed sp0 vdd vss sg13g2_buf_1

* decision index at time t (held from tk(k) to tk(k+1), as bulcom_tb.inc
* times the inputs), and the input
bki ki vss V=(time < {tk(n1+1)}) ? min(floor((time-({tk(0)}))/({4*T1})), {n1}) : {n1+1}+floor((time-({tk(n1+1)}))/({4*T2}))
bdp dp vss V={amp}*(1-2*(v(ki)-2*floor(v(ki)/2)))

.include bulcom_pins.inc

.csparam T1={T1}
.csparam T2={T2}
.csparam tc0={tc0}
.csparam tclk={tclk}
.csparam ttog={ttog}
.csparam eb={eb}
.csparam n1={n1}
.csparam n2={n2}
.csparam tend={tend}
.csparam vddv={vdd}
.csparam tmax={tmx}
.control
set num_threads=1
save q dp clk4 xdut.xsl.vbp
let tstore = tclk - 0.5*T1
tran 10p $&tend $&tstore $&tmax uic
let fail = 0
let wrong_before = 0
let wrong_after = 0
let k = 0
while k lt n1 + n2
  * input mid-track (edge 4+4k plus half a period), q at the end of latch
  * (edge 6+4k) and before the next latch (edge 9+4k)
  let tin = 0
  let tq = 0
  let tq2 = 0
  foreach off 4 6 9
    let n = $off + 4*k
    if n le eb
      let te = tc0 + (n-1)*T1
      let tp = T1
    else
      let te = ttog + (n-eb)*T2
      let tp = T2
    end
    if $off eq 4
      let tin = te + 0.5*tp
    end
    if $off eq 6
      let tq = te - 0.05*tp
    end
    if $off eq 9
      let tq2 = te - 0.05*tp
    end
  end
  let vin = 9
  let qa = -1
  let qc = -1
  meas tran vin find v(dp) at=$&tin
  meas tran qa find v(q) at=$&tq
  meas tran qc find v(q) at=$&tq2
  if (vin gt 8) or (qa lt -0.5) or (qc lt -0.5)
    echo "ERROR: decision $&k: a measure of the input or q found nothing"
    let fail = 1
  end
  let want = vin gt 0
  let bad = ((qa gt vddv/2) ne want) + ((qc gt vddv/2) ne want)
  if bad gt 0
    let tus = (tin - ttog) * 1e6
    echo "decision $&k: vin = $&vin, $&tus us after the toggle: wrong"
    if k lt n1
      let wrong_before = wrong_before + 1
    else
      let wrong_after = wrong_after + 1
    end
  end
  let k = k + 1
end
* V_BP: before the toggle, at the end, and the re-lock
let tb0 = ttog - 0.5*T1
let te0 = tend - 16*T2
let te1 = tend - 0.01*T2
let tq0 = ttog + 0.75*(tend - ttog)
let vb1 = -1
let vbf = -1
let vbmax = -1
let vbmin = 9
meas tran vb1 find v(xdut.xsl.vbp) at=$&tb0
meas tran vbf avg v(xdut.xsl.vbp) from=$&te0 to=$&te1
meas tran vbmax max v(xdut.xsl.vbp) from=$&tq0 to=$&te1
meas tran vbmin min v(xdut.xsl.vbp) from=$&tq0 to=$&te1
if (vb1 lt 0) or (vbf lt 0) or (vbmax lt 0) or (vbmin gt 8)
  echo "ERROR: a measure of V_BP found nothing"
  let fail = 1
end
let drop1_mv = 1000 * (vddv - vb1)
let drop2_mv = 1000 * (vddv - vbf)
let vbp_end_pp_mv = 1000 * (vbmax - vbmin)
echo "wrong_before = $&wrong_before"
echo "wrong_after = $&wrong_after"
echo "drop1_mv = $&drop1_mv"
echo "drop2_mv = $&drop2_mv"
echo "vbp_end_pp_mv = $&vbp_end_pp_mv"
let vb = v(xdut.xsl.vbp)
let out = (time gt ttog) * (abs(vb - vbf) gt 5m)
let tlast = vecmax(time * out)
if vbp_end_pp_mv ge 5
  echo "ERROR: V_BP still moves over the last quarter of the run; relock_us withheld"
  let fail = 1
else
  if tlast lt ttog
    let relock_us = 0
  else
    let relock_us = (tlast - ttog) * 1e6
  end
  echo "relock_us = $&relock_us"
end
if fail gt 0
  quit 1
end
.endc
