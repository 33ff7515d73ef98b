* Bulk-loop start-up checks shared by bulk_fast and bulk_slow (slicer,
* bench phase pulses through kit buffers: slicer_tb.inc). Bulcom
* architecture, "Benches"; design review DR5.
* Two slicers run side by side in one transient, on one supply and one set
* of phases, each with its own 10 uA ibias:
*   xdut   starts from power-up (ibias ramped, V_BP preset by rst_n);
*   xdut2  starts with its replica statically latched (.ic on osc_p/osc_n,
*          ibias already on at t = 0, so the latch holds until the loop acts).
* rst_n is released at trel; the phases are held in reset for tset (clk4
* held), then nd decisions run at +-10 mV (oc_en = 1).
* Figures (xdut):
*   settle_us  from rst_n release to the last time, before the decisions,
*              that V_BP leaves the band of +-5 mV around its value just
*              before the decisions (0 when it never does)
*   drop_mv    VDD - V_BP at the end
*   amp_mv     the replica's differential peak amplitude, (max - min)/2 of
*              osc_p - osc_n over the last tamp before the decisions
*   vbp_step_mv  V_BP at the last decision minus at the first (limit 5)
*   latched_dvbp_mv  V_BP of xdut2 minus that of xdut at the end (limit 5)
*   amp_err_pct  |amp_mv - A_ref| / A_ref in % (limit 20)
* ERROR and exit 1 (no figures) when: a measure found nothing; the final
* amplitude is not within 20 % of A_ref; either replica is not oscillating
* at the end; V_BP moved over 5 mV over the decisions; the latched start
* ends more than 5 mV from the other; a decision is wrong; V_BP's step
* response is under 2 mV or shorter than four loop time constants.
* A_ref is the bulk loop's design amplitude, aref at 27 C (cells/bulkloop.cir
* gives its reading), scaled with absolute temperature as U_T is (node arefn).
* Loop margin (design review DR14), on xdut2, locked and still clocked: at the
* end of the decisions (tend) a current step ipm enters its pump's integrator
* node vint, and the run goes on for tpm. A current d into vint is balanced by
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
*   vbp_pp_mv    V_BP of xdut, max - min over the last two loop time
*                constants of the run (locked, clocked throughout)
* Replica offset (design review DR11): roff is planted as delvto on the
* replica's M1 in both slicers by alter (0 in the bulk benches).
voc oc0 vss {vdd}
vdiff dp vss PULSE(10m -10m {tc0} 20p 20p {4*T-20p} {8*T})
ib2 vdd ibias2 10u
rib2 vdd ibias2 10meg
* the second slicer's ibias pin, as slicer_tb.inc has the first's
cib2 ibias2 vss 1p
xdut2 vdd vss inp inn vicm ibias2 rst_n rst can trk lat oc spd q2 qb2 slicer
.ic v(xdut2.xcore.h1)=0.6 v(xdut2.xcore.h2)=0.6
.ic v(xdut2.osc_p)={vdd} v(xdut2.osc_n)=0
* the margin step: ipm into xdut2's pump integrator node (a flattened node name)
ipm vss xdut2.xloop.vint PWL(0 0 {tend} 0 {tend+1n} {ipm})
.csparam trel={trel}
.csparam tamp={tamp}
.csparam tend2={tend+tpm}
.csparam tpm={tpm}
.csparam roff={roff}
baref arefn vss V={aref}*(temper+273.15)/300.15
.control
set num_threads=1
save q dp arefn xdut.vbp xdut.osc_p xdut.osc_n xdut2.vbp xdut2.osc_p xdut2.osc_n xdut.vsp xdut.vsn
alter @n.xdut.xrep.xm1.nsg13_lv_nmos[delvto] = $&roff
alter @n.xdut2.xrep.xm1.nsg13_lv_nmos[delvto] = $&roff
let roff1 = @n.xdut.xrep.xm1.nsg13_lv_nmos[delvto]
let roff2 = @n.xdut2.xrep.xm1.nsg13_lv_nmos[delvto]
if (abs(roff1 - roff) gt 1e-9) or (abs(roff2 - roff) gt 1e-9)
  echo "ERROR: delvto of the replicas' M1 reads $&roff1, $&roff2, not $&roff"
  quit 1
end
let roff_mv = 1000 * roff
echo "replica_offset_mv = $&roff_mv"
tran 10p $&tend2 0 $&tmax uic
let fail = 0
let od = v(xdut.osc_p) - v(xdut.osc_n)
let od2 = v(xdut2.osc_p) - v(xdut2.osc_n)
* amplitude over the last tamp before the decisions
let ta0 = tc0 - tamp
let omax = -9
let omin = 9
let omax2 = -9
let omin2 = 9
meas tran omax max od from=$&ta0 to=$&tc0
meas tran omin min od from=$&ta0 to=$&tc0
meas tran omax2 max od2 from=$&ta0 to=$&tc0
meas tran omin2 min od2 from=$&ta0 to=$&tc0
if (omax lt -8) or (omin gt 8) or (omax2 lt -8) or (omin2 gt 8)
  echo "ERROR: an amplitude measure found nothing"
  let fail = 1
