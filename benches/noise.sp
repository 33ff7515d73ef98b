* noise: input-referred noise of insw + core, 100 MS/s, an estimate from .noise
*
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the clocked noise is estimated from two stationary .noise
* runs, each around its phase's operating point:
*
* Track (vn_track): insw passes inp/inn (through 1 kOhm each) to the core in
* its track state (S5/S6 open, CH holding). The core integrates its input
* current for T_track and the latch reads the sum, so the input-referred
* density S_in(f) (inoise of v(outp,outn) to the input source) is weighted
* by the window's power response sinc^2(pi f T_track), whose integral over
* f is 1/(2 T_track), the integrator's noise bandwidth:
*   vn_track^2 = int S_in(f) sinc^2(pi f T_track) df,  1 MHz .. 20 GHz
* Above f = 1/T_track the sinc^2 is replaced by its mean, 1/(2 (pi f T)^2), so
* a log grid suffices; the deck checks the weight's own integral against
* 1/(2 T_track). Below 1 MHz the cancellation, renewed every 10 ns, removes
* the noise as offset: starting at 1 MHz with no such high-pass is
* conservative for flicker noise. The 1 kOhm source resistors are in it.
*
* Cancel (vn_cancel): in cancel the loop closes through S5/S6 and, when they
* open, CH keeps the loop's noise: kT/C_c and the feedback amplifier's own
* noise. Its total differential variance is the integral of the .noise
* density of v(h2,h1) in the cancel state (1 MHz .. 100 GHz). In track a
* hold error v_h acts as g_m15 v_h against g_m1 v_in, so it reaches the
* input times g_m15/g_m1 (Bulcom architecture, Budgets), read here from the circuit:
* in the track state, the differential output per volt at the hold nodes
* over the output per volt at the input, at 1 kHz (G0 drops out of the
* ratio):
*   vn_cancel = (g_m15/g_m1) sqrt( int S_h(f) df )
* vn_mv = sqrt(vn_track^2 + vn_cancel^2). Not included: the output-node
* noise left at the start of track (divided by the track gain
* g_m1 T_track/C_out) and the latch phase.
*
* The hold nodes have no DC path in track. In the track runs a noiseless
* bench resistor of 100 MOhm holds each at the value that the cancel
* operating point gives it (computed first, in this deck), as the charge on
* CH would; against CH it matters only below 40 kHz. In the cancel runs it
* is 1e15 Ohm, i.e. absent.
*
* Printed: vn_mv and its parts, vn_track_mv, vn_cancel_mv, vn_hold_mv (the
* differential noise sampled on CH, kT/C_c and amplifier noise together) and
* gm15_over_gm1. A failed check (unbalanced track point, no gain, a window
* integral off by over 2%, a noise integral that is not a positive number)
* prints an error and exits non-zero. Run with `signoff sim` at tt, slow and
* fast on the schematic netlists (about 4 s a corner); not run: the 12.5 MS/s
* mode, V_BP at its ends, mismatch samples, the extracted core.

* ins = 1: insw passes the inputs (track), 0: gates to vicm (cancel)
* ctrk = 1: core in track (S5/S6 open), 0: core in cancel (S5/S6 closed)
.param ins=1 ctrk=1 hv1=0.6 hv2=0.6 ahold=0 ain=1 rhold=100meg
.param spd=1

* ---------------------------------------------------------------- supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 10 uA sunk by the IP, 10 MOhm across the source
ib vdd ibias 10u
rib vdd ibias 10meg
* speed pin from a kit buffer: 100 MS/s
vspd sp0 vss {spd*vdd}
xbsp speed sp0 vdd vss sg13g2_buf_1
* bias nets from the bias cell
xbias vdd vss ibias speed vicm vbn pb vcas vsn vsp bias

* vicm 0.7 V through 10 kOhm
vcm vcm0 vss 0.7
rcm vcm0 vicm 10k

* inputs at vicm through 1 kOhm each; the differential test source on the p side
vcp inpx vss 0.7
vin inps inpx dc 0 ac {ain}
vcn inns vss 0.7
rp inps inp 1k
rn inns inn 1k

* V_BP mid-range, VDD - 0.125 V, through 10 kOhm
vbps vdd vbp0 0.125
rbp vbp0 vbp 10k

* ---------------------------------------------------------------- phase pins from kit buffers
vlin  lin  vss {ins*vdd}
vlinb linb vss {(1-ins)*vdd}
vlfb  lfb  vss {(1-ctrk)*vdd}
vlfbb lfbb vss {ctrk*vdd}
xbsi  s_in    lin  vdd vss sg13g2_buf_1
xbsib s_in_b  linb vdd vss sg13g2_buf_1
xbsv  s_vcm   linb vdd vss sg13g2_buf_1
xbsvb s_vcm_b lin  vdd vss sg13g2_buf_1
xbfb  fb   lfb  vdd vss sg13g2_buf_1
xbfbb fb_b lfbb vdd vss sg13g2_buf_1
xbeq  eq   vss vdd vss sg13g2_buf_1
xbeqb eq_b vdd vdd vss sg13g2_buf_1
xbch  chr  vss vdd vss sg13g2_buf_1
xbchb chr_b vdd vdd vss sg13g2_buf_1
xbsw  sw   vdd vdd vss sg13g2_buf_1
xbswb sw_b vss vdd vss sg13g2_buf_1
xben  en   vss vdd vss sg13g2_buf_1
xbenb en_b vdd vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- the blocks
xsw vdd vss inp inn vicm gp gn s_vcm s_vcm_b s_in s_in_b insw
xdut vdd vss gp gn vicm vbp outp outn vbn pb vcas vsn vsp eq eq_b fb fb_b chr chr_b sw sw_b en en_b core

