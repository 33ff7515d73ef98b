* stb: phase margin of the core's offset-cancellation loop, a two-pole estimate from the closed-loop response (.ac)
*
* The core alone, biased by the bias cell, held in its cancel state with
* oc_en = 1 (S5/S6 closed, equaliser open, Msn/Msp on, CH in the loop).
* Each feedback device M15/M16 is then diode-connected through S5/S6 onto its
* hold capacitor: the loop lies inside the cell and has no break point, so
* the bench drives a differential AC current into outp/outn and reads the
* closed loop (Bulcom architecture, Benches). Half circuit: output node C_o,
* G0; S5 of resistance R; hold node C_h = CH + C_gs15; g_m15 from the hold
* node back into the output node:
*   v_h / i = 1 / D(s),  v_o / i = (1 + s R C_h) / D(s)
*   D(s) = s^2 R C_h C_o + s (C_o + C_h + G0 R C_h) + (G0 + g_m15)
*        = (G0 + g_m15) (1 + s/(w0 Q) + s^2/w0^2)
* D/G0 is 1 + T, the loop gain T(s) = g_m15 / (s^2 R C_h C_o + s (C_o + C_h
* + G0 R C_h) + G0). The output impedance v_o/i carries the zero 1/(R C_h) of
* S5 and CH; where that zero comes near w0 (R C_h not well below 1/w0) the
* peaking of |v_o/i| measures the loss of loop gain through S5, not Q, and
* reads low margins (at tt 23 deg where the loop gain gives 79). The same
* injection read at the hold nodes, H = v_h/i = 1/D, is the closed-loop
* response with no zero, and the figure is the two-pole estimate from its
* peaking:
*   Q from the peak:   Mp = Q / sqrt(1 - 1/(4 Q^2)), Q^2 = (Mp^2 + Mp sqrt(Mp^2 - 1))/2
*   Q at -90 deg:      there |D| = (G0 + g_m15)/Q, so Q = |H(f90)| / |H(0)|
* The higher Q (the lower margin) of the two readings is taken, so an
* overdamped loop (no peak, Q <= 1/sqrt(2)) is read at -90 deg, never assumed.
* Two-pole relation, T = w_n^2 / (s (s + 2 zeta w_n)), Q = 1/(2 zeta):
*   PM = atan( sqrt( (sqrt(1 + 4 Q^4) + 1) / (2 Q^4) ) )
*   Q = 0.5: 76.3 deg; Q = 1/sqrt(2): 65.5 deg; Q = 1: 51.8 deg; Q = 1.3: 41.5 deg.
* The deck prints how far H departs from the fitted two-pole response (up to
* 2 f90) and the margin that the peaking of |v_o/i| would give, both only as
* information. A phase of H that rises above +45 deg, or H(0) < 0, means
* closed-loop poles in the right half plane: the case is printed as unstable
* with a margin of 0.
*
* Cross-check, printed beside the figure: the return ratio of g_m15, with no
* element inside the loop. The drive enters the node that g_m15 feeds, so
* with B the transfer from there to v_h with g_m15 dead, v_h = B i/(1 + T),
* T = g_m15 B, whence T = g_m15 H / (1 - g_m15 H), exact for the linearised
* circuit. g_m15 is measured in the track state at the same operating point:
* S5/S6 open, each hold node held at its cancel value by a noiseless 100 MOhm
* bench resistor (in track it has no DC path; CH's charge does this in the
* IP), G0 = 1/Z at 1 kHz from the output current drive with a 10 kOhm
* keeper across the outputs (its 2/R taken off; without it the op of a
* core with G0 near zero or below need not be the symmetric one), and the
* output per volt at the hold nodes is -g_m15/(G0 + 2/R). In the cancel runs those resistors
* are 1e15 Ohm. The margin is 180 deg less the angle of T where |T| falls
* through 1, or 0 where the closed loop is unstable (with G0 < 0 the open
* loop has a right-half-plane pole and that angle alone shows nothing);
* T(0) = g_m15/G0 is printed as loop_gain (negative: G0 < 0, the track state
* regenerates; under 1 in magnitude: no unity crossing).
*
* Time constant of the cancel loop (Bulcom architecture, The two loops:
* tau = C_c / (G0 + g_m15), C_c = C_out + CH + C_gs15), from the same
* fitted response: D's first-order coefficient over D(0), which is
* C_c / (G0 + g_m15) with C_c = C_o + C_h + G0 R C_h. At -90 deg the real
* part of D is zero, so tau = 1 / (2 pi f90 q90). Printed beside it, as
* information, the decay time constant of the slower closed-loop pole of
* the fitted two-pole response: 2 Q / w0 where the poles are complex
* (Q > 0.5), else that of the slower real pole; this is the envelope of
* the settling, longer than tau for Q above 1/sqrt(2). tau_fast_ns and
* tau_slow_ns are the larger of the two V_BP ends; the row that holds the
* cancel window against 5 tau at the slow corner divides the phases
* bench's fb_on_ns by tau_fast_ns. Checked in time on a scratch copy of
* this deck at the slow corner (0.4 fC differential into the outputs, V_BP
* = VDD - 0.2385 V, where the mc bench locks): the hold nodes rang at about
* 290 MHz and decayed with 0.61 ns, as the fit gives. In the mc bench's
* clocked cancel at the slow corner (cancel started in mid reset, scratch
* copies, nominal devices) they decayed with about 1.1 ns, with the common
* mode still settling from S5/S6's closing: tau_fast_ns under-reads the
* clocked loop there.
*
* Cases: speed = 1 (100 MS/s) and 0 (12.5 MS/s), V_BP = VDD - 0.25 V and VDD
* (a bench source through 10 kOhm: a bench-set condition here).
* pm_fast_deg and pm_slow_deg are the worst of the two V_BP ends; pm_rr_*
* are the return-ratio margins, worst of the two ends. A plateau, -90 deg or
* unity crossing that is not found is an ERROR: the mode's figures are not
* printed and the deck exits non-zero.
*
* Run with `signoff sim` at tt, slow and fast on the schematic netlists (about
* 8 s a corner). Not run here: the extracted core, mismatch samples, and the
* cancel state in time (a settled loop after the gaps of the phases cell).

