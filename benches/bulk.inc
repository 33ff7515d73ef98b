* Bulk-loop start-up and regulation, shared by bulk_fast and bulk_slow
* Slicer with bench phase pulses through kit buffers (slicer_tb.inc); Bulcom
* architecture, "Benches"; design review DR5. The slicer starts from power-up
* (ibias ramped, V_BP preset by rst_n); the start from a latched replica is
* the bulk_start benches'. rst_n is released at trel; the phases are held in
* reset for tset but its last npre decisions (clocked), then nd decisions
* run at +-10 mV (oc_en = 1).
* Figures (xdut):
*   settle_us  from rst_n release to the last time, before the decisions,
*              that V_BP leaves the band of +-5 mV around its value just
*              before the decisions (0 when it never does)
*   drop_mv    VDD - V_BP at the end
*   amp_mv     the replica's differential peak amplitude, (max - min)/2 of
*              osc_p - osc_n over the last tamp before the decisions
*   vbp_step_mv  V_BP at the last decision minus at the first (limit 5)
*   amp_err_pct  |amp_mv - A_ref| / A_ref in % (limit 20)
* ERROR and exit 1 (no figures) when: a measure found nothing; the final
* amplitude is not within 20 % of A_ref; V_BP moved over 5 mV over the
* decisions; a decision is wrong; V_BP's step response is under 2 mV or
* shorter than four loop time constants.
* A_ref is the bulk loop's design amplitude, aref at 27 C (cells/bulkloop.cir
* gives its reading), scaled with absolute temperature as U_T is (node arefn).
* Loop margin (design review DR14), locked: the clock stops at the
* end of the decisions (tend, slicer_tb.inc), V_BP settles again unclocked
* for tw, then (tstep) a current step ipm enters its pump's integrator node
* vint, and the run goes on for tpm. Unclocked, because a clocked step window
* was most of the bench's run time (1.5 us fast, 5.5 us slow of decisions in
* two slicers, the latched start then beside this one); the loop is the same, the clock's ripple is read before tend.
* A current d into vint is balanced by
* the pump only once the amplitude has moved by d / g_mp: V_BP moves by
* d / (g_mp k_d K_r) with the closed loop's shape T(s), as for a step of the
* loop's reference. Figures:
*   pm_deg       phase margin, a second-order estimate from the overshoot Mp of
*                V_BP's step response (V_BP averaged over each decision, so
*                the clock's ripple is not read as overshoot):
*                zeta = -ln Mp / sqrt(pi^2 + ln^2 Mp),
*                PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)); with
*                no overshoot it prints the estimate's value at zeta = 1
*                (76.3 deg), a lower bound for a response without overshoot
*   loop_tau_us  time from the step to 63 % of V_BP's move (the loop's time
*                constant, about 1/w_c)
*   vbp_pp_mv    V_BP, max - min over the last two loop time
*                constants before tend (locked, clocked; from tc0 - tamp
*                at most, vbp_pp_window_us)
* Replica offset (design review DR11): roff is planted as delvto on the
* replica's M1 by alter (0 in the bulk benches).
voc oc0 vss {vdd}
vdiff dp vss PULSE(10m -10m {tc0} 20p 20p {4*T-20p} {8*T})
* the margin step: ipm into the pump's integrator node (a flattened node name)
ipm vss xdut.xloop.vint PWL(0 0 {tend+tw} 0 {tend+tw+1n} {ipm})
.csparam trel={trel}
.csparam tamp={tamp}
.csparam tend2={tend+tw+tpm}
.csparam tstep={tend+tw}
.csparam tpm={tpm}
.csparam roff={roff}
baref arefn vss V={aref}*(temper+273.15)/300.15
.control
set num_threads=1
save q dp arefn xdut.vbp xdut.osc_p xdut.osc_n xdut.vsp xdut.vsn
alter @n.xdut.xrep.xm1.nsg13_lv_nmos[delvto] = $&roff
let roff1 = @n.xdut.xrep.xm1.nsg13_lv_nmos[delvto]
if abs(roff1 - roff) gt 1e-9
  echo "ERROR: delvto of the replica's M1 reads $&roff1, not $&roff"
  quit 1
