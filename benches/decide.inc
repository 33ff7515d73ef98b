* Decision checks shared by the func and rec benches (whole slicer, bulcom_tb.inc).
* For each decision k the input is read from the source (dp) in mid-track, and
* q is read when latch ends and again just before the next latch starts, so a
* late flip of the SR latch counts as an error too. Errors are counted in all
* (errors) and by overdrive: err2 for 1.5 to 2.5 mV, err1 for 0.5 to 1.5 mV.
* track_ratio: v(T)/v(T/2) of the core's differential output over track at
* under 5 mV, each referred to its value at the start of track; under 2 means
* G0 > 0 (no regeneration in track).
* p_uw: mean of VDD x I(vdd) over whole decisions (ibias included).
* V_BP is printed at the first and last decision; vbp_step_mv is their difference.
* The configuration holds vbp_step_mv to 5 mV in rows of its own (design review
* DR7: V_BP steady over the decisions); either read-out missing ends the run
* with ERROR and no figures.
.control
set num_threads=1
save q qb qclk xdut.xsl.outp xdut.xsl.outn xdut.xsl.vbp dp vdd#branch
tran 10p $&tend 0 $&tmax uic
let errors = 0
let err2 = 0
let err1 = 0
let tratio = 0
let nsmall = 0
let k = 0
let od = v(xdut.xsl.outp) - v(xdut.xsl.outn)
while k lt nd
  let tin = tc0 + (3.5+4*k)*T
  let tq = tc0 + (5+4*k)*T - 0.05*T
  let tq2 = tc0 + (8+4*k)*T - 0.05*T
  meas tran vin find v(dp) at=$&tin
  meas tran qa find v(q) at=$&tq
  meas tran qc find v(q) at=$&tq2
  let want = vin gt 0
  let bad = ((qa gt vddv/2) ne want) + ((qc gt vddv/2) ne want)
  if bad gt 0
    let errors = errors + 1
    if (abs(vin) gt 1.5m) and (abs(vin) lt 2.5m)
      let err2 = err2 + 1
    end
    if (abs(vin) gt 0.5m) and (abs(vin) lt 1.5m)
      let err1 = err1 + 1
    end
    echo "decision $&k: vin=$&vin q=$&qa at the end of latch, $&qc before the next: wrong"
  end
  if abs(vin) lt 5m
    let t0 = tc0 + (3+4*k)*T + 0.3*T
    let th = tc0 + (3+4*k)*T + 0.65*T
    let t1 = tc0 + (4+4*k)*T - 0.02*T
    meas tran o0 find od at=$&t0
    meas tran oh find od at=$&th
    meas tran o1 find od at=$&t1
    let r = (o1 - o0) / (oh - o0)
    let nsmall = nsmall + 1
    if r gt tratio
      let tratio = r
    end
  end
  let k = k + 1
end
let ta = tc0 + T
let tb = tc0 + (1+4*nd)*T
meas tran iavg avg vdd#branch from=$&ta to=$&tb
let p_uw = -iavg * vddv * 1e6
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd)*T
let vbp1 = -1
let vbp2 = -1
meas tran vbp1 find v(xdut.xsl.vbp) at=$&tv1
meas tran vbp2 find v(xdut.xsl.vbp) at=$&tv2
let vbp_step_mv = abs(vbp2 - vbp1) * 1000
echo "vbp_first_v = $&vbp1"
echo "vbp_last_v = $&vbp2"
echo "vbp_step_mv = $&vbp_step_mv"
if nsmall gt 0
  echo "track_ratio = $&tratio"
end
if (vbp1 lt 0) or (vbp2 lt 0)
  echo "ERROR: V_BP over the decisions: not read: no figures"
  quit 1
end
echo "errors = $&errors"
echo "err2 = $&err2"
echo "err1 = $&err1"
echo "p_uw = $&p_uw"
.endc
