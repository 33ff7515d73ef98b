* Bulk-loop start from a latched replica, shared by bulk_start_fast and _slow
* Two slicers side by side, unclocked (phases held in reset: npre = nd = 0 in
* slicer_tb.inc), on one supply, each with its own 10 uA ibias (design review
* DR5):
*   xdut   starts from power-up (ibias ramped, V_BP preset by rst_n);
*   xdut2  starts with its replica statically latched (.ic on osc_p/osc_n,
*          ibias already on at t = 0, so the latch holds until the loop acts).
* Figures: latched_dvbp_mv, V_BP of xdut2 minus that of xdut at tc0 (rows:
* within 5 mV); amp_mv and amp_latched_start_mv, the replicas' differential
* peak amplitudes over the last tamp; settle_preset_us and settle_latched_us
* (settle.inc, unclocked). ERROR and no figures when a measure found nothing,
* a V_BP still moves in the last tamp, or a replica's amplitude is not within
* 20 % of A_ref (aref at 27 C scaled with absolute temperature, as in
* bulk.inc). A_ref is read clocked; since the replica has on-levels of its
* own (doc/failures.md 74) it reads the same unclocked (60.2 mV at tt).
voc oc0 vss {vdd}
vdiff dp vss 10m
ib2 vdd ibias2 10u
rib2 vdd ibias2 10meg
* the second slicer's ibias pin, as slicer_tb.inc has the first's
cib2 ibias2 vss 1p
xdut2 vdd vss inp inn vicm ibias2 rst_n rst can trk lat oc spd q2 qb2 slicer
.ic v(xdut2.xcore.h1)=0.6 v(xdut2.xcore.h2)=0.6
.ic v(xdut2.osc_p)={vdd} v(xdut2.osc_n)=0
baref arefn vss V={aref}*(temper+273.15)/300.15
.csparam trel={trel}
.csparam tamp={tamp}
.control
set num_threads=1
save arefn xdut.vbp xdut.osc_p xdut.osc_n xdut2.vbp xdut2.osc_p xdut2.osc_n
tran 10p $&tc0 0 $&tmax uic
let fail = 0
let ta0 = tc0 - tamp
let tfin = tc0 - 1n
let aref = -1
meas tran aref find v(arefn) at=$&tfin
if aref lt 0
  echo "ERROR: A_ref read-out found nothing"
  let fail = 1
end
let aref_mv = 1000 * aref
let ta1 = tfin
set oscp = xdut2.osc_p
set oscn = xdut2.osc_n
.endc
.include amplitude.inc
.control
let amp2_mv = amp_mv
set oscp = xdut.osc_p
set oscn = xdut.osc_n
.endc
.include amplitude.inc
.control
echo "aref_mv = $&aref_mv"
echo "amp_mv = $&amp_mv"
echo "amp_latched_start_mv = $&amp2_mv"
if (amp_mv lt 0.8*aref_mv) or (amp_mv gt 1.2*aref_mv) or (amp2_mv lt 0.8*aref_mv) or (amp2_mv gt 1.2*aref_mv)
  echo "ERROR: a replica's amplitude is not within 20 % of A_ref"
  let fail = 1
end
let tquiet = tc0 - tamp
set vbpnet = xdut.vbp
.endc
.include settle.inc
.control
let settle_preset_us = settle_us
let vfin_preset = vfin
set vbpnet = xdut2.vbp
.endc
.include settle.inc
.control
let latched_dvbp_mv = 1000 * (vfin - vfin_preset)
echo "settle_preset_us = $&settle_preset_us"
echo "settle_latched_us = $&settle_us"
if fail eq 0
  echo "latched_dvbp_mv = $&latched_dvbp_mv"
else
  echo "ERROR: bulk_start: no figures (see above)"
  quit 1
end
.endc
