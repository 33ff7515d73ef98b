* Decision checks shared by the func benches (whole slicer, bulcom_tb.inc).
* For each decision k the input is read from the source (dp) in mid-track, and
* q is read when latch ends and again just before the next latch starts, so a
* late flip of the SR latch counts as an error too. Errors are counted by
* overdrive: errors for every decision but those at 0.5 to 1.5 mV, which err1
* alone counts; err2 for 1.5 to 2.5 mV (counted in errors too).
* track_ratio: v(T)/v(T/2) of the core's differential output over track at
* under 5 mV, each referred to its value at the start of track; under 2 means
* G0 > 0 (no regeneration in track). Track is timed from S1/S2's closing
* edge (the phases cell's s_in rising through VDD/2), which comes 0.94 ns
* after the clk4 edge that starts track at tt, to 0.02 T before the edge
* that starts latch; T/2 is the middle of that window (Bulcom design
* review, DR19: a window timed from the clk4 edge took its first sample
* before S1/S2 had closed).
* p_uw: mean of VDD x I(vdd) over whole decisions (ibias included).
* V_BP at the first and last decision and vbp_step_mv: vbp_step.inc; rows of
* the configuration hold vbp_step_mv to 5 mV.
* vsp_track_mv, vsn_track_mv (design review DR12): the worst distance over
* the decisions of the on-levels vsp and vsn, at the start of track (the
* sequencer's trk rising through VDD/2), from their clock-held values (with
* clk4 held, 0.1T before its first edge).
* A measure that found nothing ends the run with ERROR and no figures.
.control
set num_threads=1
save q qb qclk clk4 xdut.trk xdut.lat xdut.xsl.s_in xdut.xsl.outp xdut.xsl.outn xdut.xsl.vbp xdut.xsl.vsp xdut.xsl.vsn dp vdd#branch
* points stored from half a period before clk4's first edge
let tstore = tclk - 0.5*T
tran 10p $&tend $&tstore $&tmax uic
let fail = 0
let errors = 0
let err2 = 0
let err1 = 0
let tratio = 0
let nsmall = 0
let od = v(xdut.xsl.outp) - v(xdut.xsl.outn)
* clock-held on-levels
let th = tclk - 0.1*T
let vsp0 = 9
let vsn0 = 9
meas tran vsp0 find v(xdut.xsl.vsp) at=$&th
meas tran vsn0 find v(xdut.xsl.vsn) at=$&th
if (vsp0 gt 8) or (vsn0 gt 8)
  echo "ERROR: clock-held on-levels: not read"
  let fail = 1
end
let vsp_worst = 0
let vsn_worst = 0
let half = vddv/2
let k = 0
while k lt nd
  let tin = tc0 + (3.5+4*k)*T
  let tq = tc0 + (5+4*k)*T - 0.05*T
  let tq2 = tc0 + (8+4*k)*T - 0.05*T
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
  let one = (abs(vin) gt 0.5m) and (abs(vin) lt 1.5m)
  if bad gt 0
    if one
      let err1 = err1 + 1
    else
      let errors = errors + 1
    end
    if (abs(vin) gt 1.5m) and (abs(vin) lt 2.5m)
      let err2 = err2 + 1
    end
    echo "decision $&k: vin=$&vin q=$&qa at the end of latch, $&qc before the next: wrong"
  end
  if abs(vin) lt 5m
    let ts0 = tc0 + (3+4*k)*T
    let ts1 = ts0 + T
    let t0 = -1
    meas tran t0 when v(xdut.xsl.s_in)=$&half rise=1 from=$&ts0 to=$&ts1
    if t0 lt ts0
      echo "ERROR: decision $&k: S1/S2's closing edge (s_in rising) not found"
      let fail = 1
      let t0 = ts0
    end
    let t1 = tc0 + (4+4*k)*T - 0.02*T
    let tm = (t0 + t1) / 2
    meas tran o0 find od at=$&t0
    meas tran oh find od at=$&tm
    meas tran o1 find od at=$&t1
    let r = (o1 - o0) / (oh - o0)
    let nsmall = nsmall + 1
    if r gt tratio
      let tratio = r
    end
  end
* on-levels at the start of track: trk rises within a period of the clk4
* edge that starts track
  let tk0 = tc0 + (3+4*k)*T
  let tk1 = tk0 + T
  let ttrk = -1
  meas tran ttrk when v(xdut.trk)=$&half rise=1 from=$&tk0 to=$&tk1
  if ttrk lt tk0
    echo "ERROR: decision $&k: the start of track (trk rising) not found"
    let fail = 1
    let ttrk = tk0
  end
  let vspk = 9
  let vsnk = 9
  meas tran vspk find v(xdut.xsl.vsp) at=$&ttrk
  meas tran vsnk find v(xdut.xsl.vsn) at=$&ttrk
  if (vspk gt 8) or (vsnk gt 8)
    echo "ERROR: decision $&k: an on-level at the start of track not read"
    let fail = 1
  end
  if abs(vspk - vsp0) gt vsp_worst
    let vsp_worst = abs(vspk - vsp0)
  end
  if abs(vsnk - vsn0) gt vsn_worst
    let vsn_worst = abs(vsnk - vsn0)
  end
  let k = k + 1
end
let ta = tc0 + 2*T
let tb = tc0 + (2+4*nd)*T
let iavg = 1
meas tran iavg avg vdd#branch from=$&ta to=$&tb
if iavg ge 0
  echo "ERROR: supply current over the decisions: not read"
  let fail = 1
end
let p_uw = -iavg * vddv * 1e6
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd)*T
set vbpnet = xdut.xsl.vbp
let vbp_gate = 0
.endc
.include vbp_step.inc
.control
if nsmall gt 0
  echo "track_ratio = $&tratio"
end
let vsp_track_mv = 1000 * vsp_worst
let vsn_track_mv = 1000 * vsn_worst
echo "vsp_held_v = $&vsp0"
echo "vsn_held_v = $&vsn0"
if fail gt 0
  echo "ERROR: decisions: no figures (see above)"
  quit 1
end
echo "vsp_track_mv = $&vsp_track_mv"
echo "vsn_track_mv = $&vsn_track_mv"
echo "errors = $&errors"
echo "err2 = $&err2"
echo "err1 = $&err1"
echo "p_uw = $&p_uw"
.endc