* ---------------------------------------------------------------- supplies and bias
.param spd=1 dvbp=0.25 ctrk=0 hv1=0.6 hv2=0.6 ainj=0.5 ahold=0 rhold=1e15 rkeep=1e15
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 10 uA sunk by the IP, 10 MOhm across the source
ib vdd ibias 10u
rib vdd ibias 10meg
* speed pin from a kit buffer
vspd sp0 vss {spd*vdd}
xbsp speed sp0 vdd vss sg13g2_buf_1
* bias nets from the bias cell
xbias vdd vss ibias speed vicm vbn pb vcas vsn vsp bias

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
* Cancel with oc_en = 1, static levels from kit buffers:
* eq=0 eq_b=1 (equaliser open), fb=1 fb_b=0 (S5/S6 closed; ctrk=1 opens them
* for the track-state cross-check), chr=0 chr_b=1 (CH-to-vicm open),
* sw=1 sw_b=0 (Msn/Msp on), en=0 en_b=1 (latch pull-ups off)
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
xdut vdd vss gp gn vicm vbp outp outn vbn pb vcas vsn vsp eq eq_b fb fb_b chr chr_b sw sw_b en en_b core

* differential test current: 0.5 into outp, 0.5 out of outn
iinp vss outp dc 0 ac {ainj}
iinn outn vss dc 0 ac {ainj}

