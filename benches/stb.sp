* stb: phase margin of the core's offset-cancellation loop (two-pole estimate from .ac)
*
* The core alone, held in the cancel state (oc_en = 1), CH in. In cancel each
* feedback device M15/M16 is diode-connected through S5/S6 onto its hold
* capacitor, so the loop lies inside the cell and has no break point. The
* bench injects a differential AC current into outp/outn and reads the
* closed-loop response. Half circuit: output node C_o, G0; S5 (R); hold node
* C_h = CH + C_gs15; g_m15 from the hold node back into the output node:
*   i = v_o (G0 + s C_o) + (g_m15 + s C_h) v_o / (1 + s R C_h)
*   v_h / i = 1 / D(s),  v_o / i = (1 + s R C_h) / D(s)
*   D(s) = s^2 R C_h C_o + s (C_o + C_h + G0 R C_h) + (G0 + g_m15)
*        = (G0 + g_m15) (1 + s/(w0 Q) + s^2/w0^2)
* D is also 1 + T(s) (times its constant), with the loop gain
*   T(s) = g_m15 / (s^2 R C_h C_o + s (C_o + C_h + G0 R C_h) + G0).
* The output impedance carries the S5 zero 1/(R C_h), close to w0 here, so
* its peaking overstates Q (it is printed, not used); the hold-node voltage of
* the same injection is the plain two-pole response H = 1/D. Q is read twice:
* where the phase of H crosses -90 deg (there |D| = (G0 + g_m15)/Q, so
* Q = |H(f90)|/|H(0)|, which needs no peaking), and from the peak of |H| where
* it has one (Mp = Q / sqrt(1 - 1/(4 Q^2))). The higher Q, the lower margin,
* is taken. An overdamped loop (no peak, Q <= 1/sqrt(2)) is thus measured at
* -90 deg, never assumed. The reading must describe H up to 2 f90 within
* 20 deg and 3 dB: where it does not (say S5 so resistive that the loop runs
* through C_gd15 instead), the two-pole estimate does not apply, the run
* prints why and that mode's figures are left out (its row then fails).

* Two-pole relation, loop gain T = w_n^2 / (s (s + 2 zeta w_n)) (DC gain
* g_m15/G0 >> 1), closed loop w0 = w_n, Q = 1/(2 zeta). Crossover |T| = 1:
*   w_c^2 = w_n^2 (sqrt(1 + 4 zeta^4) - 2 zeta^2)
*   PM = 90 - atan(w_c / (2 zeta w_n)) = atan(2 zeta w_n / w_c)
*   tan^2 PM = 2 / (sqrt(1 + 4 Q^4) - 1) = (sqrt(1 + 4 Q^4) + 1) / (2 Q^4)
*   PM = atan( sqrt( (sqrt(1 + 4 Q^4) + 1) / (2 Q^4) ) )
* Q = 0.5: 76.3 deg; Q = 1/sqrt(2) (edge of peaking): 65.5 deg; Q = 1: 51.8 deg.
* Settling: the slower closed-loop pole, time constant 2Q/w0 for Q > 0.5 (the
* envelope) and 2Q / (w0 (1 - sqrt(1 - 4 Q^2))) for Q <= 0.5; for small Q
* this is (C_o + C_h)/(G0 + g_m15), the architecture's tau.
*
* Cases: speed = 1 (100 MS/s) and 0 (12.5 MS/s), V_BP = VDD - 0.25 V and VDD.
* pm_fast_deg and pm_slow_deg are the worst of the two V_BP ends;
* tau_cancel_ns (fast) and tau_cancel_slow_ns the longer settling constant.
*
* Cross-check, printed only (an echo line, no figure): the return ratio of
* g_m15. The drive enters at the node that g_m15 feeds, so with B the
* transfer from that node to v_h with g_m15 off, v_h = B i / (1 + T) and
* T = g_m15 B, whence T = g_m15 H / (1 - g_m15 H), exact for the linearised
* circuit. g_m15 comes from the track state (S5/S6 open, hold nodes held at
* their cancel values): G0 = 1/Z at 1 kHz, and the output per volt at the
* hold nodes is -g_m15/G0. Its margin is read where |T| falls through 1.
* Its DC value g_m15/G0, the lower of the two V_BP ends, is printed as
* loop_gain_fast and loop_gain_slow (under 1: the cancellation has no gain,
* and a two-pole margin then means little; negative: G0 < 0).

