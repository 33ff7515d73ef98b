mc: offset with cancellation held off (raw_mv) and on (off_mv), slicer, 100 MS/s
* One mismatch sample a run (Bulcom architecture, "Benches"; design review
* DR1, DR3, DR10). The slicer with bench phase pulses through kit buffers
* into its phases cell (slicer_tb.inc); after rst_n, V_BP settles for tset,
* the phases held in reset but for its last npre = 4 decisions, which run
* clocked: the replica and the bulk loop sit on lines that the core's clocking
* does not load (doc/failures.md 74), so the clock moves V_BP's lock by
* under 1 mV; its start still steps V_BP by about 2.4 mV for some 0.4 us
* at tt, inside the 5 mV over the decisions.
* tset and the step cap: windows.inc. A servo (mc.inc) finds the trip point by binary search: 10
* decisions with oc_en = 0 (raw_mv), then nw = 1 with
* oc_en = 1 that lets the hold capacitors settle, then 10 with oc_en = 1
* (off_mv), the step halved every decision from s0 = 32 mV (to 62.5 uV).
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
* Memory (mc.inc, 4 nmem = 12 decisions after the searches, oc_en = 1):
* memory_mv, the trip point after a decision forced to 0 (at off_mv - 4 mV)
* less the trip point after one forced to 1 (at off_mv + 4 mV), each found
* by a search of nmem steps from sm = 0.125 mV (+-0.25 mV around off_mv, to
* 31 uV); positive when the slicer favours its last decision. The off search
* ends within 62.5 uV of its trip point, inside the band that the memory
* searches span, so a memory under about 0.18 mV stays inside their reach; a
* search that ends outside it also shows an off search that went wrong (with
* sm = 62.5 uV, 7 of 20 samples at tt ended outside it, signoff sim).
* Every decision lengthens the window over which V_BP must stay within 5 mV,
* so the whole run is
* kept at 33 decisions. memory_mv is withheld, with ERROR, when a
* forced decision came out wrong or a search's decisions all had one sign
* (a memory beyond the reach); the other figures are still printed.
* The replica and V_BP over the last tamp of the settle window, before the
* decisions: amp_mv, the replica's differential peak amplitude ((max - min)/2
* of osc_p - osc_n, as the bulk benches read it), amp_ratio = amp_mv over
* A_ref (aref at 27 C, scaled with absolute temperature as U_T is), and
* vbp_drop_mv = VDD - V_BP at the first decision.
.include aref.inc
.include windows.inc
.param T=2.5n spd=1 tset={tsf} npre=4 nw=1 s0=32m tmx={tmm} nmem=3 sm=0.125m pm=4m tamp=0.5u aref={aref_fast}
* The configuration's trtol 40: scratch copies of mismatch samples 4, 5 and
* 16 at tt read raw_mv and off_mv within 7 uV of trtol 15 in 28 % less time.
* The step cap: windows.inc (1 ns read the nominal figures at tt within
* 2.6 uV of 0.5 ns, scratch copies).
.include slicer_tb.inc
.include mc.inc
.include ../spice/slicer.spice
baref arefn vss V={aref}*(temper+273.15)/300.15
.csparam tamp={tamp}
.control
set num_threads=1
save q dp sraw soc sup sdn arefn xdut.vbp xdut.osc_p xdut.osc_n
tran 10p $&tend 0 $&tmax uic
let fail = 0
let failm = 0
* read-outs, 3.9T into the last decision of each mode (after its last step)
let ta = tc0 + (4*nraw - 0.1)*T
let tb = tc0 + (4*(koff + nraw) - 0.1)*T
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
let nq_up = 0
let nq_dn = 0
let nforced = 0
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
  end
  if (k ge koff) and (k lt koff + nraw)
    let nq_off = nq_off + bit
  end
  if k ge koff + nraw
    let pk = k - koff - nraw - 4*floor((k - koff - nraw)/4)
    if ((pk eq 0) and (bit eq 0)) or ((pk eq 2) and (bit eq 1))
      let nforced = nforced + 1
      echo "ERROR: decision $&k: a forced decision came out wrong"
    end
    if pk eq 1
      let nq_up = nq_up + bit
    end
    if pk eq 3
      let nq_dn = nq_dn + bit
    end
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
* memory: the two trip points, 3.9T into the last decision
let tm = tc0 + (4*nd - 0.1)*T
let vup = 1e9
let vdn = 1e9
meas tran vup find v(sup) at=$&tm
meas tran vdn find v(sdn) at=$&tm
if (abs(vup) gt 1) or (abs(vdn) gt 1) or (nforced gt 0)
  echo "ERROR: memory: a read-out found nothing or a forced decision came out wrong"
  let failm = 1
end
if (nq_up eq 0) or (nq_up eq nmem) or (nq_dn eq 0) or (nq_dn eq nmem)
  echo "ERROR: memory: a search's $&nmem decisions all had one sign ($&nq_up, $&nq_dn): beyond +-2 sm"
  let failm = 1
end
* the replica and V_BP over the last tamp before the decisions
let tr0 = tc0 - tamp
let ta0 = tr0
let ta1 = tc0
set oscp = xdut.osc_p
set oscn = xdut.osc_n
.endc
.include amplitude.inc
.control
let aref = -1
let vbpa = -1
meas tran aref find v(arefn) at=$&tc0
meas tran vbpa find v(xdut.vbp) at=$&tc0
if (aref lt 0) or (vbpa lt 0)
  echo "ERROR: a measure of A_ref or of V_BP found nothing"
  let fail = 1
end
let aref_mv = 1000 * aref
let amp_ratio = amp_mv / aref_mv
let vbp_drop_mv = 1000 * (vddv - vbpa)
echo "amp_mv = $&amp_mv"
echo "aref_mv = $&aref_mv"
echo "amp_ratio = $&amp_ratio"
echo "vbp_drop_mv = $&vbp_drop_mv"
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
  if failm eq 0
    let trip_up_mv = 1000 * (voc + vup)
    let trip_dn_mv = 1000 * (voc + vdn)
    let memory_mv = 1000 * (vdn - vup)
    echo "trip_after_1_mv = $&trip_up_mv"
    echo "trip_after_0_mv = $&trip_dn_mv"
    echo "memory_mv = $&memory_mv"
  else
    echo "ERROR: mc: no memory figure (see above)"
  end
else
  echo "ERROR: mc: no figures (see above)"
  quit 1
end
.endc
.end