* cross-check only: the hold nodes' DC level in the track-state runs (see above),
* driven differentially at 1 kHz there; 1e15 Ohm in the cancel runs
vh1 hs1 vss dc {hv1} ac {ahold/2} 180
vh2 hs2 vss dc {hv2} ac {ahold/2}
rh1 xdut.h1 hs1 {rhold} noisy=0
rh2 xdut.h2 hs2 {rhold} noisy=0
* cross-check only: keeps the track-state runs at the symmetric operating point
* where G0 is near zero or below (10 kOhm, its 2/R taken off G0); 1e15 Ohm otherwise
rkeep outp outn {rkeep} noisy=0

.control
set num_threads=1
echo "stb: the phase margin is a two-pole estimate from the closed-loop response (.ac), not a broken-loop measurement"
let pi = 3.14159265358979
* results kept in the const plot, visible from every later plot
let pmres = vector(4)
let rrres = vector(4)
let t0res = vector(4)
let errs = vector(4)
let taures = vector(4)
let tdecres = vector(4)
let taures = 0 * taures
let tdecres = 0 * tdecres
let nerr = 0
let k = 0
let hv1 = 0
let hv2 = 0
let g0 = 0
let gk = 0
let gm15 = 0
foreach sp 1 0
  foreach dv 0.25 0
    alterparam spd = $sp
    alterparam dvbp = $dv
    * ---- cancel operating point: the hold values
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
    * ---- track state at the same operating point: G0 and g_m15 at 1 kHz
    alterparam ctrk = 1
    alterparam rhold = 100meg
    alterparam rkeep = 10k
    reset
    ac lin 1 1k 1k
    let const.gk = real(1 / (v(outp) - v(outn)))
    let const.g0 = gk - 2 / 10k
    alterparam ainj = 0
    alterparam ahold = 1
    reset
    ac lin 1 1k 1k
    let const.gm15 = -real((v(outp) - v(outn)) / (v(xdut.h2) - v(xdut.h1))) * gk
    * ---- cancel: closed-loop response to the output current drive
    alterparam ctrk = 0
    alterparam rhold = 1e15
    alterparam rkeep = 1e15
    alterparam ainj = 0.5
    alterparam ahold = 0
    reset
    save outp outn xdut.h1 xdut.h2
    ac dec 50 10k 100g
    let f = real(frequency)
    let hd = v(xdut.h2) - v(xdut.h1)
    let zd = v(outp) - v(outn)
    let hm = mag(hd)
    let zm = mag(zd)
    let hp = cph(hd)
    let n = length(f)
    let h0 = hm[0]
    let err = 0
    let unst = 0
    let pm = -1
    let rr = -1
    * low-frequency plateau: the first two points agree within 0.1%
    if abs(hm[1] / hm[0] - 1) > 1e-3
      echo "stb ERROR: speed=$sp vbp=vdd-$dv: no flat low-frequency plateau of H"
      let err = 1
    end
    * right-half-plane closed-loop poles: H(0) < 0, or a phase rising from DC
    if real(hd[0]) <= 0 | vecmax(hp) > pi/4
      let unst = 1
    end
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
    if unst > 0
      let hpmax = vecmax(hp) * 180/pi
      echo "case speed=$sp vbp=vdd-$dv: closed loop UNSTABLE (H(0) sign or phase of H up to $&hpmax deg: right-half-plane poles); margin 0"
      let pm = 0
      * no settling: the time constants read 1 s, which fails any window
      let const.taures[k] = 1
      let const.tdecres[k] = 1
    else
      if i90 < 1
        echo "stb ERROR: speed=$sp vbp=vdd-$dv: the phase of H does not reach -90 deg below 100 GHz"
        let err = 1
      else
        * Q at -90 deg, interpolated in log f
        let a = hp[i90-1] + pi/2
        let b = hp[i90] + pi/2
        let fr = a / (a - b)
        let f90 = exp(log(f[i90-1]) + fr * (log(f[i90]) - log(f[i90-1])))
        let q90 = exp(log(hm[i90-1]) + fr * (log(hm[i90]) - log(hm[i90-1]))) / h0
        * Q from the peak where there is one
        let mp = vecmax(hm) / h0
        let qpk = 0
        if mp > 1.0001
          let qpk = sqrt((mp^2 + mp*sqrt(mp^2 - 1)) / 2)
        end
        let qq = q90
        if qpk > qq
          let qq = qpk
        end
        let pm = 180/pi * atan(sqrt((sqrt(1 + 4*qq^4) + 1) / (2*qq^4)))
        * the loop's time constant C_c / (G0 + g_m15), and the slower pole's decay
        let w90 = 2*pi*f90
        let tau1 = 1 / (w90 * q90)
        if q90 > 0.5
          let tdec = 2 * q90 / w90
        else
          let tdec = 1 / (w90 * (1/(2*q90) - sqrt(1/(4*q90^2) - 1)))
        end
        let const.taures[k] = tau1
        let const.tdecres[k] = tdec
        let tau1n = tau1 * 1e9
        let tdecn = tdec * 1e9
        * information: departure from the fitted two-pole response up to 2 f90
        let x = f / f90
        let hmod = 1 / ((1 - x^2) + j(x / q90))
        let msk = f le 2*f90
        let ephase = vecmax(abs(hp - cph(hmod)) * msk) * 180/pi
        let emag = vecmax(abs(20*log10(hm/h0) - 20*log10(mag(hmod))) * msk)
        let f90m = f90/1e6
        echo "case speed=$sp vbp=vdd-$dv: f90 = $&f90m MHz, Q at -90 deg $&q90, Q from the peak of H $&qpk (0: no peak), two-pole pm = $&pm deg"
        echo "  two-pole fit up to 2 f90: worst phase error $&ephase deg, magnitude error $&emag dB (information)"
        echo "  tau = C_c/(G0 + g_m15) = $&tau1n ns; the slower closed-loop pole decays with $&tdecn ns (information)"
      end
    end
    * information: the same estimate from the peaking of |v_o/i| (S5 zero in it)
    let mpz = vecmax(zm) / zm[0]
    if mpz > 1.0001
      let qz = sqrt((mpz^2 + mpz*sqrt(mpz^2 - 1)) / 2)
      let pmz = 180/pi * atan(sqrt((sqrt(1 + 4*qz^4) + 1) / (2*qz^4)))
      let pkz = 20*log10(mpz)
      echo "  peaking of |Z_out| $&pkz dB would read $&pmz deg (counts the S5 zero; information)"
    else
      echo "  |Z_out| does not peak (information)"
    end
    * cross-check: return ratio of g_m15
    let g0u = g0 * 1e6
    let gmu = gm15 * 1e6
    if gm15 <= 0
      echo "stb ERROR: speed=$sp vbp=vdd-$dv: g_m15 not positive ($&gmu uS) in the track-state run"
      let err = 1
    else
      let tr = gm15 * hd / (1 - gm15 * hd)
      let tm = mag(tr)
      let tph = cph(tr)
      let t0 = real(tr[0])
      let const.t0res[k] = t0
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
      if tm[0] <= 1
        echo "return ratio speed=$sp vbp=vdd-$dv: g_m15 $&gmu uS, G0 $&g0u uS, T(0) = $&t0: |T| under 1 at all frequencies, no crossover"
        let rr = 180
      else
        if ic < 1
          echo "stb ERROR: speed=$sp vbp=vdd-$dv: |T| does not fall through 1 below 100 GHz"
          let err = 1
        else
          * angle of T at |T| = 1 (interpolated), wrapped into (-180, 180]
          let phc = tph[ic-1] + (tph[ic] - tph[ic-1]) * (tm[ic-1] - 1) / (tm[ic-1] - tm[ic])
          let phw = phc - 2*pi*floor((phc + pi) / (2*pi))
          let rr = 180 - abs(phw) * 180/pi
          let fcm = f[ic] / 1e6
          echo "return ratio speed=$sp vbp=vdd-$dv: g_m15 $&gmu uS, G0 $&g0u uS, T(0) = $&t0, crossover near $&fcm MHz, margin $&rr deg"
          if unst > 0
            * G0 < 0 puts an open-loop pole in the right half plane: the angle
            * at crossover then does not show stability; the closed loop does
            echo "  the closed loop is unstable: return-ratio margin taken as 0"
            let rr = 0
          end
        end
      end
    end
    let const.pmres[k] = pm
    let const.rrres[k] = rr
    let const.errs[k] = err
    let const.nerr = nerr + err
    let const.k = k + 1
  end