* ---------------------------------------------------------------- supplies and bias
.param spd=1 dvbp=0.25 ctrk=0 hv1=0.6 hv2=0.6 ainj=0.5 ahold=0 rhold=1e15
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 10 uA sunk by the IP, 10 MOhm across the source
ib vdd ibias 10u
rib vdd ibias 10meg
* speed pin from a kit buffer
vspd sp0 vss {spd*vdd}
xbsp speed sp0 vdd vss sg13g2_buf_1
* bias nets from the bias cell
xbias vdd vss ibias speed vbn vcas vsn vsp bias

* vicm 0.7 V through 10 kOhm; the gates held at vicm as the input switches
* do in cancel (1 kOhm each for S3/S4)
vcm vcm0 vss 0.7
rcm vcm0 vicm 10k
rgp vicm gp 1k
rgn vicm gn 1k

* V_BP: bench source at VDD - dvbp through 10 kOhm
vbps vdd vbp0 {dvbp}
rbp vbp0 vbp 10k

* ---------------------------------------------------------------- phase pins
* Cancel with oc_en = 1, as static levels from kit buffers:
* eq=0 eq_b=1, fb=1 fb_b=0, chr=0 chr_b=1, sw=1 sw_b=0, en=0 en_b=1
xbeq  eq   vss vdd vss sg13g2_buf_1
xbeqb eq_b vdd vdd vss sg13g2_buf_1
vlfb  lfb  vss {(1-ctrk)*vdd}
vlfbb lfbb vss {ctrk*vdd}
xbfb  fb   lfb  vdd vss sg13g2_buf_1
xbfbb fb_b lfbb vdd vss sg13g2_buf_1
xbch  chr  vss vdd vss sg13g2_buf_1
xbchb chr_b vdd vdd vss sg13g2_buf_1
xbsw  sw   vdd vdd vss sg13g2_buf_1
xbswb sw_b vss vdd vss sg13g2_buf_1
xben  en   vss vdd vss sg13g2_buf_1
xbenb en_b vdd vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- the core
xdut vdd vss gp gn vicm vbp outp outn vbn vcas vsn vsp eq eq_b fb fb_b chr chr_b sw sw_b en en_b core

* differential test current: +0.5 into outp, 0.5 out of outn
iinp vss outp dc 0 ac {ainj}
iinn outn vss dc 0 ac {ainj}

* cross-check only: in the track-state runs a noiseless 100 MOhm holds each
* hold node at its cancel value (it has no DC path in track) and drives it
* differentially at 1 kHz; in cancel it is 1e15 Ohm, i.e. absent
vh1 hs1 vss dc {hv1} ac {ahold/2} 180
vh2 hs2 vss dc {hv2} ac {ahold/2}
rh1 xdut.h1 hs1 {rhold} noisy=0
rh2 xdut.h2 hs2 {rhold} noisy=0

