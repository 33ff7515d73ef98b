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
* ERROR and exit 1 (no figures) when: a measure found nothing; the final
* amplitude is not within 20 % of A_ref; either replica is not oscillating
* at the end; V_BP moved over 5 mV over the decisions; the latched start
* ends more than 5 mV from the other; a decision is wrong.
* A_ref is the bulk loop's design amplitude, aref at 27 C (cells/bulkloop.cir
* gives its reading), scaled with absolute temperature as U_T is (node arefn).
voc oc0 vss {vdd}
vdiff dp vss PULSE(10m -10m {tc0} 20p 20p {4*T-20p} {8*T})
ib2 vdd ibias2 10u
rib2 vdd ibias2 10meg
xdut2 vdd vss inp inn vicm ibias2 rst_n rst can trk lat oc spd q2 qb2 slicer
.ic v(xdut2.xcore.h1)=0.6 v(xdut2.xcore.h2)=0.6
.ic v(xdut2.osc_p)={vdd} v(xdut2.osc_n)=0
.csparam trel={trel}
.csparam tamp={tamp}
baref arefn vss V={aref}*(temper+273.15)/300.15
.control
set num_threads=1
save q dp arefn xdut.vbp xdut.osc_p xdut.osc_n xdut2.vbp xdut2.osc_p xdut2.osc_n
tran 10p $&tend 0 $&tmax uic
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
if fail eq 0
  echo "settle_us = $&settle_us"
  echo "drop_mv = $&drop_mv"
else
  echo "ERROR: bulk: no figures (see above)"
  quit 1
end
.endc