end
setplot const
* a mode's figures are printed only when both V_BP ends gave every reading
if errs[0] + errs[1] eq 0
  let pm_fast = pmres[0]
  if pmres[1] < pm_fast
    let pm_fast = pmres[1]
  end
  let rr_fast = rrres[0]
  if rrres[1] < rr_fast
    let rr_fast = rrres[1]
  end
  let t0f = t0res[0]
  if t0res[1] < t0f
    let t0f = t0res[1]
  end
  let pmf_lo = pmres[0]
  let pmf_hi = pmres[1]
  echo "pm_fast_vbplo_deg = $&pmf_lo"
  echo "pm_fast_vbphi_deg = $&pmf_hi"
  echo "pm_fast_deg = $&pm_fast"
  echo "pm_rr_fast_deg = $&rr_fast"
  echo "loop_gain_fast = $&t0f"
  let tauf_lo = taures[0] * 1e9
  let tauf_hi = taures[1] * 1e9
  let tau_fast_ns = tauf_lo
  if tauf_hi > tau_fast_ns
    let tau_fast_ns = tauf_hi
  end
  let tdec_fast_ns = tdecres[0] * 1e9
  if tdecres[1] * 1e9 > tdec_fast_ns
    let tdec_fast_ns = tdecres[1] * 1e9
  end
  echo "tau_fast_vbplo_ns = $&tauf_lo"
  echo "tau_fast_vbphi_ns = $&tauf_hi"
  echo "tau_fast_ns = $&tau_fast_ns"
  echo "tau_decay_fast_ns = $&tdec_fast_ns"
