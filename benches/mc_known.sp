mc_known: known-answer run of the mc bench, a deliberate input-device threshold shift
* Bulcom design review, DR1: a known input-referred offset must read back as
* raw_mv within 10%. The kit's sg13_lv_nmos takes no threshold-shift
* parameter of its own, but the PSP instance inside it has delvto (the
* kit's mismatch draws it), a shift of the gate voltage exactly: this deck
* sets it with alter. Two runs of the mc bench (mc.inc, nominal devices, or
* the sample's draw elsewhere): M1 of the core (inp side) with its
* threshold raised by dvt, then M2 (inn side) instead. They must read
* raw_mv = +dvt and -dvt; a raw offset counted in cancel too (DR1's
* failure) reads up to twice that. off_mv of each run shows the cancelled
* remainder of the same offset.
* The alter names the schematic's devices (xdut.xcore.xm1, xm2): run it on
* schematic netlists (--schematic once the core is drawn); a device not
* found is an ngspice error and voids the run.
* Figures: known_raw_p_mv, known_raw_n_mv (raw_mv of the two runs),
* known_off_p_mv, known_off_n_mv, known_gain = (raw_p - raw_n)/(2 dvt),
* known_err_pct = the larger error of the two runs in % of dvt, held to
* 10 % by the configuration's row known_offset. A measure that found nothing, a mode whose decisions all had one
* sign, or V_BP moving over 5 mV ends the deck with ERROR and exit 1.
* No memory block here (nmem = 0: mc.inc's two searches only).
.include windows.inc
.param T=2.5n spd=1 tset={tsf} npre=4 nw=1 s0=32m tmx={tmm} dvt=10m nmem=0 sm=0.125m pm=4m
* The configuration's trtol 40, as the mc deck (see there).
.include slicer_tb.inc
.include mc.inc
.include ../spice/slicer.spice
.csparam dvt={dvt}
.control
set num_threads=1
save q sraw soc xdut.vbp
let ta = tc0 + (4*nraw - 0.1)*T
let tb = tc0 + (4*(koff + nraw) - 0.1)*T
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd - 2)*T
set fail = 0

* ---- run 1: M1 (inp side) threshold + dvt
alter @n.xdut.xcore.xm1.nsg13_lv_nmos[delvto] = $&dvt
alter @n.xdut.xcore.xm2.nsg13_lv_nmos[delvto] = 0
let d1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[delvto]
let d2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[delvto]
if (abs(d1 - dvt) gt 1e-9) or (abs(d2) gt 1e-9)
  echo "ERROR: run 1: delvto of M1, M2 reads $&d1, $&d2"
  quit 1
end
tran 10p $&tend 0 $&tmax uic
let r1raw = 1e9
let r1oc = 1e9
meas tran r1raw find v(sraw) at=$&ta
meas tran r1oc find v(soc) at=$&tb
let nq_raw = 0
let nq_off = 0
let k = 0
while k lt nd
  let tq = tc0 + (4*k + 3.5)*T
  let qk = -1
  meas tran qk find v(q) at=$&tq
  if qk lt -0.5
    echo "ERROR: run 1, decision $&k: q not found"
    set fail = 1
  end
  if k lt nraw
    let nq_raw = nq_raw + (qk gt vddv/2)
  end
  if k ge koff
    let nq_off = nq_off + (qk gt vddv/2)
  end
  let k = k + 1
end
if (nq_raw eq 0) or (nq_raw eq nraw) or (nq_off eq 0) or (nq_off eq nraw)
  echo "ERROR: run 1: a mode's decisions all had one sign ($&nq_raw, $&nq_off of $&nraw): beyond the search"
  set fail = 1
end
if (abs(r1raw) gt 1) or (abs(r1oc) gt 1)
  echo "ERROR: run 1: a read-out found nothing"
  set fail = 1
end
* V_BP at the first and the last decision (the include's flag is a vector)
let fail = 0
set vbpnet = xdut.vbp
let vbp_gate = 1
.endc
.include vbp_step.inc
.control
if fail gt 0
  set fail = 1
end
set rawp = "$&r1raw"
set ocp = "$&r1oc"

* ---- run 2: M2 (inn side) threshold + dvt
alter @n.xdut.xcore.xm1.nsg13_lv_nmos[delvto] = 0
alter @n.xdut.xcore.xm2.nsg13_lv_nmos[delvto] = $&dvt
let d1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[delvto]
let d2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[delvto]
if (abs(d1) gt 1e-9) or (abs(d2 - dvt) gt 1e-9)
  echo "ERROR: run 2: delvto of M1, M2 reads $&d1, $&d2"
  quit 1
end
tran 10p $&tend 0 $&tmax uic
let r2raw = 1e9
let r2oc = 1e9
meas tran r2raw find v(sraw) at=$&ta
meas tran r2oc find v(soc) at=$&tb
let nq_raw = 0
let nq_off = 0
let k = 0
while k lt nd
  let tq = tc0 + (4*k + 3.5)*T
  let qk = -1
  meas tran qk find v(q) at=$&tq
  if qk lt -0.5
    echo "ERROR: run 2, decision $&k: q not found"
    set fail = 1
  end
  if k lt nraw
    let nq_raw = nq_raw + (qk gt vddv/2)
  end
  if k ge koff
    let nq_off = nq_off + (qk gt vddv/2)
  end
  let k = k + 1
end
if (nq_raw eq 0) or (nq_raw eq nraw) or (nq_off eq 0) or (nq_off eq nraw)
  echo "ERROR: run 2: a mode's decisions all had one sign ($&nq_raw, $&nq_off of $&nraw): beyond the search"
  set fail = 1
end
if (abs(r2raw) gt 1) or (abs(r2oc) gt 1)
  echo "ERROR: run 2: a read-out found nothing"
  set fail = 1
end
* V_BP at the first and the last decision (the include's flag is a vector)
let fail = 0
set vbpnet = xdut.vbp
let vbp_gate = 1
.endc
.include vbp_step.inc
.control
if fail gt 0
  set fail = 1
end

* ---- figures
if $fail eq 1
  echo "ERROR: mc_known: no figures (see above)"
  quit 1
end
let rp = $rawp
let op = $ocp
let known_raw_p_mv = 1000 * rp
let known_raw_n_mv = 1000 * r2raw
let known_off_p_mv = 1000 * op
let known_off_n_mv = 1000 * r2oc
let known_gain = (rp - r2raw) / (2 * dvt)
let ep = abs(rp - dvt) / dvt * 100
let en = abs(r2raw + dvt) / dvt * 100
let known_err_pct = ep
if en gt ep
  let known_err_pct = en
end
let dvt_mv = dvt * 1000
echo "known_dvt_mv = $&dvt_mv"
echo "known_raw_p_mv = $&known_raw_p_mv"
echo "known_raw_n_mv = $&known_raw_n_mv"
echo "known_off_p_mv = $&known_off_p_mv"
echo "known_off_n_mv = $&known_off_n_mv"
echo "known_gain = $&known_gain"
echo "known_err_pct = $&known_err_pct"
.endc
.end
