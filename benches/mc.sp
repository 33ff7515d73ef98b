mc: offset with cancellation held off (raw_mv) and on (off_mv), slicer, 100 MS/s
* One mismatch sample a run (Bulcom architecture, "Benches"; design review
* DR1, DR3, DR10). The slicer with bench phase pulses through kit buffers
* into its phases cell (slicer_tb.inc); after rst_n, the phases are held in
* reset for tset while V_BP settles. A servo (mc.inc) finds the trip point by
* binary search: 14 decisions with oc_en = 0 (raw_mv), then 14 with
* oc_en = 1 (off_mv), the step halved every decision from s0 = 32 mV.
* Figures, in mV with their sign: raw_mv and off_mv, the differential input
* at which the slicer balances (a threshold raised by d on the inp-side
* input device reads +d).
* Checks, each printing ERROR and withholding both figures: a measure that
* found nothing, a mode whose decisions all had one sign (the offset is
* beyond the search's +-2 s0), V_BP moving over 5 mV between the first and
* last decision (not settled).
* q_flips: decisions whose q crosses VDD/2 between the end of latch (+0.2T)
* and the start of the next latch; it must be 0, and the deck prints ERROR
* when it is not (the figures are still printed). q_swing_mv is the largest
* excursion of q in those windows.
.param T=2.5n spd=1 tset=4u nraw=14 nd=28 s0=32m tmx=0.5n
.include slicer_tb.inc
.include mc.inc
.include ../spice/slicer.spice
.control
set num_threads=1
save q dp sraw soc xdut.vbp
tran 10p $&tend 0 $&tmax uic
let fail = 0
* read-outs, 3.9T into the last decision of each mode (after its last step)
let ta = tc0 + (4*nraw - 0.1)*T
let tb = tc0 + (8*nraw - 0.1)*T
let vraw = 1e9
let voc = 1e9
meas tran vraw find v(sraw) at=$&ta
meas tran voc find v(soc) at=$&tb
if (abs(vraw) gt 1) or (abs(voc) gt 1)
  echo "ERROR: a read-out of the servo found nothing"
  let fail = 1
end
* each decision: q in its reset phase (the servo's bit), and the excursion of
* q from the end of latch to the start of the next latch
let nq_raw = 0
let nq_off = 0
let q_flips = 0
let q_swing = 0
let k = 0
while k lt nd
  let tq = tc0 + (4*k + 3.5)*T
  let tw0 = tc0 + (4*k + 3.2)*T
  let tw1 = tc0 + (4*k + 6)*T
  if k eq nd - 1
    let tw1 = tend - 0.01*T
  end
  let tx = tc0 + (4*k + 1.5)*T
  let xk = 1e9
  let qk = -1
  let qlo = -1
  let qhi = -1
  meas tran xk find v(dp) at=$&tx
  meas tran qk find v(q) at=$&tq
  meas tran qlo min v(q) from=$&tw0 to=$&tw1
  meas tran qhi max v(q) from=$&tw0 to=$&tw1
  if (xk gt 1) or (qk lt -0.5) or (qlo lt -0.5) or (qhi lt -0.5)
    echo "ERROR: decision $&k: a measure of q found nothing"
    let fail = 1
  end
  let bit = qk gt vddv/2
  if k lt nraw
    let nq_raw = nq_raw + bit
  else
    let nq_off = nq_off + bit
  end
  let sw = qhi - qlo
  if sw gt q_swing
    let q_swing = sw
  end
  if sw gt vddv/2
    let q_flips = q_flips + 1
    echo "decision $&k: q changed between the end of latch and the next latch"
  end
  let xk_mv = 1000 * xk
  echo "decision $&k: input $&xk_mv mV, q = $&bit"
  let k = k + 1
end
if (nq_raw eq 0) or (nq_raw eq nraw)
  echo "ERROR: oc_en = 0: all $&nraw decisions had one sign; the offset is beyond the search"
  let fail = 1
end
if (nq_off eq 0) or (nq_off eq nraw)
  echo "ERROR: oc_en = 1: all $&nraw decisions had one sign; the offset is beyond the search"
  let fail = 1
end
* V_BP at the first and the last decision
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd - 2)*T
set vbpnet = xdut.vbp
let vbp_gate = 1
.endc
.include vbp_step.inc
.control
let q_swing_mv = q_swing * 1000
echo "q_flips = $&q_flips"
echo "q_swing_mv = $&q_swing_mv"
if q_flips gt 0
  echo "ERROR: q_flips = $&q_flips: q changed after latch (must be 0)"
end
if fail eq 0
  let raw_mv = 1000 * vraw
  let off_mv = 1000 * voc
  echo "raw_mv = $&raw_mv"
  echo "off_mv = $&off_mv"
else
  echo "ERROR: mc: no figures (see above)"
  quit 1
end
.endc
.end