else
  echo "stb ERROR: a reading is missing at 100 MS/s; pm_fast_deg not printed"
end
if errs[2] + errs[3] eq 0
  let pm_slow = pmres[2]
  if pmres[3] < pm_slow
    let pm_slow = pmres[3]
  end
  let rr_slow = rrres[2]
  if rrres[3] < rr_slow
    let rr_slow = rrres[3]
  end
  let t0s = t0res[2]
  if t0res[3] < t0s
    let t0s = t0res[3]
  end
  let pms_lo = pmres[2]
  let pms_hi = pmres[3]
  echo "pm_slow_vbplo_deg = $&pms_lo"
  echo "pm_slow_vbphi_deg = $&pms_hi"
  echo "pm_slow_deg = $&pm_slow"
  echo "pm_rr_slow_deg = $&rr_slow"
  echo "loop_gain_slow = $&t0s"
  let taus_lo = taures[2] * 1e9
  let taus_hi = taures[3] * 1e9
  let tau_slow_ns = taus_lo
  if taus_hi > tau_slow_ns
    let tau_slow_ns = taus_hi
  end
  let tdec_slow_ns = tdecres[2] * 1e9
  if tdecres[3] * 1e9 > tdec_slow_ns
    let tdec_slow_ns = tdecres[3] * 1e9
  end
  echo "tau_slow_vbplo_ns = $&taus_lo"
  echo "tau_slow_vbphi_ns = $&taus_hi"
  echo "tau_slow_ns = $&tau_slow_ns"
  echo "tau_decay_slow_ns = $&tdec_slow_ns"
else
  echo "stb ERROR: a reading is missing at 12.5 MS/s; pm_slow_deg not printed"
end
if nerr > 0
  echo "stb ERROR: $&nerr case(s) without every reading"
  quit 1
end
.endc
.end