.control
set num_threads=1
echo "stb: the phase margin is a two-pole estimate from the closed-loop response (.ac), not a broken-loop measurement"
let pi = 3.14159265358979
* results kept in the const plot, visible from every later plot
let pmres = vector(4)
let qres = vector(4)
let taures = vector(4)
let nfail = 0
let k = 0
let hv1 = 0
let hv2 = 0
let g0 = 0
let gm15 = 0
let gmres = vector(4)
let t0res = vector(4)
foreach sp 1 0
  foreach dv 0.25 0
    alterparam spd = $sp
    alterparam dvbp = $dv
    * cancel operating point: the hold values
    alterparam ctrk = 0
    alterparam rhold = 1e15
    alterparam ainj = 0.5
    alterparam ahold = 0
    reset
    op
    let const.hv1 = v(xdut.h1)
    let const.hv2 = v(xdut.h2)
    alterparam hv1 = $&hv1
    alterparam hv2 = $&hv2
    * cross-check: g_m15 from the track state, hold nodes held at those values:
    * G0 = 1/Z(1 kHz) with the output current drive, and the output per volt
    * at the hold nodes is -g_m15/G0
    alterparam ctrk = 1
    alterparam rhold = 100meg
    reset
    ac lin 1 1k 1k
    let const.g0 = real(1 / (v(outp) - v(outn)))
    alterparam ainj = 0
    alterparam ahold = 1
    reset
    ac lin 1 1k 1k
    let const.gm15 = -real((v(outp) - v(outn)) / (v(xdut.h2) - v(xdut.h1))) * g0
    let const.gmres[k] = gm15
    * the cancel state: closed-loop response to the output current drive
    alterparam ctrk = 0
    alterparam rhold = 1e15
    alterparam ainj = 0.5
    alterparam ahold = 0
    reset
    save outp outn xdut.h1 xdut.h2
    ac dec 50 100k 100g
    let f = real(frequency)
    let hd = v(xdut.h2) - v(xdut.h1)
    let zd = v(outp) - v(outn)
    let hm = mag(hd)
    let zm = mag(zd)
    let hp = cph(hd)
    let n = length(f)
    * low-frequency plateau: the first two points agree within 0.1%
    let h0 = hm[0]
    let flat = abs(hm[1] / hm[0] - 1)
    * first crossing of -90 deg
    let i = 1
    let i90 = -1
    while i < n
      if i90 < 0
        if hp[i] <= -pi/2
          let i90 = i
        end
      end
      let i = i + 1
    end
    let pm = -1
    let qq = -1
    let tau = -1
    if i90 < 1 | flat > 1e-3
      echo "stb error: speed=$sp vbp=vdd-$dv: no -90 deg crossing or no flat low-frequency plateau"
      let const.nfail = nfail + 1
    else
      * Q at -90 deg, interpolated in log f
      let a = hp[i90-1] + pi/2
      let b = hp[i90] + pi/2
      let fr = a / (a - b)
      let f90 = exp(log(f[i90-1]) + fr * (log(f[i90]) - log(f[i90-1])))
      let q90 = exp(log(hm[i90-1]) + fr * (log(hm[i90]) - log(hm[i90-1]))) / h0
      * Q from the peak where there is one: Mp = Q / sqrt(1 - 1/(4 Q^2)), so
      * Q^2 = (Mp^2 + Mp sqrt(Mp^2 - 1)) / 2; no peak only says Q <= 1/sqrt(2)
      let mp = vecmax(hm) / h0
      let qpk = 0
      if mp > 1.0001
        let qpk = sqrt((mp^2 + mp*sqrt(mp^2 - 1)) / 2)
      end
      * the worse (higher) of the two readings of the same response
      let qq = q90
      if qpk > qq
        let qq = qpk
      end
      let pm = 180/pi * atan(sqrt((sqrt(1 + 4*qq^4) + 1) / (2*qq^4)))
      let w0 = 2*pi*f90
      if qq > 0.5
        let tau = 2*qq / w0
      else
        let tau = 2*qq / (w0 * (1 - sqrt(1 - 4*qq^2)))
      end
      * the two-pole reading (f90, q90) must describe the response up to 2 f90
      * within 20 deg and 3 dB, or the estimate does not apply and the run fails
      let x = f / f90
      let hmod = 1 / ((1 - x^2) + j(x / q90))
      let msk = f le 2*f90
      let ephase = vecmax(abs(hp - cph(hmod)) * msk) * 180/pi
      let emag = vecmax(abs(20*log10(hm/h0) - 20*log10(mag(hmod))) * msk)
      let pkz = 20*log10(vecmax(zm) / zm[0])
      let f90m = f90/1e6
      let taun = tau*1e9
      echo "case speed=$sp vbp=vdd-$dv: f90 = $&f90m MHz, Q at -90 deg $&q90, Q from the peak $&qpk (0: no peak), pm = $&pm deg, tau = $&taun ns; peak of |Z| $&pkz dB (S5 zero in it)"
      echo "fit speed=$sp vbp=vdd-$dv: worst phase error $&ephase deg, worst magnitude error $&emag dB up to 2 f90"
      if ephase > 20 | emag > 3
        echo "stb error: speed=$sp vbp=vdd-$dv: the response is not two-pole up to 2 f90; no estimate"
        let const.nfail = nfail + 1
        let pm = -1
        let qq = -1
        let tau = -1
      end
    end
    * cross-check, printed only: the return ratio of g_m15 from the same
    * response. With the drive at the node that g_m15 feeds, v_h = B i/(1 + T)
    * and T = g_m15 B, so T = g_m15 H / (1 - g_m15 H), H = v_h/i (here hd).
    let tr = gm15 * hd / (1 - gm15 * hd)
    let tm = mag(tr)
    let tph = cph(tr)
    let t0 = real(tr[0])
    let const.t0res[k] = t0
    let gmu = gm15 * 1e6
    let g0u = g0 * 1e6
    let ic = -1
    let i = 1
    while i < n
      if ic < 0
        if tm[i] <= 1 & tm[i-1] > 1
          let ic = i
        end
      end
      let i = i + 1
    end
    if ic > 0
      let pmrr = 180 + 180/pi * (tph[ic-1] + (tph[ic] - tph[ic-1]) * (tm[ic-1] - 1) / (tm[ic-1] - tm[ic]))
      let fcm = f[ic] / 1e6
      echo "return ratio speed=$sp vbp=vdd-$dv: g_m15 $&gmu uS, G0 $&g0u uS, T(0) = $&t0, unity gain near $&fcm MHz, margin $&pmrr deg"
    else
      echo "return ratio speed=$sp vbp=vdd-$dv: g_m15 $&gmu uS, G0 $&g0u uS, T(0) = $&t0, no unity-gain crossing"
    end
    let const.pmres[k] = pm
    let const.qres[k] = qq
    let const.taures[k] = tau
    let const.k = k + 1
  end