end
let roff_mv = 1000 * roff
echo "replica_offset_mv = $&roff_mv"
tran 10p $&tend2 0 $&tmax uic
let fail = 0
* amplitude over the last tamp before the decisions
let ta0 = tc0 - tamp
let ta1 = tc0
set oscp = xdut.osc_p
set oscn = xdut.osc_n
.endc
.include amplitude.inc
.control
let aref = -1
meas tran aref find v(arefn) at=$&tc0
if aref lt 0
  echo "ERROR: A_ref read-out found nothing"
  let fail = 1
end
let aref_mv = 1000 * aref
echo "amp_mv = $&amp_mv"
echo "replica_dc_mv = $&mid_mv"
echo "aref_mv = $&aref_mv"
if (amp_mv lt 0.8*aref_mv) or (amp_mv gt 1.2*aref_mv)
  echo "ERROR: the replica's amplitude $&amp_mv mV is not within 20 % of A_ref $&aref_mv mV"
  let fail = 1
end
* V_BP: final value and settling time (settle.inc)
let tfin = tc0 - 1n
let tquiet = tc0 - tamp
set vbpnet = xdut.vbp
.endc
.include settle.inc
.control
let drop_mv = 1000 * (vddv - vfin)
echo "vbp_final_v = $&vfin"
echo "vbp_settle_us = $&settle_us"
* the decisions: V_BP steady, every decision right
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd - 2)*T
let vbp_gate = 1
.endc
.include vbp_step.inc
.control
let errors = 0
let k = 0
while k lt nd
  let tx = tc0 + (4*k + 1.5)*T
  let tq = tc0 + (4*k + 3.5)*T
  let xk = 9
  let qk = -1
  meas tran xk find v(dp) at=$&tx
  meas tran qk find v(q) at=$&tq
  if (xk gt 8) or (qk lt -0.5)
    echo "ERROR: decision $&k: a measure found nothing"
    let fail = 1
  end
  if (qk gt vddv/2) ne (xk gt 0)
    let errors = errors + 1
    echo "decision $&k: input $&xk V, q $&qk V: wrong"
  end
  let k = k + 1
end
echo "decision_errors = $&errors"
if errors gt 0
  let fail = 1
  echo "ERROR: $&errors wrong decisions at +-10 mV"
end
* ---- loop margin from the step response (ipm into its vint at tstep)
let tpe = tend2 - 1n
let tpa = tend2 - tpm/5
let tp0 = tend - 8*T
let ts0 = tstep - 8*T
let vp0 = -1
meas tran vp0 avg v(xdut.vbp) from=$&ts0 to=$&tstep
let vpe = -1
meas tran vpe avg v(xdut.vbp) from=$&tpa to=$&tpe
if (vp0 lt 0) or (vpe lt 0)
  echo "ERROR: a step-response measure found nothing"
  let fail = 1
end
let dstep = vpe - vp0
let dstep_mv = 1000 * dstep
echo "step_dvbp_mv = $&dstep_mv"
if abs(dstep_mv) lt 2
  echo "ERROR: V_BP's step response is $&dstep_mv mV, too small to read an overshoot"
  let fail = 1
  let dstep = 1