end
let amp_mv = 1000 * (omax - omin) / 2
let amp2_mv = 1000 * (omax2 - omin2) / 2
let mid_mv = 1000 * (omax + omin) / 2
let aref = -1
meas tran aref find v(arefn) at=$&tc0
if aref lt 0
  echo "ERROR: A_ref read-out found nothing"
  let fail = 1
end
let aref_mv = 1000 * aref
echo "amp_mv = $&amp_mv"
echo "amp_latched_start_mv = $&amp2_mv"
echo "replica_dc_mv = $&mid_mv"
echo "aref_mv = $&aref_mv"
if (amp_mv lt 0.8*aref_mv) or (amp_mv gt 1.2*aref_mv)
  echo "ERROR: the replica's amplitude $&amp_mv mV is not within 20 % of A_ref $&aref_mv mV"
  let fail = 1
end
if (amp2_mv lt 0.5*aref_mv) or (amp2_mv gt 1.5*aref_mv)
  echo "ERROR: the replica started latched is not oscillating near A_ref ($&amp2_mv mV)"
  let fail = 1
end
* V_BP: final value, the latched start's, and the settling time
let tfin = tc0 - 1n
let vfin = -1
let vfin2 = -1
meas tran vfin find v(xdut.vbp) at=$&tfin
meas tran vfin2 find v(xdut2.vbp) at=$&tfin
if (vfin lt 0) or (vfin2 lt 0)
  echo "ERROR: a V_BP read-out found nothing"
  let fail = 1
end
let drop_mv = 1000 * (vddv - vfin)
let latched_dvbp_mv = 1000 * (vfin2 - vfin)
echo "vbp_final_v = $&vfin"
echo "vbp_latched_start_final_v = $&vfin2"
echo "latched_dvbp_mv = $&latched_dvbp_mv"
if abs(latched_dvbp_mv) gt 5
  echo "ERROR: the start from a latched replica ends $&latched_dvbp_mv mV from the other (limit 5)"
  let fail = 1
end
let vhi = vfin + 5m
let vlo = vfin - 5m
let thi = -1
let tlo = -1
* the last crossings of the band's edges between release and the decisions
* (V_BP may never cross one of them: thi and tlo may find nothing)
meas tran thi when v(xdut.vbp)=$&vhi cross=last from=$&trel to=$&tfin
meas tran tlo when v(xdut.vbp)=$&vlo cross=last from=$&trel to=$&tfin
let tlast = trel
if thi gt tlast
  let tlast = thi
end
if tlo gt tlast
  let tlast = tlo
end
let vrel = -1
meas tran vrel find v(xdut.vbp) at=$&trel
if vrel lt 0
  echo "ERROR: V_BP at rst_n release found nothing"
  let fail = 1
end
if (tlast eq trel) and (abs(vrel - vfin) gt 5m)
  echo "ERROR: V_BP is out of its final band at release and never crosses into it"
  let fail = 1
end
let settle_us = (tlast - trel) * 1e6
echo "vbp_settle_us = $&settle_us"
if tlast gt tc0 - tamp
  echo "ERROR: V_BP still moving in the last $&tamp s before the decisions"
  let fail = 1
end
* the decisions: V_BP steady, every decision right
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd - 2)*T
set vbpnet = xdut.vbp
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
* ---- loop margin from xdut2's step response (its ibias steps at tend)
let tpe = tend2 - 1n
let tpa = tend2 - tpm/5
let tp0 = tend - 8*T
let vp0 = -1
meas tran vp0 avg v(xdut2.vbp) from=$&tp0 to=$&tend
let vpe = -1
meas tran vpe avg v(xdut2.vbp) from=$&tpa to=$&tpe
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
  let tw0 = tend + kw*4*T
  let tw9 = tw0 + 4*T
  let vw = -9
  meas tran vw avg v(xdut2.vbp) from=$&tw0 to=$&tw9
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
let ltau = t63 - tend
let loop_tau_us = 1e6 * ltau
echo "loop_tau_us = $&loop_tau_us"
* four time constants leave under 2 % of the move for the final value's window
if tpm lt 4*ltau
  echo "ERROR: the step window tpm is under four loop time constants"
  let fail = 1
end
* V_BP ripple of xdut over the last two loop time constants of the run (locked, clocked)
let tw1 = tpe - 2*ltau
let vwmax = -1
let vwmin = -1
meas tran vwmax max v(xdut.vbp) from=$&tw1 to=$&tpe
meas tran vwmin min v(xdut.vbp) from=$&tw1 to=$&tpe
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