* hold-node DC level in track (see above); ahold drives them differentially at 1 kHz
vh1 hs1 vss dc {hv1} ac {ahold/2} 180
vh2 hs2 vss dc {hv2} ac {ahold/2}
rh1 xdut.h1 hs1 {rhold} noisy=0
rh2 xdut.h2 hs2 {rhold} noisy=0

.control
set num_threads=1
echo "noise: an estimate from .noise around each phase's operating point (no periodic noise analysis in ngspice)"
* results kept in the const plot, visible from every later plot
let nfail = 0
let kgm = 0
let h1a = 0
let h2a = 0
let a_in = 0
let a_h = 0
let vh2 = 0
let vt2 = 0
let wint = 0
let pi = 3.14159265358979
* T_track at 100 MS/s: a quarter of the 10 ns decision less the phase gaps
let tt = 2.1e-9

* ---- 1. cancel operating point: the hold values
alterparam ins = 0
alterparam ctrk = 0
alterparam rhold = 1e15
reset
op
let const.h1a = v(xdut.h1)
let const.h2a = v(xdut.h2)
let ovcm = (v(outp) + v(outn))/2
echo "cancel: h1 = $&h1a V, h2 = $&h2a V, output CM = $&ovcm V"
alterparam hv1 = $&h1a
alterparam hv2 = $&h2a

* ---- 2. cancel: total differential noise on CH
reset
noise v(xdut.h2, xdut.h1) vin dec 50 1meg 100g
setplot previous
let sh = onoise_spectrum^2
let ih = integ(sh)
let nh = length(ih)
let const.vh2 = ih[nh-1]
let vhr = sqrt(vh2)*1e3
echo "cancel: differential hold noise $&vhr mV rms (1 MHz .. 100 GHz)"

* ---- 3. track: g_m15/g_m1, output per volt at the hold nodes over output per volt at the input, 1 kHz
alterparam ins = 1
alterparam ctrk = 1
alterparam rhold = 100meg
alterparam ain = 1
alterparam ahold = 0
reset
op
let t1 = v(xdut.h1)
let tcm = (v(outp) + v(outn))/2
let tdo = v(outp) - v(outn)
echo "track: h1 = $&t1 V, output CM = $&tcm V, output difference = $&tdo V"
* the track operating point must be the balanced one, hold nodes where cancel left them
if abs(tdo) > 1e-3 | abs(t1 - h1a) > 5e-3
  echo "noise error: the track operating point is not balanced or lost the hold value"
  let const.nfail = nfail + 1
end
ac lin 1 1k 1k
let const.a_in = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
alterparam ain = 0
alterparam ahold = 1
reset
ac lin 1 1k 1k
let const.a_h = mag((v(outp) - v(outn)) / (v(xdut.h2) - v(xdut.h1)))
let const.kgm = a_h / a_in
echo "track: gain from the input $&a_in, from the hold nodes $&a_h, g_m15/g_m1 = $&kgm"
if a_in <= 0 | a_h <= 0
  echo "noise error: no gain measured in track"
  let const.nfail = nfail + 1
end

* ---- 4. track: input-referred density, windowed by the track integration
alterparam ain = 1
alterparam ahold = 0
reset
noise v(outp, outn) vin dec 100 1meg 20g
setplot previous
let f = real(frequency)
let si = inoise_spectrum^2
let x = pi * f * tt
let lo = x lt pi
let w = lo * (sin(x)/x)^2 + (1 - lo) * 0.5/(x^2)
let iw = integ(w)
let ii = integ(si * w)
let n = length(f)
* the weight alone must integrate to 1/(2 T_track) less the part below 1 MHz
let const.wint = iw[n-1] * 2 * tt
let const.vt2 = ii[n-1]
let sd1 = sqrt(si[0]) * 1e9
let i100 = 200
let sd100 = sqrt(si[i100]) * 1e9
echo "track: input-referred density $&sd1 nV/rtHz at 1 MHz, $&sd100 nV/rtHz at 100 MHz; window weight integral x 2T = $&wint"
if abs(wint - 1) > 0.02
  echo "noise error: the window weight does not integrate to 1/(2 T_track)"
  let const.nfail = nfail + 1
end

* ---- 5. sum
setplot const
* both integrals must be positive numbers (a NaN fails every comparison)
let okh = vh2 gt 0
let okt = vt2 gt 0
if okh = 0 | okt = 0
  echo "noise error: a noise integral is not a positive number"
  let const.nfail = nfail + 1
end
if nfail > 0
  echo "noise error: $&nfail check(s) failed"
  quit 1
end
let vn_track = sqrt(vt2) * 1e3
let vn_cancel = kgm * sqrt(vh2) * 1e3
let vn = sqrt(vn_track^2 + vn_cancel^2)
echo "vn_track_mv = $&vn_track"
echo "vn_cancel_mv = $&vn_cancel"
let vn_hold = sqrt(vh2) * 1e3
echo "vn_hold_mv = $&vn_hold"
echo "gm15_over_gm1 = $&kgm"
echo "vn_mv = $&vn"
.endc
.end