end
* V_BP averaged over each decision (4 T), so that the clock's ripple on it is
* not read as overshoot: the peak of these averages past the final value,
* and the first average past 63 % of the move (time at the window's middle)
let nw = floor(tpm / (4*T))
let kw = 0
let peak = 0
let t63 = -1
while kw lt nw
  let tw0 = tstep + kw*4*T
  let tw9 = tw0 + 4*T
  let vw = -9
  meas tran vw avg v(xdut.vbp) from=$&tw0 to=$&tw9
  if vw lt -8
    echo "ERROR: window $&kw of the step response found nothing"
    let fail = 1
  end
  let rel = (vw - vp0) / dstep
  if rel - 1 gt peak
    let peak = rel - 1
  end
  if (t63 lt 0) and (rel ge 0.632)
    let t63 = tw0 + 2*T
  end
  let kw = kw + 1
end
let mp = peak
let over_pct = 100 * mp
echo "step_overshoot_pct = $&over_pct"
if mp gt 1e-3
  let lmp = ln(mp)
  let zeta = -lmp / sqrt(pi*pi + lmp*lmp)
else
  let zeta = 1
  echo "no overshoot: pm_deg is the second-order estimate at zeta = 1, a lower bound"
end
let pm_deg = 180 / pi * atan(2*zeta / sqrt(sqrt(1 + 4*zeta*zeta*zeta*zeta) - 2*zeta*zeta))
echo "pm: a second-order estimate from the overshoot of V_BP's step response (design review DR14)"
if t63 lt 0
  echo "ERROR: V_BP's step response never reaches 63 % of its move"
  let fail = 1
end
let ltau = t63 - tstep
let loop_tau_us = 1e6 * ltau
echo "loop_tau_us = $&loop_tau_us"
* four time constants leave under 2 % of the move for the final value's window
if tpm lt 4*ltau
  echo "ERROR: the step window tpm is under four loop time constants"
  let fail = 1
end
* V_BP ripple over the last two loop time constants before tend (locked,
* clocked), or over the clocked span from tc0 - tamp on where two time
* constants reach back past it (the slow corner's loop, about 1 us in fast
* mode, against 1 us of clocked settling): vbp_pp_window_us says which
let tw1 = tend - 2*ltau
if tw1 lt tc0 - tamp
  let tw1 = tc0 - tamp
end
let vbp_pp_window_us = (tend - tw1) * 1e6
echo "vbp_pp_window_us = $&vbp_pp_window_us"
let tw2 = tend - 1p
let vwmax = -1
let vwmin = -1
meas tran vwmax max v(xdut.vbp) from=$&tw1 to=$&tw2
meas tran vwmin min v(xdut.vbp) from=$&tw1 to=$&tw2
if (vwmax lt 0) or (vwmin lt 0)
  echo "ERROR: the V_BP ripple window found nothing"
  let fail = 1
end
let vbp_pp_mv = 1000 * (vwmax - vwmin)
* on-levels clocked against held (design review DR12): the mean over the
* last two decisions minus the mean over the last 8 T before them
let th0 = tc0 - 8*T
let vsp_h = -1
let vsp_c = -1
let vsn_h = -1
let vsn_c = -1
meas tran vsp_h avg v(xdut.vsp) from=$&th0 to=$&tc0
meas tran vsp_c avg v(xdut.vsp) from=$&tp0 to=$&tend
meas tran vsn_h avg v(xdut.vsn) from=$&th0 to=$&tc0
meas tran vsn_c avg v(xdut.vsn) from=$&tp0 to=$&tend
let vsp_shift_mv = 1000 * (vsp_c - vsp_h)
let vsn_shift_mv = 1000 * (vsn_c - vsn_h)
echo "vsp_clocked_shift_mv = $&vsp_shift_mv"
echo "vsn_clocked_shift_mv = $&vsn_shift_mv"
* read-outs also on a failed run (not figures)
echo "pm_estimate_deg = $&pm_deg"
echo "vbp_ripple_pp_mv = $&vbp_pp_mv"
if fail eq 0
  echo "settle_us = $&settle_us"
  echo "drop_mv = $&drop_mv"
  echo "pm_deg = $&pm_deg"
  echo "vbp_pp_mv = $&vbp_pp_mv"
  let amp_err_pct = 100 * abs(amp_mv - aref_mv) / aref_mv
  echo "amp_err_pct = $&amp_err_pct"
else
  echo "ERROR: bulk: no figures (see above)"
  quit 1
end
.endc