end
setplot const
* a mode's figures are printed only when both of its V_BP cases gave a valid
* estimate; a missing figure fails its row, and the error lines above say why
let okf = 1
let oks = 1
if taures[0] < 0 | taures[1] < 0
  let okf = 0
end
if taures[2] < 0 | taures[3] < 0
  let oks = 0
end
if okf > 0
  let pmf_lo = pmres[0]
  let pmf_hi = pmres[1]
  let pm_fast = pmf_lo
  if pmf_hi < pm_fast
    let pm_fast = pmf_hi
  end
  let tf = taures[0] * 1e9
  if taures[1] * 1e9 > tf
    let tf = taures[1] * 1e9
  end
  echo "pm_fast_vbplo_deg = $&pmf_lo"
  echo "pm_fast_vbphi_deg = $&pmf_hi"
  echo "pm_fast_deg = $&pm_fast"
  echo "tau_cancel_ns = $&tf"
  let t0f = t0res[0]
  if t0res[1] < t0f
    let t0f = t0res[1]
  end
  echo "loop_gain_fast = $&t0f"
else
  echo "stb error: no estimate at 100 MS/s, pm_fast_deg not printed"
end
if oks > 0
  let pms_lo = pmres[2]
  let pms_hi = pmres[3]
  let pm_slow = pms_lo
  if pms_hi < pm_slow
    let pm_slow = pms_hi
  end
  let ts = taures[2] * 1e9
  if taures[3] * 1e9 > ts
    let ts = taures[3] * 1e9
  end
  echo "pm_slow_vbplo_deg = $&pms_lo"
  echo "pm_slow_vbphi_deg = $&pms_hi"
  echo "pm_slow_deg = $&pm_slow"
  echo "tau_cancel_slow_ns = $&ts"
  let t0s = t0res[2]
  if t0res[3] < t0s
    let t0s = t0res[3]
  end
  echo "loop_gain_slow = $&t0s"
else
  echo "stb error: no estimate at 12.5 MS/s, pm_slow_deg not printed"
end
.endc
.end
